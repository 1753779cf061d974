v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain-of-10 inverting stage, R1 = 10 kohm and R2 = 100 kohm on each side, differential AC; the sources sit where the inputs rest at VICM} 40 -520 0 0 0.35 0.35 {}
C {vsource.sym} 100 -350 0 0 {name=VSUPPLY value=\{vdd\}}
C {lab_pin.sym} 100 -380 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {gnd.sym} 100 -320 0 0 {name=l1 lab=GND}
C {vsource.sym} 200 -350 0 0 {name=VREF value=\{vcm_of_vdd*vdd\}}
C {lab_pin.sym} 200 -380 0 0 {name=p2 sig_type=std_logic lab=VCM}
C {gnd.sym} 200 -320 0 0 {name=l2 lab=GND}
C {isource.sym} 300 -350 0 0 {name=IREF value=\{ibias\}}
C {lab_pin.sym} 300 -380 0 0 {name=p3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -320 0 0 {name=p4 sig_type=std_logic lab=IBIAS}
C {blocks/ota/ota.sym} 600 -300 0 0 {name=xdut}
C {lab_pin.sym} 600 -400 0 0 {name=p5 sig_type=std_logic lab=VDD}
C {gnd.sym} 600 -200 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 480 -340 0 0 {name=p6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 480 -300 0 0 {name=p7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 480 -260 0 0 {name=p8 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 560 -200 0 0 {name=p9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 720 -320 2 0 {name=p10 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 720 -280 2 0 {name=p11 sig_type=std_logic lab=OUTN}
C {capa.sym} 820 -290 0 0 {name=CLOADP value=0.5p m=1}
C {lab_pin.sym} 820 -320 2 0 {name=p12 sig_type=std_logic lab=OUTP}
C {gnd.sym} 820 -260 0 0 {name=l4 lab=GND}
C {capa.sym} 900 -290 0 0 {name=CLOADN value=0.5p m=1}
C {lab_pin.sym} 900 -320 2 0 {name=p13 sig_type=std_logic lab=OUTN}
C {gnd.sym} 900 -260 0 0 {name=l5 lab=GND}
C {vsource.sym} 400 -350 0 0 {name=VSRCP value="dc \{stage_in\} ac 0.5"}
C {lab_pin.sym} 400 -380 0 0 {name=p14 sig_type=std_logic lab=SRCP}
C {gnd.sym} 400 -320 0 0 {name=l6 lab=GND}
C {vsource.sym} 400 -250 0 0 {name=VSRCN value="dc \{stage_in\} ac 0.5 180"}
C {lab_pin.sym} 400 -280 0 0 {name=p15 sig_type=std_logic lab=SRCN}
C {gnd.sym} 400 -220 0 0 {name=l7 lab=GND}
C {res.sym} 300 -100 1 0 {name=R1P value=\{stage_r1\} m=1}
C {lab_pin.sym} 270 -100 0 0 {name=p16 sig_type=std_logic lab=SRCP}
C {lab_pin.sym} 330 -100 2 0 {name=p17 sig_type=std_logic lab=INN}
C {res.sym} 300 -40 1 0 {name=R1N value=\{stage_r1\} m=1}
C {lab_pin.sym} 270 -40 0 0 {name=p18 sig_type=std_logic lab=SRCN}
C {lab_pin.sym} 330 -40 2 0 {name=p19 sig_type=std_logic lab=INP}
C {res.sym} 600 -100 1 0 {name=R2P value=\{stage_r2\} m=1}
C {lab_pin.sym} 570 -100 0 0 {name=p20 sig_type=std_logic lab=INN}
C {lab_pin.sym} 630 -100 2 0 {name=p21 sig_type=std_logic lab=OUTP}
C {res.sym} 600 -40 1 0 {name=R2N value=\{stage_r2\} m=1}
C {lab_pin.sym} 570 -40 0 0 {name=p22 sig_type=std_logic lab=INP}
C {lab_pin.sym} 630 -40 2 0 {name=p23 sig_type=std_logic lab=OUTN}
C {code_shown.sym} 40 -160 0 0 {name=MEASURE only_toplevel=true value=".param stage_r1=10k stage_r2=100k
* the level of each source that puts the summing node at VICM with the output at VCM
.param stage_in=\{vicm - (vcm_of_vdd*vdd - vicm) * stage_r1 / stage_r2\}
.nodeset v(outp)=0.6 v(outn)=0.6
.include benches/ota_closedloop.control"}
