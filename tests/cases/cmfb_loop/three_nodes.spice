.subckt ota VDD VSS OUTP OUTN VCM nbias
XM9 error_p sense error_tail sg13_lv_nmos w=4u l=0.3u ng=2 m=1
.ends
