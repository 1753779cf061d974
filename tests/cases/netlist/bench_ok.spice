** bench with the cell at its top level
VSUPPLY VDD GND {vdd}
xdut VDD GND INP INN OUTP OUTN VCM IBIAS ota
xloop OUTP OUTN INP INN GND ota_loop
.include benches/ota_ac.control
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS
XM1 first_p INP tail tail sg13_lv_pmos w=128u l=0.3u ng=64 m=1
.ends
.subckt ota_loop OUTP OUTN INP INN IN
LHOLDP INP hold_p 1G m=1
.ends
.control
op
.endc
.end
