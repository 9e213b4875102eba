vref500 tc bench: VREF, supply current and R_ref's top segment from -40 to 125 C; written by bortune emit from designs/vref500/sizing.json
Xdut VDD 0 VREF vref500
VSUP VDD 0 {vdd}
CL VREF 0 1p
* R_ref's top segment copied at its gate voltage and with its source at VREF, the
* end where it would pinch off first, for its threshold there
ETOPG top_gate 0 xdut.vg 0 1
ETOPS top_source 0 VREF 0 1
VTOPD top_drain top_source 0.05
XTOP top_drain top_gate top_source 0 sky130_fd_pr__nfet_01v8 W=0.5 L=19.1 nf=1
.control
set wr_singlescale
set wr_vecnames
save all @m.xtop.msky130_fd_pr__nfet_01v8[vth]
dc temp -40 125 5
wrdata tc.txt v(VREF) i(VSUP) v(top_gate) v(top_source) @m.xtop.msky130_fd_pr__nfet_01v8[vth]
.endc
.end
