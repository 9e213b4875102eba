* a small hand-written block under vref500's name and pins, whose VREF the two modes of ngspice
* set apart: a diode-connected pfet of one 2 um finger mirrors its current into a pfet of four
* 2 um fingers, which feeds a long nfet held in triode as the load. The two modes give the
* four-finger pfet different currents, so the mirror's ratio differs. At tt, 27 C VREF is 499 mV
* in the default mode and 625 mV in the kit's mode at 1.62 V.
.subckt vref500 VDD VSS VREF
XM0 G G VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XR0 G VDD VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1
XM1 VREF G VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=4
XM2 VREF VDD VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=1 nf=1
.ends
