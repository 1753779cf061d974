caparray ratio error
.param vdd=1.2
.lib cornerCAP.lib cap_typ

* One copy of the array for each top plate, so that one ac run reads all three. The driven top
* sits at the supply, the other tops and BOT at ground, so each BOT ammeter reads only the
* coupling from its own top plate.
vdrive1 drive1 0 {vdd} ac 1
vbot1 bot1 0 0
xtop1 drive1 0 0 bot1 caparray_124

vdrive2 drive2 0 {vdd} ac 1
vbot2 bot2 0 0
xtop2 0 drive2 0 bot2 caparray_124

vdrive3 drive3 0 {vdd} ac 1
vbot3 bot3 0 0
xtop3 0 0 drive3 bot3 caparray_124

.include caparray.control
.end
