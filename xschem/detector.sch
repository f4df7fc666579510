v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=tank_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=tank_n}
C {opin.sym} -400 80 0 0 {name=p3 lab=det}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ib_det}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tank_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=emit}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {one emitter keeps the tank load near 3 fF} 60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=tank_n}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=emit}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {matches Q1, so both half cycles are caught} 480 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l9 lab=emit}
C {lab_pin.sym} 840 30 0 1 {name=l10 lab=vss}
T {55 fF holds the peak between half cycles} 900 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M1 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=ib_det}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=ib_det}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=vss}
T {self-cascode diode, 100 uA at low gate voltage} 1320 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M2 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 1660 0 0 0 {name=l16 lab=ib_det}
C {lab_pin.sym} 1700 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l18 lab=vss}
T {long lower device sets the mirror ratio} 1740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l19 lab=emit}
C {lab_pin.sym} 2080 0 0 0 {name=l20 lab=ib_det}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=sink}
C {lab_pin.sym} 2120 0 0 1 {name=l22 lab=vss}
T {about 9 uA, weak enough to peak-detect} 2160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=sink}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=ib_det}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l26 lab=vss}
T {one tenth of M2} 60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=R1 w=1e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 270 0 1 {name=l27 lab=emit}
C {lab_pin.sym} 420 330 0 1 {name=l28 lab=det}
T {11.6 kohm sets the filter and the shift} 480 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 300 0 0 {name=C2 model=cap_cmim w=29.5e-6 l=29.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 840 270 0 1 {name=l29 lab=det}
C {lab_pin.sym} 840 330 0 1 {name=l30 lab=vss}
T {2.6 pF plus the 2 pF comparator load gives about 50 ns} 900 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=M5 l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l31 lab=det}
C {lab_pin.sym} 1240 300 0 0 {name=l32 lab=rep_m}
C {lab_pin.sym} 1280 330 0 1 {name=l33 lab=shift}
C {lab_pin.sym} 1280 300 0 1 {name=l34 lab=vss}
T {twice M7, wide so that det down to 0.25 V keeps the sink flat} 1320 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=M6 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l35 lab=shift}
C {lab_pin.sym} 1660 300 0 0 {name=l36 lab=rep_m}
C {lab_pin.sym} 1700 330 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1700 300 0 1 {name=l38 lab=vss}
T {twice M8, about 48 uA through R1 at typical} 1740 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 300 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l39 lab=tank_p}
C {lab_pin.sym} 2100 330 0 1 {name=l40 lab=vss}
T {wire estimate} 2160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l41 lab=tank_n}
C {lab_pin.sym} 0 630 0 1 {name=l42 lab=vss}
T {wire estimate} 60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 420 600 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l43 lab=emit}
C {lab_pin.sym} 420 630 0 1 {name=l44 lab=vss}
T {wire estimate} 480 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 840 600 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l45 lab=det}
C {lab_pin.sym} 840 630 0 1 {name=l46 lab=vss}
T {wire estimate} 900 650 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 0 1 {name=l47 lab=rep_c}
C {lab_pin.sym} -20 900 0 0 {name=l48 lab=vcc}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=rep}
C {lab_pin.sym} 20 900 0 1 {name=l50 lab=vss}
T {replica of one follower with its base at the tank's DC level} 60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 900 0 0 {name=R2 w=1e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 870 0 1 {name=l51 lab=rep}
C {lab_pin.sym} 420 930 0 1 {name=l52 lab=vss}
T {same rppd as R1, so 2 R1 / R2 = 0.75 of the emitter level is shifted off} 480 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 900 0 0 {name=MP1 l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l53 lab=rep_c}
C {lab_pin.sym} 820 900 0 0 {name=l54 lab=rep_c}
C {lab_pin.sym} 860 870 0 1 {name=l55 lab=vcc}
C {lab_pin.sym} 860 900 0 1 {name=l56 lab=vcc}
T {near weak inversion at about 20 uA, so the replica keeps Vce of 0.36 V or more and 110 mV beyond the saturation rule} 900 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 900 0 0 {name=MP2 l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l57 lab=rep_m}
C {lab_pin.sym} 1240 900 0 0 {name=l58 lab=rep_c}
C {lab_pin.sym} 1280 870 0 1 {name=l59 lab=vcc}
C {lab_pin.sym} 1280 900 0 1 {name=l60 lab=vcc}
T {matches MP1} 1320 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 900 0 0 {name=M7 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l61 lab=rep_m}
C {lab_pin.sym} 1660 900 0 0 {name=l62 lab=rep_m}
C {lab_pin.sym} 1700 930 0 1 {name=l63 lab=rep_s}
C {lab_pin.sym} 1700 900 0 1 {name=l64 lab=vss}
T {self-cascode diode, the same shape as M5 at half the width} 1740 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=M8 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l65 lab=rep_s}
C {lab_pin.sym} 2080 900 0 0 {name=l66 lab=rep_m}
C {lab_pin.sym} 2120 930 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2120 900 0 1 {name=l68 lab=vss}
T {half of M6} 2160 950 0 0 0.15 0.15 {}
T {C3 to C6 are wire estimates until the block is drawn.} 0 1300 0 0 0.2 0.2 {}
T {The shift current through R1 is twice the replica's emitter current, so det keeps about a quarter of the emitter level and tracks neither vcc nor Vbe.} 0 1340 0 0 0.2 0.2 {}
