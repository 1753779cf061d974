kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = 50
unit = "dB"

[[spec]]
name = "area"
figure = "ota.area_um2"
max = 5000
unit = "um2"
stretch = true

[[spec]]
name = "closed_loop_bandwidth"
figure = "closedloop.bw_mhz"
min = 20
unit = "MHz"
stretch = true
