.subckt bias VDD VSS nbias
XMB1 nbias nbias VSS VSS sg13_lv_nmos w=16u l=1u ng=8 m=1
.ends
.subckt ota VDD VSS OUTP OUTN VCM nbias
XM9 error_p sense error_tail VSS sg13_lv_nmos w=4u l=0.3u ng=2 m=1
.end
