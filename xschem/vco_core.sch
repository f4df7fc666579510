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
C {iopin.sym} -600 -280 0 0 {name=p6 lab=vss}
T {vcc reaches the pair through the tank coil centre tap outside this cell} -600 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -300 -300 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -330 0 0 {name=p7 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} -320 -300 0 0 {name=p8 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} -280 -270 0 0 {name=p9 sig_type=std_logic lab=emit}
C {lab_pin.sym} -280 -300 0 0 {name=p10 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -100 -300 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -330 0 0 {name=p23 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} -120 -300 0 0 {name=p24 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} -80 -270 0 0 {name=p25 sig_type=std_logic lab=emit}
C {lab_pin.sym} -80 -300 0 0 {name=p26 sig_type=std_logic lab=vss}
T {Nx=1: smallest junction load on the tank, peak current well under ikf. Two instances a side, because the model draws the area mismatch once an instance whatever Nx, and the pair's mismatch sets the 14 GHz tone at the output} -300 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 100 -300 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -330 0 0 {name=p11 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 80 -300 0 0 {name=p12 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 120 -270 0 0 {name=p13 sig_type=std_logic lab=emit}
C {lab_pin.sym} 120 -300 0 0 {name=p14 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -330 0 0 {name=p27 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 280 -300 0 0 {name=p28 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 320 -270 0 0 {name=p29 sig_type=std_logic lab=emit}
C {lab_pin.sym} 320 -300 0 0 {name=p30 sig_type=std_logic lab=vss}
T {mirror of Q1a and Q1b, bases DC-coupled to the opposite collector; drawn as a cross-quad with them} 100 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=p15 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} -220 0 0 0 {name=p16 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} -180 30 0 0 {name=p17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=p18 sig_type=std_logic lab=vss}
T {mirror input for 100 uA, long channel to hold the ratio as emit moves} -160 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.5u w=6u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=p19 sig_type=std_logic lab=emit}
C {lab_pin.sym} 180 0 0 0 {name=p20 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 220 30 0 0 {name=p21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=p22 sig_type=std_logic lab=vss}
T {tail, 8 units for about 0.9 mA: with four pair devices at lower Vbe, 1.4 mA swung the tank past the saturation rule at code 0, fast and hot} 240 -60 0 0 0.15 0.15 {}
