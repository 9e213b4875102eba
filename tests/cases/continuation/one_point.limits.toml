# the dc_start rows of vref500 at tt and 27 C only, for the real ngspice runs of the stand-in
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "dc_start_current"
figure = "dcsweep.idd_min_ua"
min = 0.1
unit = "uA"
at = {temp = [27]}

[[spec]]
name = "dc_start_vref"
figure = "dcsweep.vref_min_mv"
min = 400
unit = "mV"
at = {temp = [27]}
