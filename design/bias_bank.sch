v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -60 0 0 {name=p1 lab=iref}
C {ipin.sym} 2150 -300 0 0 {name=p2 lab=a0}
C {ipin.sym} 2150 -340 0 0 {name=p3 lab=a1}
C {ipin.sym} 2150 -380 0 0 {name=p4 lab=a2}
C {ipin.sym} 2150 -420 0 0 {name=p5 lab=test}
C {iopin.sym} 1100 1530 0 0 {name=p6 lab=t1a}
C {iopin.sym} 1100 1810 0 0 {name=p7 lab=t1b}
C {iopin.sym} 1100 2090 0 0 {name=p8 lab=t1c}
C {iopin.sym} 1100 220 0 0 {name=p9 lab=t2}
C {iopin.sym} 1100 500 0 0 {name=p10 lab=t3}
C {iopin.sym} 1100 970 0 0 {name=p11 lab=t4}
C {iopin.sym} 1100 2370 0 0 {name=p12 lab=icmp}
C {iopin.sym} 1100 2650 0 0 {name=p13 lab=istep}
C {iopin.sym} 1100 2930 0 0 {name=p14 lab=irst}
C {opin.sym} 1900 700 0 0 {name=p15 lab=vcn}
C {opin.sym} 1900 960 0 0 {name=p16 lab=vcp}
C {iopin.sym} 1300 400 0 1 {name=p17 lab=vdd}
C {iopin.sym} -300 3200 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mref[6:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=Mtwo[27:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=Mthree[27:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=Mq[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1120 0 0 {name=Mqf[3:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1120 0 0 {name=Mqe[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1030 0 0 {name=Sq l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=Mqt[1:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1310 0 0 {name=Sqt l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1680 0 0 {name=Mg1[6:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1590 0 0 {name=S1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1960 0 0 {name=Mg2[14:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1870 0 0 {name=S2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2240 0 0 {name=Mg4[30:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2150 0 0 {name=S4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1680 0 0 {name=Mg1h[1:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1680 0 0 {name=Mg1e[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1960 0 0 {name=Mg2q[3:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2520 0 0 {name=Mcmp[31:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2430 0 0 {name=Scmp l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2800 0 0 {name=Mstep[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2710 0 0 {name=Sstep l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3080 0 0 {name=Mrst[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2990 0 0 {name=Srst l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=Mbias[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 480 0 0 {name=Mpb l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Mpt l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 480 0 0 {name=Mpc l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=Mpd l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 790 0 0 {name=Mnt l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 880 0 0 {name=Mnb l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -70 0 0 {name=Mip_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 70 0 0 {name=Min_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -70 0 0 {name=Mip_a1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 70 0 0 {name=Min_a1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -70 0 0 {name=Mip_a2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 70 0 0 {name=Min_a2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -70 0 0 {name=Mip_test l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 70 0 0 {name=Min_test l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -70 0 0 {name=Mbp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 70 0 0 {name=Mbn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 550 0 0 {name=Mnor1_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 660 0 0 {name=Mnor2_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=Mnor3_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=Mnor4_a0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 550 0 0 {name=Mnor1_a1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 660 0 0 {name=Mnor2_a1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 800 0 0 {name=Mnor3_a1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 800 0 0 {name=Mnor4_a1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 550 0 0 {name=Mnand1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 550 0 0 {name=Mnand2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 730 0 0 {name=Mnand3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 820 0 0 {name=Mnand4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Units are thick oxide so that the iref diode stays above 4 UT at ff and 70 C} -300 -400 0 0 0.3 0.3 {}
T {Every switched leg keeps its own minimum-length switch because a long unit still leaks hot at VGS = 0} -300 -360 0 0 0.3 0.3 {}
T {reference diode of 7.625 units, which puts f0 at 1.4 kHz} -300 -200 0 0 0.4 0.4 {}
T {Itau legs} 300 100 0 0 0.4 0.4 {}
T {cascode bias} 1300 300 0 0 0.4 0.4 {}
T {IQ legs} 300 940 0 0 0.4 0.4 {}
T {Gm1 legs} 300 1500 0 0 0.4 0.4 {}
T {test legs} 300 2340 0 0 0.4 0.4 {}
T {leg decode} 2200 -560 0 0 0.4 0.4 {}
T {long unit, diode VDS over 10 UT hot, 0.52 nA at 27 C} -40 70 0 0 0.20 0.20 {}
T {two in series, a half unit} 200 70 0 0 0.20 0.20 {}
T {eight in series, an eighth unit} 440 70 0 0 0.20 0.20 {}
T {Itau of 14.7 nA, sets f0} -40 350 0 0 0.20 0.20 {}
T {Itau of 14.7 nA, sets f0} -40 630 0 0 0.20 0.20 {}
T {IQ of 8.375 units, sets the Q of 4.0 at tt} -40 1190 0 0 0.20 0.20 {}
T {four in series, a quarter unit} 200 1190 0 0 0.20 0.20 {}
T {eight in series, an eighth unit} 440 1190 0 0 0.20 0.20 {}
T {minimum length thick-oxide switch, pA off hot} 760 1100 0 0 0.20 0.20 {}
T {IQ/4 for the reversed Gm4 in test mode} -40 1470 0 0 0.20 0.20 {}
T {minimum length thick-oxide switch, pA off hot} 860 1380 0 0 0.20 0.20 {}
T {Gm1 unit of 7.625 units, X/Q rather than IQ} -40 1750 0 0 0.20 0.20 {}
T {minimum length thick-oxide switch, pA off hot} 760 1660 0 0 0.20 0.20 {}
T {two Gm1 units} -40 2030 0 0 0.20 0.20 {}
T {minimum length thick-oxide switch, pA off hot} 760 1940 0 0 0.20 0.20 {}
T {four Gm1 units and 1.7 % more, for the load compression at high codes} -40 2310 0 0 0.20 0.20 {}
T {minimum length thick-oxide switch, pA off hot} 760 2220 0 0 0.20 0.20 {}
T {two in series, a half unit} 200 1750 0 0 0.20 0.20 {}
T {eight in series, an eighth unit} 440 1750 0 0 0.20 0.20 {}
T {four in series, a quarter unit} 200 2030 0 0 0.20 0.20 {}
T {comparator tail, on in test mode only} -40 2590 0 0 0.20 0.20 {}
T {minimum length thick-oxide switch, pA off hot} 760 2500 0 0 0.20 0.20 {}
T {step_ref tail} -40 2870 0 0 0.20 0.20 {}
T {minimum length thick-oxide switch, pA off hot} 760 2780 0 0 0.20 0.20 {}
T {reset timer of meter_power} -40 3150 0 0 0.20 0.20 {}
T {minimum length thick-oxide switch, pA off hot} 760 3060 0 0 0.20 0.20 {}
T {cascode bias current} -40 910 0 0 0.20 0.20 {}
T {narrow and long, sets vdd minus VDS of OTA mirrors} 1460 550 0 0 0.20 0.20 {}
T {top of vcp stack} 1460 670 0 0 0.20 0.20 {}
T {copy of Mpb} 1660 550 0 0 0.20 0.20 {}
T {copy of Mpt, feeds the vcn stack} 1660 670 0 0 0.20 0.20 {}
T {top of vcn stack} 1660 860 0 0 0.20 0.20 {}
T {narrow and long, sets VDS of OTA mirrors} 1660 950 0 0 0.20 0.20 {}
T {inverter} 2360 0 0 0 0.20 0.20 {}
T {inverter} 2660 0 0 0 0.20 0.20 {}
T {inverter} 2960 0 0 0 0.20 0.20 {}
T {inverter} 3260 0 0 0 0.20 0.20 {}
T {buffer for test legs} 3560 0 0 0 0.20 0.20 {}
T {nor2, en1 = a0 and not test} 2360 620 0 0 0.20 0.20 {}
T {nor2, en2 = a1 and not test} 2860 620 0 0 0.20 0.20 {}
T {nand2, en4 = a2 or test} 3360 620 0 0 0.20 0.20 {}
C {lab_pin.sym} -100 60 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 280 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 340 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 560 0 0 {name=l4 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 620 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 840 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 900 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 930 3 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 600 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 600 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 790 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 880 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 1120 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 260 1075 0 1 {name=l14 sig_type=std_logic lab=legq,qf1,qf2,qf3}
C {lab_pin.sym} 260 1165 0 1 {name=l15 sig_type=std_logic lab=qf1,qf2,qf3,vss}
C {lab_pin.sym} 200 1120 0 0 {name=l16 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 1075 0 1 {name=l17 sig_type=std_logic lab=legq,qe1,qe2,qe3,qe4,qe5,qe6,qe7}
C {lab_pin.sym} 500 1165 0 1 {name=l18 sig_type=std_logic lab=qe1,qe2,qe3,qe4,qe5,qe6,qe7,vss}
C {lab_pin.sym} 440 1120 0 0 {name=l19 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 1180 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 400 1060 1 0 {name=l21 sig_type=std_logic lab=legq}
C {lab_pin.sym} 760 1030 0 0 {name=l22 sig_type=std_logic lab=testb}
C {lab_pin.sym} 880 1030 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 1400 0 0 {name=l24 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 1460 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1310 0 0 {name=l26 sig_type=std_logic lab=testbuf}
C {lab_pin.sym} 980 1310 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 1680 0 0 {name=l28 sig_type=std_logic lab=iref}
C {lab_pin.sym} 260 1635 0 1 {name=l29 sig_type=std_logic lab=leg1,half1}
C {lab_pin.sym} 260 1725 0 1 {name=l30 sig_type=std_logic lab=half1,vss}
C {lab_pin.sym} 200 1680 0 0 {name=l31 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 1635 0 1 {name=l32 sig_type=std_logic lab=leg1,eighth1,eighth2,eighth3,eighth4,eighth5,eighth6,eighth7}
C {lab_pin.sym} 500 1725 0 1 {name=l33 sig_type=std_logic lab=eighth1,eighth2,eighth3,eighth4,eighth5,eighth6,eighth7,vss}
C {lab_pin.sym} 440 1680 0 0 {name=l34 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 1740 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_wire.sym} 400 1620 1 0 {name=l36 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 760 1590 0 0 {name=l37 sig_type=std_logic lab=en1}
C {lab_pin.sym} 880 1590 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 1960 0 0 {name=l39 sig_type=std_logic lab=iref}
C {lab_pin.sym} 260 1915 0 1 {name=l40 sig_type=std_logic lab=leg2,quarter4,quarter5,quarter6}
C {lab_pin.sym} 260 2005 0 1 {name=l41 sig_type=std_logic lab=quarter4,quarter5,quarter6,vss}
C {lab_pin.sym} 200 1960 0 0 {name=l42 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 2020 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_wire.sym} 400 1900 1 0 {name=l44 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 760 1870 0 0 {name=l45 sig_type=std_logic lab=en2}
C {lab_pin.sym} 880 1870 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 2240 0 0 {name=l47 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 2300 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 2150 0 0 {name=l49 sig_type=std_logic lab=en4}
C {lab_pin.sym} 880 2150 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 2520 0 0 {name=l51 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 2580 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 2430 0 0 {name=l53 sig_type=std_logic lab=testbuf}
C {lab_pin.sym} 880 2430 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 2800 0 0 {name=l55 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 2860 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 2710 0 0 {name=l57 sig_type=std_logic lab=testbuf}
C {lab_pin.sym} 880 2710 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 3080 0 0 {name=l59 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 3140 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 2990 0 0 {name=l61 sig_type=std_logic lab=testbuf}
C {lab_pin.sym} 880 2990 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3440 0 1 0 {name=l63 sig_type=std_logic lab=testb}
C {lab_pin.sym} 2480 0 0 1 {name=l64 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 2780 0 0 1 {name=l65 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 3080 0 0 1 {name=l66 sig_type=std_logic lab=a2b}
C {lab_pin.sym} 3680 0 0 1 {name=l67 sig_type=std_logic lab=testbuf}
C {lab_pin.sym} 2200 -200 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 200 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 740 0 1 {name=l70 sig_type=std_logic lab=en1}
C {lab_pin.sym} 2480 660 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 550 0 0 {name=l72 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 2360 660 0 0 {name=l73 sig_type=std_logic lab=test}
C {lab_pin.sym} 2360 800 0 0 {name=l74 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 2560 800 0 0 {name=l75 sig_type=std_logic lab=test}
C {lab_pin.sym} 2300 450 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 950 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 740 0 1 {name=l78 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2980 660 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 550 0 0 {name=l80 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 2860 660 0 0 {name=l81 sig_type=std_logic lab=test}
C {lab_pin.sym} 2860 800 0 0 {name=l82 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 3060 800 0 0 {name=l83 sig_type=std_logic lab=test}
C {lab_pin.sym} 2800 450 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 950 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 730 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3700 620 0 1 {name=l87 sig_type=std_logic lab=en4}
C {lab_pin.sym} 3360 550 0 0 {name=l88 sig_type=std_logic lab=a2b}
C {lab_pin.sym} 3560 550 0 0 {name=l89 sig_type=std_logic lab=testb}
C {lab_pin.sym} 3360 730 0 0 {name=l90 sig_type=std_logic lab=a2b}
C {lab_pin.sym} 3360 820 0 0 {name=l91 sig_type=std_logic lab=testb}
C {lab_pin.sym} 3300 450 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 950 0 0 {name=l93 sig_type=std_logic lab=vss}
N -100 1180 20 1180 {}
N -100 1460 20 1460 {}
N -100 1740 20 1740 {}
N -100 2020 20 2020 {}
N -100 2300 20 2300 {}
N -100 2580 20 2580 {}
N -100 2860 20 2860 {}
N -100 3140 20 3140 {}
N -100 3200 -100 3140 {}
N -100 340 20 340 {}
N -100 60 20 60 {}
N -100 620 20 620 {}
N -100 900 20 900 {}
N -20 0 -40 0 {}
N -20 1120 -40 1120 {}
N -20 1400 -40 1400 {}
N -20 1680 -40 1680 {}
N -20 1960 -40 1960 {}
N -20 2240 -40 2240 {}
N -20 2520 -40 2520 {}
N -20 280 -40 280 {}
N -20 2800 -40 2800 {}
N -20 3080 -40 3080 {}
N -20 560 -40 560 {}
N -20 840 -40 840 {}
N -300 -60 -40 -60 {}
N -300 3200 -100 3200 {}
N -40 -60 20 -60 {}
N -40 0 -40 -60 {}
N 1300 400 1520 400 {}
N 1400 780 1400 960 {}
N 1400 780 1520 780 {}
N 1400 960 1900 960 {}
N 1460 480 1460 600 {}
N 1460 600 1460 700 {}
N 1460 600 1480 600 {}
N 1460 700 1520 700 {}
N 1480 480 1460 480 {}
N 1520 400 1550 400 {}
N 1520 450 1520 400 {}
N 1520 480 1550 480 {}
N 1520 510 1520 570 {}
N 1520 600 1580 600 {}
N 1520 630 1520 700 {}
N 1520 700 1520 780 {}
N 1520 700 1660 700 {}
N 1550 400 1720 400 {}
N 1550 480 1550 400 {}
N 1660 480 1680 480 {}
N 1660 600 1660 480 {}
N 1660 600 1680 600 {}
N 1660 700 1660 600 {}
N 1660 740 1720 740 {}
N 1660 790 1660 740 {}
N 1660 790 1660 880 {}
N 1660 880 1680 880 {}
N 1680 790 1660 790 {}
N 1720 400 1750 400 {}
N 1720 450 1720 400 {}
N 1720 480 1750 480 {}
N 1720 510 1720 570 {}
N 1720 600 1780 600 {}
N 1720 630 1720 700 {}
N 1720 700 1720 740 {}
N 1720 700 1900 700 {}
N 1720 740 1720 760 {}
N 1720 790 1780 790 {}
N 1720 820 1720 850 {}
N 1720 880 1780 880 {}
N 1720 910 1720 930 {}
N 1750 480 1750 400 {}
N 20 -60 20 -30 {}
N 20 0 50 0 {}
N 20 1060 400 1060 {}
N 20 1090 20 1060 {}
N 20 1120 50 1120 {}
N 20 1150 20 1180 {}
N 20 1180 50 1180 {}
N 20 1340 920 1340 {}
N 20 1370 20 1340 {}
N 20 1400 50 1400 {}
N 20 1430 20 1460 {}
N 20 1460 50 1460 {}
N 20 1620 400 1620 {}
N 20 1650 20 1620 {}
N 20 1680 50 1680 {}
N 20 1710 20 1740 {}
N 20 1740 50 1740 {}
N 20 1900 400 1900 {}
N 20 1930 20 1900 {}
N 20 1960 50 1960 {}
N 20 1990 20 2020 {}
N 20 2020 50 2020 {}
N 20 2180 820 2180 {}
N 20 220 1100 220 {}
N 20 2210 20 2180 {}
N 20 2240 50 2240 {}
N 20 2270 20 2300 {}
N 20 2300 50 2300 {}
N 20 2460 820 2460 {}
N 20 2490 20 2460 {}
N 20 250 20 220 {}
N 20 2520 50 2520 {}
N 20 2550 20 2580 {}
N 20 2580 50 2580 {}
N 20 2740 820 2740 {}
N 20 2770 20 2740 {}
N 20 280 50 280 {}
N 20 2800 50 2800 {}
N 20 2830 20 2860 {}
N 20 2860 50 2860 {}
N 20 30 20 60 {}
N 20 3020 820 3020 {}
N 20 3050 20 3020 {}
N 20 3080 50 3080 {}
N 20 310 20 340 {}
N 20 3110 20 3140 {}
N 20 3140 50 3140 {}
N 20 340 50 340 {}
N 20 500 1100 500 {}
N 20 530 20 500 {}
N 20 560 50 560 {}
N 20 590 20 620 {}
N 20 60 50 60 {}
N 20 620 50 620 {}
N 20 780 1400 780 {}
N 20 810 20 780 {}
N 20 840 50 840 {}
N 20 870 20 900 {}
N 20 900 50 900 {}
N 2150 -300 2360 -300 {}
N 2150 -340 2660 -340 {}
N 2150 -380 2960 -380 {}
N 2150 -420 3260 -420 {}
N 220 1120 200 1120 {}
N 220 1680 200 1680 {}
N 220 1960 200 1960 {}
N 2200 -200 2420 -200 {}
N 2200 200 2420 200 {}
N 2300 450 2420 450 {}
N 2300 950 2420 950 {}
N 2360 -300 2360 -70 {}
N 2360 -70 2360 0 {}
N 2360 0 2360 70 {}
N 2360 70 2380 70 {}
N 2380 -70 2360 -70 {}
N 2380 550 2360 550 {}
N 2380 660 2360 660 {}
N 2380 800 2360 800 {}
N 2420 -100 2420 -200 {}
N 2420 -200 2450 -200 {}
N 2420 -40 2420 0 {}
N 2420 -70 2450 -70 {}
N 2420 0 2420 40 {}
N 2420 0 2480 0 {}
N 2420 100 2420 200 {}
N 2420 200 2450 200 {}
N 2420 450 2450 450 {}
N 2420 520 2420 450 {}
N 2420 550 2450 550 {}
N 2420 580 2420 630 {}
N 2420 660 2480 660 {}
N 2420 690 2420 740 {}
N 2420 70 2450 70 {}
N 2420 740 2420 770 {}
N 2420 740 2620 740 {}
N 2420 800 2450 800 {}
N 2420 830 2420 950 {}
N 2420 950 2450 950 {}
N 2450 -200 2720 -200 {}
N 2450 -70 2450 -200 {}
N 2450 200 2720 200 {}
N 2450 550 2450 450 {}
N 2450 70 2450 200 {}
N 2450 800 2450 950 {}
N 2450 950 2620 950 {}
N 2580 800 2560 800 {}
N 260 1090 260 1075 {}
N 260 1120 290 1120 {}
N 260 1150 260 1165 {}
N 260 1650 260 1635 {}
N 260 1680 290 1680 {}
N 260 1710 260 1725 {}
N 260 1930 260 1915 {}
N 260 1960 290 1960 {}
N 260 1990 260 2005 {}
N 2620 740 2620 770 {}
N 2620 740 2700 740 {}
N 2620 800 2650 800 {}
N 2620 830 2620 950 {}
N 2620 950 2650 950 {}
N 2650 800 2650 950 {}
N 2660 -340 2660 -70 {}
N 2660 -70 2660 0 {}
N 2660 0 2660 70 {}
N 2660 70 2680 70 {}
N 2680 -70 2660 -70 {}
N 2720 -100 2720 -200 {}
N 2720 -200 2750 -200 {}
N 2720 -40 2720 0 {}
N 2720 -70 2750 -70 {}
N 2720 0 2720 40 {}
N 2720 0 2780 0 {}
N 2720 100 2720 200 {}
N 2720 200 2750 200 {}
N 2720 70 2750 70 {}
N 2750 -200 3020 -200 {}
N 2750 -70 2750 -200 {}
N 2750 200 3020 200 {}
N 2750 70 2750 200 {}
N 2800 450 2920 450 {}
N 2800 950 2920 950 {}
N 2880 550 2860 550 {}
N 2880 660 2860 660 {}
N 2880 800 2860 800 {}
N 290 1120 290 1180 {}
N 290 1180 530 1180 {}
N 290 1680 290 1740 {}
N 290 1740 530 1740 {}
N 290 1960 290 2020 {}
N 2920 450 2950 450 {}
N 2920 520 2920 450 {}
N 2920 550 2950 550 {}
N 2920 580 2920 630 {}
N 2920 660 2980 660 {}
N 2920 690 2920 740 {}
N 2920 740 2920 770 {}
N 2920 740 3120 740 {}
N 2920 800 2950 800 {}
N 2920 830 2920 950 {}
N 2920 950 2950 950 {}
N 2950 550 2950 450 {}
N 2950 800 2950 950 {}
N 2950 950 3120 950 {}
N 2960 -380 2960 -70 {}
N 2960 -70 2960 0 {}
N 2960 0 2960 70 {}
N 2960 70 2980 70 {}
N 2980 -70 2960 -70 {}
N 3020 -100 3020 -200 {}
N 3020 -200 3050 -200 {}
N 3020 -40 3020 0 {}
N 3020 -70 3050 -70 {}
N 3020 0 3020 40 {}
N 3020 0 3080 0 {}
N 3020 100 3020 200 {}
N 3020 200 3050 200 {}
N 3020 70 3050 70 {}
N 3050 -200 3320 -200 {}
N 3050 -70 3050 -200 {}
N 3050 200 3320 200 {}
N 3050 70 3050 200 {}
N 3080 800 3060 800 {}
N 3120 740 3120 770 {}
N 3120 740 3200 740 {}
N 3120 800 3150 800 {}
N 3120 830 3120 950 {}
N 3120 950 3150 950 {}
N 3150 800 3150 950 {}
N 3260 -420 3260 -70 {}
N 3260 -70 3260 0 {}
N 3260 0 3260 70 {}
N 3260 70 3280 70 {}
N 3280 -70 3260 -70 {}
N 3300 450 3420 450 {}
N 3300 950 3420 950 {}
N 3320 -100 3320 -200 {}
N 3320 -200 3350 -200 {}
N 3320 -40 3320 0 {}
N 3320 -70 3350 -70 {}
N 3320 0 3320 40 {}
N 3320 0 3440 0 {}
N 3320 100 3320 200 {}
N 3320 200 3350 200 {}
N 3320 70 3350 70 {}
N 3350 -200 3620 -200 {}
N 3350 -70 3350 -200 {}
N 3350 200 3620 200 {}
N 3350 70 3350 200 {}
N 3380 550 3360 550 {}
N 3380 730 3360 730 {}
N 3380 820 3360 820 {}
N 3420 450 3450 450 {}
N 3420 520 3420 450 {}
N 3420 550 3450 550 {}
N 3420 580 3420 620 {}
N 3420 620 3420 700 {}
N 3420 620 3620 620 {}
N 3420 730 3480 730 {}
N 3420 760 3420 790 {}
N 3420 820 3450 820 {}
N 3420 850 3420 950 {}
N 3420 950 3450 950 {}
N 3440 0 3560 0 {}
N 3450 450 3620 450 {}
N 3450 550 3450 450 {}
N 3450 820 3450 950 {}
N 3560 -70 3560 0 {}
N 3560 0 3560 70 {}
N 3560 70 3580 70 {}
N 3580 -70 3560 -70 {}
N 3580 550 3560 550 {}
N 3620 -100 3620 -200 {}
N 3620 -200 3650 -200 {}
N 3620 -40 3620 0 {}
N 3620 -70 3650 -70 {}
N 3620 0 3620 40 {}
N 3620 0 3680 0 {}
N 3620 100 3620 200 {}
N 3620 200 3650 200 {}
N 3620 450 3650 450 {}
N 3620 520 3620 450 {}
N 3620 550 3650 550 {}
N 3620 620 3620 580 {}
N 3620 620 3700 620 {}
N 3620 70 3650 70 {}
N 3650 -70 3650 -200 {}
N 3650 550 3650 450 {}
N 3650 70 3650 200 {}
N 400 1060 820 1060 {}
N 400 1620 820 1620 {}
N 400 1900 820 1900 {}
N 460 1120 440 1120 {}
N 460 1680 440 1680 {}
N 50 0 50 60 {}
N 50 1120 50 1180 {}
N 50 1180 290 1180 {}
N 50 1400 50 1460 {}
N 50 1680 50 1740 {}
N 50 1740 290 1740 {}
N 50 1960 50 2020 {}
N 50 2020 290 2020 {}
N 50 2240 50 2300 {}
N 50 2520 50 2580 {}
N 50 280 50 340 {}
N 50 2800 50 2860 {}
N 50 3080 50 3140 {}
N 50 560 50 620 {}
N 50 840 50 900 {}
N 500 1090 500 1075 {}
N 500 1120 530 1120 {}
N 500 1150 500 1165 {}
N 500 1650 500 1635 {}
N 500 1680 530 1680 {}
N 500 1710 500 1725 {}
N 530 1120 530 1180 {}
N 530 1680 530 1740 {}
N 780 1030 760 1030 {}
N 780 1590 760 1590 {}
N 780 1870 760 1870 {}
N 780 2150 760 2150 {}
N 780 2430 760 2430 {}
N 780 2710 760 2710 {}
N 780 2990 760 2990 {}
N 820 1000 820 970 {}
N 820 1030 880 1030 {}
N 820 1530 1100 1530 {}
N 820 1560 820 1530 {}
N 820 1590 880 1590 {}
N 820 1810 1100 1810 {}
N 820 1840 820 1810 {}
N 820 1870 880 1870 {}
N 820 2090 1100 2090 {}
N 820 2120 820 2090 {}
N 820 2150 880 2150 {}
N 820 2370 1100 2370 {}
N 820 2400 820 2370 {}
N 820 2430 880 2430 {}
N 820 2650 1100 2650 {}
N 820 2680 820 2650 {}
N 820 2710 880 2710 {}
N 820 2930 1100 2930 {}
N 820 2960 820 2930 {}
N 820 2990 880 2990 {}
N 820 970 920 970 {}
N 880 1310 860 1310 {}
N 920 1250 920 970 {}
N 920 1280 920 1250 {}
N 920 1310 980 1310 {}
N 920 970 1100 970 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=Mrefh[1:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=Mrefe[7:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 0 0 0 {name=lref1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 260 -45 0 1 {name=lref2 sig_type=std_logic lab=iref,refh1}
C {lab_pin.sym} 260 45 0 1 {name=lref3 sig_type=std_logic lab=refh1,vss}
C {lab_pin.sym} 440 0 0 0 {name=lref4 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 -45 0 1 {name=lref5 sig_type=std_logic lab=iref,refe1,refe2,refe3,refe4,refe5,refe6,refe7}
C {lab_pin.sym} 500 45 0 1 {name=lref6 sig_type=std_logic lab=refe1,refe2,refe3,refe4,refe5,refe6,refe7,vss}
C {lab_pin.sym} 560 60 0 1 {name=lref7 sig_type=std_logic lab=vss}
N 220 0 200 0 {}
N 260 -30 260 -45 {}
N 260 30 260 45 {}
N 260 0 290 0 {}
N 290 0 290 60 {}
N 290 60 560 60 {}
N 460 0 440 0 {}
N 500 -30 500 -45 {}
N 500 30 500 45 {}
N 500 0 530 0 {}
N 530 0 530 60 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3640 0 0 {name=Mdet[1:0] l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3550 0 0 {name=Sdet l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {iopin.sym} 1100 3490 0 0 {name=p19 lab=idet}
T {level detector tails, agc mode only} -40 3710 0 0 0.20 0.20 {}
C {lab_pin.sym} -40 3640 0 0 {name=l94 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 3700 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 3550 0 0 {name=l96 sig_type=std_logic lab=den}
C {lab_pin.sym} 880 3550 0 1 {name=l97 sig_type=std_logic lab=vss}
N -100 3700 20 3700 {}
N -20 3640 -40 3640 {}
N 20 3580 820 3580 {}
N 20 3610 20 3580 {}
N 20 3640 50 3640 {}
N 20 3670 20 3700 {}
N 20 3700 50 3700 {}
N 50 3640 50 3700 {}
N 780 3550 760 3550 {}
N 820 3490 1100 3490 {}
N 820 3520 820 3490 {}
N 820 3550 880 3550 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3920 0 0 {name=Mtim l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 3830 0 0 {name=Stim l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {iopin.sym} 1100 3770 0 0 {name=p20 lab=itimer}
T {hold-off timer, agc mode only} -40 3990 0 0 0.20 0.20 {}
C {lab_pin.sym} -40 3920 0 0 {name=l98 sig_type=std_logic lab=iref}
C {lab_pin.sym} -100 3980 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 3830 0 0 {name=l100 sig_type=std_logic lab=den}
C {lab_pin.sym} 880 3830 0 1 {name=l101 sig_type=std_logic lab=vss}
N -100 3980 20 3980 {}
N -20 3920 -40 3920 {}
N 20 3860 820 3860 {}
N 20 3890 20 3860 {}
N 20 3920 50 3920 {}
N 20 3950 20 3980 {}
N 20 3980 50 3980 {}
N 50 3920 50 3980 {}
N 780 3830 760 3830 {}
N 820 3770 1100 3770 {}
N 820 3800 820 3770 {}
N 820 3830 880 3830 {}
C {ipin.sym} 2150 -460 0 0 {name=p21 lab=den}
C {lab_pin.sym} 2200 -460 0 1 {name=l102 sig_type=std_logic lab=den}
N 2150 -460 2200 -460 {}
