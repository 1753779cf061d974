mirror current error
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt

vsupply vdd 0 {vdd}

* simple mirror with both outputs held at the input voltage
vsimple_ref vdd simple_ref 0
isimple_ref simple_ref simple_in 20u
xsimple simple_in simple_out1 simple_out2 0 0 mirror_nmos

esimple_hold1 simple_hold1 0 simple_in 0 1
vsimple_out1 simple_hold1 simple_out1 0
esimple_hold2 simple_hold2 0 simple_in 0 1
vsimple_out2 simple_hold2 simple_out2 0

* simple mirror windows: outputs 50 mV below and above the input voltage, and at 0.6 V
vsimple_low_ref vdd simple_low_ref 0
isimple_low_ref simple_low_ref simple_low_in 20u
xsimple_low simple_low_in simple_low_hold simple_low_out2 0 0 mirror_nmos
esimple_low_hold simple_low_hold 0 vol='v(simple_low_in) - 0.05'
vsimple_low_out2 simple_low_hold simple_low_out2 0

vsimple_high_ref vdd simple_high_ref 0
isimple_high_ref simple_high_ref simple_high_in 20u
xsimple_high simple_high_in simple_high_hold simple_high_out2 0 0 mirror_nmos
esimple_high_hold simple_high_hold 0 vol='v(simple_high_in) + 0.05'
vsimple_high_out2 simple_high_hold simple_high_out2 0

vsimple_06_ref vdd simple_06_ref 0
isimple_06_ref simple_06_ref simple_06_in 20u
xsimple_06 simple_06_in simple_06_hold simple_06_out2 0 0 mirror_nmos
vsimple_06_hold simple_06_hold 0 0.6
vsimple_06_out2 simple_06_hold simple_06_out2 0

* cascode mirror
vcascode_ref vdd cascode_ref 0
icascode_ref cascode_ref cascode_in 20u
xcascode cascode_in cascode_out1 cascode_bias 0 0 cascode_mirror_nmos

* the bias sits 0.2 V above the input, which keeps both bottom devices and the input cascode above the
* model's vdss at every corner. At ss_hot the output cascode is up to 80 mV below its vdss at 0.5 V.
ecascode_bias cascode_bias 0 vol='v(cascode_in) + 0.2'

* output from 0.5 V at sweep 0 to vdd at sweep 1. The knee sweep moves vcascode_low instead, with
* vsweep left at 0.
vsweep sweep 0 0
vcascode_low cascode_low 0 0.5
ecascode_hold cascode_hold cascode_low sweep 0 {vdd-0.5}
vcascode_out1 cascode_hold cascode_out1 0

.include mirror.control
.end
