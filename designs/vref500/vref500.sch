v {xschem version=3.4.7 file_version=1.2
* written by bortune emit; do not edit
}
G {}
K {}
V {}
S {}
E {}
T {vref500: MOS-only voltage reference, stack gates on VDD} -280 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} -280 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -280 40 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -280 80 0 0 {name=p3 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1
W=2
L=4
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=G}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=M2
W=320
L=1
nf=32
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 340 170 0 1 {name=l5 lab=C}
C {devices/lab_pin.sym} 300 200 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 340 230 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 340 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=M2C
W=4
L=1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 660 170 0 1 {name=l9 lab=G}
C {devices/lab_pin.sym} 620 200 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 660 230 0 1 {name=l11 lab=C}
C {devices/lab_pin.sym} 660 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M3
W=10
L=1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 980 170 0 1 {name=l13 lab=D}
C {devices/lab_pin.sym} 940 200 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 980 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 980 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M4
W=200
L=2
nf=10
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l17 lab=G}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=G}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M5
W=400
L=2
nf=20
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} 340 30 0 1 {name=l21 lab=D}
C {devices/lab_pin.sym} 300 0 0 0 {name=l22 lab=G}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 340 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M6
W=200
L=2
nf=10
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} 660 30 0 1 {name=l25 lab=E}
C {devices/lab_pin.sym} 620 0 0 0 {name=l26 lab=G}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 660 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M6C
W=100
L=1
nf=5
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} 980 30 0 1 {name=l29 lab=VREF}
C {devices/lab_pin.sym} 940 0 0 0 {name=l30 lab=P}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l31 lab=E}
C {devices/lab_pin.sym} 980 0 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=M7
W=2.5
L=1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l33 lab=P}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l34 lab=A}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M8
W=0.42
L=18
nf=1
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l37 lab=P}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l38 lab=P}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=R1_1
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l41 lab=A}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 20 430 0 1 {name=l43 lab=R1_1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=R1_2
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 340 370 0 1 {name=l45 lab=R1_1}
C {devices/lab_pin.sym} 300 400 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 340 430 0 1 {name=l47 lab=R1_2}
C {devices/lab_pin.sym} 340 400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=R1_3
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 660 370 0 1 {name=l49 lab=R1_2}
C {devices/lab_pin.sym} 620 400 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 660 430 0 1 {name=l51 lab=R1_3}
C {devices/lab_pin.sym} 660 400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=R1_4
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 980 370 0 1 {name=l53 lab=R1_3}
C {devices/lab_pin.sym} 940 400 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 980 430 0 1 {name=l55 lab=R1_4}
C {devices/lab_pin.sym} 980 400 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=R1_5
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l57 lab=R1_4}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l59 lab=R1_5}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=R1_6
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l61 lab=R1_5}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l63 lab=R1_6}
C {devices/lab_pin.sym} 20 600 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=R1_7
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 340 570 0 1 {name=l65 lab=R1_6}
C {devices/lab_pin.sym} 300 600 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 340 630 0 1 {name=l67 lab=R1_7}
C {devices/lab_pin.sym} 340 600 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=R1_8
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 660 570 0 1 {name=l69 lab=R1_7}
C {devices/lab_pin.sym} 620 600 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 660 630 0 1 {name=l71 lab=R1_8}
C {devices/lab_pin.sym} 660 600 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=R1_9
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 980 570 0 1 {name=l73 lab=R1_8}
C {devices/lab_pin.sym} 940 600 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 980 630 0 1 {name=l75 lab=R1_9}
C {devices/lab_pin.sym} 980 600 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=R1_10
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l77 lab=R1_9}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l79 lab=R1_10}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=R1_11
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l81 lab=R1_10}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 1 {name=l83 lab=R1_11}
C {devices/lab_pin.sym} 20 800 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 800 0 0 {name=R1_12
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 340 770 0 1 {name=l85 lab=R1_11}
C {devices/lab_pin.sym} 300 800 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 340 830 0 1 {name=l87 lab=R1_12}
C {devices/lab_pin.sym} 340 800 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 800 0 0 {name=R1_13
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 660 770 0 1 {name=l89 lab=R1_12}
C {devices/lab_pin.sym} 620 800 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 660 830 0 1 {name=l91 lab=R1_13}
C {devices/lab_pin.sym} 660 800 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=R1_14
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 980 770 0 1 {name=l93 lab=R1_13}
C {devices/lab_pin.sym} 940 800 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 980 830 0 1 {name=l95 lab=R1_14}
C {devices/lab_pin.sym} 980 800 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 800 0 0 {name=R1_15
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l97 lab=R1_14}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l99 lab=R1_15}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=R1_16
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 20 970 0 1 {name=l101 lab=R1_15}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l103 lab=R1_16}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1000 0 0 {name=R1_17
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 340 970 0 1 {name=l105 lab=R1_16}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l107 lab=R1_17}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1000 0 0 {name=R1_18
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 660 970 0 1 {name=l109 lab=R1_17}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=R2_1
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l113 lab=B}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l115 lab=R2_1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1200 0 0 {name=R2_2
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l117 lab=R2_1}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l119 lab=R2_2}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=R2_3
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l121 lab=R2_2}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l123 lab=R2_3}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=R2_4
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l125 lab=R2_3}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l127 lab=R2_4}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1200 0 0 {name=R2_5
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l129 lab=R2_4}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l131 lab=R2_5}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=R2_6
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l133 lab=R2_5}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l135 lab=R2_6}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1400 0 0 {name=R2_7
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l137 lab=R2_6}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l139 lab=R2_7}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1400 0 0 {name=R2_8
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l141 lab=R2_7}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l143 lab=R2_8}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1400 0 0 {name=R2_9
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l145 lab=R2_8}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l147 lab=R2_9}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1400 0 0 {name=R2_10
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l149 lab=R2_9}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l151 lab=R2_10}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=R2_11
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l153 lab=R2_10}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l155 lab=R2_11}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1600 0 0 {name=R2_12
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l157 lab=R2_11}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=RREF_1
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l161 lab=VREF}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l163 lab=RREF_1}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 1800 0 0 {name=RREF_2
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l165 lab=RREF_1}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l167 lab=RREF_2}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1800 0 0 {name=RREF_3
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l169 lab=RREF_2}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 660 1830 0 1 {name=l171 lab=RREF_3}
C {devices/lab_pin.sym} 660 1800 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 1800 0 0 {name=RREF_4
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l173 lab=RREF_3}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l175 lab=RREF_4}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1800 0 0 {name=RREF_5
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 1300 1770 0 1 {name=l177 lab=RREF_4}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 1300 1830 0 1 {name=l179 lab=RREF_5}
C {devices/lab_pin.sym} 1300 1800 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=RREF_6
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l181 lab=RREF_5}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l183 lab=RREF_6}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 2000 0 0 {name=RREF_7
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 340 1970 0 1 {name=l185 lab=RREF_6}
C {devices/lab_pin.sym} 300 2000 0 0 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 340 2030 0 1 {name=l187 lab=RREF_7}
C {devices/lab_pin.sym} 340 2000 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 2000 0 0 {name=RREF_8
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 660 1970 0 1 {name=l189 lab=RREF_7}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 660 2030 0 1 {name=l191 lab=RREF_8}
C {devices/lab_pin.sym} 660 2000 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 2000 0 0 {name=RREF_9
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 980 1970 0 1 {name=l193 lab=RREF_8}
C {devices/lab_pin.sym} 940 2000 0 0 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 980 2030 0 1 {name=l195 lab=RREF_9}
C {devices/lab_pin.sym} 980 2000 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2000 0 0 {name=RREF_10
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 1300 1970 0 1 {name=l197 lab=RREF_9}
C {devices/lab_pin.sym} 1260 2000 0 0 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 1300 2030 0 1 {name=l199 lab=RREF_10}
C {devices/lab_pin.sym} 1300 2000 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=RREF_11
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l201 lab=RREF_10}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l203 lab=RREF_11}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 2200 0 0 {name=RREF_12
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 340 2170 0 1 {name=l205 lab=RREF_11}
C {devices/lab_pin.sym} 300 2200 0 0 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 340 2230 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 340 2200 0 1 {name=l208 lab=VSS}
