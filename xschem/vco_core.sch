v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=tank_n}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=emit}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=ib_vco}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vcc}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vss}
T {vcc reaches the collectors through the tank coil centre tap outside this cell, and the base bias through R3} -600 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -300 -500 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -530 0 0 {name=p7 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} -320 -500 0 0 {name=p8 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -280 -470 0 0 {name=p9 sig_type=std_logic lab=emit}
C {lab_pin.sym} -280 -500 0 0 {name=p10 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 -300 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -330 0 0 {name=p11 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} -320 -300 0 0 {name=p12 sig_type=std_logic lab=base_n}
C {lab_pin.sym} -280 -270 0 0 {name=p13 sig_type=std_logic lab=emit}
C {lab_pin.sym} -280 -300 0 0 {name=p14 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -100 -500 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -530 0 0 {name=p15 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} -120 -500 0 0 {name=p16 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -80 -470 0 0 {name=p17 sig_type=std_logic lab=emit}
C {lab_pin.sym} -80 -500 0 0 {name=p18 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -100 -300 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -330 0 0 {name=p19 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} -120 -300 0 0 {name=p20 sig_type=std_logic lab=base_n}
C {lab_pin.sym} -80 -270 0 0 {name=p21 sig_type=std_logic lab=emit}
C {lab_pin.sym} -80 -300 0 0 {name=p22 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -500 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -530 0 0 {name=p23 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 80 -500 0 0 {name=p24 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 120 -470 0 0 {name=p25 sig_type=std_logic lab=emit}
C {lab_pin.sym} 120 -500 0 0 {name=p26 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -300 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -330 0 0 {name=p27 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 80 -300 0 0 {name=p28 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 120 -270 0 0 {name=p29 sig_type=std_logic lab=emit}
C {lab_pin.sym} 120 -300 0 0 {name=p30 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -500 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -530 0 0 {name=p31 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 280 -500 0 0 {name=p32 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 320 -470 0 0 {name=p33 sig_type=std_logic lab=emit}
C {lab_pin.sym} 320 -500 0 0 {name=p34 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -330 0 0 {name=p35 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 280 -300 0 0 {name=p36 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 320 -270 0 0 {name=p37 sig_type=std_logic lab=emit}
C {lab_pin.sym} 320 -300 0 0 {name=p38 sig_type=std_logic lab=vss}
T {Nx=1 and four instances a side: the model draws the area mismatch once an instance whatever Nx, and the pair's mismatch sets the 14 GHz tone at the output; Nx=1 keeps the junction load on the tank smallest} -300 -580 0 0 0.15 0.15 {}
T {mirror of Q1a to Q1d, drawn with them as a common-centroid array} -300 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 -500 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -530 0 0 {name=p39 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 600 -470 0 0 {name=p40 sig_type=std_logic lab=base_p}
T {couples the opposite collector to the bases, several times their load, so the bases sit below vcc and the pair swings further before its collectors near saturation} 650 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=p41 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 600 -270 0 0 {name=p42 sig_type=std_logic lab=base_n}
T {same as C1} 650 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 -500 0 0 {name=R1 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -530 0 0 {name=p43 sig_type=std_logic lab=bias}
C {lab_pin.sym} 900 -470 0 0 {name=p44 sig_type=std_logic lab=base_p}
T {high against the base load at 14 GHz, settles within the start-up} 950 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=R2 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 0 {name=p45 sig_type=std_logic lab=bias}
C {lab_pin.sym} 900 -270 0 0 {name=p46 sig_type=std_logic lab=base_n}
T {same as R1} 950 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R3 w=0.5e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=p47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 600 -70 0 0 {name=p48 sig_type=std_logic lab=bias}
T {with R4 sets bias near 0.2 V under vcc, tracking the supply that sets the tank's DC level} 650 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R4 w=0.5e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 0 {name=p49 sig_type=std_logic lab=bias}
C {lab_pin.sym} 600 130 0 0 {name=p50 sig_type=std_logic lab=vss}
T {about 0.2 mA through the divider, so the base current moves bias by only a few millivolts} 650 80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C3 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=p51 sig_type=std_logic lab=bias}
C {lab_pin.sym} 900 30 0 0 {name=p52 sig_type=std_logic lab=vss}
T {holds bias against the even harmonics of the base current} 950 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=p53 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} -220 0 0 0 {name=p54 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} -180 30 0 0 {name=p55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=p56 sig_type=std_logic lab=vss}
T {mirror input for 100 uA, long channel to hold the ratio as emit moves} -160 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.5u w=6u ng=2 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=p57 sig_type=std_logic lab=emit}
C {lab_pin.sym} 180 0 0 0 {name=p58 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 220 30 0 0 {name=p59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=p60 sig_type=std_logic lab=vss}
T {tail, 12 units for about 1.3 mA: the coupled bases leave the pair room for the swing that this gives} 240 -60 0 0 0.15 0.15 {}
