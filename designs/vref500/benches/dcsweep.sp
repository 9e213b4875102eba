vref500 dcsweep bench: VDD swept upward from 0 V, each point from the last; written by bortune emit from designs/vref500/sizing.json
Xdut VDD 0 VREF vref500
.option gmin=1e-15
.csparam vcorner = {vdd}
VSUP VDD 0 0
CL VREF 0 1p
.control
set wr_singlescale
set wr_vecnames
* the first point alone, so that its stepping is told apart from later restarts
op
echo "bortune: upward sweep starts"
dc VSUP 0 1.98 0.01
wrdata dcsweep.txt v(VREF) i(VSUP)
* VREF that the continuation reaches at the corner's own supply
meas dc vref_corner find v(VREF) at=$&vcorner
let vref_corner_mv = vref_corner * 1000
echo "vref_corner_mv = $&vref_corner_mv"
.endc
.end
