v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} 0 -900 0 0 0.5 0.5 {}
C {ipin.sym} -700 -700 0 0 {name=p1 lab=emit}
C {iopin.sym} -700 -640 0 0 {name=p2 lab=out_int}
C {opin.sym} -700 -580 0 0 {name=p3 lab=out}
C {iopin.sym} -700 -820 0 0 {name=p81 lab=base}
C {iopin.sym} -700 -760 0 0 {name=p82 lab=bias_hbt}
T {the base coil runs between base and bias_hbt outside the cell, tunes out the stage's input capacitance at 28 to 30 GHz and feeds the base its bias} -650 -800 0 0 0.15 0.15 {}
C {ipin.sym} -700 -520 0 0 {name=p4 lab=ib_buf}
C {iopin.sym} -700 -460 0 0 {name=p5 lab=vcc}
C {iopin.sym} -700 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -300 0 0 {name=C1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -330 0 0 {name=p7 lab=emit}
C {lab_pin.sym} -300 -270 0 0 {name=p8 lab=base}
T {about 75 fF, series arm of the input match: with the base coil it steps the emit swing up about 1.4 times at the base while emit sees about 50 ohm} -250 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 100 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 120 -130 0 0 {name=p9 lab=mid}
C {lab_pin.sym} 80 -100 0 0 {name=p10 lab=base}
C {lab_pin.sym} 120 -70 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 120 -100 0 0 {name=p12 lab=vss}
T {Nx 8 twice, 0.875 mA a unit at tt (14 mA), Nx 5 and 6 gave less output} 150 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 420 -130 0 0 {name=p13 lab=mid}
C {lab_pin.sym} 380 -100 0 0 {name=p14 lab=base}
C {lab_pin.sym} 420 -70 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=p16 lab=vss}
T {parallel half of the stage} 450 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 100 -400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 120 -430 0 0 {name=p17 lab=out_int}
C {lab_pin.sym} 80 -400 0 0 {name=p18 lab=casb}
C {lab_pin.sym} 120 -370 0 0 {name=p19 lab=mid}
C {lab_pin.sym} 120 -400 0 0 {name=p20 lab=vss}
T {same size as the lower stage, base on casb} 150 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 -400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 420 -430 0 0 {name=p21 lab=out_int}
C {lab_pin.sym} 380 -400 0 0 {name=p22 lab=casb}
C {lab_pin.sym} 420 -370 0 0 {name=p23 lab=mid}
C {lab_pin.sym} 420 -400 0 0 {name=p24 lab=vss}
T {parallel half of the cascode} 450 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 -500 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -530 0 0 {name=p25 lab=out_int}
C {lab_pin.sym} 700 -470 0 0 {name=p26 lab=out}
T {about 152 fF, series arm of the output match: with R5 and the match coil it presents 50 ohm at 29 GHz} 750 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -100 400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 370 0 0 {name=p29 lab=bias_hbt}
C {lab_pin.sym} -120 400 0 0 {name=p30 lab=bias_hbt}
C {lab_pin.sym} -80 430 0 0 {name=p31 lab=vss}
C {lab_pin.sym} -80 400 0 0 {name=p32 lab=vss}
T {reference, one sixteenth of the stage area. Its base needs no resistor, because the base coil drops only about 0.1 mV} -50 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=C4 model=cap_cmim w=40e-6 l=40e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=p35 lab=bias_hbt}
C {lab_pin.sym} 100 430 0 0 {name=p36 lab=vss}
T {absorbs the charge of the emit step at start-up} 150 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 700 0 0 {name=M1 l=2e-6 w=8e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 670 0 0 {name=p37 lab=ib_buf}
C {lab_pin.sym} -620 700 0 0 {name=p38 lab=ib_buf}
C {lab_pin.sym} -580 730 0 0 {name=p39 lab=vss}
C {lab_pin.sym} -580 700 0 0 {name=p40 lab=vss}
T {takes the 100 uA of ib_buf, long to cut the drain voltage error} -550 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=M2 l=2e-6 w=8e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 670 0 0 {name=p41 lab=bias_pmos}
C {lab_pin.sym} -320 700 0 0 {name=p42 lab=ib_buf}
C {lab_pin.sym} -280 730 0 0 {name=p43 lab=vss}
C {lab_pin.sym} -280 700 0 0 {name=p44 lab=vss}
T {100 uA to the pMOS mirror} -250 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 500 0 0 {name=M3 l=0.5e-6 w=2e-6 ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 470 0 0 {name=p45 lab=vcc}
C {lab_pin.sym} -320 500 0 0 {name=p46 lab=bias_pmos}
C {lab_pin.sym} -280 530 0 0 {name=p47 lab=bias_pmos}
C {lab_pin.sym} -280 500 0 0 {name=p48 lab=vcc}
T {pMOS mirror input} -250 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M4 l=0.5e-6 w=2e-6 ng=1 m=60 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=p49 lab=vcc}
C {lab_pin.sym} -20 500 0 0 {name=p50 lab=bias_pmos}
C {lab_pin.sym} 20 530 0 0 {name=p51 lab=bias_hbt}
C {lab_pin.sym} 20 500 0 0 {name=p52 lab=vcc}
T {1.5 mA, shared between the reference and the rsil shunt} 50 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 200 600 0 0 {name=R4 w=0.5e-6 l=72e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=p77 lab=bias_hbt}
C {lab_pin.sym} 200 630 0 0 {name=p78 lab=vss}
T {about 1 kohm, takes 0.9 mA at tt. Rsil rises with heat and with slow HBT corners while Vbe falls, so the stage runs about 9 mA with fast HBTs in the cold and 18 mA with slow ones in the heat, which narrows the gain spread} 250 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=p53 lab=vcc}
C {lab_pin.sym} 400 430 0 0 {name=p54 lab=vss}
T {supply decoupling at the match coil} 450 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M5 l=0.5e-6 w=2e-6 ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=p65 lab=vcc}
C {lab_pin.sym} 280 700 0 0 {name=p66 lab=bias_pmos}
C {lab_pin.sym} 320 730 0 0 {name=p67 lab=casb}
C {lab_pin.sym} 320 700 0 0 {name=p68 lab=vcc}
T {feeds the cascode base string in triode, casb 0.09 to 0.16 V below vcc} 350 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=R3 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 670 0 0 {name=p69 lab=casb}
C {lab_pin.sym} 600 730 0 0 {name=p70 lab=diode}
T {0.5 to 0.7 V over one Vbe, centres the cascode Vce near 0.95 V between 0.25 V and 1.6 V} 650 680 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 870 0 0 {name=p71 lab=diode}
C {lab_pin.sym} 580 900 0 0 {name=p72 lab=diode}
C {lab_pin.sym} 620 930 0 0 {name=p73 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=p74 lab=vss}
T {tracks the cascode Vbe} 650 880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 700 0 0 {name=C6 model=cap_cmim w=30e-6 l=30e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=p75 lab=casb}
C {lab_pin.sym} 900 730 0 0 {name=p76 lab=vss}
T {holds the cascode base at 29 GHz} 950 680 0 0 0.15 0.15 {}
T {Estimated wire loads, removed once drawn} 900 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -250 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 -280 0 0 {name=p55 lab=emit}
C {lab_pin.sym} 900 -220 0 0 {name=p56 lab=vss}
T {wire estimate} 950 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1060 -250 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1060 -280 0 0 {name=p57 lab=base}
C {lab_pin.sym} 1060 -220 0 0 {name=p58 lab=vss}
T {wire estimate} 1110 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1220 -250 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=p59 lab=mid}
C {lab_pin.sym} 1220 -220 0 0 {name=p60 lab=vss}
T {wire estimate} 1270 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1380 -250 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1380 -280 0 0 {name=p61 lab=out_int}
C {lab_pin.sym} 1380 -220 0 0 {name=p62 lab=vss}
T {wire estimate} 1430 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1540 -250 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1540 -280 0 0 {name=p63 lab=out}
C {lab_pin.sym} 1540 -220 0 0 {name=p64 lab=vss}
T {wire estimate} 1590 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 -750 0 0 {name=R5 w=8e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -780 0 0 {name=p79 lab=vcc}
C {lab_pin.sym} 700 -720 0 0 {name=p80 lab=out_int}
T {about 90 ohm beside the match coil, so the collector sees a source of about 75 ohm that the match turns into 50 ohm. 8 um wide, so the swing's 4.9 mA rms at fast_hot is 0.61 mA/um against the kit's 1.2} 750 -770 0 0 0.15 0.15 {}
