vref500 psrr bench: VREF's response to VDD, from 100 Hz to 1 MHz; written by bortune emit from designs/vref500/sizing.json
Xdut VDD 0 VREF vref500
VSUP VDD 0 dc {vdd} ac 1
CL VREF 0 1p
.control
set wr_singlescale
set wr_vecnames
ac dec 20 100 1meg
let vref_magnitude = abs(v(VREF))
wrdata psrr.txt vref_magnitude
.endc
.end
