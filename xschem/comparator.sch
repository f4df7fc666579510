v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=det}
C {ipin.sym} -400 40 0 0 {name=p2 lab=sample}
C {ipin.sym} -400 80 0 0 {name=p3 lab=strobe}
C {ipin.sym} -400 120 0 0 {name=p4 lab=swap}
C {ipin.sym} -400 160 0 0 {name=p8 lab=shift}
C {opin.sym} -400 200 0 0 {name=p5 lab=decision}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=sample_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sample}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {drives the hold gate pMOS} 60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=sample_b}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=sample}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {half the width of MP1} 480 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=det}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=sample}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=hold}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {about 3 kohm, its injection is cancelled by the live gate} 900 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=det}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=sample_b}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=hold}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {twice MN2, for an even on resistance} 1320 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=det}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=live_on}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=live}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {open from strobe rise until the reset has settled, so kickback stays common mode} 1740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=det}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=live_off}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=live}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {twice MN3, for an even on resistance} 2160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l25 lab=hold}
C {lab_pin.sym} 2520 30 0 1 {name=l26 lab=vss}
T {1 pF hold} 2580 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2940 0 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2940 -30 0 1 {name=l27 lab=live}
C {lab_pin.sym} 2940 30 0 1 {name=l28 lab=vss}
T {matches C1 for the kickback} 3000 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l29 lab=swap_b}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=swap}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=vdd}
T {swap complement} 60 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l33 lab=swap_b}
C {lab_pin.sym} 400 300 0 0 {name=l34 lab=swap}
C {lab_pin.sym} 440 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 440 300 0 1 {name=l36 lab=vss}
T {half the width of MP4} 480 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=MN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l37 lab=live}
C {lab_pin.sym} 820 300 0 0 {name=l38 lab=swap_b}
C {lab_pin.sym} 860 330 0 1 {name=l39 lab=inp}
C {lab_pin.sym} 860 300 0 1 {name=l40 lab=vss}
T {straight path, swap low} 900 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 300 0 0 {name=MP5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 330 0 1 {name=l41 lab=live}
C {lab_pin.sym} 1240 300 0 0 {name=l42 lab=swap}
C {lab_pin.sym} 1280 270 0 1 {name=l43 lab=inp}
C {lab_pin.sym} 1280 300 0 1 {name=l44 lab=vdd}
T {twice MN5, for an even on resistance} 1320 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=MN6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l45 lab=hold}
C {lab_pin.sym} 1660 300 0 0 {name=l46 lab=swap_b}
C {lab_pin.sym} 1700 330 0 1 {name=l47 lab=inm}
C {lab_pin.sym} 1700 300 0 1 {name=l48 lab=vss}
T {straight path, swap low} 1740 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MP6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l49 lab=hold}
C {lab_pin.sym} 2080 300 0 0 {name=l50 lab=swap}
C {lab_pin.sym} 2120 270 0 1 {name=l51 lab=inm}
C {lab_pin.sym} 2120 300 0 1 {name=l52 lab=vdd}
T {twice MN6, for an even on resistance} 2160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 300 0 0 {name=MN7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 270 0 1 {name=l53 lab=live}
C {lab_pin.sym} 2500 300 0 0 {name=l54 lab=swap}
C {lab_pin.sym} 2540 330 0 1 {name=l55 lab=inm}
C {lab_pin.sym} 2540 300 0 1 {name=l56 lab=vss}
T {crossed path, swap high} 2580 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 300 0 0 {name=MP7 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 330 0 1 {name=l57 lab=live}
C {lab_pin.sym} 2920 300 0 0 {name=l58 lab=swap_b}
C {lab_pin.sym} 2960 270 0 1 {name=l59 lab=inm}
C {lab_pin.sym} 2960 300 0 1 {name=l60 lab=vdd}
T {twice MN7, for an even on resistance} 3000 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=hold}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=swap}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=inp}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=vss}
T {crossed path, swap high} 60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MP8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l65 lab=hold}
C {lab_pin.sym} 400 600 0 0 {name=l66 lab=swap_b}
C {lab_pin.sym} 440 570 0 1 {name=l67 lab=inp}
C {lab_pin.sym} 440 600 0 1 {name=l68 lab=vdd}
T {twice MN8, for an even on resistance} 480 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l69 lab=strobe_b}
C {lab_pin.sym} 820 600 0 0 {name=l70 lab=strobe}
C {lab_pin.sym} 860 570 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 860 600 0 1 {name=l72 lab=vdd}
T {strobe buffer} 900 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l73 lab=strobe_b}
C {lab_pin.sym} 1240 600 0 0 {name=l74 lab=strobe}
C {lab_pin.sym} 1280 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1280 600 0 1 {name=l76 lab=vss}
T {half the width of MP9} 1320 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MP32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l77 lab=strobe_d}
C {lab_pin.sym} 1660 600 0 0 {name=l78 lab=strobe_b}
C {lab_pin.sym} 1700 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1700 600 0 1 {name=l80 lab=vdd}
T {four stages hold the tail off until the live switch is open} 1740 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MN32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l81 lab=strobe_d}
C {lab_pin.sym} 2080 600 0 0 {name=l82 lab=strobe_b}
C {lab_pin.sym} 2120 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l84 lab=vss}
T {half the width of MP32} 2160 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 600 0 0 {name=MP38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 630 0 1 {name=l85 lab=strobe_db}
C {lab_pin.sym} 2500 600 0 0 {name=l86 lab=strobe_d}
C {lab_pin.sym} 2540 570 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2540 600 0 1 {name=l88 lab=vdd}
T {delay stage} 2580 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 600 0 0 {name=MN38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 570 0 1 {name=l89 lab=strobe_db}
C {lab_pin.sym} 2920 600 0 0 {name=l90 lab=strobe_d}
C {lab_pin.sym} 2960 630 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2960 600 0 1 {name=l92 lab=vss}
T {half the width of MP38} 3000 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP39 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l93 lab=strobe_dd}
C {lab_pin.sym} -20 900 0 0 {name=l94 lab=strobe_db}
C {lab_pin.sym} 20 870 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l96 lab=vdd}
T {delay stage} 60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=MN39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l97 lab=strobe_dd}
C {lab_pin.sym} 400 900 0 0 {name=l98 lab=strobe_db}
C {lab_pin.sym} 440 930 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 440 900 0 1 {name=l100 lab=vss}
T {half the width of MP39} 480 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 900 0 0 {name=MP33 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l101 lab=clock_b}
C {lab_pin.sym} 820 900 0 0 {name=l102 lab=strobe_dd}
C {lab_pin.sym} 860 870 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 860 900 0 1 {name=l104 lab=vdd}
T {drives the tail and five reset switches} 900 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 900 0 0 {name=MN33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l105 lab=clock_b}
C {lab_pin.sym} 1240 900 0 0 {name=l106 lab=strobe_dd}
C {lab_pin.sym} 1280 930 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1280 900 0 1 {name=l108 lab=vss}
T {half the width of MP33} 1320 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 900 0 0 {name=MP35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l109 lab=late0}
C {lab_pin.sym} 1660 900 0 0 {name=l110 lab=clock_b}
C {lab_pin.sym} 1700 870 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1700 900 0 1 {name=l112 lab=vdd}
T {delay after the reset} 1740 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MN35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l113 lab=late0}
C {lab_pin.sym} 2080 900 0 0 {name=l114 lab=clock_b}
C {lab_pin.sym} 2120 930 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2120 900 0 1 {name=l116 lab=vss}
T {half the width of MP35} 2160 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 900 0 0 {name=MP36 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 930 0 1 {name=l117 lab=late_b}
C {lab_pin.sym} 2500 900 0 0 {name=l118 lab=late0}
C {lab_pin.sym} 2540 870 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2540 900 0 1 {name=l120 lab=vdd}
T {long channel for a slow stage} 2580 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 900 0 0 {name=MN36 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 870 0 1 {name=l121 lab=late_b}
C {lab_pin.sym} 2920 900 0 0 {name=l122 lab=late0}
C {lab_pin.sym} 2960 930 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2960 900 0 1 {name=l124 lab=vss}
T {half the width of MP36} 3000 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP37 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l125 lab=late}
C {lab_pin.sym} -20 1200 0 0 {name=l126 lab=late_b}
C {lab_pin.sym} 20 1170 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l128 lab=vdd}
T {long channel for a slow stage} 60 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=MN37 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l129 lab=late}
C {lab_pin.sym} 400 1200 0 0 {name=l130 lab=late_b}
C {lab_pin.sym} 440 1230 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 440 1200 0 1 {name=l132 lab=vss}
T {half the width of MP37} 480 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=MP40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1230 0 1 {name=l133 lab=nor_mid}
C {lab_pin.sym} 820 1200 0 0 {name=l134 lab=strobe}
C {lab_pin.sym} 860 1170 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 860 1200 0 1 {name=l136 lab=vdd}
T {live_on, NOR of strobe and late} 900 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1200 0 0 {name=MP41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 1 {name=l137 lab=live_on}
C {lab_pin.sym} 1240 1200 0 0 {name=l138 lab=late}
C {lab_pin.sym} 1280 1170 0 1 {name=l139 lab=nor_mid}
C {lab_pin.sym} 1280 1200 0 1 {name=l140 lab=vdd}
T {series pMOS at twice the nMOS width} 1320 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=MN40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l141 lab=live_on}
C {lab_pin.sym} 1660 1200 0 0 {name=l142 lab=strobe}
C {lab_pin.sym} 1700 1230 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1700 1200 0 1 {name=l144 lab=vss}
T {NOR pull-down} 1740 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MN41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l145 lab=live_on}
C {lab_pin.sym} 2080 1200 0 0 {name=l146 lab=late}
C {lab_pin.sym} 2120 1230 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2120 1200 0 1 {name=l148 lab=vss}
T {NOR pull-down} 2160 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1200 0 0 {name=MP42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1230 0 1 {name=l149 lab=live_off}
C {lab_pin.sym} 2500 1200 0 0 {name=l150 lab=strobe_b}
C {lab_pin.sym} 2540 1170 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2540 1200 0 1 {name=l152 lab=vdd}
T {live_off, NAND of strobe_b and late_b} 2580 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1200 0 0 {name=MP43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1230 0 1 {name=l153 lab=live_off}
C {lab_pin.sym} 2920 1200 0 0 {name=l154 lab=late_b}
C {lab_pin.sym} 2960 1170 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2960 1200 0 1 {name=l156 lab=vdd}
T {NAND pull-up} 3000 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l157 lab=live_off}
C {lab_pin.sym} -20 1500 0 0 {name=l158 lab=strobe_b}
C {lab_pin.sym} 20 1530 0 1 {name=l159 lab=nand_mid}
C {lab_pin.sym} 20 1500 0 1 {name=l160 lab=vss}
T {series pull-down} 60 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1500 0 0 {name=MN43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 1 {name=l161 lab=nand_mid}
C {lab_pin.sym} 400 1500 0 0 {name=l162 lab=late_b}
C {lab_pin.sym} 440 1530 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 440 1500 0 1 {name=l164 lab=vss}
T {series pull-down} 480 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1500 0 0 {name=MP10 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l165 lab=tail}
C {lab_pin.sym} 820 1500 0 0 {name=l166 lab=clock_b}
C {lab_pin.sym} 860 1470 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 860 1500 0 1 {name=l168 lab=vdd}
T {tail, on while strobe is high; narrow and 0.3 um long, so the pair's current and overdrive stay low at low det at fast_hot, yet slow_cold decides within 5 ns} 900 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1500 0 0 {name=MP11 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l169 lab=x1}
C {lab_pin.sym} 1240 1500 0 0 {name=l170 lab=inp}
C {lab_pin.sym} 1280 1470 0 1 {name=l171 lab=tail}
C {lab_pin.sym} 1280 1500 0 1 {name=l172 lab=vdd}
T {wide, near weak inversion at the tail's current, so the latch's offset referred to the input stays small} 1320 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1500 0 0 {name=MP12 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l173 lab=x2}
C {lab_pin.sym} 1660 1500 0 0 {name=l174 lab=inm}
C {lab_pin.sym} 1700 1470 0 1 {name=l175 lab=tail}
C {lab_pin.sym} 1700 1500 0 1 {name=l176 lab=vdd}
T {well on vdd, so the tail swing does not kick the inputs} 1740 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=MP13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l177 lab=o1}
C {lab_pin.sym} 2080 1500 0 0 {name=l178 lab=o2}
C {lab_pin.sym} 2120 1470 0 1 {name=l179 lab=x1}
C {lab_pin.sym} 2120 1500 0 1 {name=l180 lab=vdd}
T {2 um2 keeps the latch offset small} 2160 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1500 0 0 {name=MP14 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1530 0 1 {name=l181 lab=o2}
C {lab_pin.sym} 2500 1500 0 0 {name=l182 lab=o1}
C {lab_pin.sym} 2540 1470 0 1 {name=l183 lab=x2}
C {lab_pin.sym} 2540 1500 0 1 {name=l184 lab=vdd}
T {matches MP13} 2580 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1500 0 0 {name=MN15 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1470 0 1 {name=l185 lab=o1}
C {lab_pin.sym} 2920 1500 0 0 {name=l186 lab=o2}
C {lab_pin.sym} 2960 1530 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2960 1500 0 1 {name=l188 lab=vss}
T {large, because nMOS mismatch dominates the latch offset} 3000 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN16 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l189 lab=o2}
C {lab_pin.sym} -20 1800 0 0 {name=l190 lab=o1}
C {lab_pin.sym} 20 1830 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l192 lab=vss}
T {matches MN15} 60 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1800 0 0 {name=MN17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 1 {name=l193 lab=x1}
C {lab_pin.sym} 400 1800 0 0 {name=l194 lab=clock_b}
C {lab_pin.sym} 440 1830 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 440 1800 0 1 {name=l196 lab=vss}
T {reset} 480 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1800 0 0 {name=MN18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1770 0 1 {name=l197 lab=x2}
C {lab_pin.sym} 820 1800 0 0 {name=l198 lab=clock_b}
C {lab_pin.sym} 860 1830 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 860 1800 0 1 {name=l200 lab=vss}
T {reset} 900 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1800 0 0 {name=MN19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1770 0 1 {name=l201 lab=o1}
C {lab_pin.sym} 1240 1800 0 0 {name=l202 lab=clock_b}
C {lab_pin.sym} 1280 1830 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1280 1800 0 1 {name=l204 lab=vss}
T {reset} 1320 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1800 0 0 {name=MN20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 1 {name=l205 lab=o2}
C {lab_pin.sym} 1660 1800 0 0 {name=l206 lab=clock_b}
C {lab_pin.sym} 1700 1830 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1700 1800 0 1 {name=l208 lab=vss}
T {reset} 1740 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MN34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l209 lab=tail}
C {lab_pin.sym} 2080 1800 0 0 {name=l210 lab=clock_b}
C {lab_pin.sym} 2120 1830 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2120 1800 0 1 {name=l212 lab=vss}
T {grounds the tail in reset, so the input gate charge is the same at every sample} 2160 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1800 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1830 0 1 {name=l213 lab=o1b}
C {lab_pin.sym} 2500 1800 0 0 {name=l214 lab=o1}
C {lab_pin.sym} 2540 1770 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2540 1800 0 1 {name=l216 lab=vdd}
T {equal loads on both outputs} 2580 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1800 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1770 0 1 {name=l217 lab=o1b}
C {lab_pin.sym} 2920 1800 0 0 {name=l218 lab=o1}
C {lab_pin.sym} 2960 1830 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2960 1800 0 1 {name=l220 lab=vss}
T {half the width of MP21} 3000 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MP22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l221 lab=o2b}
C {lab_pin.sym} -20 2100 0 0 {name=l222 lab=o2}
C {lab_pin.sym} 20 2070 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 20 2100 0 1 {name=l224 lab=vdd}
T {equal loads on both outputs} 60 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2100 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2070 0 1 {name=l225 lab=o2b}
C {lab_pin.sym} 400 2100 0 0 {name=l226 lab=o2}
C {lab_pin.sym} 440 2130 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 440 2100 0 1 {name=l228 lab=vss}
T {half the width of MP22} 480 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2100 0 0 {name=MN23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2070 0 1 {name=l229 lab=o2b}
C {lab_pin.sym} 820 2100 0 0 {name=l230 lab=swap_b}
C {lab_pin.sym} 860 2130 0 1 {name=l231 lab=set_b}
C {lab_pin.sym} 860 2100 0 1 {name=l232 lab=vss}
T {set from o2 with swap low} 900 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2100 0 0 {name=MP23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 1 {name=l233 lab=o2b}
C {lab_pin.sym} 1240 2100 0 0 {name=l234 lab=swap}
C {lab_pin.sym} 1280 2070 0 1 {name=l235 lab=set_b}
C {lab_pin.sym} 1280 2100 0 1 {name=l236 lab=vdd}
T {twice MN23, for an even on resistance} 1320 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2100 0 0 {name=MN24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2070 0 1 {name=l237 lab=o1b}
C {lab_pin.sym} 1660 2100 0 0 {name=l238 lab=swap_b}
C {lab_pin.sym} 1700 2130 0 1 {name=l239 lab=reset_b}
C {lab_pin.sym} 1700 2100 0 1 {name=l240 lab=vss}
T {reset from o1 with swap low} 1740 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2100 0 0 {name=MP24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 1 {name=l241 lab=o1b}
C {lab_pin.sym} 2080 2100 0 0 {name=l242 lab=swap}
C {lab_pin.sym} 2120 2070 0 1 {name=l243 lab=reset_b}
C {lab_pin.sym} 2120 2100 0 1 {name=l244 lab=vdd}
T {twice MN24, for an even on resistance} 2160 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2100 0 0 {name=MN25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2070 0 1 {name=l245 lab=o1b}
C {lab_pin.sym} 2500 2100 0 0 {name=l246 lab=swap}
C {lab_pin.sym} 2540 2130 0 1 {name=l247 lab=set_b}
C {lab_pin.sym} 2540 2100 0 1 {name=l248 lab=vss}
T {set from o1 with swap high} 2580 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 2100 0 0 {name=MP25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2130 0 1 {name=l249 lab=o1b}
C {lab_pin.sym} 2920 2100 0 0 {name=l250 lab=swap_b}
C {lab_pin.sym} 2960 2070 0 1 {name=l251 lab=set_b}
C {lab_pin.sym} 2960 2100 0 1 {name=l252 lab=vdd}
T {twice MN25, for an even on resistance} 3000 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l253 lab=o2b}
C {lab_pin.sym} -20 2400 0 0 {name=l254 lab=swap}
C {lab_pin.sym} 20 2430 0 1 {name=l255 lab=reset_b}
C {lab_pin.sym} 20 2400 0 1 {name=l256 lab=vss}
T {reset from o2 with swap high} 60 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2400 0 0 {name=MP26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2430 0 1 {name=l257 lab=o2b}
C {lab_pin.sym} 400 2400 0 0 {name=l258 lab=swap_b}
C {lab_pin.sym} 440 2370 0 1 {name=l259 lab=reset_b}
C {lab_pin.sym} 440 2400 0 1 {name=l260 lab=vdd}
T {twice MN26, for an even on resistance} 480 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2400 0 0 {name=MP27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2430 0 1 {name=l261 lab=q}
C {lab_pin.sym} 820 2400 0 0 {name=l262 lab=set_b}
C {lab_pin.sym} 860 2370 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 860 2400 0 1 {name=l264 lab=vdd}
T {NAND of set_b and qb, minimum logic size} 900 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2400 0 0 {name=MP28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2430 0 1 {name=l265 lab=q}
C {lab_pin.sym} 1240 2400 0 0 {name=l266 lab=qb}
C {lab_pin.sym} 1280 2370 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1280 2400 0 1 {name=l268 lab=vdd}
T {minimum logic size} 1320 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2400 0 0 {name=MN27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 1 {name=l269 lab=q}
C {lab_pin.sym} 1660 2400 0 0 {name=l270 lab=set_b}
C {lab_pin.sym} 1700 2430 0 1 {name=l271 lab=stack_q}
C {lab_pin.sym} 1700 2400 0 1 {name=l272 lab=vss}
T {series pull-down} 1740 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=MN28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l273 lab=stack_q}
C {lab_pin.sym} 2080 2400 0 0 {name=l274 lab=qb}
C {lab_pin.sym} 2120 2430 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 2120 2400 0 1 {name=l276 lab=vss}
T {series pull-down} 2160 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2400 0 0 {name=MP29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2430 0 1 {name=l277 lab=qb}
C {lab_pin.sym} 2500 2400 0 0 {name=l278 lab=reset_b}
C {lab_pin.sym} 2540 2370 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 2540 2400 0 1 {name=l280 lab=vdd}
T {NAND of reset_b and q} 2580 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 2400 0 0 {name=MP30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2430 0 1 {name=l281 lab=qb}
C {lab_pin.sym} 2920 2400 0 0 {name=l282 lab=q}
C {lab_pin.sym} 2960 2370 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 2960 2400 0 1 {name=l284 lab=vdd}
T {minimum logic size} 3000 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MN29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l285 lab=qb}
C {lab_pin.sym} -20 2700 0 0 {name=l286 lab=reset_b}
C {lab_pin.sym} 20 2730 0 1 {name=l287 lab=stack_qb}
C {lab_pin.sym} 20 2700 0 1 {name=l288 lab=vss}
T {series pull-down} 60 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2700 0 0 {name=MN30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2670 0 1 {name=l289 lab=stack_qb}
C {lab_pin.sym} 400 2700 0 0 {name=l290 lab=q}
C {lab_pin.sym} 440 2730 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 440 2700 0 1 {name=l292 lab=vss}
T {series pull-down} 480 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2700 0 0 {name=MP31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2730 0 1 {name=l293 lab=decision}
C {lab_pin.sym} 820 2700 0 0 {name=l294 lab=qb}
C {lab_pin.sym} 860 2670 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 860 2700 0 1 {name=l296 lab=vdd}
T {buffers the output} 900 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2700 0 0 {name=MN31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2670 0 1 {name=l297 lab=decision}
C {lab_pin.sym} 1240 2700 0 0 {name=l298 lab=qb}
C {lab_pin.sym} 1280 2730 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 1280 2700 0 1 {name=l300 lab=vss}
T {half the width of MP31} 1320 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2700 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 2670 0 1 {name=l301 lab=hold}
C {lab_pin.sym} 1680 2730 0 1 {name=l302 lab=vss}
T {wire estimate} 1740 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2700 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 2670 0 1 {name=l303 lab=live}
C {lab_pin.sym} 2100 2730 0 1 {name=l304 lab=vss}
T {wire estimate} 2160 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 2700 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2520 2670 0 1 {name=l305 lab=inp}
C {lab_pin.sym} 2520 2730 0 1 {name=l306 lab=vss}
T {wire estimate} 2580 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2940 2700 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2940 2670 0 1 {name=l307 lab=inm}
C {lab_pin.sym} 2940 2730 0 1 {name=l308 lab=vss}
T {wire estimate} 3000 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 1 {name=l309 lab=tail}
C {lab_pin.sym} 0 3030 0 1 {name=l310 lab=vss}
T {wire estimate} 60 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 420 3000 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l311 lab=x1}
C {lab_pin.sym} 420 3030 0 1 {name=l312 lab=vss}
T {wire estimate} 480 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 840 3000 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 2970 0 1 {name=l313 lab=x2}
C {lab_pin.sym} 840 3030 0 1 {name=l314 lab=vss}
T {wire estimate} 900 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3000 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 2970 0 1 {name=l315 lab=o1}
C {lab_pin.sym} 1260 3030 0 1 {name=l316 lab=vss}
T {wire estimate} 1320 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1680 3000 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 2970 0 1 {name=l317 lab=o2}
C {lab_pin.sym} 1680 3030 0 1 {name=l318 lab=vss}
T {wire estimate} 1740 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3000 0 0 {name=MP44 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 1 {name=l400 lab=vdd}
C {lab_pin.sym} 2080 3000 0 0 {name=l401 lab=sample_b}
C {lab_pin.sym} 2120 3030 0 1 {name=l402 lab=tsample_a}
C {lab_pin.sym} 2120 3000 0 1 {name=l403 lab=vdd}
T {long channel, so the threshold step follows the hold switch opening} 2160 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 3000 0 0 {name=MN44 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2970 0 1 {name=l404 lab=tsample_a}
C {lab_pin.sym} 2500 3000 0 0 {name=l405 lab=sample_b}
C {lab_pin.sym} 2540 3030 0 1 {name=l406 lab=vss}
C {lab_pin.sym} 2540 3000 0 1 {name=l407 lab=vss}
T {half the width of MP44} 2580 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 3000 0 0 {name=MP45 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2970 0 1 {name=l408 lab=vdd}
C {lab_pin.sym} 2920 3000 0 0 {name=l409 lab=tsample_a}
C {lab_pin.sym} 2960 3030 0 1 {name=l410 lab=tsample_b}
C {lab_pin.sym} 2960 3000 0 1 {name=l411 lab=vdd}
T {long channel delay stage} 3000 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MN45 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l412 lab=tsample_b}
C {lab_pin.sym} -20 3300 0 0 {name=l413 lab=tsample_a}
C {lab_pin.sym} 20 3330 0 1 {name=l414 lab=vss}
C {lab_pin.sym} 20 3300 0 1 {name=l415 lab=vss}
T {half the width of MP45} 60 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3300 0 0 {name=MP46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3270 0 1 {name=l416 lab=vdd}
C {lab_pin.sym} 400 3300 0 0 {name=l417 lab=tsample_b}
C {lab_pin.sym} 440 3330 0 1 {name=l418 lab=tsample}
C {lab_pin.sym} 440 3300 0 1 {name=l419 lab=vdd}
T {drives C12} 480 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3300 0 0 {name=MN46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3270 0 1 {name=l420 lab=tsample}
C {lab_pin.sym} 820 3300 0 0 {name=l421 lab=tsample_b}
C {lab_pin.sym} 860 3330 0 1 {name=l422 lab=vss}
C {lab_pin.sym} 860 3300 0 1 {name=l423 lab=vss}
T {half the width of MP46} 900 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3300 0 0 {name=MP47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3270 0 1 {name=l424 lab=vdd}
C {lab_pin.sym} 1240 3300 0 0 {name=l425 lab=shift}
C {lab_pin.sym} 1280 3330 0 1 {name=l426 lab=shift_b}
C {lab_pin.sym} 1280 3300 0 1 {name=l427 lab=vdd}
T {shift complement} 1320 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3300 0 0 {name=MN47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3270 0 1 {name=l428 lab=shift_b}
C {lab_pin.sym} 1660 3300 0 0 {name=l429 lab=shift}
C {lab_pin.sym} 1700 3330 0 1 {name=l430 lab=vss}
C {lab_pin.sym} 1700 3300 0 1 {name=l431 lab=vss}
T {half the width of MP47} 1740 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3300 0 0 {name=MP48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3270 0 1 {name=l432 lab=vdd}
C {lab_pin.sym} 2080 3300 0 0 {name=l433 lab=shift_b}
C {lab_pin.sym} 2120 3330 0 1 {name=l434 lab=tshift}
C {lab_pin.sym} 2120 3300 0 1 {name=l435 lab=vdd}
T {drives C13 from vdd, like MP46} 2160 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 3300 0 0 {name=MN48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 3270 0 1 {name=l436 lab=tshift}
C {lab_pin.sym} 2500 3300 0 0 {name=l437 lab=shift_b}
C {lab_pin.sym} 2540 3330 0 1 {name=l438 lab=vss}
C {lab_pin.sym} 2540 3300 0 1 {name=l439 lab=vss}
T {half the width of MP48} 2580 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2940 3600 0 0 {name=C12 model=cap_cmim w=2e-6 l=5.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2940 3570 0 1 {name=l440 lab=hold}
C {lab_pin.sym} 2940 3630 0 1 {name=l441 lab=tsample}
T {about 17 mV of T_fall at vdd 1.2 V on the 1 pF hold and the pair's gates} 3000 3650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=C13 model=cap_cmim w=2e-6 l=6.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3870 0 1 {name=l442 lab=hold}
C {lab_pin.sym} 0 3930 0 1 {name=l443 lab=tshift}
T {a fifth more than C12, so shift moves hold by T_fall + T_rise} 60 3950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 3900 0 0 {name=C14 model=cap_cmim w=2e-6 l=12.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 3870 0 1 {name=l444 lab=live}
C {lab_pin.sym} 420 3930 0 1 {name=l445 lab=vss}
T {as much as C12 and C13 together, to match the hold side's load} 480 3950 0 0 0.15 0.15 {}
T {C3 to C11 are wire estimates until the block is drawn.} 0 4400 0 0 0.2 0.2 {}
T {decision is high when det is above the held sample, for both states of swap.} 0 4440 0 0 0.2 0.2 {}
T {When sample falls, C12 lowers hold by T_fall; shift high then raises it by T_fall + T_rise. So held - T_fall is compared with shift low and held + T_rise with shift high. The free-running amplitude falls with the code, so a fall needs the larger threshold.} 0 4480 0 0 0.2 0.2 {}
T {shift must be low while sample is high, and change only while strobe is low.} 0 4520 0 0 0.2 0.2 {}
