** bench whose only instance of the cell sits inside another subcircuit
VSUPPLY VDD GND {vdd}
xwrap VDD GND wrapper
.subckt wrapper VDD VSS
xdut VDD VSS INP INN OUTP OUTN VCM IBIAS ota
.ends
.control
op
.endc
.end
