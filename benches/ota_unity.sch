v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unity-gain differential DC feedback: each input is driven directly, with no inductor,} -60 -420 0 0 0.3 0.3 {}
T {from a controlled source at VICM +/- (V(OUTN) - V(OUTP))/2, so V(INP) - V(INN) = V(OUTN) - V(OUTP)} -60 -390 0 0 0.3 0.3 {}
T {VINJP and VINJN add +/-0.5 V of AC in series, from which the bench reads the DC gain; they add no DC} -60 -360 0 0 0.3 0.3 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -40 -270 0 0 {name=p2 lab=OUTN}
C {opin.sym} 60 -300 0 0 {name=p3 lab=INP}
C {opin.sym} 60 -270 0 0 {name=p4 lab=INN}
C {vsource_arith.sym} 100 -100 0 0 {name=EFOLLOWP VOL="vicm + (V(OUTN) - V(OUTP)) / 2"}
C {gnd.sym} 100 -70 0 0 {name=l1 lab=GND}
C {vsource.sym} 100 -160 0 0 {name=VINJP value="dc 0 ac 0.5"}
C {lab_pin.sym} 100 -190 2 0 {name=p5 sig_type=std_logic lab=INP}
C {vsource_arith.sym} 300 -100 0 0 {name=EFOLLOWN VOL="vicm - (V(OUTN) - V(OUTP)) / 2"}
C {gnd.sym} 300 -70 0 0 {name=l2 lab=GND}
C {vsource.sym} 300 -160 0 0 {name=VINJN value="dc 0 ac -0.5"}
C {lab_pin.sym} 300 -190 2 0 {name=p6 sig_type=std_logic lab=INN}
