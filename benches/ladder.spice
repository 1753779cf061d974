ladder tap error
.param vdd=1.2
.lib cornerRES.lib res_typ

vsupply vdd 0 {vdd}
vladder vdd top 0
xladder 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 top ladder_8

.include ladder.control
.end
