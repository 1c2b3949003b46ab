v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_test lab=test}
C {ipin.sym} -400 40 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 80 0 0 {name=p_cmp lab=cmp}
C {iopin.sym} -400 120 0 0 {name=p_irst lab=irst}
C {ipin.sym} -400 160 0 0 {name=p_sdo_m lab=sdo_m}
C {ipin.sym} -400 200 0 0 {name=p_valid_m lab=valid_m}
C {ipin.sym} -400 240 0 0 {name=p_hold_m lab=hold_m}
C {iopin.sym} -400 280 0 0 {name=p_vddm lab=vddm}
C {opin.sym} -400 320 0 0 {name=p_clk_m lab=clk_m}
C {opin.sym} -400 360 0 0 {name=p_cmp_m lab=cmp_m}
C {opin.sym} -400 400 0 0 {name=p_rst_n lab=rst_n}
C {opin.sym} -400 440 0 0 {name=p_sdo lab=sdo}
C {opin.sym} -400 480 0 0 {name=p_sdo_valid lab=sdo_valid}
C {opin.sym} -400 520 0 0 {name=p_hold lab=hold}
C {iopin.sym} -400 560 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p_vss lab=vss}
T {meter rail header} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MXp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=test_b}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=test}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {test inverter, drives the header gate} 40 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MXn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=test_b}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=test}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=vss}
T {test inverter} 40 250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MH l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=vddm}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=test_b}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {thick-oxide header, leaks pA when off} 340 50 0 0 0.16 0.16 {}
C {capa.sym} 700 0 0 0 {name=Cmeter_rail m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 -30 0 1 {name=l13 lab=vddm}
C {lab_pin.sym} 700 30 0 1 {name=l14 lab=vss}
T {estimated load of the meter's rail} 640 50 0 0 0.16 0.16 {}
T {isolation gates} 0 360 0 0 0.3 0.3 {}
T {Every gate runs from vdd so that its output is driven low while vddm is off. The test nMOS sits at the} 0 400 0 0 0.2 0.2 {}
T {bottom of each NAND stack, so an input left floating by the unpowered meter draws no current.} 0 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MCa1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l15 lab=clk_m_b}
C {lab_pin.sym} 80 600 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 120 570 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 120 600 0 1 {name=l18 lab=vdd}
T {nand pull-up} 40 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MCa2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l19 lab=clk_m_b}
C {lab_pin.sym} 380 600 0 0 {name=l20 lab=test}
C {lab_pin.sym} 420 570 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l22 lab=vdd}
T {nand pull-up} 340 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MCa3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l23 lab=clk_m_b}
C {lab_pin.sym} 80 800 0 0 {name=l24 lab=clk}
C {lab_pin.sym} 120 830 0 1 {name=l25 lab=clk_m_stack}
C {lab_pin.sym} 120 800 0 1 {name=l26 lab=vss}
T {nand stack} 40 850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MCa4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l27 lab=clk_m_stack}
C {lab_pin.sym} 380 800 0 0 {name=l28 lab=test}
C {lab_pin.sym} 420 830 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l30 lab=vss}
T {test at the bottom, narrow for leakage} 340 850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MCa5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l31 lab=clk_m}
C {lab_pin.sym} 680 600 0 0 {name=l32 lab=clk_m_b}
C {lab_pin.sym} 720 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 720 600 0 1 {name=l34 lab=vdd}
T {output inverter} 640 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MCa6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l35 lab=clk_m}
C {lab_pin.sym} 680 800 0 0 {name=l36 lab=clk_m_b}
C {lab_pin.sym} 720 830 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l38 lab=vss}
T {output inverter} 640 850 0 0 0.16 0.16 {}
C {capa.sym} 1000 700 0 0 {name=Cw_clk_m m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 670 0 1 {name=l39 lab=clk_m}
C {lab_pin.sym} 1000 730 0 1 {name=l40 lab=vss}
T {estimated wire load} 940 750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MCb1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l41 lab=cmp_m_b}
C {lab_pin.sym} 1280 600 0 0 {name=l42 lab=cmp}
C {lab_pin.sym} 1320 570 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1320 600 0 1 {name=l44 lab=vdd}
T {nand pull-up} 1240 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MCb2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l45 lab=cmp_m_b}
C {lab_pin.sym} 1580 600 0 0 {name=l46 lab=test}
C {lab_pin.sym} 1620 570 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l48 lab=vdd}
T {nand pull-up} 1540 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MCb3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l49 lab=cmp_m_b}
C {lab_pin.sym} 1280 800 0 0 {name=l50 lab=cmp}
C {lab_pin.sym} 1320 830 0 1 {name=l51 lab=cmp_m_stack}
C {lab_pin.sym} 1320 800 0 1 {name=l52 lab=vss}
T {nand stack} 1240 850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MCb4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l53 lab=cmp_m_stack}
C {lab_pin.sym} 1580 800 0 0 {name=l54 lab=test}
C {lab_pin.sym} 1620 830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l56 lab=vss}
T {test at the bottom, narrow for leakage} 1540 850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 600 0 0 {name=MCb5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 630 0 1 {name=l57 lab=cmp_m}
C {lab_pin.sym} 1880 600 0 0 {name=l58 lab=cmp_m_b}
C {lab_pin.sym} 1920 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1920 600 0 1 {name=l60 lab=vdd}
T {output inverter} 1840 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 0 {name=MCb6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 770 0 1 {name=l61 lab=cmp_m}
C {lab_pin.sym} 1880 800 0 0 {name=l62 lab=cmp_m_b}
C {lab_pin.sym} 1920 830 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1920 800 0 1 {name=l64 lab=vss}
T {output inverter} 1840 850 0 0 0.16 0.16 {}
C {capa.sym} 2200 700 0 0 {name=Cw_cmp_m m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 670 0 1 {name=l65 lab=cmp_m}
C {lab_pin.sym} 2200 730 0 1 {name=l66 lab=vss}
T {estimated wire load} 2140 750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=MCc1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 630 0 1 {name=l67 lab=sdo_b}
C {lab_pin.sym} 2480 600 0 0 {name=l68 lab=sdo_m}
C {lab_pin.sym} 2520 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2520 600 0 1 {name=l70 lab=vdd}
T {nand pull-up} 2440 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MCc2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 1 {name=l71 lab=sdo_b}
C {lab_pin.sym} 2780 600 0 0 {name=l72 lab=test}
C {lab_pin.sym} 2820 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2820 600 0 1 {name=l74 lab=vdd}
T {nand pull-up} 2740 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 800 0 0 {name=MCc3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l75 lab=sdo_b}
C {lab_pin.sym} 2480 800 0 0 {name=l76 lab=sdo_m}
C {lab_pin.sym} 2520 830 0 1 {name=l77 lab=sdo_stack}
C {lab_pin.sym} 2520 800 0 1 {name=l78 lab=vss}
T {nand stack} 2440 850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MCc4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l79 lab=sdo_stack}
C {lab_pin.sym} 2780 800 0 0 {name=l80 lab=test}
C {lab_pin.sym} 2820 830 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2820 800 0 1 {name=l82 lab=vss}
T {test at the bottom, narrow for leakage} 2740 850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 600 0 0 {name=MCc5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 630 0 1 {name=l83 lab=sdo}
C {lab_pin.sym} 3080 600 0 0 {name=l84 lab=sdo_b}
C {lab_pin.sym} 3120 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 3120 600 0 1 {name=l86 lab=vdd}
T {output inverter} 3040 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 800 0 0 {name=MCc6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 770 0 1 {name=l87 lab=sdo}
C {lab_pin.sym} 3080 800 0 0 {name=l88 lab=sdo_b}
C {lab_pin.sym} 3120 830 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 3120 800 0 1 {name=l90 lab=vss}
T {output inverter} 3040 850 0 0 0.16 0.16 {}
C {capa.sym} 3400 700 0 0 {name=Cw_sdo m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3400 670 0 1 {name=l91 lab=sdo}
C {lab_pin.sym} 3400 730 0 1 {name=l92 lab=vss}
T {estimated wire load} 3340 750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 600 0 0 {name=MCd1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 630 0 1 {name=l93 lab=sdo_valid_b}
C {lab_pin.sym} 3680 600 0 0 {name=l94 lab=valid_m}
C {lab_pin.sym} 3720 570 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 3720 600 0 1 {name=l96 lab=vdd}
T {nand pull-up} 3640 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 600 0 0 {name=MCd2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 630 0 1 {name=l97 lab=sdo_valid_b}
C {lab_pin.sym} 3980 600 0 0 {name=l98 lab=test}
C {lab_pin.sym} 4020 570 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 4020 600 0 1 {name=l100 lab=vdd}
T {nand pull-up} 3940 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 800 0 0 {name=MCd3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 770 0 1 {name=l101 lab=sdo_valid_b}
C {lab_pin.sym} 3680 800 0 0 {name=l102 lab=valid_m}
C {lab_pin.sym} 3720 830 0 1 {name=l103 lab=sdo_valid_stack}
C {lab_pin.sym} 3720 800 0 1 {name=l104 lab=vss}
T {nand stack} 3640 850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 800 0 0 {name=MCd4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 770 0 1 {name=l105 lab=sdo_valid_stack}
C {lab_pin.sym} 3980 800 0 0 {name=l106 lab=test}
C {lab_pin.sym} 4020 830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 4020 800 0 1 {name=l108 lab=vss}
T {test at the bottom, narrow for leakage} 3940 850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 600 0 0 {name=MCd5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 630 0 1 {name=l109 lab=sdo_valid}
C {lab_pin.sym} 4280 600 0 0 {name=l110 lab=sdo_valid_b}
C {lab_pin.sym} 4320 570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 4320 600 0 1 {name=l112 lab=vdd}
T {output inverter} 4240 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 800 0 0 {name=MCd6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 770 0 1 {name=l113 lab=sdo_valid}
C {lab_pin.sym} 4280 800 0 0 {name=l114 lab=sdo_valid_b}
C {lab_pin.sym} 4320 830 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 4320 800 0 1 {name=l116 lab=vss}
T {output inverter} 4240 850 0 0 0.16 0.16 {}
C {capa.sym} 4600 700 0 0 {name=Cw_sdo_valid m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4600 670 0 1 {name=l117 lab=sdo_valid}
C {lab_pin.sym} 4600 730 0 1 {name=l118 lab=vss}
T {estimated wire load} 4540 750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 600 0 0 {name=MCe1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 630 0 1 {name=l119 lab=hold_b}
C {lab_pin.sym} 4880 600 0 0 {name=l120 lab=hold_m}
C {lab_pin.sym} 4920 570 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 4920 600 0 1 {name=l122 lab=vdd}
T {nand pull-up} 4840 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 600 0 0 {name=MCe2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 630 0 1 {name=l123 lab=hold_b}
C {lab_pin.sym} 5180 600 0 0 {name=l124 lab=test}
C {lab_pin.sym} 5220 570 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 5220 600 0 1 {name=l126 lab=vdd}
T {nand pull-up} 5140 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 800 0 0 {name=MCe3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 770 0 1 {name=l127 lab=hold_b}
C {lab_pin.sym} 4880 800 0 0 {name=l128 lab=hold_m}
C {lab_pin.sym} 4920 830 0 1 {name=l129 lab=hold_stack}
C {lab_pin.sym} 4920 800 0 1 {name=l130 lab=vss}
T {nand stack} 4840 850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 800 0 0 {name=MCe4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 770 0 1 {name=l131 lab=hold_stack}
C {lab_pin.sym} 5180 800 0 0 {name=l132 lab=test}
C {lab_pin.sym} 5220 830 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 5220 800 0 1 {name=l134 lab=vss}
T {test at the bottom, narrow for leakage} 5140 850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 600 0 0 {name=MCe5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 630 0 1 {name=l135 lab=hold}
C {lab_pin.sym} 5480 600 0 0 {name=l136 lab=hold_b}
C {lab_pin.sym} 5520 570 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 5520 600 0 1 {name=l138 lab=vdd}
T {output inverter} 5440 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 800 0 0 {name=MCe6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 770 0 1 {name=l139 lab=hold}
C {lab_pin.sym} 5480 800 0 0 {name=l140 lab=hold_b}
C {lab_pin.sym} 5520 830 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 5520 800 0 1 {name=l142 lab=vss}
T {output inverter} 5440 850 0 0 0.16 0.16 {}
C {capa.sym} 5800 700 0 0 {name=Cw_hold m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5800 670 0 1 {name=l143 lab=hold}
C {lab_pin.sym} 5800 730 0 1 {name=l144 lab=vss}
T {estimated wire load} 5740 750 0 0 0.16 0.16 {}
T {Logic nMOS are minimum length and logic pMOS 0.5 um long, which gives the lowest leakage in this kit.} 0 950 0 0 0.2 0.2 {}
T {Cw capacitors are estimated wire loads.} 0 975 0 0 0.2 0.2 {}
T {reset delay} 0 1100 0 0 0.3 0.3 {}
T {The 4 nA bank leg charges the timing capacitor to the trigger threshold in about 20 us.} 0 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1300 0 0 {name=MR l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1330 0 1 {name=l145 lab=irst}
C {lab_pin.sym} 80 1300 0 0 {name=l146 lab=irst}
C {lab_pin.sym} 120 1270 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 120 1300 0 1 {name=l148 lab=vdd}
T {diode for the 4 nA bank leg} 40 1350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MRoff l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l149 lab=irst}
C {lab_pin.sym} 380 1300 0 0 {name=l150 lab=test}
C {lab_pin.sym} 420 1270 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 420 1300 0 1 {name=l152 lab=vdd}
T {holds the mirror off, narrow to leak little} 340 1350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=MC l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1330 0 1 {name=l153 lab=charge_switch}
C {lab_pin.sym} 680 1300 0 0 {name=l154 lab=irst}
C {lab_pin.sym} 720 1270 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 720 1300 0 1 {name=l156 lab=vdd}
T {charging copy 1:1} 640 1350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=MCs l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1530 0 1 {name=l157 lab=ramp}
C {lab_pin.sym} 680 1500 0 0 {name=l158 lab=test_b}
C {lab_pin.sym} 720 1470 0 1 {name=l159 lab=charge_switch}
C {lab_pin.sym} 720 1500 0 1 {name=l160 lab=vdd}
T {charge switch} 640 1550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l161 lab=ramp}
C {lab_pin.sym} 980 1500 0 0 {name=l162 lab=test_b}
C {lab_pin.sym} 1020 1530 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1020 1500 0 1 {name=l164 lab=vss}
T {discharges the ramp, short for low leakage} 940 1550 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1500 0 0 {name=Ctime model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1470 0 1 {name=l165 lab=ramp}
C {lab_pin.sym} 1300 1530 0 1 {name=l166 lab=vss}
T {timing capacitor, about 110 fF} 1240 1550 0 0 0.16 0.16 {}
T {schmitt trigger and output} 1600 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1500 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1470 0 1 {name=l167 lab=schmitt_n}
C {lab_pin.sym} 1680 1500 0 0 {name=l168 lab=ramp}
C {lab_pin.sym} 1720 1530 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1720 1500 0 1 {name=l170 lab=vss}
T {short, it holds off vdd through MS3 when test is low} 1640 1550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1700 0 0 {name=MS2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1670 0 1 {name=l171 lab=schmitt}
C {lab_pin.sym} 1680 1700 0 0 {name=l172 lab=ramp}
C {lab_pin.sym} 1720 1730 0 1 {name=l173 lab=schmitt_n}
C {lab_pin.sym} 1720 1700 0 1 {name=l174 lab=vss}
T {long to limit the current} 1640 1750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MS3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1980 1500 0 0 {name=l176 lab=schmitt}
C {lab_pin.sym} 2020 1530 0 1 {name=l177 lab=schmitt_n}
C {lab_pin.sym} 2020 1500 0 1 {name=l178 lab=vss}
T {feedback, sets the rising threshold} 1940 1550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1300 0 0 {name=MS4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1330 0 1 {name=l179 lab=schmitt_p}
C {lab_pin.sym} 2280 1300 0 0 {name=l180 lab=ramp}
C {lab_pin.sym} 2320 1270 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2320 1300 0 1 {name=l182 lab=vdd}
T {long to limit the current} 2240 1350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1500 0 0 {name=MS5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1530 0 1 {name=l183 lab=schmitt}
C {lab_pin.sym} 2280 1500 0 0 {name=l184 lab=ramp}
C {lab_pin.sym} 2320 1470 0 1 {name=l185 lab=schmitt_p}
C {lab_pin.sym} 2320 1500 0 1 {name=l186 lab=vdd}
T {long to limit the current} 2240 1550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1300 0 0 {name=MS6 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1330 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2580 1300 0 0 {name=l188 lab=schmitt}
C {lab_pin.sym} 2620 1270 0 1 {name=l189 lab=schmitt_p}
C {lab_pin.sym} 2620 1300 0 1 {name=l190 lab=vdd}
T {feedback} 2540 1350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1300 0 0 {name=MOp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1330 0 1 {name=l191 lab=rst_n}
C {lab_pin.sym} 2880 1300 0 0 {name=l192 lab=schmitt}
C {lab_pin.sym} 2920 1270 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2920 1300 0 1 {name=l194 lab=vdd}
T {reset driver} 2840 1350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1500 0 0 {name=MOn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1470 0 1 {name=l195 lab=rst_n}
C {lab_pin.sym} 2880 1500 0 0 {name=l196 lab=schmitt}
C {lab_pin.sym} 2920 1530 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 2920 1500 0 1 {name=l198 lab=vss}
T {reset driver} 2840 1550 0 0 0.16 0.16 {}
C {capa.sym} 3200 1400 0 0 {name=Cw_rst_n m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 1370 0 1 {name=l199 lab=rst_n}
C {lab_pin.sym} 3200 1430 0 1 {name=l200 lab=vss}
T {estimated wire load} 3140 1450 0 0 0.16 0.16 {}
