ladder tap error, and the cm_sense halves and node capacitances to the substrate
.param vdd=1.2
.lib cornerRES.lib res_typ

vsupply vdd 0 {vdd}
vladder vdd top 0
xladder 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 top ladder_8

* cm_sense as a divider: T0 and D at ground, T2 at the supply through an ammeter, T1 open
vsense vdd sense_top 0
xdivider 0 sense_middle sense_top 0 cm_sense

* One copy of cm_sense for each driven node, so that one ac run reads all three. The driven node
* gets 1 V AC and every other port sits on its own 0 V source, so what the driven source delivers
* beyond all the ammeters goes into the substrate.
vdrive0 drive0 0 0 ac 1
vt0_t1 t0_t1 0 0
vt0_t2 t0_t2 0 0
vt0_d t0_d 0 0
xend0 drive0 t0_t1 t0_t2 t0_d cm_sense

vdrive2 drive2 0 0 ac 1
vt2_t0 t2_t0 0 0
vt2_t1 t2_t1 0 0
vt2_d t2_d 0 0
xend2 t2_t0 t2_t1 drive2 t2_d cm_sense

vdrive1 drive1 0 0 ac 1
vt1_t0 t1_t0 0 0
vt1_t2 t1_t2 0 0
vt1_d t1_d 0 0
xmiddle t1_t0 drive1 t1_t2 t1_d cm_sense

.include ladder.control
.end
