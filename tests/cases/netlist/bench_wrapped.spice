** bench wrapped whole in a subcircuit, as xschem writes it with top_is_subckt 1
.subckt ota_ac
VSUPPLY VDD GND {vdd}
xdut VDD GND INP INN OUTP OUTN VCM IBIAS ota
.control
op
.endc
.ends
.end
