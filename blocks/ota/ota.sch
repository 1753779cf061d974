v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every size is read from the design point through build/ota/sizes.tcl} -720 -780 0 0 0.4 0.4 {}
T {reference} -560 -650 0 0 0.4 0.4 {}
T {first and second stage, Miller compensation} 260 -650 0 0 0.4 0.4 {}
T {common-mode sense} 380 -100 0 0 0.4 0.4 {}
T {common-mode error amplifier} 1380 -650 0 0 0.4 0.4 {}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -640 0 0 {name=p3 lab=INP}
C {ipin.sym} -700 -610 0 0 {name=p4 lab=INN}
C {opin.sym} -620 -700 0 0 {name=p5 lab=OUTP}
C {opin.sym} -620 -670 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -700 -580 0 0 {name=p7 lab=VCM}
C {ipin.sym} -700 -550 0 0 {name=p8 lab=IBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -400 0 0 {name=MB3 l=tcleval($::ota(MB3_l)) w=tcleval($::ota(MB3_w)) ng=tcleval($::ota(MB3_ng)) m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -430 2 0 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 -400 0 0 {name=p10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -480 -370 2 0 {name=p11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -480 -400 2 0 {name=p12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -200 0 0 {name=MB5 l=tcleval($::ota(MB5_l)) w=tcleval($::ota(MB5_w)) ng=tcleval($::ota(MB5_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -230 2 0 {name=p13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -520 -200 0 0 {name=p14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -480 -170 2 0 {name=p15 sig_type=std_logic lab=cascode}
C {lab_pin.sym} -480 -200 2 0 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -50 0 0 {name=MB2 l=tcleval($::ota(MB2_l)) w=tcleval($::ota(MB2_w)) ng=tcleval($::ota(MB2_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -80 2 0 {name=p17 sig_type=std_logic lab=cascode}
C {lab_pin.sym} -520 -50 0 0 {name=p18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -480 -20 2 0 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -50 2 0 {name=p20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=MB4 l=tcleval($::ota(MB4_l)) w=tcleval($::ota(MB4_w)) ng=tcleval($::ota(MB4_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 2 0 {name=p21 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -320 -200 0 0 {name=p22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -280 -170 2 0 {name=p23 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -280 -200 2 0 {name=p24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -50 0 0 {name=MB1 l=tcleval($::ota(MB1_l)) w=tcleval($::ota(MB1_w)) ng=tcleval($::ota(MB1_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -80 2 0 {name=p25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -320 -50 0 0 {name=p26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -280 -20 2 0 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -50 2 0 {name=p28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -540 0 0 {name=M0 l=tcleval($::ota(M0_l)) w=tcleval($::ota(M0_w)) ng=tcleval($::ota(M0_ng)) m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -570 2 0 {name=p29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -540 0 0 {name=p30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 600 -540 2 0 {name=p31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M1 l=tcleval($::ota(M1_l)) w=tcleval($::ota(M1_w)) ng=tcleval($::ota(M1_ng)) m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=p32 sig_type=std_logic lab=INP}
C {lab_pin.sym} 520 -370 2 0 {name=p33 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 520 -400 2 0 {name=p34 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 1 {name=M2 l=tcleval($::ota(M2_l)) w=tcleval($::ota(M2_w)) ng=tcleval($::ota(M2_ng)) m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -400 2 0 {name=p35 sig_type=std_logic lab=INN}
C {lab_pin.sym} 680 -370 0 0 {name=p36 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 680 -400 0 0 {name=p37 sig_type=std_logic lab=tail}
N 600 -510 600 -460 {lab=tail}
N 520 -460 680 -460 {lab=tail}
N 520 -460 520 -430 {lab=tail}
N 680 -460 680 -430 {lab=tail}
C {lab_pin.sym} 600 -460 2 0 {name=p95 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M3 l=tcleval($::ota(M3_l)) w=tcleval($::ota(M3_w)) ng=tcleval($::ota(M3_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=p38 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 520 -170 2 0 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -200 2 0 {name=p40 sig_type=std_logic lab=VSS}
N 520 -370 520 -230 {lab=first_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 1 {name=M4 l=tcleval($::ota(M4_l)) w=tcleval($::ota(M4_w)) ng=tcleval($::ota(M4_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -200 2 0 {name=p41 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 680 -170 0 0 {name=p42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -200 0 0 {name=p43 sig_type=std_logic lab=VSS}
N 680 -370 680 -230 {lab=first_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -540 0 0 {name=M7 l=tcleval($::ota(M7_l)) w=tcleval($::ota(M7_w)) ng=tcleval($::ota(M7_ng)) m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -570 2 0 {name=p44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -540 0 0 {name=p45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 -540 2 0 {name=p46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M5 l=tcleval($::ota(M5_l)) w=tcleval($::ota(M5_w)) ng=tcleval($::ota(M5_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=p47 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 320 -170 2 0 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -200 2 0 {name=p49 sig_type=std_logic lab=VSS}
N 320 -510 320 -230 {lab=OUTP}
C {lab_pin.sym} 320 -300 2 0 {name=p50 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -540 0 1 {name=M8 l=tcleval($::ota(M8_l)) w=tcleval($::ota(M8_w)) ng=tcleval($::ota(M8_ng)) m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -570 0 0 {name=p51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -540 2 0 {name=p52 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 880 -540 0 0 {name=p53 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 1 {name=M6 l=tcleval($::ota(M6_l)) w=tcleval($::ota(M6_w)) ng=tcleval($::ota(M6_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -200 2 0 {name=p54 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 880 -170 0 0 {name=p55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -200 0 0 {name=p56 sig_type=std_logic lab=VSS}
N 880 -510 880 -230 {lab=OUTN}
C {lab_pin.sym} 880 -300 0 0 {name=p57 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 150 -400 0 0 {name=RZP w=tcleval($::ota(rz_width)) l=tcleval($::ota(rz_length)) model=rppd body=VSS spiceprefix=X b=0 m=tcleval($::ota(rz_units))}
C {lab_pin.sym} 150 -430 0 0 {name=p58 sig_type=std_logic lab=first_p}
C {sg13g2_pr/cap_cmim.sym} 150 -280 0 0 {name=CCP model=cap_cmim w=tcleval($::ota(cc_width)) l=tcleval($::ota(cc_length)) m=tcleval($::ota(cc_units)) spiceprefix=X}
N 150 -370 150 -310 {lab=miller_p}
C {lab_pin.sym} 150 -340 0 0 {name=p96 sig_type=std_logic lab=miller_p}
C {lab_pin.sym} 150 -250 0 0 {name=p59 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 1050 -400 0 0 {name=RZN w=tcleval($::ota(rz_width)) l=tcleval($::ota(rz_length)) model=rppd body=VSS spiceprefix=X b=0 m=tcleval($::ota(rz_units))}
C {lab_pin.sym} 1050 -430 2 0 {name=p60 sig_type=std_logic lab=first_n}
C {sg13g2_pr/cap_cmim.sym} 1050 -280 0 0 {name=CCN model=cap_cmim w=tcleval($::ota(cc_width)) l=tcleval($::ota(cc_length)) m=tcleval($::ota(cc_units)) spiceprefix=X}
N 1050 -370 1050 -310 {lab=miller_n}
C {lab_pin.sym} 1050 -340 2 0 {name=p97 sig_type=std_logic lab=miller_n}
C {lab_pin.sym} 1050 -250 2 0 {name=p61 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rhigh.sym} 400 -20 0 0 {name=RSP w=tcleval($::ota(sense_width)) l=tcleval($::ota(sense_length)) model=rhigh body=VSS spiceprefix=X b=tcleval($::ota(sense_bends)) m=1}
C {lab_pin.sym} 400 -50 0 0 {name=p62 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 10 0 0 {name=p63 sig_type=std_logic lab=sense}
C {sg13g2_pr/cap_cmim.sym} 500 -20 0 0 {name=CSP model=cap_cmim w=tcleval($::ota(sense_shunt_width)) l=tcleval($::ota(sense_shunt_length)) m=tcleval($::ota(sense_shunt_units)) spiceprefix=X}
C {lab_pin.sym} 500 -50 2 0 {name=p64 sig_type=std_logic lab=sense}
C {lab_pin.sym} 500 10 2 0 {name=p65 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 700 -20 0 0 {name=CSN model=cap_cmim w=tcleval($::ota(sense_shunt_width)) l=tcleval($::ota(sense_shunt_length)) m=tcleval($::ota(sense_shunt_units)) spiceprefix=X}
C {lab_pin.sym} 700 -50 0 0 {name=p66 sig_type=std_logic lab=sense}
C {lab_pin.sym} 700 10 0 0 {name=p67 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rhigh.sym} 800 -20 0 0 {name=RSN w=tcleval($::ota(sense_width)) l=tcleval($::ota(sense_length)) model=rhigh body=VSS spiceprefix=X b=tcleval($::ota(sense_bends)) m=1}
C {lab_pin.sym} 800 -50 2 0 {name=p68 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 10 2 0 {name=p69 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -540 0 0 {name=M12 l=tcleval($::ota(M12_l)) w=tcleval($::ota(M12_w)) ng=tcleval($::ota(M12_ng)) m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -570 2 0 {name=p70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -540 0 0 {name=p71 sig_type=std_logic lab=error_p}
C {lab_pin.sym} 1420 -540 2 0 {name=p72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -540 0 0 {name=M13 l=tcleval($::ota(M13_l)) w=tcleval($::ota(M13_w)) ng=tcleval($::ota(M13_ng)) m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -570 2 0 {name=p73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -540 0 0 {name=p74 sig_type=std_logic lab=error_n}
C {lab_pin.sym} 1620 -540 2 0 {name=p75 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -540 0 0 {name=M14 l=tcleval($::ota(M14_l)) w=tcleval($::ota(M14_w)) ng=tcleval($::ota(M14_ng)) m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -570 2 0 {name=p76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -540 0 0 {name=p77 sig_type=std_logic lab=error_n}
C {lab_pin.sym} 1820 -540 2 0 {name=p78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -510 2 0 {name=p79 sig_type=std_logic lab=load_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -540 0 0 {name=M16 l=tcleval($::ota(M16_l)) w=tcleval($::ota(M16_w)) ng=tcleval($::ota(M16_ng)) m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -570 2 0 {name=p80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -540 0 0 {name=p81 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2020 -540 2 0 {name=p82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -510 2 0 {name=p83 sig_type=std_logic lab=load_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -350 0 0 {name=M9 l=tcleval($::ota(M9_l)) w=tcleval($::ota(M9_w)) ng=tcleval($::ota(M9_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -350 0 0 {name=p84 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1420 -350 2 0 {name=p85 sig_type=std_logic lab=VSS}
N 1420 -510 1420 -380 {lab=error_p}
C {lab_pin.sym} 1420 -450 2 0 {name=p98 sig_type=std_logic lab=error_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -350 0 0 {name=M10 l=tcleval($::ota(M10_l)) w=tcleval($::ota(M10_w)) ng=tcleval($::ota(M10_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -350 0 0 {name=p86 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1620 -350 2 0 {name=p87 sig_type=std_logic lab=VSS}
N 1620 -510 1620 -380 {lab=error_n}
C {lab_pin.sym} 1620 -450 2 0 {name=p99 sig_type=std_logic lab=error_n}
N 1420 -320 1420 -280 {lab=error_tail}
N 1420 -280 1620 -280 {lab=error_tail}
N 1620 -320 1620 -280 {lab=error_tail}
N 1520 -280 1520 -210 {lab=error_tail}
C {lab_pin.sym} 1520 -240 2 0 {name=p100 sig_type=std_logic lab=error_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -180 0 0 {name=M11 l=tcleval($::ota(M11_l)) w=tcleval($::ota(M11_w)) ng=tcleval($::ota(M11_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -180 0 0 {name=p88 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 -150 2 0 {name=p89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -180 2 0 {name=p90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -180 0 0 {name=M15 l=tcleval($::ota(M15_l)) w=tcleval($::ota(M15_w)) ng=tcleval($::ota(M15_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -210 2 0 {name=p91 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 1780 -180 0 0 {name=p92 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 1820 -150 2 0 {name=p93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -180 2 0 {name=p94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -540 0 0 {name=M17 l=tcleval($::ota(M17_l)) w=tcleval($::ota(M17_w)) ng=tcleval($::ota(M17_ng)) m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -570 2 0 {name=p201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -540 0 0 {name=p202 sig_type=std_logic lab=error_p}
C {lab_pin.sym} 2220 -540 2 0 {name=p203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -510 2 0 {name=p204 sig_type=std_logic lab=error_return}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -180 0 0 {name=M18 l=tcleval($::ota(M18_l)) w=tcleval($::ota(M18_w)) ng=tcleval($::ota(M18_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -210 2 0 {name=p205 sig_type=std_logic lab=error_return}
C {lab_pin.sym} 2180 -180 0 0 {name=p206 sig_type=std_logic lab=error_return}
C {lab_pin.sym} 2220 -150 2 0 {name=p207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -180 2 0 {name=p208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -180 0 0 {name=M19 l=tcleval($::ota(M19_l)) w=tcleval($::ota(M19_w)) ng=tcleval($::ota(M19_ng)) m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -210 2 0 {name=p209 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 1980 -180 0 0 {name=p210 sig_type=std_logic lab=error_return}
C {lab_pin.sym} 2020 -150 2 0 {name=p211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -180 2 0 {name=p212 sig_type=std_logic lab=VSS}
