v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doubler} 0 -900 0 0 0.5 0.5 {}
C {ipin.sym} -700 -700 0 0 {name=p1 lab=ref_p}
C {ipin.sym} -700 -640 0 0 {name=p2 lab=ref_n}
C {iopin.sym} -700 -580 0 0 {name=p3 lab=tank_p}
C {iopin.sym} -700 -520 0 0 {name=p4 lab=tank_n}
C {ipin.sym} -700 -460 0 0 {name=p5 lab=ib_dbl}
C {iopin.sym} -700 -400 0 0 {name=p6 lab=vcc}
C {iopin.sym} -700 -340 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} -400 -700 0 0 {name=R1 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -730 0 0 {name=p8 lab=ref_p}
C {lab_pin.sym} -400 -670 0 0 {name=p9 lab=ref_n}
T {100 ohm differential termination} -350 -720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -200 -500 0 0 {name=C1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -530 0 0 {name=p10 lab=ref_p}
C {lab_pin.sym} -200 -470 0 0 {name=p11 lab=gate_p}
T {couples the reference, several times the gate load} -150 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=C2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -330 0 0 {name=p12 lab=ref_n}
C {lab_pin.sym} -200 -270 0 0 {name=p13 lab=gate_n}
T {same as C1} -150 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=C3 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=p14 lab=ref_p}
C {lab_pin.sym} -200 -70 0 0 {name=p15 lab=base_p}
T {couples the reference into the quad} -150 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=C4 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 70 0 0 {name=p16 lab=ref_n}
C {lab_pin.sym} -200 130 0 0 {name=p17 lab=base_n}
T {same as C3} -150 80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=R2 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 0 {name=p18 lab=bias_gate}
C {lab_pin.sym} 0 -470 0 0 {name=p19 lab=gate_p}
T {high against the gate at 7 GHz} 50 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R3 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=p20 lab=bias_gate}
C {lab_pin.sym} 0 -270 0 0 {name=p21 lab=gate_n}
T {same as R2} 50 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R4 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=p22 lab=bias_quad}
C {lab_pin.sym} 0 -70 0 0 {name=p23 lab=base_p}
T {high against the base at 7 GHz} 50 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R5 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=p24 lab=bias_quad}
C {lab_pin.sym} 0 130 0 0 {name=p25 lab=base_n}
T {same as R4} 50 80 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 300 -500 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -530 0 0 {name=p26 lab=tank_p}
C {lab_pin.sym} 280 -500 0 0 {name=p27 lab=base_p}
C {lab_pin.sym} 320 -470 0 0 {name=p28 lab=emit_p}
C {lab_pin.sym} 320 -500 0 0 {name=p29 lab=vss}
T {two Nx 1 units, the kit's drawn npn13G2, for the cross-quad; together as Nx 2, which keeps the pair in saturation at slow_cold with a small load on the tank} 350 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -330 0 0 {name=p30 lab=tank_n}
C {lab_pin.sym} 280 -300 0 0 {name=p31 lab=base_n}
C {lab_pin.sym} 320 -270 0 0 {name=p32 lab=emit_p}
C {lab_pin.sym} 320 -300 0 0 {name=p33 lab=vss}
T {quad device, unit a} 350 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 600 -500 0 0 {name=Q3a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -530 0 0 {name=p34 lab=tank_p}
C {lab_pin.sym} 580 -500 0 0 {name=p35 lab=base_n}
C {lab_pin.sym} 620 -470 0 0 {name=p36 lab=emit_n}
C {lab_pin.sym} 620 -500 0 0 {name=p37 lab=vss}
T {quad device, unit a} 650 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -330 0 0 {name=p38 lab=tank_n}
C {lab_pin.sym} 580 -300 0 0 {name=p39 lab=base_p}
C {lab_pin.sym} 620 -270 0 0 {name=p40 lab=emit_n}
C {lab_pin.sym} 620 -300 0 0 {name=p41 lab=vss}
T {quad device, unit a} 650 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M1 l=0.13e-6 w=26e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=p42 lab=emit_p}
C {lab_pin.sym} 280 -100 0 0 {name=p43 lab=gate_p}
C {lab_pin.sym} 320 -70 0 0 {name=p44 lab=source_p}
C {lab_pin.sym} 320 -100 0 0 {name=p45 lab=vss}
T {width sets the compression that holds rho at half drive} 350 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M2 l=0.13e-6 w=26e-6 ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=p46 lab=emit_n}
C {lab_pin.sym} 580 -100 0 0 {name=p47 lab=gate_n}
C {lab_pin.sym} 620 -70 0 0 {name=p48 lab=source_n}
C {lab_pin.sym} 620 -100 0 0 {name=p49 lab=vss}
T {same as M1} 650 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 450 50 0 0 {name=R6 w=16e-6 l=0.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 20 0 0 {name=p50 lab=source_p}
C {lab_pin.sym} 450 80 0 0 {name=p51 lab=source_n}
T {light degeneration, carries no DC} 500 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M3 l=0.5e-6 w=8e-6 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=p52 lab=source_p}
C {lab_pin.sym} 280 200 0 0 {name=p53 lab=ib_dbl}
C {lab_pin.sym} 320 230 0 0 {name=p54 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=p55 lab=vss}
T {0.8 mA, Vds near 0.2 V} 350 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=0.5e-6 w=8e-6 ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=p56 lab=source_n}
C {lab_pin.sym} 580 200 0 0 {name=p57 lab=ib_dbl}
C {lab_pin.sym} 620 230 0 0 {name=p58 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=p59 lab=vss}
T {same as M3} 650 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M5 l=0.5e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=p60 lab=ib_dbl}
C {lab_pin.sym} -420 300 0 0 {name=p61 lab=ib_dbl}
C {lab_pin.sym} -380 330 0 0 {name=p62 lab=vss}
C {lab_pin.sym} -380 300 0 0 {name=p63 lab=vss}
T {takes the 100 uA of ib_dbl} -350 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 0 {name=M6 l=0.5e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 470 0 0 {name=p64 lab=bias_pmos}
C {lab_pin.sym} -420 500 0 0 {name=p65 lab=ib_dbl}
C {lab_pin.sym} -380 530 0 0 {name=p66 lab=vss}
C {lab_pin.sym} -380 500 0 0 {name=p67 lab=vss}
T {100 uA to the pMOS mirror} -350 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 400 0 0 {name=M7 l=0.5e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 370 0 0 {name=p68 lab=vcc}
C {lab_pin.sym} -120 400 0 0 {name=p69 lab=bias_pmos}
C {lab_pin.sym} -80 430 0 0 {name=p70 lab=bias_pmos}
C {lab_pin.sym} -80 400 0 0 {name=p71 lab=vcc}
T {pMOS mirror input} -50 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=M8 l=0.5e-6 w=8e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=p72 lab=vcc}
C {lab_pin.sym} 80 400 0 0 {name=p73 lab=bias_pmos}
C {lab_pin.sym} 120 430 0 0 {name=p74 lab=bias_gate}
C {lab_pin.sym} 120 400 0 0 {name=p75 lab=vcc}
T {100 uA into the replica} 150 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=M9 l=0.13e-6 w=3.25e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=p76 lab=bias_gate}
C {lab_pin.sym} 80 600 0 0 {name=p77 lab=bias_gate}
C {lab_pin.sym} 120 630 0 0 {name=p78 lab=replica}
C {lab_pin.sym} 120 600 0 0 {name=p79 lab=vss}
T {one-eighth replica of M1} 150 580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 750 0 0 {name=R7 w=0.5e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 720 0 0 {name=p80 lab=replica}
C {lab_pin.sym} 100 780 0 0 {name=p81 lab=vss}
T {sets the sink Vds near 0.2 V} 150 730 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=p82 lab=bias_gate}
C {lab_pin.sym} 300 630 0 0 {name=p83 lab=vss}
T {bias decoupling} 350 580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=R8 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=p84 lab=vcc}
C {lab_pin.sym} 500 430 0 0 {name=p85 lab=bias_quad}
T {drop near 0.1 V, so the quad keeps its base-collector margin under the pair's full tank swing} 550 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M10 l=0.5e-6 w=8e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=p86 lab=bias_quad}
C {lab_pin.sym} 480 600 0 0 {name=p87 lab=ib_dbl}
C {lab_pin.sym} 520 630 0 0 {name=p88 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=p89 lab=vss}
T {100 uA through R8} 550 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=C6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=p90 lab=bias_quad}
C {lab_pin.sym} 700 630 0 0 {name=p91 lab=vss}
T {bias decoupling} 750 580 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1500 -500 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -530 0 0 {name=p201 lab=tank_p}
C {lab_pin.sym} 1480 -500 0 0 {name=p202 lab=base_p}
C {lab_pin.sym} 1520 -470 0 0 {name=p203 lab=emit_p}
C {lab_pin.sym} 1520 -500 0 0 {name=p204 lab=vss}
T {second unit of Q1} 1550 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1500 -300 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -330 0 0 {name=p205 lab=tank_n}
C {lab_pin.sym} 1480 -300 0 0 {name=p206 lab=base_n}
C {lab_pin.sym} 1520 -270 0 0 {name=p207 lab=emit_p}
C {lab_pin.sym} 1520 -300 0 0 {name=p208 lab=vss}
T {quad device, unit b} 1550 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1800 -500 0 0 {name=Q3b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -530 0 0 {name=p209 lab=tank_p}
C {lab_pin.sym} 1780 -500 0 0 {name=p210 lab=base_n}
C {lab_pin.sym} 1820 -470 0 0 {name=p211 lab=emit_n}
C {lab_pin.sym} 1820 -500 0 0 {name=p212 lab=vss}
T {quad device, unit b} 1850 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1800 -300 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -330 0 0 {name=p213 lab=tank_n}
C {lab_pin.sym} 1780 -300 0 0 {name=p214 lab=base_p}
C {lab_pin.sym} 1820 -270 0 0 {name=p215 lab=emit_n}
C {lab_pin.sym} 1820 -300 0 0 {name=p216 lab=vss}
T {quad device, unit b} 1850 -320 0 0 0.15 0.15 {}
