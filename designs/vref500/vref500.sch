v {xschem version=3.4.7 file_version=1.2
* written by bortune emit; do not edit
}
G {}
K {}
V {}
S {}
E {}
T {vref500: MOS-only voltage reference, stack gates on VG} -440 -440 0 0 0.5 0.5 {}
T {M1: CTAT driver from G into A, square law} -640 120 0 0 0.25 0.25 {}
T {M2: PTAT device, m times M3, weak inversion} -640 145 0 0 0.25 0.25 {}
T {M2C: passes M2's current to G, gate on VG} -640 170 0 0 0.25 0.25 {}
T {M3: senses V(A) in weak inversion, drives M1} -640 195 0 0 0.25 0.25 {}
T {M4: summing mirror input, diode at G} -640 220 0 0 0.25 0.25 {}
T {M5: mirror output into M3} -640 245 0 0 0.25 0.25 {}
T {M5C: self-cascode of M5, gate on G} -640 270 0 0 0.25 0.25 {}
T {M6: mirror output, the tracking feed} -640 295 0 0 0.25 0.25 {}
T {M6C: self-cascode of M6, gate on G} -640 320 0 0 0.25 0.25 {}
T {MD: tracking diode, VG = VREF + Vgs(MD)} -640 345 0 0 0.25 0.25 {}
T {MC: compensation at G, MOS capacitor to VSS} -640 370 0 0 0.25 0.25 {}
C {devices/iopin.sym} -640 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -640 -260 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -640 -220 0 0 {name=p3 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} -200 -60 0 0 {name=M1
W=4
L=2
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l1 lab=G}
C {devices/lab_pin.sym} -220 -60 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
W=800
L=1
nf=80
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=C}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=B}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M2C
W=1
L=4
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l9 lab=G}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l10 lab=VG}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M3
W=100
L=1
nf=10
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l12 lab=D}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M4
W=50
L=1
nf=5
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l16 lab=G}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l17 lab=G}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M5
W=100
L=1
nf=10
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l20 lab=F}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l21 lab=G}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M5C
W=400
L=0.5
nf=20
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l24 lab=D}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l25 lab=G}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M6
W=50
L=1
nf=5
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l27 lab=E}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l28 lab=G}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=M6C
W=300
L=0.5
nf=20
mult=1
model=pfet_01v8
}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l31 lab=VG}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l32 lab=G}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MD
W=1
L=10
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l34 lab=VG}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l35 lab=VREF}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 -60 0 0 {name=MC
W=37
L=10
nf=4
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -380 -90 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} -420 -60 0 0 {name=l38 lab=G}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -380 -60 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=R1_1
W=0.5
L=17.5
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -180 90 0 1 {name=l41 lab=A}
C {devices/lab_pin.sym} -220 120 0 0 {name=l42 lab=VG}
C {devices/lab_pin.sym} -180 150 0 1 {name=l43 lab=R1_1}
C {devices/lab_pin.sym} -180 120 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 180 0 0 {name=R1_2
W=0.5
L=17.5
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 180 0 0 {name=l45 lab=VG}
C {devices/lab_pin.sym} -180 210 0 1 {name=l46 lab=R1_2}
C {devices/lab_pin.sym} -180 180 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 240 0 0 {name=R1_3
W=0.5
L=17.5
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 240 0 0 {name=l48 lab=VG}
C {devices/lab_pin.sym} -180 270 0 1 {name=l49 lab=R1_3}
C {devices/lab_pin.sym} -180 240 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=R1_4
W=0.5
L=17.5
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 300 0 0 {name=l51 lab=VG}
C {devices/lab_pin.sym} -180 330 0 1 {name=l52 lab=R1_4}
C {devices/lab_pin.sym} -180 300 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 360 0 0 {name=R1_5
W=0.5
L=17.5
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 360 0 0 {name=l54 lab=VG}
C {devices/lab_pin.sym} -180 390 0 1 {name=l55 lab=R1_5}
C {devices/lab_pin.sym} -180 360 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 420 0 0 {name=R1_6
W=0.5
L=17.5
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 420 0 0 {name=l57 lab=VG}
C {devices/lab_pin.sym} -180 450 0 1 {name=l58 lab=R1_6}
C {devices/lab_pin.sym} -180 420 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 480 0 0 {name=R1_7
W=0.5
L=17.5
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 480 0 0 {name=l60 lab=VG}
C {devices/lab_pin.sym} -180 510 0 1 {name=l61 lab=R1_7}
C {devices/lab_pin.sym} -180 480 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 540 0 0 {name=R1_8
W=0.5
L=17.5
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 540 0 0 {name=l63 lab=VG}
C {devices/lab_pin.sym} -180 570 0 1 {name=l64 lab=R1_8}
C {devices/lab_pin.sym} -180 540 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 600 0 0 {name=R1_9
W=0.5
L=17.5
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} -220 600 0 0 {name=l66 lab=VG}
C {devices/lab_pin.sym} -180 630 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} -180 600 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=R2_1
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 220 90 0 1 {name=l69 lab=B}
C {devices/lab_pin.sym} 180 120 0 0 {name=l70 lab=VG}
C {devices/lab_pin.sym} 220 150 0 1 {name=l71 lab=R2_1}
C {devices/lab_pin.sym} 220 120 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=R2_2
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 180 0 0 {name=l73 lab=VG}
C {devices/lab_pin.sym} 220 210 0 1 {name=l74 lab=R2_2}
C {devices/lab_pin.sym} 220 180 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=R2_3
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 240 0 0 {name=l76 lab=VG}
C {devices/lab_pin.sym} 220 270 0 1 {name=l77 lab=R2_3}
C {devices/lab_pin.sym} 220 240 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=R2_4
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 300 0 0 {name=l79 lab=VG}
C {devices/lab_pin.sym} 220 330 0 1 {name=l80 lab=R2_4}
C {devices/lab_pin.sym} 220 300 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=R2_5
W=0.5
L=19.15
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 180 360 0 0 {name=l82 lab=VG}
C {devices/lab_pin.sym} 220 390 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 220 360 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=RREF_1
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 420 90 0 1 {name=l85 lab=VREF}
C {devices/lab_pin.sym} 380 120 0 0 {name=l86 lab=VG}
C {devices/lab_pin.sym} 420 150 0 1 {name=l87 lab=RREF_1}
C {devices/lab_pin.sym} 420 120 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=RREF_2
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 180 0 0 {name=l89 lab=VG}
C {devices/lab_pin.sym} 420 210 0 1 {name=l90 lab=RREF_2}
C {devices/lab_pin.sym} 420 180 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=RREF_3
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 240 0 0 {name=l92 lab=VG}
C {devices/lab_pin.sym} 420 270 0 1 {name=l93 lab=RREF_3}
C {devices/lab_pin.sym} 420 240 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=RREF_4
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 300 0 0 {name=l95 lab=VG}
C {devices/lab_pin.sym} 420 330 0 1 {name=l96 lab=RREF_4}
C {devices/lab_pin.sym} 420 300 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=RREF_5
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 360 0 0 {name=l98 lab=VG}
C {devices/lab_pin.sym} 420 390 0 1 {name=l99 lab=RREF_5}
C {devices/lab_pin.sym} 420 360 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=RREF_6
W=0.5
L=19.1
nf=1
mult=1
model=nfet_01v8
}
C {devices/lab_pin.sym} 380 420 0 0 {name=l101 lab=VG}
C {devices/lab_pin.sym} 420 450 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 420 420 0 1 {name=l103 lab=VSS}
