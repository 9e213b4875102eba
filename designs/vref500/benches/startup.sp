vref500 startup bench: all nodes at 0 V, VDD ramped from 0 V in ramp_us; written by bortune emit from designs/vref500/sizing.json
Xdut VDD 0 VREF vref500
.option gmin=1e-15
.csparam ramp = {ramp_us}
VSUP VDD 0 dc {vdd} pwl(0 0 {ramp_us * 1e-6} {vdd})
CL VREF 0 1p
.control
set wr_singlescale
set wr_vecnames
* the DC operating point that VREF must settle to, at the run's supply; it
* depends on the corner, temperature and supply alone, so both ramps solve the
* same point, and the measure step takes it as the working point only where
* it lies in the output window and the block draws its least working current
op
wrdata startup_op.txt v(VREF) i(VSUP)
let tstop = (ramp + 300) * 1e-6
tran 10n $&tstop 0 1u uic
wrdata startup_tran.txt v(VREF)
.endc
.end
