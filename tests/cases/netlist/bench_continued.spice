** bench whose cell instance is continued on a second line
VSUPPLY VDD GND {vdd}
xdut VDD GND INP INN OUTP OUTN
+ VCM IBIAS ota
.control
op
.endc
.end
