* a small hand-written block under vref500's name and pins, with one DC solution: a beta
* multiplier that starts on its own leakage, its current mirrored into a resistor. At tt, 27 C it
* draws 0.85 uA and gives VREF = 425 mV, and ngspice sweeps it both ways without a restart.
.subckt vref500 VDD VSS VREF
XM1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XM2 N2 N1 S2 VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1
R1 S2 VSS 200k
XM3 N2 N2 VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
XM4 N1 N2 VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
XM5 VREF N2 VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
R2 VREF VSS 1.5meg
.ends
