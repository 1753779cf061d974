# written by python -m sg13analog.sizing.ota; do not edit

[common_mode]
vicm = 0.360
vcm_of_vdd = 0.5
ibias_ua = 20

[device.M0
role = "tail"
type = "pmos"
