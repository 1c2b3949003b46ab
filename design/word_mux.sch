v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -1400 0 0 {name=p1 lab=a2}
C {lab_pin.sym} -700 -1400 0 1 {name=l1 sig_type=std_logic lab=a2}
C {ipin.sym} -700 -1360 0 0 {name=p2 lab=a1}
C {lab_pin.sym} -700 -1360 0 1 {name=l2 sig_type=std_logic lab=a1}
C {ipin.sym} -700 -1320 0 0 {name=p3 lab=a0}
C {lab_pin.sym} -700 -1320 0 1 {name=l3 sig_type=std_logic lab=a0}
C {ipin.sym} -700 -1280 0 0 {name=p4 lab=agc}
C {lab_pin.sym} -700 -1280 0 1 {name=l4 sig_type=std_logic lab=agc}
C {ipin.sym} -700 -1240 0 0 {name=p5 lab=test}
C {lab_pin.sym} -700 -1240 0 1 {name=l5 sig_type=std_logic lab=test}
C {ipin.sym} -700 -1200 0 0 {name=p6 lab=ready}
C {lab_pin.sym} -700 -1200 0 1 {name=l6 sig_type=std_logic lab=ready}
C {ipin.sym} -700 -1160 0 0 {name=p7 lab=c2}
C {lab_pin.sym} -700 -1160 0 1 {name=l7 sig_type=std_logic lab=c2}
C {ipin.sym} -700 -1120 0 0 {name=p8 lab=c1}
C {lab_pin.sym} -700 -1120 0 1 {name=l8 sig_type=std_logic lab=c1}
C {ipin.sym} -700 -1080 0 0 {name=p9 lab=c0}
C {lab_pin.sym} -700 -1080 0 1 {name=l9 sig_type=std_logic lab=c0}
C {opin.sym} 3000 -1400 0 0 {name=p10 lab=w2}
C {lab_pin.sym} 3000 -1400 0 0 {name=l10 sig_type=std_logic lab=w2}
C {opin.sym} 3000 -1360 0 0 {name=p11 lab=w1}
C {lab_pin.sym} 3000 -1360 0 0 {name=l11 sig_type=std_logic lab=w1}
C {opin.sym} 3000 -1320 0 0 {name=p12 lab=w0}
C {lab_pin.sym} 3000 -1320 0 0 {name=l12 sig_type=std_logic lab=w0}
C {opin.sym} 3000 -1280 0 0 {name=p13 lab=g2}
C {lab_pin.sym} 3000 -1280 0 0 {name=l13 sig_type=std_logic lab=g2}
C {opin.sym} 3000 -1240 0 0 {name=p14 lab=g1}
C {lab_pin.sym} 3000 -1240 0 0 {name=l14 sig_type=std_logic lab=g1}
C {opin.sym} 3000 -1200 0 0 {name=p15 lab=g0}
C {lab_pin.sym} 3000 -1200 0 0 {name=l15 sig_type=std_logic lab=g0}
C {opin.sym} 3000 -1160 0 0 {name=p16 lab=en}
C {lab_pin.sym} 3000 -1160 0 0 {name=l16 sig_type=std_logic lab=en}
C {iopin.sym} -700 -1000 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} -700 -1000 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {iopin.sym} -700 -960 0 1 {name=p18 lab=vss}
C {lab_pin.sym} -700 -960 0 1 {name=l18 sig_type=std_logic lab=vss}
T {select} -400 -1250 0 0 0.3 0.3 {}
T {Every pMOS is 0.15/0.5 and every nMOS 0.15/0.13. In this kit the minimum-length nMOS leaks least} -400 -1210 0 0 0.2 0.2 {}
T {(3.5 pA off at tt against 36 pA at 0.5 um). A longer pMOS leaks less when off but more through its} -400 -1185 0 0 0.2 0.2 {}
T {gate when on (22 pA at 0.3/1 against 4 pA at 0.15/0.5), and 0.15/0.5 gives the least for the cell.} -400 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -1050 0 0 {name=MTp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -1050 0 0 {name=l19 sig_type=std_logic lab=test}
C {lab_pin.sym} -280 -1020 0 1 {name=l20 sig_type=std_logic lab=test_b}
C {lab_pin.sym} -280 -1080 0 1 {name=l21 sig_type=std_logic lab=vdd}
N -280 -1050 -240 -1050 {}
C {lab_pin.sym} -240 -1050 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {0.5 um long, least leakage} -190 -1060 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -930 0 0 {name=MTn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -930 0 0 {name=l23 sig_type=std_logic lab=test}
C {lab_pin.sym} -280 -960 0 1 {name=l24 sig_type=std_logic lab=test_b}
C {lab_pin.sym} -280 -900 0 1 {name=l25 sig_type=std_logic lab=vss}
N -280 -930 -240 -930 {}
C {lab_pin.sym} -240 -930 0 1 {name=l26 sig_type=std_logic lab=vss}
T {minimum size, least leakage} -190 -940 0 0 0.16 0.16 {}
T {test inverter} -340 -1120 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1050 0 0 {name=MMp1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -1050 0 0 {name=l27 sig_type=std_logic lab=agc}
C {lab_pin.sym} 320 -1020 0 1 {name=l28 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 320 -1080 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 320 -1050 360 -1050 {}
C {lab_pin.sym} 360 -1050 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1050 0 0 {name=MMp2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -1050 0 0 {name=l31 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 620 -1020 0 1 {name=l32 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 620 -1080 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 620 -1050 660 -1050 {}
C {lab_pin.sym} 660 -1050 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -930 0 0 {name=MMn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -930 0 0 {name=l35 sig_type=std_logic lab=agc}
C {lab_pin.sym} 320 -960 0 1 {name=l36 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 320 -900 0 1 {name=l37 sig_type=std_logic lab=m_stack1}
N 320 -930 360 -930 {}
C {lab_pin.sym} 360 -930 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -830 0 0 {name=MMn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -830 0 0 {name=l39 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 320 -860 0 1 {name=l40 sig_type=std_logic lab=m_stack1}
C {lab_pin.sym} 320 -800 0 1 {name=l41 sig_type=std_logic lab=vss}
N 320 -830 360 -830 {}
C {lab_pin.sym} 360 -830 0 1 {name=l42 sig_type=std_logic lab=vss}
T {nand, agc and not test} 260 -1120 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -1050 0 0 {name=MSp1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -1050 0 0 {name=l43 sig_type=std_logic lab=agc}
C {lab_pin.sym} 1120 -1020 0 1 {name=l44 sig_type=std_logic lab=pick_b}
C {lab_pin.sym} 1120 -1080 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 1120 -1050 1160 -1050 {}
C {lab_pin.sym} 1160 -1050 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1050 0 0 {name=MSp2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -1050 0 0 {name=l47 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 1420 -1020 0 1 {name=l48 sig_type=std_logic lab=pick_b}
C {lab_pin.sym} 1420 -1080 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 1420 -1050 1460 -1050 {}
C {lab_pin.sym} 1460 -1050 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -1050 0 0 {name=MSp3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -1050 0 0 {name=l51 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1720 -1020 0 1 {name=l52 sig_type=std_logic lab=pick_b}
C {lab_pin.sym} 1720 -1080 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 1720 -1050 1760 -1050 {}
C {lab_pin.sym} 1760 -1050 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -930 0 0 {name=MSn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -930 0 0 {name=l55 sig_type=std_logic lab=agc}
C {lab_pin.sym} 1120 -960 0 1 {name=l56 sig_type=std_logic lab=pick_b}
C {lab_pin.sym} 1120 -900 0 1 {name=l57 sig_type=std_logic lab=s_stack1}
N 1120 -930 1160 -930 {}
C {lab_pin.sym} 1160 -930 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -830 0 0 {name=MSn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -830 0 0 {name=l59 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 1120 -860 0 1 {name=l60 sig_type=std_logic lab=s_stack1}
C {lab_pin.sym} 1120 -800 0 1 {name=l61 sig_type=std_logic lab=s_stack2}
N 1120 -830 1160 -830 {}
C {lab_pin.sym} 1160 -830 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -730 0 0 {name=MSn3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -730 0 0 {name=l63 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1120 -760 0 1 {name=l64 sig_type=std_logic lab=s_stack2}
C {lab_pin.sym} 1120 -700 0 1 {name=l65 sig_type=std_logic lab=vss}
N 1120 -730 1160 -730 {}
C {lab_pin.sym} 1160 -730 0 1 {name=l66 sig_type=std_logic lab=vss}
T {nand3, takes g} 1060 -1120 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1050 0 0 {name=MIp l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -1050 0 0 {name=l67 sig_type=std_logic lab=pick_b}
C {lab_pin.sym} 2220 -1020 0 1 {name=l68 sig_type=std_logic lab=pick}
C {lab_pin.sym} 2220 -1080 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 2220 -1050 2260 -1050 {}
C {lab_pin.sym} 2260 -1050 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -930 0 0 {name=MIn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -930 0 0 {name=l71 sig_type=std_logic lab=pick_b}
C {lab_pin.sym} 2220 -960 0 1 {name=l72 sig_type=std_logic lab=pick}
C {lab_pin.sym} 2220 -900 0 1 {name=l73 sig_type=std_logic lab=vss}
N 2220 -930 2260 -930 {}
C {lab_pin.sym} 2260 -930 0 1 {name=l74 sig_type=std_logic lab=vss}
T {inverter} 2160 -1120 0 0 0.16 0.16 {}
T {overlapping enables} -400 -650 0 0 0.3 0.3 {}
T {take_a and take_c are a cross-coupled NAND pair with a slow delay in each feedback path, so the outgoing} -400 -635 0 0 0.2 0.2 {}
T {branch turns off about 2 ns after the incoming one turns on, once the new bits are up, and the word reads} -400 -610 0 0 0.2 0.2 {}
T {the OR of a and g while it changes over. With the bare NAND pair the top bit of 3 to 4 dipped to 0.71 V} -400 -585 0 0 0.2 0.2 {}
T {at tt. en waits for take_a_late, so agc_ctrl's outputs are isolated to 0 only after the word carries a.} -400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -450 0 0 {name=MCp1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -450 0 0 {name=l75 sig_type=std_logic lab=pick_b}
C {lab_pin.sym} -280 -420 0 1 {name=l76 sig_type=std_logic lab=take_c}
C {lab_pin.sym} -280 -480 0 1 {name=l77 sig_type=std_logic lab=vdd}
N -280 -450 -240 -450 {}
C {lab_pin.sym} -240 -450 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MCp2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l79 sig_type=std_logic lab=take_a_late}
C {lab_pin.sym} 20 -420 0 1 {name=l80 sig_type=std_logic lab=take_c}
C {lab_pin.sym} 20 -480 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 20 -450 60 -450 {}
C {lab_pin.sym} 60 -450 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -330 0 0 {name=MCn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -330 0 0 {name=l83 sig_type=std_logic lab=pick_b}
C {lab_pin.sym} -280 -360 0 1 {name=l84 sig_type=std_logic lab=take_c}
C {lab_pin.sym} -280 -300 0 1 {name=l85 sig_type=std_logic lab=c_stack1}
N -280 -330 -240 -330 {}
C {lab_pin.sym} -240 -330 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -230 0 0 {name=MCn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -230 0 0 {name=l87 sig_type=std_logic lab=take_a_late}
C {lab_pin.sym} -280 -260 0 1 {name=l88 sig_type=std_logic lab=c_stack1}
C {lab_pin.sym} -280 -200 0 1 {name=l89 sig_type=std_logic lab=vss}
N -280 -230 -240 -230 {}
C {lab_pin.sym} -240 -230 0 1 {name=l90 sig_type=std_logic lab=vss}
T {nand, take_c} -340 -520 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -450 0 0 {name=MAp1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -450 0 0 {name=l91 sig_type=std_logic lab=pick}
C {lab_pin.sym} 520 -420 0 1 {name=l92 sig_type=std_logic lab=take_a}
C {lab_pin.sym} 520 -480 0 1 {name=l93 sig_type=std_logic lab=vdd}
N 520 -450 560 -450 {}
C {lab_pin.sym} 560 -450 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -450 0 0 {name=MAp2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -450 0 0 {name=l95 sig_type=std_logic lab=take_c_late}
C {lab_pin.sym} 820 -420 0 1 {name=l96 sig_type=std_logic lab=take_a}
C {lab_pin.sym} 820 -480 0 1 {name=l97 sig_type=std_logic lab=vdd}
N 820 -450 860 -450 {}
C {lab_pin.sym} 860 -450 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -330 0 0 {name=MAn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l99 sig_type=std_logic lab=pick}
C {lab_pin.sym} 520 -360 0 1 {name=l100 sig_type=std_logic lab=take_a}
C {lab_pin.sym} 520 -300 0 1 {name=l101 sig_type=std_logic lab=a_stack1}
N 520 -330 560 -330 {}
C {lab_pin.sym} 560 -330 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -230 0 0 {name=MAn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -230 0 0 {name=l103 sig_type=std_logic lab=take_c_late}
C {lab_pin.sym} 520 -260 0 1 {name=l104 sig_type=std_logic lab=a_stack1}
C {lab_pin.sym} 520 -200 0 1 {name=l105 sig_type=std_logic lab=vss}
N 520 -230 560 -230 {}
C {lab_pin.sym} 560 -230 0 1 {name=l106 sig_type=std_logic lab=vss}
T {nand, take_a} 460 -520 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -450 0 0 {name=MD1p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -450 0 0 {name=l107 sig_type=std_logic lab=take_a}
C {lab_pin.sym} 1320 -420 0 1 {name=l108 sig_type=std_logic lab=take_a_b}
C {lab_pin.sym} 1320 -480 0 1 {name=l109 sig_type=std_logic lab=vdd}
N 1320 -450 1360 -450 {}
C {lab_pin.sym} 1360 -450 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -330 0 0 {name=MD1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -330 0 0 {name=l111 sig_type=std_logic lab=take_a}
C {lab_pin.sym} 1320 -360 0 1 {name=l112 sig_type=std_logic lab=take_a_b}
C {lab_pin.sym} 1320 -300 0 1 {name=l113 sig_type=std_logic lab=vss}
N 1320 -330 1360 -330 {}
C {lab_pin.sym} 1360 -330 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -450 0 0 {name=MD2p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -450 0 0 {name=l115 sig_type=std_logic lab=take_a_b}
C {lab_pin.sym} 1720 -420 0 1 {name=l116 sig_type=std_logic lab=take_a_late}
C {lab_pin.sym} 1720 -480 0 1 {name=l117 sig_type=std_logic lab=vdd}
N 1720 -450 1760 -450 {}
C {lab_pin.sym} 1760 -450 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -330 0 0 {name=MD2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -330 0 0 {name=l119 sig_type=std_logic lab=take_a_b}
C {lab_pin.sym} 1720 -360 0 1 {name=l120 sig_type=std_logic lab=take_a_late}
C {lab_pin.sym} 1720 -300 0 1 {name=l121 sig_type=std_logic lab=vss}
N 1720 -330 1760 -330 {}
C {lab_pin.sym} 1760 -330 0 1 {name=l122 sig_type=std_logic lab=vss}
T {delay, two inverters} 1260 -520 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -450 0 0 {name=MD3p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -450 0 0 {name=l123 sig_type=std_logic lab=take_c}
C {lab_pin.sym} 2120 -420 0 1 {name=l124 sig_type=std_logic lab=take_c_b}
C {lab_pin.sym} 2120 -480 0 1 {name=l125 sig_type=std_logic lab=vdd}
N 2120 -450 2160 -450 {}
C {lab_pin.sym} 2160 -450 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -330 0 0 {name=MD3n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -330 0 0 {name=l127 sig_type=std_logic lab=take_c}
C {lab_pin.sym} 2120 -360 0 1 {name=l128 sig_type=std_logic lab=take_c_b}
C {lab_pin.sym} 2120 -300 0 1 {name=l129 sig_type=std_logic lab=vss}
N 2120 -330 2160 -330 {}
C {lab_pin.sym} 2160 -330 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -450 0 0 {name=MD4p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -450 0 0 {name=l131 sig_type=std_logic lab=take_c_b}
C {lab_pin.sym} 2520 -420 0 1 {name=l132 sig_type=std_logic lab=take_c_late}
C {lab_pin.sym} 2520 -480 0 1 {name=l133 sig_type=std_logic lab=vdd}
N 2520 -450 2560 -450 {}
C {lab_pin.sym} 2560 -450 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -330 0 0 {name=MD4n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -330 0 0 {name=l135 sig_type=std_logic lab=take_c_b}
C {lab_pin.sym} 2520 -360 0 1 {name=l136 sig_type=std_logic lab=take_c_late}
C {lab_pin.sym} 2520 -300 0 1 {name=l137 sig_type=std_logic lab=vss}
N 2520 -330 2560 -330 {}
C {lab_pin.sym} 2560 -330 0 1 {name=l138 sig_type=std_logic lab=vss}
T {delay, two inverters} 2060 -520 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -250 0 0 {name=Cda model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -280 0 1 {name=l139 sig_type=std_logic lab=take_a_late}
C {lab_pin.sym} 1900 -220 0 1 {name=l140 sig_type=std_logic lab=vss}
T {about 38 fF, delay of a few ns} 2010 -260 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -250 0 0 {name=Cdc model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -280 0 1 {name=l141 sig_type=std_logic lab=take_c_late}
C {lab_pin.sym} 2700 -220 0 1 {name=l142 sig_type=std_logic lab=vss}
T {about 38 fF, delay of a few ns} 2810 -260 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -450 0 0 {name=MEp1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -450 0 0 {name=l143 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 2920 -420 0 1 {name=l144 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 -480 0 1 {name=l145 sig_type=std_logic lab=vdd}
N 2920 -450 2960 -450 {}
C {lab_pin.sym} 2960 -450 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -450 0 0 {name=MEp2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -450 0 0 {name=l147 sig_type=std_logic lab=take_a_late}
C {lab_pin.sym} 3220 -420 0 1 {name=l148 sig_type=std_logic lab=en}
C {lab_pin.sym} 3220 -480 0 1 {name=l149 sig_type=std_logic lab=vdd}
N 3220 -450 3260 -450 {}
C {lab_pin.sym} 3260 -450 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -330 0 0 {name=MEn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -330 0 0 {name=l151 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 2920 -360 0 1 {name=l152 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 -300 0 1 {name=l153 sig_type=std_logic lab=e_stack1}
N 2920 -330 2960 -330 {}
C {lab_pin.sym} 2960 -330 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -230 0 0 {name=MEn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -230 0 0 {name=l155 sig_type=std_logic lab=take_a_late}
C {lab_pin.sym} 2920 -260 0 1 {name=l156 sig_type=std_logic lab=e_stack1}
C {lab_pin.sym} 2920 -200 0 1 {name=l157 sig_type=std_logic lab=vss}
N 2920 -230 2960 -230 {}
C {lab_pin.sym} 2960 -230 0 1 {name=l158 sig_type=std_logic lab=vss}
T {nand, en falls after take_a rises} 2860 -520 0 0 0.16 0.16 {}
T {word mux} -400 -50 0 0 0.3 0.3 {}
T {w = take_c and c or take_a and a, an AOI22 and two inverters for each bit} -400 -10 0 0 0.2 0.2 {}
T {bit 2} -340 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 120 0 0 {name=MW2p1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 120 0 0 {name=l159 sig_type=std_logic lab=take_c}
C {lab_pin.sym} -280 150 0 1 {name=l160 sig_type=std_logic lab=pull2}
C {lab_pin.sym} -280 90 0 1 {name=l161 sig_type=std_logic lab=vdd}
N -280 120 -240 120 {}
C {lab_pin.sym} -240 120 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MW2p2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l163 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 150 0 1 {name=l164 sig_type=std_logic lab=pull2}
C {lab_pin.sym} 20 90 0 1 {name=l165 sig_type=std_logic lab=vdd}
N 20 120 60 120 {}
C {lab_pin.sym} 60 120 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 240 0 0 {name=MW2p3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 240 0 0 {name=l167 sig_type=std_logic lab=take_a}
C {lab_pin.sym} -280 270 0 1 {name=l168 sig_type=std_logic lab=w2_b}
C {lab_pin.sym} -280 210 0 1 {name=l169 sig_type=std_logic lab=pull2}
N -280 240 -240 240 {}
C {lab_pin.sym} -240 240 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MW2p4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l171 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 270 0 1 {name=l172 sig_type=std_logic lab=w2_b}
C {lab_pin.sym} 20 210 0 1 {name=l173 sig_type=std_logic lab=pull2}
N 20 240 60 240 {}
C {lab_pin.sym} 60 240 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 380 0 0 {name=MW2n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 380 0 0 {name=l175 sig_type=std_logic lab=take_c}
C {lab_pin.sym} -280 350 0 1 {name=l176 sig_type=std_logic lab=w2_b}
C {lab_pin.sym} -280 410 0 1 {name=l177 sig_type=std_logic lab=c2_stack}
N -280 380 -240 380 {}
C {lab_pin.sym} -240 380 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 480 0 0 {name=MW2n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 480 0 0 {name=l179 sig_type=std_logic lab=c2}
C {lab_pin.sym} -280 450 0 1 {name=l180 sig_type=std_logic lab=c2_stack}
C {lab_pin.sym} -280 510 0 1 {name=l181 sig_type=std_logic lab=vss}
N -280 480 -240 480 {}
C {lab_pin.sym} -240 480 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MW2n3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 380 0 0 {name=l183 sig_type=std_logic lab=take_a}
C {lab_pin.sym} 20 350 0 1 {name=l184 sig_type=std_logic lab=w2_b}
C {lab_pin.sym} 20 410 0 1 {name=l185 sig_type=std_logic lab=a2_stack}
N 20 380 60 380 {}
C {lab_pin.sym} 60 380 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MW2n4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l187 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 450 0 1 {name=l188 sig_type=std_logic lab=a2_stack}
C {lab_pin.sym} 20 510 0 1 {name=l189 sig_type=std_logic lab=vss}
N 20 480 60 480 {}
C {lab_pin.sym} 60 480 0 1 {name=l190 sig_type=std_logic lab=vss}
T {aoi22} -340 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 680 0 0 {name=MW2p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 680 0 0 {name=l191 sig_type=std_logic lab=w2_b}
C {lab_pin.sym} -280 710 0 1 {name=l192 sig_type=std_logic lab=w2}
C {lab_pin.sym} -280 650 0 1 {name=l193 sig_type=std_logic lab=vdd}
N -280 680 -240 680 {}
C {lab_pin.sym} -240 680 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 800 0 0 {name=MW2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 800 0 0 {name=l195 sig_type=std_logic lab=w2_b}
C {lab_pin.sym} -280 770 0 1 {name=l196 sig_type=std_logic lab=w2}
C {lab_pin.sym} -280 830 0 1 {name=l197 sig_type=std_logic lab=vss}
N -280 800 -240 800 {}
C {lab_pin.sym} -240 800 0 1 {name=l198 sig_type=std_logic lab=vss}
T {bank word} -340 610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MG2p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 680 0 0 {name=l199 sig_type=std_logic lab=w2_b}
C {lab_pin.sym} 20 710 0 1 {name=l200 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 650 0 1 {name=l201 sig_type=std_logic lab=vdd}
N 20 680 60 680 {}
C {lab_pin.sym} 60 680 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MG2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l203 sig_type=std_logic lab=w2_b}
C {lab_pin.sym} 20 770 0 1 {name=l204 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 830 0 1 {name=l205 sig_type=std_logic lab=vss}
N 20 800 60 800 {}
C {lab_pin.sym} 60 800 0 1 {name=l206 sig_type=std_logic lab=vss}
T {word in force} -40 610 0 0 0.16 0.16 {}
T {bit 1} 760 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=MW1p1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l207 sig_type=std_logic lab=take_c}
C {lab_pin.sym} 820 150 0 1 {name=l208 sig_type=std_logic lab=pull1}
C {lab_pin.sym} 820 90 0 1 {name=l209 sig_type=std_logic lab=vdd}
N 820 120 860 120 {}
C {lab_pin.sym} 860 120 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=MW1p2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 120 0 0 {name=l211 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1120 150 0 1 {name=l212 sig_type=std_logic lab=pull1}
C {lab_pin.sym} 1120 90 0 1 {name=l213 sig_type=std_logic lab=vdd}
N 1120 120 1160 120 {}
C {lab_pin.sym} 1160 120 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=MW1p3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l215 sig_type=std_logic lab=take_a}
C {lab_pin.sym} 820 270 0 1 {name=l216 sig_type=std_logic lab=w1_b}
C {lab_pin.sym} 820 210 0 1 {name=l217 sig_type=std_logic lab=pull1}
N 820 240 860 240 {}
C {lab_pin.sym} 860 240 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 240 0 0 {name=MW1p4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 240 0 0 {name=l219 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1120 270 0 1 {name=l220 sig_type=std_logic lab=w1_b}
C {lab_pin.sym} 1120 210 0 1 {name=l221 sig_type=std_logic lab=pull1}
N 1120 240 1160 240 {}
C {lab_pin.sym} 1160 240 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 380 0 0 {name=MW1n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 380 0 0 {name=l223 sig_type=std_logic lab=take_c}
C {lab_pin.sym} 820 350 0 1 {name=l224 sig_type=std_logic lab=w1_b}
C {lab_pin.sym} 820 410 0 1 {name=l225 sig_type=std_logic lab=c1_stack}
N 820 380 860 380 {}
C {lab_pin.sym} 860 380 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MW1n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 480 0 0 {name=l227 sig_type=std_logic lab=c1}
C {lab_pin.sym} 820 450 0 1 {name=l228 sig_type=std_logic lab=c1_stack}
C {lab_pin.sym} 820 510 0 1 {name=l229 sig_type=std_logic lab=vss}
N 820 480 860 480 {}
C {lab_pin.sym} 860 480 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 380 0 0 {name=MW1n3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 380 0 0 {name=l231 sig_type=std_logic lab=take_a}
C {lab_pin.sym} 1120 350 0 1 {name=l232 sig_type=std_logic lab=w1_b}
C {lab_pin.sym} 1120 410 0 1 {name=l233 sig_type=std_logic lab=a1_stack}
N 1120 380 1160 380 {}
C {lab_pin.sym} 1160 380 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=MW1n4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 480 0 0 {name=l235 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1120 450 0 1 {name=l236 sig_type=std_logic lab=a1_stack}
C {lab_pin.sym} 1120 510 0 1 {name=l237 sig_type=std_logic lab=vss}
N 1120 480 1160 480 {}
C {lab_pin.sym} 1160 480 0 1 {name=l238 sig_type=std_logic lab=vss}
T {aoi22} 760 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 680 0 0 {name=MW1p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 680 0 0 {name=l239 sig_type=std_logic lab=w1_b}
C {lab_pin.sym} 820 710 0 1 {name=l240 sig_type=std_logic lab=w1}
C {lab_pin.sym} 820 650 0 1 {name=l241 sig_type=std_logic lab=vdd}
N 820 680 860 680 {}
C {lab_pin.sym} 860 680 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MW1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l243 sig_type=std_logic lab=w1_b}
C {lab_pin.sym} 820 770 0 1 {name=l244 sig_type=std_logic lab=w1}
C {lab_pin.sym} 820 830 0 1 {name=l245 sig_type=std_logic lab=vss}
N 820 800 860 800 {}
C {lab_pin.sym} 860 800 0 1 {name=l246 sig_type=std_logic lab=vss}
T {bank word} 760 610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 680 0 0 {name=MG1p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 680 0 0 {name=l247 sig_type=std_logic lab=w1_b}
C {lab_pin.sym} 1120 710 0 1 {name=l248 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1120 650 0 1 {name=l249 sig_type=std_logic lab=vdd}
N 1120 680 1160 680 {}
C {lab_pin.sym} 1160 680 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MG1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 800 0 0 {name=l251 sig_type=std_logic lab=w1_b}
C {lab_pin.sym} 1120 770 0 1 {name=l252 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1120 830 0 1 {name=l253 sig_type=std_logic lab=vss}
N 1120 800 1160 800 {}
C {lab_pin.sym} 1160 800 0 1 {name=l254 sig_type=std_logic lab=vss}
T {word in force} 1060 610 0 0 0.16 0.16 {}
T {bit 0} 1860 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 120 0 0 {name=MW0p1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 120 0 0 {name=l255 sig_type=std_logic lab=take_c}
C {lab_pin.sym} 1920 150 0 1 {name=l256 sig_type=std_logic lab=pull0}
C {lab_pin.sym} 1920 90 0 1 {name=l257 sig_type=std_logic lab=vdd}
N 1920 120 1960 120 {}
C {lab_pin.sym} 1960 120 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 120 0 0 {name=MW0p2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 120 0 0 {name=l259 sig_type=std_logic lab=c0}
C {lab_pin.sym} 2220 150 0 1 {name=l260 sig_type=std_logic lab=pull0}
C {lab_pin.sym} 2220 90 0 1 {name=l261 sig_type=std_logic lab=vdd}
N 2220 120 2260 120 {}
C {lab_pin.sym} 2260 120 0 1 {name=l262 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 240 0 0 {name=MW0p3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 240 0 0 {name=l263 sig_type=std_logic lab=take_a}
C {lab_pin.sym} 1920 270 0 1 {name=l264 sig_type=std_logic lab=w0_b}
C {lab_pin.sym} 1920 210 0 1 {name=l265 sig_type=std_logic lab=pull0}
N 1920 240 1960 240 {}
C {lab_pin.sym} 1960 240 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 240 0 0 {name=MW0p4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 240 0 0 {name=l267 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2220 270 0 1 {name=l268 sig_type=std_logic lab=w0_b}
C {lab_pin.sym} 2220 210 0 1 {name=l269 sig_type=std_logic lab=pull0}
N 2220 240 2260 240 {}
C {lab_pin.sym} 2260 240 0 1 {name=l270 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 380 0 0 {name=MW0n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 380 0 0 {name=l271 sig_type=std_logic lab=take_c}
C {lab_pin.sym} 1920 350 0 1 {name=l272 sig_type=std_logic lab=w0_b}
C {lab_pin.sym} 1920 410 0 1 {name=l273 sig_type=std_logic lab=c0_stack}
N 1920 380 1960 380 {}
C {lab_pin.sym} 1960 380 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 480 0 0 {name=MW0n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 480 0 0 {name=l275 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1920 450 0 1 {name=l276 sig_type=std_logic lab=c0_stack}
C {lab_pin.sym} 1920 510 0 1 {name=l277 sig_type=std_logic lab=vss}
N 1920 480 1960 480 {}
C {lab_pin.sym} 1960 480 0 1 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 380 0 0 {name=MW0n3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 380 0 0 {name=l279 sig_type=std_logic lab=take_a}
C {lab_pin.sym} 2220 350 0 1 {name=l280 sig_type=std_logic lab=w0_b}
C {lab_pin.sym} 2220 410 0 1 {name=l281 sig_type=std_logic lab=a0_stack}
N 2220 380 2260 380 {}
C {lab_pin.sym} 2260 380 0 1 {name=l282 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 480 0 0 {name=MW0n4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 480 0 0 {name=l283 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2220 450 0 1 {name=l284 sig_type=std_logic lab=a0_stack}
C {lab_pin.sym} 2220 510 0 1 {name=l285 sig_type=std_logic lab=vss}
N 2220 480 2260 480 {}
C {lab_pin.sym} 2260 480 0 1 {name=l286 sig_type=std_logic lab=vss}
T {aoi22} 1860 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 680 0 0 {name=MW0p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 680 0 0 {name=l287 sig_type=std_logic lab=w0_b}
C {lab_pin.sym} 1920 710 0 1 {name=l288 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1920 650 0 1 {name=l289 sig_type=std_logic lab=vdd}
N 1920 680 1960 680 {}
C {lab_pin.sym} 1960 680 0 1 {name=l290 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 0 {name=MW0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 800 0 0 {name=l291 sig_type=std_logic lab=w0_b}
C {lab_pin.sym} 1920 770 0 1 {name=l292 sig_type=std_logic lab=w0}
C {lab_pin.sym} 1920 830 0 1 {name=l293 sig_type=std_logic lab=vss}
N 1920 800 1960 800 {}
C {lab_pin.sym} 1960 800 0 1 {name=l294 sig_type=std_logic lab=vss}
T {bank word} 1860 610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 680 0 0 {name=MG0p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 680 0 0 {name=l295 sig_type=std_logic lab=w0_b}
C {lab_pin.sym} 2220 710 0 1 {name=l296 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2220 650 0 1 {name=l297 sig_type=std_logic lab=vdd}
N 2220 680 2260 680 {}
C {lab_pin.sym} 2260 680 0 1 {name=l298 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=MG0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 800 0 0 {name=l299 sig_type=std_logic lab=w0_b}
C {lab_pin.sym} 2220 770 0 1 {name=l300 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2220 830 0 1 {name=l301 sig_type=std_logic lab=vss}
N 2220 800 2260 800 {}
C {lab_pin.sym} 2260 800 0 1 {name=l302 sig_type=std_logic lab=vss}
T {word in force} 2160 610 0 0 0.16 0.16 {}
