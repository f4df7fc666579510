v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -800 -370 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -800 -340 0 0 {name=p3 lab=code0}
C {ipin.sym} -800 -310 0 0 {name=p4 lab=code1}
C {ipin.sym} -800 -280 0 0 {name=p5 lab=code2}
C {ipin.sym} -800 -250 0 0 {name=p6 lab=code3}
C {ipin.sym} -800 -220 0 0 {name=p7 lab=code4}
C {ipin.sym} -800 -190 0 0 {name=p8 lab=code5}
C {iopin.sym} -800 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -800 -130 0 0 {name=p10 lab=vss}
T {each group k joins its 2^k unit cells on one pair of switch nodes, sw_ak under tank_p and sw_bk under tank_n} -800 -60 0 0 0.15 0.15 {}
T {off-state switch nodes sit at vdd through rppd from the inverted bit} -800 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=2.13e-6 l=1.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p11 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 0 30 0 0 {name=p12 sig_type=std_logic lab=sw_a0}
T {unit MIM: about 1.5 fF differential step a unit with the switch below, widened to 2.37 um so that it switches as much as a group 5 unit against the fixed 4 fF on its switch nodes (DNL trim)} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=p13 sig_type=std_logic lab=sw_a0}
C {lab_pin.sym} -20 120 0 0 {name=p14 sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 150 0 0 {name=p15 sig_type=std_logic lab=sw_b0}
C {lab_pin.sym} 20 120 0 0 {name=p16 sig_type=std_logic lab=vss}
T {switch: 4 um a unit keeps Q near 25 at 15 GHz against the coil's 10} 40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=C2 model=cap_cmim w=2.13e-6 l=1.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=p17 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 0 270 0 0 {name=p18 sig_type=std_logic lab=sw_b0}
C {sg13g2_pr/rppd.sym} 150 60 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 30 0 0 {name=p19 sig_type=std_logic lab=sw_a0}
C {lab_pin.sym} 150 90 0 0 {name=p20 sig_type=std_logic lab=code_b0}
T {bias: about 21 kohm keeps the off-state loss far above the shared node's reactance and settles in a few ns} 190 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 150 200 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 170 0 0 {name=p21 sig_type=std_logic lab=sw_b0}
C {lab_pin.sym} 150 230 0 0 {name=p22 sig_type=std_logic lab=code_b0}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=p23 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 280 60 0 0 {name=p24 sig_type=std_logic lab=code0}
C {lab_pin.sym} 320 90 0 0 {name=p25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 60 0 0 {name=p26 sig_type=std_logic lab=vdd}
T {bit inverter, 1 um p and 0.5 um n a unit: a minimum inverter for the 32-unit group left its switch nodes 20 ns to settle} 340 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=p27 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 280 200 0 0 {name=p28 sig_type=std_logic lab=code0}
C {lab_pin.sym} 320 230 0 0 {name=p29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=p30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 model=cap_cmim w=2.00e-6 l=1.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=p31 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 600 30 0 0 {name=p32 sig_type=std_logic lab=sw_a1}
T {2 unit MIMs in parallel, drawn as units, widened to 2.1 um against the fixed 4 fF on the switch nodes (DNL trim)} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=p33 sig_type=std_logic lab=sw_a1}
C {lab_pin.sym} 580 120 0 0 {name=p34 sig_type=std_logic lab=code1}
C {lab_pin.sym} 620 150 0 0 {name=p35 sig_type=std_logic lab=sw_b1}
C {lab_pin.sym} 620 120 0 0 {name=p36 sig_type=std_logic lab=vss}
T {switch: 4 um a unit, one finger since the gate is static} 640 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 240 0 0 {name=C4 model=cap_cmim w=2.00e-6 l=1.9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 600 210 0 0 {name=p37 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 600 270 0 0 {name=p38 sig_type=std_logic lab=sw_b1}
C {sg13g2_pr/rppd.sym} 750 60 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 30 0 0 {name=p39 sig_type=std_logic lab=sw_a1}
C {lab_pin.sym} 750 90 0 0 {name=p40 sig_type=std_logic lab=code_b1}
T {bias: about 21 kohm, as group 0} 790 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 750 200 0 0 {name=R4 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 170 0 0 {name=p41 sig_type=std_logic lab=sw_b1}
C {lab_pin.sym} 750 230 0 0 {name=p42 sig_type=std_logic lab=code_b1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=p43 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 880 60 0 0 {name=p44 sig_type=std_logic lab=code1}
C {lab_pin.sym} 920 90 0 0 {name=p45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 60 0 0 {name=p46 sig_type=std_logic lab=vdd}
T {bit inverter scaled to 2 units, one finger} 940 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=p47 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 880 200 0 0 {name=p48 sig_type=std_logic lab=code1}
C {lab_pin.sym} 920 230 0 0 {name=p49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=p50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C5 model=cap_cmim w=1.95e-6 l=1.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=p51 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1200 30 0 0 {name=p52 sig_type=std_logic lab=sw_a2}
T {4 unit MIMs in parallel, drawn as units, widened to 2.03 um against the fixed 4 fF on the switch nodes (DNL trim)} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=M7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=p53 sig_type=std_logic lab=sw_a2}
C {lab_pin.sym} 1180 120 0 0 {name=p54 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1220 150 0 0 {name=p55 sig_type=std_logic lab=sw_b2}
C {lab_pin.sym} 1220 120 0 0 {name=p56 sig_type=std_logic lab=vss}
T {switch: 4 um a unit, one finger since the gate is static} 1240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 240 0 0 {name=C6 model=cap_cmim w=1.95e-6 l=1.9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 210 0 0 {name=p57 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1200 270 0 0 {name=p58 sig_type=std_logic lab=sw_b2}
C {sg13g2_pr/rppd.sym} 1350 60 0 0 {name=R5 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 30 0 0 {name=p59 sig_type=std_logic lab=sw_a2}
C {lab_pin.sym} 1350 90 0 0 {name=p60 sig_type=std_logic lab=code_b2}
T {bias: about 21 kohm, as group 0} 1390 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1350 200 0 0 {name=R6 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 170 0 0 {name=p61 sig_type=std_logic lab=sw_b2}
C {lab_pin.sym} 1350 230 0 0 {name=p62 sig_type=std_logic lab=code_b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=p63 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 1480 60 0 0 {name=p64 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1520 90 0 0 {name=p65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 60 0 0 {name=p66 sig_type=std_logic lab=vdd}
T {bit inverter scaled to 4 units, one finger} 1540 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=p67 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 1480 200 0 0 {name=p68 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1520 230 0 0 {name=p69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=p70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C7 model=cap_cmim w=1.90e-6 l=1.9e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=p71 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1800 30 0 0 {name=p72 sig_type=std_logic lab=sw_a3}
T {8 unit MIMs in parallel, drawn as units, widened to 2.0 um against the fixed 4 fF on the switch nodes (DNL trim)} 1840 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=M10 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=p73 sig_type=std_logic lab=sw_a3}
C {lab_pin.sym} 1780 120 0 0 {name=p74 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1820 150 0 0 {name=p75 sig_type=std_logic lab=sw_b3}
C {lab_pin.sym} 1820 120 0 0 {name=p76 sig_type=std_logic lab=vss}
T {switch: 4 um a unit, one finger since the gate is static} 1840 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 240 0 0 {name=C8 model=cap_cmim w=1.90e-6 l=1.9e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1800 210 0 0 {name=p77 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1800 270 0 0 {name=p78 sig_type=std_logic lab=sw_b3}
C {sg13g2_pr/rppd.sym} 1950 60 0 0 {name=R7 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 30 0 0 {name=p79 sig_type=std_logic lab=sw_a3}
C {lab_pin.sym} 1950 90 0 0 {name=p80 sig_type=std_logic lab=code_b3}
T {bias: about 21 kohm, as group 0} 1990 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1950 200 0 0 {name=R8 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 170 0 0 {name=p81 sig_type=std_logic lab=sw_b3}
C {lab_pin.sym} 1950 230 0 0 {name=p82 sig_type=std_logic lab=code_b3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=M11 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=p83 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 2080 60 0 0 {name=p84 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2120 90 0 0 {name=p85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 60 0 0 {name=p86 sig_type=std_logic lab=vdd}
T {bit inverter scaled to 8 units, one finger} 2140 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=p87 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 2080 200 0 0 {name=p88 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2120 230 0 0 {name=p89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=p90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C9 model=cap_cmim w=1.85e-6 l=1.9e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=p91 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 2400 30 0 0 {name=p92 sig_type=std_logic lab=sw_a4}
T {16 unit MIMs in parallel, drawn as units, widened to 1.92 um against the fixed 4 fF on the switch nodes (DNL trim)} 2440 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=M13 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 0 {name=p93 sig_type=std_logic lab=sw_a4}
C {lab_pin.sym} 2380 120 0 0 {name=p94 sig_type=std_logic lab=code4}
C {lab_pin.sym} 2420 150 0 0 {name=p95 sig_type=std_logic lab=sw_b4}
C {lab_pin.sym} 2420 120 0 0 {name=p96 sig_type=std_logic lab=vss}
T {switch: 4 um a unit, two fingers to fit the column since the gate is static} 2440 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 240 0 0 {name=C10 model=cap_cmim w=1.85e-6 l=1.9e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2400 210 0 0 {name=p97 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 2400 270 0 0 {name=p98 sig_type=std_logic lab=sw_b4}
C {sg13g2_pr/rppd.sym} 2550 60 0 0 {name=R9 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2550 30 0 0 {name=p99 sig_type=std_logic lab=sw_a4}
C {lab_pin.sym} 2550 90 0 0 {name=p100 sig_type=std_logic lab=code_b4}
T {bias: about 21 kohm, as group 0} 2590 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2550 200 0 0 {name=R10 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2550 170 0 0 {name=p101 sig_type=std_logic lab=sw_b4}
C {lab_pin.sym} 2550 230 0 0 {name=p102 sig_type=std_logic lab=code_b4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 60 0 0 {name=M14 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 0 {name=p103 sig_type=std_logic lab=code_b4}
C {lab_pin.sym} 2680 60 0 0 {name=p104 sig_type=std_logic lab=code4}
C {lab_pin.sym} 2720 90 0 0 {name=p105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 60 0 0 {name=p106 sig_type=std_logic lab=vdd}
T {bit inverter scaled to 16 units, one finger} 2740 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=M15 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=p107 sig_type=std_logic lab=code_b4}
C {lab_pin.sym} 2680 200 0 0 {name=p108 sig_type=std_logic lab=code4}
C {lab_pin.sym} 2720 230 0 0 {name=p109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 200 0 0 {name=p110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C11 model=cap_cmim w=1.84e-6 l=1.9e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=p111 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 3000 30 0 0 {name=p112 sig_type=std_logic lab=sw_a5}
T {32 unit MIMs in parallel, drawn as units, the reference size for the DNL trim of the smaller groups} 3040 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 120 0 0 {name=M16 l=0.13u w=128u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 90 0 0 {name=p113 sig_type=std_logic lab=sw_a5}
C {lab_pin.sym} 2980 120 0 0 {name=p114 sig_type=std_logic lab=code5}
C {lab_pin.sym} 3020 150 0 0 {name=p115 sig_type=std_logic lab=sw_b5}
C {lab_pin.sym} 3020 120 0 0 {name=p116 sig_type=std_logic lab=vss}
T {switch: 4 um a unit, two fingers to fit the column since the gate is static} 3040 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 240 0 0 {name=C12 model=cap_cmim w=1.84e-6 l=1.9e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 3000 210 0 0 {name=p117 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 3000 270 0 0 {name=p118 sig_type=std_logic lab=sw_b5}
C {sg13g2_pr/rppd.sym} 3150 60 0 0 {name=R11 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3150 30 0 0 {name=p119 sig_type=std_logic lab=sw_a5}
C {lab_pin.sym} 3150 90 0 0 {name=p120 sig_type=std_logic lab=code_b5}
T {bias: about 21 kohm, as group 0} 3190 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3150 200 0 0 {name=R12 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3150 170 0 0 {name=p121 sig_type=std_logic lab=sw_b5}
C {lab_pin.sym} 3150 230 0 0 {name=p122 sig_type=std_logic lab=code_b5}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 60 0 0 {name=M17 l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 30 0 0 {name=p123 sig_type=std_logic lab=code_b5}
C {lab_pin.sym} 3280 60 0 0 {name=p124 sig_type=std_logic lab=code5}
C {lab_pin.sym} 3320 90 0 0 {name=p125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 60 0 0 {name=p126 sig_type=std_logic lab=vdd}
T {bit inverter scaled to 32 units, one finger} 3340 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=M18 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 0 {name=p127 sig_type=std_logic lab=code_b5}
C {lab_pin.sym} 3280 200 0 0 {name=p128 sig_type=std_logic lab=code5}
C {lab_pin.sym} 3320 230 0 0 {name=p129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 200 0 0 {name=p130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C13 model=cap_cmim w=4.12e-6 l=5.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=p131 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 0 530 0 0 {name=p132 sig_type=std_logic lab=tank_n}
T {fixed range MIM in two mirrored halves, set on the extracted core so that code 0 clears 30 GHz at slow_cold and code 63 clears 28 GHz at fast_hot by about the same margin} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=C14 model=cap_cmim w=4.12e-6 l=5.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=p133 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 300 530 0 0 {name=p134 sig_type=std_logic lab=tank_p}
