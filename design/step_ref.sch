v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_vcm lab=vcm}
C {opin.sym} -400 40 0 0 {name=p_vstep lab=vstep}
C {ipin.sym} -400 80 0 0 {name=p_en lab=en}
C {iopin.sym} -400 120 0 0 {name=p_ibias lab=ibias}
C {iopin.sym} -400 160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p_vss lab=vss}
T {bias and enable} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MB l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {diode for the 4 nA bank leg, small so it starts fast} 40 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MBoff l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {holds the mirror off, narrow to leak little} 340 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MTa l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=tail_switch}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 720 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=vdd}
T {tail, 2 units of MB} 640 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MTb l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=tail_switch}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1020 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=vdd}
T {tail unit} 940 50 0 0 0.16 0.16 {}
T {The tail runs at twice the bank leg so that the large pair and load gates charge within 100 us of en.} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MTs l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 680 200 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 720 170 0 1 {name=l19 lab=tail_switch}
C {lab_pin.sym} 720 200 0 1 {name=l20 lab=vdd}
T {tail switch} 640 250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=MEp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l21 lab=en_b}
C {lab_pin.sym} 1880 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1920 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1920 0 0 1 {name=l24 lab=vdd}
T {enable inverter} 1840 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=MEn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l25 lab=en_b}
C {lab_pin.sym} 1880 200 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1920 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1920 200 0 1 {name=l28 lab=vss}
T {enable inverter} 1840 250 0 0 0.16 0.16 {}
T {offset pair} 0 360 0 0 0.3 0.3 {}
T {vstep sits n UT ln(13/7) above vcm because the vstep side has more units at the same current.} 0 400 0 0 0.2 0.2 {}
T {Pair wells are tied to the tail for headroom at ss_cold.} 0 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=M1a l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l29 lab=left}
C {lab_pin.sym} 80 600 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} 120 570 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 120 600 0 1 {name=l32 lab=tail}
T {vcm unit, long so VSG stays above 4 UT at ff_hot} 40 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M1b l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l33 lab=left}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=vcm}
C {lab_pin.sym} 420 570 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 420 600 0 1 {name=l36 lab=tail}
T {vcm unit} 340 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=M1c l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l37 lab=left}
C {lab_pin.sym} 680 600 0 0 {name=l38 lab=vcm}
C {lab_pin.sym} 720 570 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 720 600 0 1 {name=l40 lab=tail}
T {vcm unit} 640 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M1d l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l41 lab=left}
C {lab_pin.sym} 980 600 0 0 {name=l42 lab=vcm}
C {lab_pin.sym} 1020 570 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1020 600 0 1 {name=l44 lab=tail}
T {vcm unit} 940 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=M1e l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l45 lab=left}
C {lab_pin.sym} 1280 600 0 0 {name=l46 lab=vcm}
C {lab_pin.sym} 1320 570 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1320 600 0 1 {name=l48 lab=tail}
T {vcm unit} 1240 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M1f l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l49 lab=left}
C {lab_pin.sym} 1580 600 0 0 {name=l50 lab=vcm}
C {lab_pin.sym} 1620 570 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1620 600 0 1 {name=l52 lab=tail}
T {vcm unit} 1540 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 600 0 0 {name=M1g l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 630 0 1 {name=l53 lab=left}
C {lab_pin.sym} 1880 600 0 0 {name=l54 lab=vcm}
C {lab_pin.sym} 1920 570 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 1920 600 0 1 {name=l56 lab=tail}
T {vcm unit} 1840 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=M2a l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 630 0 1 {name=l57 lab=vstep}
C {lab_pin.sym} 2180 600 0 0 {name=l58 lab=vstep}
C {lab_pin.sym} 2220 570 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 2220 600 0 1 {name=l60 lab=tail}
T {vstep unit, same as the vcm units} 2140 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=M2b l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 630 0 1 {name=l61 lab=vstep}
C {lab_pin.sym} 2480 600 0 0 {name=l62 lab=vstep}
C {lab_pin.sym} 2520 570 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 2520 600 0 1 {name=l64 lab=tail}
T {vstep unit} 2440 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=M2c l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 1 {name=l65 lab=vstep}
C {lab_pin.sym} 2780 600 0 0 {name=l66 lab=vstep}
C {lab_pin.sym} 2820 570 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 2820 600 0 1 {name=l68 lab=tail}
T {vstep unit} 2740 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 600 0 0 {name=M2d l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 630 0 1 {name=l69 lab=vstep}
C {lab_pin.sym} 3080 600 0 0 {name=l70 lab=vstep}
C {lab_pin.sym} 3120 570 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 3120 600 0 1 {name=l72 lab=tail}
T {vstep unit} 3040 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 600 0 0 {name=M2e l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 630 0 1 {name=l73 lab=vstep}
C {lab_pin.sym} 3380 600 0 0 {name=l74 lab=vstep}
C {lab_pin.sym} 3420 570 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 3420 600 0 1 {name=l76 lab=tail}
T {vstep unit} 3340 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 600 0 0 {name=M2f l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 630 0 1 {name=l77 lab=vstep}
C {lab_pin.sym} 3680 600 0 0 {name=l78 lab=vstep}
C {lab_pin.sym} 3720 570 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 3720 600 0 1 {name=l80 lab=tail}
T {vstep unit} 3640 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 600 0 0 {name=M2g l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 630 0 1 {name=l81 lab=vstep}
C {lab_pin.sym} 3980 600 0 0 {name=l82 lab=vstep}
C {lab_pin.sym} 4020 570 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 4020 600 0 1 {name=l84 lab=tail}
T {vstep unit} 3940 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 600 0 0 {name=M2h l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 630 0 1 {name=l85 lab=vstep}
C {lab_pin.sym} 4280 600 0 0 {name=l86 lab=vstep}
C {lab_pin.sym} 4320 570 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 4320 600 0 1 {name=l88 lab=tail}
T {vstep unit} 4240 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 600 0 0 {name=M2i l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 630 0 1 {name=l89 lab=vstep}
C {lab_pin.sym} 4580 600 0 0 {name=l90 lab=vstep}
C {lab_pin.sym} 4620 570 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 4620 600 0 1 {name=l92 lab=tail}
T {vstep unit} 4540 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 600 0 0 {name=M2j l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 630 0 1 {name=l93 lab=vstep}
C {lab_pin.sym} 4880 600 0 0 {name=l94 lab=vstep}
C {lab_pin.sym} 4920 570 0 1 {name=l95 lab=tail}
C {lab_pin.sym} 4920 600 0 1 {name=l96 lab=tail}
T {vstep unit} 4840 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 600 0 0 {name=M2k l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 630 0 1 {name=l97 lab=vstep}
C {lab_pin.sym} 5180 600 0 0 {name=l98 lab=vstep}
C {lab_pin.sym} 5220 570 0 1 {name=l99 lab=tail}
C {lab_pin.sym} 5220 600 0 1 {name=l100 lab=tail}
T {vstep unit} 5140 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 600 0 0 {name=M2l l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 630 0 1 {name=l101 lab=vstep}
C {lab_pin.sym} 5480 600 0 0 {name=l102 lab=vstep}
C {lab_pin.sym} 5520 570 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 5520 600 0 1 {name=l104 lab=tail}
T {vstep unit} 5440 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 600 0 0 {name=M2m l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 630 0 1 {name=l105 lab=vstep}
C {lab_pin.sym} 5780 600 0 0 {name=l106 lab=vstep}
C {lab_pin.sym} 5820 570 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 5820 600 0 1 {name=l108 lab=tail}
T {vstep unit} 5740 650 0 0 0.16 0.16 {}
T {mirror load} 0 760 0 0 0.3 0.3 {}
T {Thick-oxide nMOS keep the diode above 4 UT at ff_hot, where a thin-oxide diode sits near 40 mV.} 0 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 950 0 0 {name=M3 l=10u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 920 0 1 {name=l109 lab=left}
C {lab_pin.sym} 80 950 0 0 {name=l110 lab=left}
C {lab_pin.sym} 120 980 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 120 950 0 1 {name=l112 lab=vss}
T {mirror diode, large area for matching} 40 1000 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 950 0 0 {name=M4 l=10u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 920 0 1 {name=l113 lab=vstep}
C {lab_pin.sym} 380 950 0 0 {name=l114 lab=left}
C {lab_pin.sym} 420 980 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 420 950 0 1 {name=l116 lab=vss}
T {mirror output, same as M3} 340 1000 0 0 0.16 0.16 {}
C {capa.sym} 700 950 0 0 {name=Cw_vstep m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 920 0 1 {name=l117 lab=vstep}
C {lab_pin.sym} 700 980 0 1 {name=l118 lab=vss}
T {estimated wire load to in_mux} 640 1000 0 0 0.16 0.16 {}
T {Cw capacitors are estimated wire loads.} 600 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 950 0 0 {name=MOt l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 920 0 1 {name=l119 lab=tail}
C {lab_pin.sym} 980 950 0 0 {name=l120 lab=en_b}
C {lab_pin.sym} 1020 980 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1020 950 0 1 {name=l122 lab=vss}
T {off-state pull-down of the tail, minimum size; without it the tail floats and the channel DC point fails} 940 1000 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 950 0 0 {name=MOs l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 920 0 1 {name=l123 lab=vstep}
C {lab_pin.sym} 1580 950 0 0 {name=l124 lab=en_b}
C {lab_pin.sym} 1620 980 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1620 950 0 1 {name=l126 lab=vss}
T {off-state pull-down of vstep, minimum size, off in test mode} 1540 1000 0 0 0.16 0.16 {}
