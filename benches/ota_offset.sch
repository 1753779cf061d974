v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input-referred offset in unity-gain differential DC feedback, signed, Vout,diff (1 + A) / A} 40 -520 0 0 0.35 0.35 {}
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
C {benches/ota_unity.sym} 600 -80 0 1 {name=xloop}
C {lab_pin.sym} 700 -100 2 0 {name=p14 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 -60 2 0 {name=p15 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 -100 0 0 {name=p16 sig_type=std_logic lab=INP}
C {lab_pin.sym} 500 -60 0 0 {name=p17 sig_type=std_logic lab=INN}
C {code_shown.sym} 40 -160 0 0 {name=MEASURE only_toplevel=true value=".nodeset v(outp)=0.6 v(outn)=0.6
.include benches/ota_offset.control"}
