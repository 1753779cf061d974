** bench whose cell lost a length from the size array
xdut VDD GND INP INN OUTP OUTN VCM IBIAS ota
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS
XM1 first_p INP tail tail sg13_lv_pmos w=128u l=? ng=64 m=1
.ends
.control
op
.endc
.end
