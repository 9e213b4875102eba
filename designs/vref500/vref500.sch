v {xschem version=3.4.7 file_version=1.2
* written by bortune emit; do not edit
}
G {}
K {}
V {}
S {}
E {}
T {vref500: MOS-only voltage reference, stack gates on VDD} -440 -440 0 0 0.5 0.5 {}
C {devices/iopin.sym} -640 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -640 -260 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -640 -220 0 0 {name=p3 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} -200 -60 0 0 {name=M1
W=2
L=4
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l1 lab=G}
C {devices/lab_pin.sym} -220 -60 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
W=320
L=1
nf=32
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=C}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M2C
W=4
L=1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l9 lab=G}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M3
W=10
L=1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l12 lab=D}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M4
W=200
L=2
nf=10
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l16 lab=G}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l17 lab=G}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M5
W=400
L=2
nf=20
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l20 lab=D}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l21 lab=G}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M6
W=200
L=2
nf=10
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l24 lab=E}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l25 lab=G}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -240 0 0 {name=M6C
W=100
L=1
nf=5
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l28 lab=VREF}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l29 lab=P}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -60 0 0 {name=M7
W=2.5
L=1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -380 -90 0 1 {name=l31 lab=P}
C {devices/lab_pin.sym} -420 -60 0 0 {name=l32 lab=A}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} -380 -60 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=M8
W=0.42
L=18
nf=1
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l35 lab=P}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l36 lab=P}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=R1_1
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -180 90 0 1 {name=l39 lab=A}
C {devices/lab_pin.sym} -220 120 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} -180 150 0 1 {name=l41 lab=R1_1}
C {devices/lab_pin.sym} -180 120 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 180 0 0 {name=R1_2
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 180 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} -180 210 0 1 {name=l44 lab=R1_2}
C {devices/lab_pin.sym} -180 180 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 240 0 0 {name=R1_3
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 240 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} -180 270 0 1 {name=l47 lab=R1_3}
C {devices/lab_pin.sym} -180 240 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=R1_4
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 300 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -180 330 0 1 {name=l50 lab=R1_4}
C {devices/lab_pin.sym} -180 300 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 360 0 0 {name=R1_5
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 360 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} -180 390 0 1 {name=l53 lab=R1_5}
C {devices/lab_pin.sym} -180 360 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 420 0 0 {name=R1_6
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 420 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} -180 450 0 1 {name=l56 lab=R1_6}
C {devices/lab_pin.sym} -180 420 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 480 0 0 {name=R1_7
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 480 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} -180 510 0 1 {name=l59 lab=R1_7}
C {devices/lab_pin.sym} -180 480 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 540 0 0 {name=R1_8
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 540 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -180 570 0 1 {name=l62 lab=R1_8}
C {devices/lab_pin.sym} -180 540 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 600 0 0 {name=R1_9
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 600 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} -180 630 0 1 {name=l65 lab=R1_9}
C {devices/lab_pin.sym} -180 600 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 660 0 0 {name=R1_10
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 660 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} -180 690 0 1 {name=l68 lab=R1_10}
C {devices/lab_pin.sym} -180 660 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 720 0 0 {name=R1_11
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 720 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} -180 750 0 1 {name=l71 lab=R1_11}
C {devices/lab_pin.sym} -180 720 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 780 0 0 {name=R1_12
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 780 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -180 810 0 1 {name=l74 lab=R1_12}
C {devices/lab_pin.sym} -180 780 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 840 0 0 {name=R1_13
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 840 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} -180 870 0 1 {name=l77 lab=R1_13}
C {devices/lab_pin.sym} -180 840 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 900 0 0 {name=R1_14
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 900 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} -180 930 0 1 {name=l80 lab=R1_14}
C {devices/lab_pin.sym} -180 900 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 960 0 0 {name=R1_15
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 960 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} -180 990 0 1 {name=l83 lab=R1_15}
C {devices/lab_pin.sym} -180 960 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 1020 0 0 {name=R1_16
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 1020 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} -180 1050 0 1 {name=l86 lab=R1_16}
C {devices/lab_pin.sym} -180 1020 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 1080 0 0 {name=R1_17
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 1080 0 0 {name=l88 lab=VDD}
C {devices/lab_pin.sym} -180 1110 0 1 {name=l89 lab=R1_17}
C {devices/lab_pin.sym} -180 1080 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 1140 0 0 {name=R1_18
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 1140 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} -180 1170 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} -180 1140 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=R2_1
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 220 90 0 1 {name=l94 lab=B}
C {devices/lab_pin.sym} 180 120 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 220 150 0 1 {name=l96 lab=R2_1}
C {devices/lab_pin.sym} 220 120 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=R2_2
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 180 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 220 210 0 1 {name=l99 lab=R2_2}
C {devices/lab_pin.sym} 220 180 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=R2_3
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 240 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 220 270 0 1 {name=l102 lab=R2_3}
C {devices/lab_pin.sym} 220 240 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=R2_4
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 300 0 0 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 220 330 0 1 {name=l105 lab=R2_4}
C {devices/lab_pin.sym} 220 300 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=R2_5
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 360 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 220 390 0 1 {name=l108 lab=R2_5}
C {devices/lab_pin.sym} 220 360 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=R2_6
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 420 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 220 450 0 1 {name=l111 lab=R2_6}
C {devices/lab_pin.sym} 220 420 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=R2_7
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 480 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 220 510 0 1 {name=l114 lab=R2_7}
C {devices/lab_pin.sym} 220 480 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=R2_8
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 540 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 220 570 0 1 {name=l117 lab=R2_8}
C {devices/lab_pin.sym} 220 540 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=R2_9
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 600 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 220 630 0 1 {name=l120 lab=R2_9}
C {devices/lab_pin.sym} 220 600 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=R2_10
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 660 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 220 690 0 1 {name=l123 lab=R2_10}
C {devices/lab_pin.sym} 220 660 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=R2_11
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 720 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 220 750 0 1 {name=l126 lab=R2_11}
C {devices/lab_pin.sym} 220 720 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=R2_12
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 780 0 0 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 220 810 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 220 780 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=RREF_1
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 420 90 0 1 {name=l131 lab=VREF}
C {devices/lab_pin.sym} 380 120 0 0 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 420 150 0 1 {name=l133 lab=RREF_1}
C {devices/lab_pin.sym} 420 120 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=RREF_2
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 180 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 420 210 0 1 {name=l136 lab=RREF_2}
C {devices/lab_pin.sym} 420 180 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=RREF_3
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 240 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 420 270 0 1 {name=l139 lab=RREF_3}
C {devices/lab_pin.sym} 420 240 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=RREF_4
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 300 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 420 330 0 1 {name=l142 lab=RREF_4}
C {devices/lab_pin.sym} 420 300 0 1 {name=l143 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=RREF_5
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 360 0 0 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 420 390 0 1 {name=l145 lab=RREF_5}
C {devices/lab_pin.sym} 420 360 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=RREF_6
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 420 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 420 450 0 1 {name=l148 lab=RREF_6}
C {devices/lab_pin.sym} 420 420 0 1 {name=l149 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=RREF_7
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 480 0 0 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 420 510 0 1 {name=l151 lab=RREF_7}
C {devices/lab_pin.sym} 420 480 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 540 0 0 {name=RREF_8
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 540 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 420 570 0 1 {name=l154 lab=RREF_8}
C {devices/lab_pin.sym} 420 540 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=RREF_9
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 600 0 0 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 420 630 0 1 {name=l157 lab=RREF_9}
C {devices/lab_pin.sym} 420 600 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=RREF_10
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 660 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 420 690 0 1 {name=l160 lab=RREF_10}
C {devices/lab_pin.sym} 420 660 0 1 {name=l161 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=RREF_11
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 720 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 420 750 0 1 {name=l163 lab=RREF_11}
C {devices/lab_pin.sym} 420 720 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=RREF_12
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 780 0 0 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 420 810 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 420 780 0 1 {name=l167 lab=VSS}
