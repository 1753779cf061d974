.subckt ota VDD VSS OUTP OUTN VCM nbias
XM9 error_p sense error_tail VSS sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XM21 guard sense VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
