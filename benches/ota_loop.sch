v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the differential output alone is fed back, at VICM +/- (V(OUTN) - V(OUTP))/2 through 1 GH} -60 -420 0 0 0.3 0.3 {}
T {IN drives the inputs differentially through 1 F, +IN/2 at INP and -IN/2 at INN} -60 -390 0 0 0.3 0.3 {}
C {ipin.sym} -40 -340 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -40 -310 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -40 -280 0 0 {name=p3 lab=IN}
C {opin.sym} 60 -340 0 0 {name=p4 lab=INP}
C {opin.sym} 60 -310 0 0 {name=p5 lab=INN}
C {vsource_arith.sym} 100 -160 0 0 {name=EHOLDP VOL="vicm + (V(OUTN) - V(OUTP)) / 2"}
C {gnd.sym} 100 -130 0 0 {name=l1 lab=GND}
C {ind.sym} 160 -190 1 0 {name=LHOLDP value=1G m=1}
N 100 -190 130 -190 {lab=hold_p}
C {lab_pin.sym} 190 -190 2 0 {name=p6 sig_type=std_logic lab=INP}
C {vsource_arith.sym} 300 -160 0 0 {name=EHOLDN VOL="vicm - (V(OUTN) - V(OUTP)) / 2"}
C {gnd.sym} 300 -130 0 0 {name=l2 lab=GND}
C {ind.sym} 360 -190 1 0 {name=LHOLDN value=1G m=1}
N 300 -190 330 -190 {lab=hold_n}
C {lab_pin.sym} 390 -190 2 0 {name=p7 sig_type=std_logic lab=INN}
C {vcvs.sym} 100 -20 0 0 {name=EDRIVEP value=0.5}
C {lab_pin.sym} 60 -40 0 0 {name=p8 sig_type=std_logic lab=IN}
C {gnd.sym} 60 0 0 0 {name=l3 lab=GND}
C {gnd.sym} 100 10 0 0 {name=l4 lab=GND}
C {capa.sym} 160 -50 1 0 {name=CDRIVEP value=1 m=1}
N 100 -50 130 -50 {lab=drive_p}
C {lab_pin.sym} 190 -50 2 0 {name=p9 sig_type=std_logic lab=INP}
C {vcvs.sym} 300 -20 0 0 {name=EDRIVEN value=-0.5}
C {lab_pin.sym} 260 -40 0 0 {name=p10 sig_type=std_logic lab=IN}
C {gnd.sym} 260 0 0 0 {name=l5 lab=GND}
C {gnd.sym} 300 10 0 0 {name=l6 lab=GND}
C {capa.sym} 360 -50 1 0 {name=CDRIVEN value=1 m=1}
N 300 -50 330 -50 {lab=drive_n}
C {lab_pin.sym} 390 -50 2 0 {name=p11 sig_type=std_logic lab=INN}
