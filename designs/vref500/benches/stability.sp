vref500 stability bench: G and VREF after VDD steps up by 20 mV at 100 us; written by bortune emit from designs/vref500/sizing.json
Xdut VDD 0 VREF vref500
VSUP VDD 0 dc {vdd} pwl(0 {vdd} 100u {vdd} 100.1u {vdd + 0.02})
CL VREF 0 1p
.control
set wr_singlescale
set wr_vecnames
* from the operating point, so that the step alone moves the loop
tran 20n 400u 0 100n
wrdata stability.txt v(xdut.g) v(VREF)
.endc
.end
