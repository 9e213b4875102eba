vref500 op bench: VREF and the headroom of the core's devices at the run's supply and temperature; written by bortune emit from designs/vref500/sizing.json
Xdut VDD 0 VREF vref500
VSUP VDD 0 {vdd}
CL VREF 0 1p
* M1, M2, M5, M5C, M6, M6C, M2C copied at their nets' voltages for their vds and vdsat, as
* the extracted netlist renumbers the block's own devices
ECOPY_G copy_g 0 xdut.g 0 1
ECOPY_D copy_d 0 xdut.d 0 1
ECOPY_A copy_a 0 xdut.a 0 1
ECOPY_C copy_c 0 xdut.c 0 1
ECOPY_B copy_b 0 xdut.b 0 1
ECOPY_F copy_f 0 xdut.f 0 1
ECOPY_VDD copy_vdd 0 VDD 0 1
ECOPY_E copy_e 0 xdut.e 0 1
ECOPY_VG copy_vg 0 xdut.vg 0 1
XCOPY_M1 copy_g copy_d copy_a 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XCOPY_M2 copy_c copy_a copy_b 0 sky130_fd_pr__nfet_01v8 W=800 L=1 nf=80
XCOPY_M5 copy_f copy_g copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10
XCOPY_M5C copy_d copy_g copy_f copy_vdd sky130_fd_pr__pfet_01v8 W=400 L=0.5 nf=20
XCOPY_M6 copy_e copy_g copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 W=50 L=1 nf=5
XCOPY_M6C copy_vg copy_g copy_e copy_vdd sky130_fd_pr__pfet_01v8 W=300 L=0.5 nf=20
XCOPY_M2C copy_g copy_vg copy_c 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
.control
set wr_singlescale
set wr_vecnames
op
let vref_mv = v(VREF) * 1000
echo "vref_mv = $&vref_mv"
let m1_vds = @m.xcopy_m1.msky130_fd_pr__nfet_01v8[vds]
let m1_vdsat = @m.xcopy_m1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_vds = @m.xcopy_m2.msky130_fd_pr__nfet_01v8[vds]
let m2_vdsat = @m.xcopy_m2.msky130_fd_pr__nfet_01v8[vdsat]
let m5_vds = @m.xcopy_m5.msky130_fd_pr__pfet_01v8[vds]
let m5_vdsat = @m.xcopy_m5.msky130_fd_pr__pfet_01v8[vdsat]
let m5c_vds = @m.xcopy_m5c.msky130_fd_pr__pfet_01v8[vds]
let m5c_vdsat = @m.xcopy_m5c.msky130_fd_pr__pfet_01v8[vdsat]
let m6_vds = @m.xcopy_m6.msky130_fd_pr__pfet_01v8[vds]
let m6_vdsat = @m.xcopy_m6.msky130_fd_pr__pfet_01v8[vdsat]
let m6c_vds = @m.xcopy_m6c.msky130_fd_pr__pfet_01v8[vds]
let m6c_vdsat = @m.xcopy_m6c.msky130_fd_pr__pfet_01v8[vdsat]
let m2c_vds = @m.xcopy_m2c.msky130_fd_pr__nfet_01v8[vds]
let m2c_vdsat = @m.xcopy_m2c.msky130_fd_pr__nfet_01v8[vdsat]
* an op plot has no scale, so ngspice writes one of its vectors ahead of these
wrdata op.txt m1_vds m1_vdsat m2_vds m2_vdsat m5_vds m5_vdsat m5c_vds m5c_vdsat m6_vds m6_vdsat m6c_vds m6c_vdsat m2c_vds m2c_vdsat
.endc
.end
