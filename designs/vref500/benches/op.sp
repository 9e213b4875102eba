vref500 op bench: VREF at the run's supply and temperature; written by bortune emit from designs/vref500/sizing.json
Xdut VDD 0 VREF vref500
VSUP VDD 0 {vdd}
CL VREF 0 1p
.control
set wr_singlescale
set wr_vecnames
op
let vref_mv = v(VREF) * 1000
echo "vref_mv = $&vref_mv"
.endc
.end
