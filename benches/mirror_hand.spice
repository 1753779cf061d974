mirror_nmos OUT2 slope by hand from the model's gds and ID, run by hand in plain ngspice and not by signoff
.lib cornerMOSlv.lib mos_tt
.temp 27

* the schematic's input and OUT2 devices at 20 uA, with the drain of OUT2 at the input voltage
iin 0 in 20u
xmin in in 0 0 sg13_lv_nmos w=4.0u l=1.0u ng=4 m=1
ehold out 0 in 0 1
xm2 out in 0 0 sg13_lv_nmos w=16.0u l=1.0u ng=16 m=1

.control
set num_threads=1
op

* the input is held at its own VGS by the 20 uA, so its gds does not enter the slope
let vin = v(in)
let gds = @n.xm2.nsg13_lv_nmos[gds]
let ids = @n.xm2.nsg13_lv_nmos[ids]
let hand_slope_pct = 100*gds/ids*0.1
print vin
print gds
print ids
print hand_slope_pct
.endc
.end
