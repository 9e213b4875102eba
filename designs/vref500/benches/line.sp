vref500 line bench: VREF over VDD from 1.62 to 1.98 V; written by bortune emit from designs/vref500/sizing.json
Xdut VDD 0 VREF vref500
VSUP VDD 0 {vdd}
CL VREF 0 1p
.control
set wr_singlescale
set wr_vecnames
dc VSUP 1.62 1.98 0.01
wrdata line.txt v(VREF)
.endc
.end
