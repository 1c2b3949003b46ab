v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 60 0 0 {name=p2 lab=a0}
C {ipin.sym} -400 120 0 0 {name=p3 lab=a1}
C {ipin.sym} -400 180 0 0 {name=p4 lab=a2}
C {ipin.sym} -400 240 0 0 {name=p5 lab=test}
C {iopin.sym} -400 300 0 0 {name=p6 lab=t1a}
C {iopin.sym} -400 360 0 0 {name=p7 lab=t1b}
C {iopin.sym} -400 420 0 0 {name=p8 lab=t1c}
C {iopin.sym} -400 480 0 0 {name=p9 lab=t2}
C {iopin.sym} -400 540 0 0 {name=p10 lab=t3}
C {iopin.sym} -400 600 0 0 {name=p11 lab=t4}
C {iopin.sym} -400 660 0 0 {name=p12 lab=icmp}
C {iopin.sym} -400 720 0 0 {name=p13 lab=istep}
C {iopin.sym} -400 780 0 0 {name=p14 lab=irst}
C {opin.sym} -400 840 0 0 {name=p15 lab=vcn}
C {opin.sym} -400 900 0 0 {name=p16 lab=vcp}
C {iopin.sym} -400 960 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 1020 0 0 {name=p18 lab=vss}
T {reference diode} -60 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mref[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {long unit, diode VDS over 10 UT hot, 0.5 nA at 27 C} -40 55 0 0 0.20 0.20 {}
T {Itau legs} 480 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 0 0 0 {name=Mtwo[27:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l5 sig_type=std_logic lab=t2}
C {lab_pin.sym} 520 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 560 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Itau of 14 nA, sets f0} 500 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 260 0 0 {name=Mthree[27:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 230 0 1 {name=l9 sig_type=std_logic lab=t3}
C {lab_pin.sym} 520 260 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 560 290 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 260 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Itau of 14 nA, sets f0} 500 315 0 0 0.20 0.20 {}
T {IQ legs} 1020 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=Mq[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=legq}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {IQ of 8.375 units, sets the Q of 4.0 at tt} 1040 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1040 0 0 {name=Mqf[3:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=l1101 sig_type=std_logic lab=legq,qf1,qf2,qf3}
C {lab_pin.sym} 1060 1040 0 0 {name=l1102 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1100 1070 0 1 {name=l1103 sig_type=std_logic lab=qf1,qf2,qf3,vss}
C {lab_pin.sym} 1100 1040 0 1 {name=l1104 sig_type=std_logic lab=vss}
T {four in series, a quarter unit} 1040 1095 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1300 0 0 {name=Mqe[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 1 {name=l1105 sig_type=std_logic lab=legq,qe1,qe2,qe3,qe4,qe5,qe6,qe7}
C {lab_pin.sym} 1060 1300 0 0 {name=l1106 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1100 1330 0 1 {name=l1107 sig_type=std_logic lab=qe1,qe2,qe3,qe4,qe5,qe6,qe7,vss}
C {lab_pin.sym} 1100 1300 0 1 {name=l1108 sig_type=std_logic lab=vss}
T {eight in series, an eighth unit} 1040 1355 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 260 0 0 {name=Sq l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l17 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1060 260 0 0 {name=l18 sig_type=std_logic lab=testb}
C {lab_pin.sym} 1100 290 0 1 {name=l19 sig_type=std_logic lab=legq}
C {lab_pin.sym} 1100 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum length thick-oxide switch, pA off hot} 1040 315 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 520 0 0 {name=Mqt[1:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l21 sig_type=std_logic lab=legqt}
C {lab_pin.sym} 1060 520 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1100 550 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 520 0 1 {name=l24 sig_type=std_logic lab=vss}
T {IQ/4 for the reversed Gm4 in test mode} 1040 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 780 0 0 {name=Sqt l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 750 0 1 {name=l25 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1060 780 0 0 {name=l26 sig_type=std_logic lab=testbuf}
C {lab_pin.sym} 1100 810 0 1 {name=l27 sig_type=std_logic lab=legqt}
C {lab_pin.sym} 1100 780 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum length thick-oxide switch, pA off hot} 1040 835 0 0 0.20 0.20 {}
T {Gm1 legs} 1560 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 0 0 0 {name=Mg1[6:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 1 {name=l29 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1600 0 0 0 {name=l30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1640 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Gm1 unit of 7.625 units, X/Q rather than IQ} 1580 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 520 0 0 {name=S1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 490 0 1 {name=l37 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 1600 520 0 0 {name=l38 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1640 550 0 1 {name=l39 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1640 520 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum length thick-oxide switch, pA off hot} 1580 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 780 0 0 {name=Mg2[14:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 750 0 1 {name=l41 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1600 780 0 0 {name=l42 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1640 810 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 780 0 1 {name=l44 sig_type=std_logic lab=vss}
T {two Gm1 units} 1580 835 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 1300 0 0 {name=S2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1270 0 1 {name=l49 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 1600 1300 0 0 {name=l50 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1640 1330 0 1 {name=l51 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1640 1300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum length thick-oxide switch, pA off hot} 1580 1355 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 1560 0 0 {name=Mg4[30:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1530 0 1 {name=l53 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 1600 1560 0 0 {name=l54 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1640 1590 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 1560 0 1 {name=l56 sig_type=std_logic lab=vss}
T {four Gm1 units and 1.7 % more, for the load compression at high codes} 1580 1615 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 1820 0 0 {name=S4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1790 0 1 {name=l57 sig_type=std_logic lab=t1c}
C {lab_pin.sym} 1600 1820 0 0 {name=l58 sig_type=std_logic lab=en4}
C {lab_pin.sym} 1640 1850 0 1 {name=l59 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 1640 1820 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum length thick-oxide switch, pA off hot} 1580 1875 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 2080 0 0 {name=Mg1h[1:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 2050 0 1 {name=l1201 sig_type=std_logic lab=leg1,half1}
C {lab_pin.sym} 1600 2080 0 0 {name=l1202 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1640 2110 0 1 {name=l1203 sig_type=std_logic lab=half1,vss}
C {lab_pin.sym} 1640 2080 0 1 {name=l1204 sig_type=std_logic lab=vss}
T {two in series, a half unit} 1580 2135 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 2340 0 0 {name=Mg1e[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 2310 0 1 {name=l1205 sig_type=std_logic lab=leg1,eighth1,eighth2,eighth3,eighth4,eighth5,eighth6,eighth7}
C {lab_pin.sym} 1600 2340 0 0 {name=l1206 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1640 2370 0 1 {name=l1207 sig_type=std_logic lab=eighth1,eighth2,eighth3,eighth4,eighth5,eighth6,eighth7,vss}
C {lab_pin.sym} 1640 2340 0 1 {name=l1208 sig_type=std_logic lab=vss}
T {eight in series, an eighth unit} 1580 2395 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 2600 0 0 {name=Mg2q[3:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 2570 0 1 {name=l1209 sig_type=std_logic lab=leg2,quarter4,quarter5,quarter6}
C {lab_pin.sym} 1600 2600 0 0 {name=l1210 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1640 2630 0 1 {name=l1211 sig_type=std_logic lab=quarter4,quarter5,quarter6,vss}
C {lab_pin.sym} 1640 2600 0 1 {name=l1212 sig_type=std_logic lab=vss}
T {four in series, a quarter unit} 1580 2655 0 0 0.20 0.20 {}
T {test legs} 2100 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 0 0 0 {name=Mcmp[31:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l61 sig_type=std_logic lab=legcmp}
C {lab_pin.sym} 2140 0 0 0 {name=l62 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2180 30 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {comparator tail, on in test mode only} 2120 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 260 0 0 {name=Scmp l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 230 0 1 {name=l65 sig_type=std_logic lab=icmp}
C {lab_pin.sym} 2140 260 0 0 {name=l66 sig_type=std_logic lab=testbuf}
C {lab_pin.sym} 2180 290 0 1 {name=l67 sig_type=std_logic lab=legcmp}
C {lab_pin.sym} 2180 260 0 1 {name=l68 sig_type=std_logic lab=vss}
T {minimum length thick-oxide switch, pA off hot} 2120 315 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 520 0 0 {name=Mstep[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 490 0 1 {name=l69 sig_type=std_logic lab=legstep}
C {lab_pin.sym} 2140 520 0 0 {name=l70 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2180 550 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 520 0 1 {name=l72 sig_type=std_logic lab=vss}
T {step_ref tail} 2120 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 780 0 0 {name=Sstep l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 750 0 1 {name=l73 sig_type=std_logic lab=istep}
C {lab_pin.sym} 2140 780 0 0 {name=l74 sig_type=std_logic lab=testbuf}
C {lab_pin.sym} 2180 810 0 1 {name=l75 sig_type=std_logic lab=legstep}
C {lab_pin.sym} 2180 780 0 1 {name=l76 sig_type=std_logic lab=vss}
T {minimum length thick-oxide switch, pA off hot} 2120 835 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 1040 0 0 {name=Mrst[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1010 0 1 {name=l77 sig_type=std_logic lab=legrst}
C {lab_pin.sym} 2140 1040 0 0 {name=l78 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2180 1070 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1040 0 1 {name=l80 sig_type=std_logic lab=vss}
T {reset timer of meter_power} 2120 1095 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 1300 0 0 {name=Srst l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1270 0 1 {name=l81 sig_type=std_logic lab=irst}
C {lab_pin.sym} 2140 1300 0 0 {name=l82 sig_type=std_logic lab=testbuf}
C {lab_pin.sym} 2180 1330 0 1 {name=l83 sig_type=std_logic lab=legrst}
C {lab_pin.sym} 2180 1300 0 1 {name=l84 sig_type=std_logic lab=vss}
T {minimum length thick-oxide switch, pA off hot} 2120 1355 0 0 0.20 0.20 {}
T {cascode bias} 2640 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=Mbias[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l85 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2680 0 0 0 {name=l86 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2720 30 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 0 0 1 {name=l88 sig_type=std_logic lab=vss}
T {cascode bias current} 2660 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 260 0 0 {name=Mpb l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 230 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 260 0 0 {name=l90 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2720 290 0 1 {name=l91 sig_type=std_logic lab=pbottom}
C {lab_pin.sym} 2720 260 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {narrow and long, sets vdd minus VDS of OTA mirrors} 2660 315 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 520 0 0 {name=Mpt l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 490 0 1 {name=l93 sig_type=std_logic lab=pbottom}
C {lab_pin.sym} 2680 520 0 0 {name=l94 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2720 550 0 1 {name=l95 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2720 520 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {top of vcp stack} 2660 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 780 0 0 {name=Mpc l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 750 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 780 0 0 {name=l98 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2720 810 0 1 {name=l99 sig_type=std_logic lab=pcopy}
C {lab_pin.sym} 2720 780 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {copy of Mpb} 2660 835 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1040 0 0 {name=Mpd l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1010 0 1 {name=l101 sig_type=std_logic lab=pcopy}
C {lab_pin.sym} 2680 1040 0 0 {name=l102 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2720 1070 0 1 {name=l103 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2720 1040 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {copy of Mpt, feeds the vcn stack} 2660 1095 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1300 0 0 {name=Mnt l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1270 0 1 {name=l105 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2680 1300 0 0 {name=l106 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2720 1330 0 1 {name=l107 sig_type=std_logic lab=nbottom}
C {lab_pin.sym} 2720 1300 0 1 {name=l108 sig_type=std_logic lab=vss}
T {top of vcn stack} 2660 1355 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1560 0 0 {name=Mnb l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1530 0 1 {name=l109 sig_type=std_logic lab=nbottom}
C {lab_pin.sym} 2680 1560 0 0 {name=l110 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2720 1590 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1560 0 1 {name=l112 sig_type=std_logic lab=vss}
T {narrow and long, sets VDS of OTA mirrors} 2660 1615 0 0 0.20 0.20 {}
T {leg decode} 3180 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 0 0 0 {name=Mip_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 0 0 0 {name=l402 sig_type=std_logic lab=a0}
C {lab_pin.sym} 3260 30 0 1 {name=l403 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 3260 0 0 1 {name=l404 sig_type=std_logic lab=vdd}
T {inverter} 3200 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 260 0 0 {name=Min_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 230 0 1 {name=l405 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 3220 260 0 0 {name=l406 sig_type=std_logic lab=a0}
C {lab_pin.sym} 3260 290 0 1 {name=l407 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 260 0 1 {name=l408 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 520 0 0 {name=Mip_a1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 490 0 1 {name=l409 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 520 0 0 {name=l410 sig_type=std_logic lab=a1}
C {lab_pin.sym} 3260 550 0 1 {name=l411 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 3260 520 0 1 {name=l412 sig_type=std_logic lab=vdd}
T {inverter} 3200 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 780 0 0 {name=Min_a1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 750 0 1 {name=l413 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 3220 780 0 0 {name=l414 sig_type=std_logic lab=a1}
C {lab_pin.sym} 3260 810 0 1 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 780 0 1 {name=l416 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1040 0 0 {name=Mip_a2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 1010 0 1 {name=l417 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 1040 0 0 {name=l418 sig_type=std_logic lab=a2}
C {lab_pin.sym} 3260 1070 0 1 {name=l419 sig_type=std_logic lab=a2b}
C {lab_pin.sym} 3260 1040 0 1 {name=l420 sig_type=std_logic lab=vdd}
T {inverter} 3200 1095 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1300 0 0 {name=Min_a2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 1270 0 1 {name=l421 sig_type=std_logic lab=a2b}
C {lab_pin.sym} 3220 1300 0 0 {name=l422 sig_type=std_logic lab=a2}
C {lab_pin.sym} 3260 1330 0 1 {name=l423 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 1300 0 1 {name=l424 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1560 0 0 {name=Mip_test l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 1530 0 1 {name=l425 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 1560 0 0 {name=l426 sig_type=std_logic lab=test}
C {lab_pin.sym} 3260 1590 0 1 {name=l427 sig_type=std_logic lab=testb}
C {lab_pin.sym} 3260 1560 0 1 {name=l428 sig_type=std_logic lab=vdd}
T {inverter} 3200 1615 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1820 0 0 {name=Min_test l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 1790 0 1 {name=l429 sig_type=std_logic lab=testb}
C {lab_pin.sym} 3220 1820 0 0 {name=l430 sig_type=std_logic lab=test}
C {lab_pin.sym} 3260 1850 0 1 {name=l431 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 1820 0 1 {name=l432 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 2080 0 0 {name=Mbp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 2050 0 1 {name=l433 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 2080 0 0 {name=l434 sig_type=std_logic lab=testb}
C {lab_pin.sym} 3260 2110 0 1 {name=l435 sig_type=std_logic lab=testbuf}
C {lab_pin.sym} 3260 2080 0 1 {name=l436 sig_type=std_logic lab=vdd}
T {buffer for test legs} 3200 2135 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 2340 0 0 {name=Mbn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 2310 0 1 {name=l437 sig_type=std_logic lab=testbuf}
C {lab_pin.sym} 3220 2340 0 0 {name=l438 sig_type=std_logic lab=testb}
C {lab_pin.sym} 3260 2370 0 1 {name=l439 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 2340 0 1 {name=l440 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 0 0 0 {name=Mnor1_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 -30 0 1 {name=l441 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3700 0 0 0 {name=l442 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 3740 30 0 1 {name=l443 sig_type=std_logic lab=nor_a0}
C {lab_pin.sym} 3740 0 0 1 {name=l444 sig_type=std_logic lab=vdd}
T {nor2, en1 = a0 and not test} 3680 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 260 0 0 {name=Mnor2_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 230 0 1 {name=l445 sig_type=std_logic lab=nor_a0}
C {lab_pin.sym} 3700 260 0 0 {name=l446 sig_type=std_logic lab=test}
C {lab_pin.sym} 3740 290 0 1 {name=l447 sig_type=std_logic lab=en1}
C {lab_pin.sym} 3740 260 0 1 {name=l448 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 520 0 0 {name=Mnor3_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 490 0 1 {name=l449 sig_type=std_logic lab=en1}
C {lab_pin.sym} 3700 520 0 0 {name=l450 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 3740 550 0 1 {name=l451 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3740 520 0 1 {name=l452 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 780 0 0 {name=Mnor4_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 750 0 1 {name=l453 sig_type=std_logic lab=en1}
C {lab_pin.sym} 3700 780 0 0 {name=l454 sig_type=std_logic lab=test}
C {lab_pin.sym} 3740 810 0 1 {name=l455 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3740 780 0 1 {name=l456 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 1040 0 0 {name=Mnor1_a1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 1010 0 1 {name=l457 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3700 1040 0 0 {name=l458 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 3740 1070 0 1 {name=l459 sig_type=std_logic lab=nor_a1}
C {lab_pin.sym} 3740 1040 0 1 {name=l460 sig_type=std_logic lab=vdd}
T {nor2, en2 = a1 and not test} 3680 1095 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 1300 0 0 {name=Mnor2_a1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 1270 0 1 {name=l461 sig_type=std_logic lab=nor_a1}
C {lab_pin.sym} 3700 1300 0 0 {name=l462 sig_type=std_logic lab=test}
C {lab_pin.sym} 3740 1330 0 1 {name=l463 sig_type=std_logic lab=en2}
C {lab_pin.sym} 3740 1300 0 1 {name=l464 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 1560 0 0 {name=Mnor3_a1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 1530 0 1 {name=l465 sig_type=std_logic lab=en2}
C {lab_pin.sym} 3700 1560 0 0 {name=l466 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 3740 1590 0 1 {name=l467 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3740 1560 0 1 {name=l468 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 1820 0 0 {name=Mnor4_a1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 1790 0 1 {name=l469 sig_type=std_logic lab=en2}
C {lab_pin.sym} 3700 1820 0 0 {name=l470 sig_type=std_logic lab=test}
C {lab_pin.sym} 3740 1850 0 1 {name=l471 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3740 1820 0 1 {name=l472 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=Mnand1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l473 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 0 0 0 {name=l474 sig_type=std_logic lab=a2b}
C {lab_pin.sym} 4220 30 0 1 {name=l475 sig_type=std_logic lab=en4}
C {lab_pin.sym} 4220 0 0 1 {name=l476 sig_type=std_logic lab=vdd}
T {nand2, en4 = a2 or test} 4160 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 260 0 0 {name=Mnand2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 230 0 1 {name=l477 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 260 0 0 {name=l478 sig_type=std_logic lab=testb}
C {lab_pin.sym} 4220 290 0 1 {name=l479 sig_type=std_logic lab=en4}
C {lab_pin.sym} 4220 260 0 1 {name=l480 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 520 0 0 {name=Mnand3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 490 0 1 {name=l481 sig_type=std_logic lab=en4}
C {lab_pin.sym} 4180 520 0 0 {name=l482 sig_type=std_logic lab=a2b}
C {lab_pin.sym} 4220 550 0 1 {name=l483 sig_type=std_logic lab=nand}
C {lab_pin.sym} 4220 520 0 1 {name=l484 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 780 0 0 {name=Mnand4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 750 0 1 {name=l485 sig_type=std_logic lab=nand}
C {lab_pin.sym} 4180 780 0 0 {name=l486 sig_type=std_logic lab=testb}
C {lab_pin.sym} 4220 810 0 1 {name=l487 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 780 0 1 {name=l488 sig_type=std_logic lab=vss}
T {Units are thick oxide so that the iref diode stays above 4 UT at ff and 70 C} -400 -360 0 0 0.30 0.30 {}
T {Every switched leg keeps its own minimum-length switch because a long unit still leaks hot at VGS = 0} -400 -400 0 0 0.30 0.30 {}

