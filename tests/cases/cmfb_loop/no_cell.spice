.subckt ota_loop OUTP OUTN INP INN IN
XM9 error_p sense error_tail VSS sg13_lv_nmos w=4u l=0.3u ng=2 m=1
.ends
