capacitor ratio errors, plate capacitances to the substrate and the Miller pair's coupling
.param vdd=1.2
.lib cornerCAP.lib cap_typ

* One copy of the array for each plate, so that one ac run reads them all. The driven plate
* sits at the supply and every other plate on its own 0 V source, so each BOT ammeter reads only
* the coupling from its own top plate, and what the driven source delivers beyond all the
* ammeters goes into the substrate.
vdrive1 drive1 0 {vdd} ac 1
vtop12 top12 0 0
vtop13 top13 0 0
vbot1 bot1 0 0
xtop1 drive1 top12 top13 bot1 caparray_124

vdrive2 drive2 0 {vdd} ac 1
vtop21 top21 0 0
vtop23 top23 0 0
vbot2 bot2 0 0
xtop2 top21 drive2 top23 bot2 caparray_124

vdrive3 drive3 0 {vdd} ac 1
vtop31 top31 0 0
vtop32 top32 0 0
vbot3 bot3 0 0
xtop3 top31 top32 drive3 bot3 caparray_124

vdrive4 drive4 0 {vdd} ac 1
vtop41 top41 0 0
vtop42 top42 0 0
vtop43 top43 0 0
xbot top41 top42 top43 drive4 caparray_124

* The Miller pair the same way, one copy for each plate, and one with both plates of the first
* capacitor driven together and both of the second held, for the coupling between the two.
vpdrive1 pdrive1 0 {vdd} ac 1
vptop12 ptop12 0 0
vpbot11 pbot11 0 0
vpbot12 pbot12 0 0
xptop1 pdrive1 ptop12 pbot11 pbot12 miller_pair

vpdrive2 pdrive2 0 {vdd} ac 1
vptop21 ptop21 0 0
vpbot21 pbot21 0 0
vpbot22 pbot22 0 0
xptop2 ptop21 pdrive2 pbot21 pbot22 miller_pair

vpdrive3 pdrive3 0 {vdd} ac 1
vptop31 ptop31 0 0
vptop32 ptop32 0 0
vpbot32 pbot32 0 0
xpbot1 ptop31 ptop32 pdrive3 pbot32 miller_pair

vpdrive4 pdrive4 0 {vdd} ac 1
vptop41 ptop41 0 0
vptop42 ptop42 0 0
vpbot41 pbot41 0 0
xpbot2 ptop41 ptop42 pbot41 pdrive4 miller_pair

vpdrive5 pdrive5 0 {vdd} ac 1
vptop52 ptop52 0 0
vpbot52 pbot52 0 0
xpair pdrive5 ptop52 pdrive5 pbot52 miller_pair

.include caparray.control
.end
