pair offset with both halves diode-connected
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt

vsupply vdd 0 {vdd}

* each half is a diode on its own 20 uA sink, with source and well at the supply
xpair ga gb da db vdd vdd pair_pmos
vdrain_a da ga 0
vdrain_b db gb 0
isink_a ga 0 20u
isink_b gb 0 20u

.include pair_offset.control
.end
