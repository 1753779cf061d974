** block netlist that defines another subcircuit
.subckt ota_core VDD VSS
XM1 a b VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
.ends
