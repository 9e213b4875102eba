# the dc_start rows of vref500 with dc_start_vref left out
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
at = {temp = [-40, 27, 125]}
