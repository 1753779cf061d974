.subckt ota VDD VSS OUTP OUTN VCM nbias
XRSP OUTP sense VSS rhigh w=0.5u l=20.605u m=1 b=3
XRSN OUTN sense VSS rhigh w=0.5u l=20.605u m=1 b=3
XM10 error_n VCM error_tail VSS sg13_lv_nmos w=4u l=0.3u ng=2 m=1
XM11 error_tail nbias VSS VSS sg13_lv_nmos w=16u l=1u ng=8 m=1
.ends
