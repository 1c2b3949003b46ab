v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -1600 0 0 {name=p1 lab=en}
C {lab_pin.sym} -700 -1600 0 1 {name=l1 sig_type=std_logic lab=en}
C {ipin.sym} -700 -1560 0 0 {name=p2 lab=tick}
C {lab_pin.sym} -700 -1560 0 1 {name=l2 sig_type=std_logic lab=tick}
C {ipin.sym} -700 -1520 0 0 {name=p3 lab=hi}
C {lab_pin.sym} -700 -1520 0 1 {name=l3 sig_type=std_logic lab=hi}
C {ipin.sym} -700 -1480 0 0 {name=p4 lab=lo}
C {lab_pin.sym} -700 -1480 0 1 {name=l4 sig_type=std_logic lab=lo}
C {ipin.sym} -700 -1440 0 0 {name=p5 lab=done}
C {lab_pin.sym} -700 -1440 0 1 {name=l5 sig_type=std_logic lab=done}
C {ipin.sym} -700 -1400 0 0 {name=p6 lab=c2_a}
C {lab_pin.sym} -700 -1400 0 1 {name=l6 sig_type=std_logic lab=c2_a}
C {ipin.sym} -700 -1360 0 0 {name=p7 lab=c1_a}
C {lab_pin.sym} -700 -1360 0 1 {name=l7 sig_type=std_logic lab=c1_a}
C {ipin.sym} -700 -1320 0 0 {name=p8 lab=c0_a}
C {lab_pin.sym} -700 -1320 0 1 {name=l8 sig_type=std_logic lab=c0_a}
C {ipin.sym} -700 -1280 0 0 {name=p9 lab=clear_a}
C {lab_pin.sym} -700 -1280 0 1 {name=l9 sig_type=std_logic lab=clear_a}
C {ipin.sym} -700 -1240 0 0 {name=p10 lab=restart_a}
C {lab_pin.sym} -700 -1240 0 1 {name=l10 sig_type=std_logic lab=restart_a}
C {ipin.sym} -700 -1200 0 0 {name=p11 lab=ready_a}
C {lab_pin.sym} -700 -1200 0 1 {name=l11 sig_type=std_logic lab=ready_a}
C {iopin.sym} 4200 -1160 0 0 {name=p12 lab=vdda}
C {lab_pin.sym} 4200 -1160 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {opin.sym} 4200 -1120 0 0 {name=p13 lab=tick_a}
C {lab_pin.sym} 4200 -1120 0 0 {name=l13 sig_type=std_logic lab=tick_a}
C {opin.sym} 4200 -1080 0 0 {name=p14 lab=hi_a}
C {lab_pin.sym} 4200 -1080 0 0 {name=l14 sig_type=std_logic lab=hi_a}
C {opin.sym} 4200 -1040 0 0 {name=p15 lab=lo_a}
C {lab_pin.sym} 4200 -1040 0 0 {name=l15 sig_type=std_logic lab=lo_a}
C {opin.sym} 4200 -1000 0 0 {name=p16 lab=done_a}
C {lab_pin.sym} 4200 -1000 0 0 {name=l16 sig_type=std_logic lab=done_a}
C {opin.sym} 4200 -960 0 0 {name=p17 lab=rst_n}
C {lab_pin.sym} 4200 -960 0 0 {name=l17 sig_type=std_logic lab=rst_n}
C {opin.sym} 4200 -920 0 0 {name=p18 lab=c2}
C {lab_pin.sym} 4200 -920 0 0 {name=l18 sig_type=std_logic lab=c2}
C {opin.sym} 4200 -880 0 0 {name=p19 lab=c1}
C {lab_pin.sym} 4200 -880 0 0 {name=l19 sig_type=std_logic lab=c1}
C {opin.sym} 4200 -840 0 0 {name=p20 lab=c0}
C {lab_pin.sym} 4200 -840 0 0 {name=l20 sig_type=std_logic lab=c0}
C {opin.sym} 4200 -800 0 0 {name=p21 lab=clear}
C {lab_pin.sym} 4200 -800 0 0 {name=l21 sig_type=std_logic lab=clear}
C {opin.sym} 4200 -760 0 0 {name=p22 lab=restart}
C {lab_pin.sym} 4200 -760 0 0 {name=l22 sig_type=std_logic lab=restart}
C {opin.sym} 4200 -720 0 0 {name=p23 lab=ready}
C {lab_pin.sym} 4200 -720 0 0 {name=l23 sig_type=std_logic lab=ready}
C {iopin.sym} -700 -680 0 1 {name=p24 lab=vdd}
C {lab_pin.sym} -700 -680 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {iopin.sym} -700 -640 0 1 {name=p25 lab=vss}
C {lab_pin.sym} -700 -640 0 1 {name=l25 sig_type=std_logic lab=vss}
T {agc_ctrl rail header} -400 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -1150 0 0 {name=MXp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -1150 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -1120 0 1 {name=l27 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -280 -1180 0 1 {name=l28 sig_type=std_logic lab=vdd}
N -280 -1150 -240 -1150 {}
C {lab_pin.sym} -240 -1150 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {en inverter, drives the header gate} -190 -1160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -1030 0 0 {name=MXn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -1030 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -1060 0 1 {name=l31 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -280 -1000 0 1 {name=l32 sig_type=std_logic lab=vss}
N -280 -1030 -240 -1030 {}
C {lab_pin.sym} -240 -1030 0 1 {name=l33 sig_type=std_logic lab=vss}
T {en inverter} -190 -1040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -1150 0 0 {name=MH l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -1150 0 0 {name=l34 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 520 -1120 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 -1180 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 520 -1150 560 -1150 {}
C {lab_pin.sym} 560 -1150 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {thick-oxide header, leaks pA when off} 610 -1160 0 0 0.16 0.16 {}
T {input buffers and output isolation} -400 -800 0 0 0.3 0.3 {}
T {Every gate runs from vdd, so its output is driven low while vdda is off. The en nMOS sits at the bottom} -400 -760 0 0 0.2 0.2 {}
T {of each NAND stack, so an input left floating by the unpowered logic draws no current. Logic nMOS are} -400 -735 0 0 0.2 0.2 {}
T {minimum length and logic pMOS 0.5 um long, which gives the lowest leakage in this kit.} -400 -710 0 0 0.2 0.2 {}
T {tick to tick_a} -340 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=MB01 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -600 0 0 {name=l38 sig_type=std_logic lab=tick}
C {lab_pin.sym} -280 -570 0 1 {name=l39 sig_type=std_logic lab=tick_a_b}
C {lab_pin.sym} -280 -630 0 1 {name=l40 sig_type=std_logic lab=vdd}
N -280 -600 -240 -600 {}
C {lab_pin.sym} -240 -600 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {nand pull-up} -190 -610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -480 0 0 {name=MB02 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -480 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -450 0 1 {name=l43 sig_type=std_logic lab=tick_a_b}
C {lab_pin.sym} -280 -510 0 1 {name=l44 sig_type=std_logic lab=vdd}
N -280 -480 -240 -480 {}
C {lab_pin.sym} -240 -480 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {nand pull-up} -190 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -350 0 0 {name=MB03 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -350 0 0 {name=l46 sig_type=std_logic lab=tick}
C {lab_pin.sym} -280 -380 0 1 {name=l47 sig_type=std_logic lab=tick_a_b}
C {lab_pin.sym} -280 -320 0 1 {name=l48 sig_type=std_logic lab=tick_a_stack}
N -280 -350 -240 -350 {}
C {lab_pin.sym} -240 -350 0 1 {name=l49 sig_type=std_logic lab=vss}
T {nand stack} -190 -360 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -250 0 0 {name=MB04 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -250 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -280 0 1 {name=l51 sig_type=std_logic lab=tick_a_stack}
C {lab_pin.sym} -280 -220 0 1 {name=l52 sig_type=std_logic lab=vss}
N -280 -250 -240 -250 {}
C {lab_pin.sym} -240 -250 0 1 {name=l53 sig_type=std_logic lab=vss}
T {en at the bottom, narrow for leakage} -190 -260 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -480 0 0 {name=MB05 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -480 0 0 {name=l54 sig_type=std_logic lab=tick_a_b}
C {lab_pin.sym} 120 -450 0 1 {name=l55 sig_type=std_logic lab=tick_a}
C {lab_pin.sym} 120 -510 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 120 -480 160 -480 {}
C {lab_pin.sym} 160 -480 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {output inverter} 210 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -350 0 0 {name=MB06 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -350 0 0 {name=l58 sig_type=std_logic lab=tick_a_b}
C {lab_pin.sym} 120 -380 0 1 {name=l59 sig_type=std_logic lab=tick_a}
C {lab_pin.sym} 120 -320 0 1 {name=l60 sig_type=std_logic lab=vss}
N 120 -350 160 -350 {}
C {lab_pin.sym} 160 -350 0 1 {name=l61 sig_type=std_logic lab=vss}
T {output inverter} 210 -360 0 0 0.16 0.16 {}
T {hi to hi_a} 560 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MB11 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l62 sig_type=std_logic lab=hi}
C {lab_pin.sym} 620 -570 0 1 {name=l63 sig_type=std_logic lab=hi_a_b}
C {lab_pin.sym} 620 -630 0 1 {name=l64 sig_type=std_logic lab=vdd}
N 620 -600 660 -600 {}
C {lab_pin.sym} 660 -600 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {nand pull-up} 710 -610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -480 0 0 {name=MB12 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -480 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 -450 0 1 {name=l67 sig_type=std_logic lab=hi_a_b}
C {lab_pin.sym} 620 -510 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 620 -480 660 -480 {}
C {lab_pin.sym} 660 -480 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {nand pull-up} 710 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=MB13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -350 0 0 {name=l70 sig_type=std_logic lab=hi}
C {lab_pin.sym} 620 -380 0 1 {name=l71 sig_type=std_logic lab=hi_a_b}
C {lab_pin.sym} 620 -320 0 1 {name=l72 sig_type=std_logic lab=hi_a_stack}
N 620 -350 660 -350 {}
C {lab_pin.sym} 660 -350 0 1 {name=l73 sig_type=std_logic lab=vss}
T {nand stack} 710 -360 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MB14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l74 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 -280 0 1 {name=l75 sig_type=std_logic lab=hi_a_stack}
C {lab_pin.sym} 620 -220 0 1 {name=l76 sig_type=std_logic lab=vss}
N 620 -250 660 -250 {}
C {lab_pin.sym} 660 -250 0 1 {name=l77 sig_type=std_logic lab=vss}
T {en at the bottom, narrow for leakage} 710 -260 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -480 0 0 {name=MB15 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -480 0 0 {name=l78 sig_type=std_logic lab=hi_a_b}
C {lab_pin.sym} 1020 -450 0 1 {name=l79 sig_type=std_logic lab=hi_a}
C {lab_pin.sym} 1020 -510 0 1 {name=l80 sig_type=std_logic lab=vdd}
N 1020 -480 1060 -480 {}
C {lab_pin.sym} 1060 -480 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {output inverter} 1110 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -350 0 0 {name=MB16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -350 0 0 {name=l82 sig_type=std_logic lab=hi_a_b}
C {lab_pin.sym} 1020 -380 0 1 {name=l83 sig_type=std_logic lab=hi_a}
C {lab_pin.sym} 1020 -320 0 1 {name=l84 sig_type=std_logic lab=vss}
N 1020 -350 1060 -350 {}
C {lab_pin.sym} 1060 -350 0 1 {name=l85 sig_type=std_logic lab=vss}
T {output inverter} 1110 -360 0 0 0.16 0.16 {}
T {lo to lo_a} 1460 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MB21 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -600 0 0 {name=l86 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1520 -570 0 1 {name=l87 sig_type=std_logic lab=lo_a_b}
C {lab_pin.sym} 1520 -630 0 1 {name=l88 sig_type=std_logic lab=vdd}
N 1520 -600 1560 -600 {}
C {lab_pin.sym} 1560 -600 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {nand pull-up} 1610 -610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -480 0 0 {name=MB22 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -480 0 0 {name=l90 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 -450 0 1 {name=l91 sig_type=std_logic lab=lo_a_b}
C {lab_pin.sym} 1520 -510 0 1 {name=l92 sig_type=std_logic lab=vdd}
N 1520 -480 1560 -480 {}
C {lab_pin.sym} 1560 -480 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {nand pull-up} 1610 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -350 0 0 {name=MB23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -350 0 0 {name=l94 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1520 -380 0 1 {name=l95 sig_type=std_logic lab=lo_a_b}
C {lab_pin.sym} 1520 -320 0 1 {name=l96 sig_type=std_logic lab=lo_a_stack}
N 1520 -350 1560 -350 {}
C {lab_pin.sym} 1560 -350 0 1 {name=l97 sig_type=std_logic lab=vss}
T {nand stack} 1610 -360 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=MB24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -250 0 0 {name=l98 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 -280 0 1 {name=l99 sig_type=std_logic lab=lo_a_stack}
C {lab_pin.sym} 1520 -220 0 1 {name=l100 sig_type=std_logic lab=vss}
N 1520 -250 1560 -250 {}
C {lab_pin.sym} 1560 -250 0 1 {name=l101 sig_type=std_logic lab=vss}
T {en at the bottom, narrow for leakage} 1610 -260 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -480 0 0 {name=MB25 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -480 0 0 {name=l102 sig_type=std_logic lab=lo_a_b}
C {lab_pin.sym} 1920 -450 0 1 {name=l103 sig_type=std_logic lab=lo_a}
C {lab_pin.sym} 1920 -510 0 1 {name=l104 sig_type=std_logic lab=vdd}
N 1920 -480 1960 -480 {}
C {lab_pin.sym} 1960 -480 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {output inverter} 2010 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -350 0 0 {name=MB26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -350 0 0 {name=l106 sig_type=std_logic lab=lo_a_b}
C {lab_pin.sym} 1920 -380 0 1 {name=l107 sig_type=std_logic lab=lo_a}
C {lab_pin.sym} 1920 -320 0 1 {name=l108 sig_type=std_logic lab=vss}
N 1920 -350 1960 -350 {}
C {lab_pin.sym} 1960 -350 0 1 {name=l109 sig_type=std_logic lab=vss}
T {output inverter} 2010 -360 0 0 0.16 0.16 {}
T {done to done_a} 2360 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MB31 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -600 0 0 {name=l110 sig_type=std_logic lab=done}
C {lab_pin.sym} 2420 -570 0 1 {name=l111 sig_type=std_logic lab=done_a_b}
C {lab_pin.sym} 2420 -630 0 1 {name=l112 sig_type=std_logic lab=vdd}
N 2420 -600 2460 -600 {}
C {lab_pin.sym} 2460 -600 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {nand pull-up} 2510 -610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -480 0 0 {name=MB32 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -480 0 0 {name=l114 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 -450 0 1 {name=l115 sig_type=std_logic lab=done_a_b}
C {lab_pin.sym} 2420 -510 0 1 {name=l116 sig_type=std_logic lab=vdd}
N 2420 -480 2460 -480 {}
C {lab_pin.sym} 2460 -480 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {nand pull-up} 2510 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -350 0 0 {name=MB33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -350 0 0 {name=l118 sig_type=std_logic lab=done}
C {lab_pin.sym} 2420 -380 0 1 {name=l119 sig_type=std_logic lab=done_a_b}
C {lab_pin.sym} 2420 -320 0 1 {name=l120 sig_type=std_logic lab=done_a_stack}
N 2420 -350 2460 -350 {}
C {lab_pin.sym} 2460 -350 0 1 {name=l121 sig_type=std_logic lab=vss}
T {nand stack} 2510 -360 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -250 0 0 {name=MB34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -250 0 0 {name=l122 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 -280 0 1 {name=l123 sig_type=std_logic lab=done_a_stack}
C {lab_pin.sym} 2420 -220 0 1 {name=l124 sig_type=std_logic lab=vss}
N 2420 -250 2460 -250 {}
C {lab_pin.sym} 2460 -250 0 1 {name=l125 sig_type=std_logic lab=vss}
T {en at the bottom, narrow for leakage} 2510 -260 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -480 0 0 {name=MB35 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -480 0 0 {name=l126 sig_type=std_logic lab=done_a_b}
C {lab_pin.sym} 2820 -450 0 1 {name=l127 sig_type=std_logic lab=done_a}
C {lab_pin.sym} 2820 -510 0 1 {name=l128 sig_type=std_logic lab=vdd}
N 2820 -480 2860 -480 {}
C {lab_pin.sym} 2860 -480 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {output inverter} 2910 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -350 0 0 {name=MB36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -350 0 0 {name=l130 sig_type=std_logic lab=done_a_b}
C {lab_pin.sym} 2820 -380 0 1 {name=l131 sig_type=std_logic lab=done_a}
C {lab_pin.sym} 2820 -320 0 1 {name=l132 sig_type=std_logic lab=vss}
N 2820 -350 2860 -350 {}
C {lab_pin.sym} 2860 -350 0 1 {name=l133 sig_type=std_logic lab=vss}
T {output inverter} 2910 -360 0 0 0.16 0.16 {}
T {c2_a to c2} 3260 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -600 0 0 {name=MB41 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -600 0 0 {name=l134 sig_type=std_logic lab=c2_a}
C {lab_pin.sym} 3320 -570 0 1 {name=l135 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 3320 -630 0 1 {name=l136 sig_type=std_logic lab=vdd}
N 3320 -600 3360 -600 {}
C {lab_pin.sym} 3360 -600 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {nand pull-up} 3410 -610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -480 0 0 {name=MB42 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -480 0 0 {name=l138 sig_type=std_logic lab=en}
C {lab_pin.sym} 3320 -450 0 1 {name=l139 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 3320 -510 0 1 {name=l140 sig_type=std_logic lab=vdd}
N 3320 -480 3360 -480 {}
C {lab_pin.sym} 3360 -480 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {nand pull-up} 3410 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -350 0 0 {name=MB43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -350 0 0 {name=l142 sig_type=std_logic lab=c2_a}
C {lab_pin.sym} 3320 -380 0 1 {name=l143 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 3320 -320 0 1 {name=l144 sig_type=std_logic lab=c2_stack}
N 3320 -350 3360 -350 {}
C {lab_pin.sym} 3360 -350 0 1 {name=l145 sig_type=std_logic lab=vss}
T {nand stack} 3410 -360 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -250 0 0 {name=MB44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -250 0 0 {name=l146 sig_type=std_logic lab=en}
C {lab_pin.sym} 3320 -280 0 1 {name=l147 sig_type=std_logic lab=c2_stack}
C {lab_pin.sym} 3320 -220 0 1 {name=l148 sig_type=std_logic lab=vss}
N 3320 -250 3360 -250 {}
C {lab_pin.sym} 3360 -250 0 1 {name=l149 sig_type=std_logic lab=vss}
T {en at the bottom, narrow for leakage} 3410 -260 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -480 0 0 {name=MB45 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -480 0 0 {name=l150 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 3720 -450 0 1 {name=l151 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3720 -510 0 1 {name=l152 sig_type=std_logic lab=vdd}
N 3720 -480 3760 -480 {}
C {lab_pin.sym} 3760 -480 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {output inverter} 3810 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -350 0 0 {name=MB46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -350 0 0 {name=l154 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 3720 -380 0 1 {name=l155 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3720 -320 0 1 {name=l156 sig_type=std_logic lab=vss}
N 3720 -350 3760 -350 {}
C {lab_pin.sym} 3760 -350 0 1 {name=l157 sig_type=std_logic lab=vss}
T {output inverter} 3810 -360 0 0 0.16 0.16 {}
T {c1_a to c1} -340 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=MB51 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l158 sig_type=std_logic lab=c1_a}
C {lab_pin.sym} -280 30 0 1 {name=l159 sig_type=std_logic lab=c1_b}
C {lab_pin.sym} -280 -30 0 1 {name=l160 sig_type=std_logic lab=vdd}
N -280 0 -240 0 {}
C {lab_pin.sym} -240 0 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {nand pull-up} -190 -10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 120 0 0 {name=MB52 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 120 0 0 {name=l162 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 150 0 1 {name=l163 sig_type=std_logic lab=c1_b}
C {lab_pin.sym} -280 90 0 1 {name=l164 sig_type=std_logic lab=vdd}
N -280 120 -240 120 {}
C {lab_pin.sym} -240 120 0 1 {name=l165 sig_type=std_logic lab=vdd}
T {nand pull-up} -190 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 250 0 0 {name=MB53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 250 0 0 {name=l166 sig_type=std_logic lab=c1_a}
C {lab_pin.sym} -280 220 0 1 {name=l167 sig_type=std_logic lab=c1_b}
C {lab_pin.sym} -280 280 0 1 {name=l168 sig_type=std_logic lab=c1_stack}
N -280 250 -240 250 {}
C {lab_pin.sym} -240 250 0 1 {name=l169 sig_type=std_logic lab=vss}
T {nand stack} -190 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 350 0 0 {name=MB54 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 350 0 0 {name=l170 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 320 0 1 {name=l171 sig_type=std_logic lab=c1_stack}
C {lab_pin.sym} -280 380 0 1 {name=l172 sig_type=std_logic lab=vss}
N -280 350 -240 350 {}
C {lab_pin.sym} -240 350 0 1 {name=l173 sig_type=std_logic lab=vss}
T {en at the bottom, narrow for leakage} -190 340 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 120 0 0 {name=MB55 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=l174 sig_type=std_logic lab=c1_b}
C {lab_pin.sym} 120 150 0 1 {name=l175 sig_type=std_logic lab=c1}
C {lab_pin.sym} 120 90 0 1 {name=l176 sig_type=std_logic lab=vdd}
N 120 120 160 120 {}
C {lab_pin.sym} 160 120 0 1 {name=l177 sig_type=std_logic lab=vdd}
T {output inverter} 210 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=MB56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 250 0 0 {name=l178 sig_type=std_logic lab=c1_b}
C {lab_pin.sym} 120 220 0 1 {name=l179 sig_type=std_logic lab=c1}
C {lab_pin.sym} 120 280 0 1 {name=l180 sig_type=std_logic lab=vss}
N 120 250 160 250 {}
C {lab_pin.sym} 160 250 0 1 {name=l181 sig_type=std_logic lab=vss}
T {output inverter} 210 240 0 0 0.16 0.16 {}
T {c0_a to c0} 560 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MB61 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l182 sig_type=std_logic lab=c0_a}
C {lab_pin.sym} 620 30 0 1 {name=l183 sig_type=std_logic lab=c0_b}
C {lab_pin.sym} 620 -30 0 1 {name=l184 sig_type=std_logic lab=vdd}
N 620 0 660 0 {}
C {lab_pin.sym} 660 0 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {nand pull-up} 710 -10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=MB62 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l186 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 150 0 1 {name=l187 sig_type=std_logic lab=c0_b}
C {lab_pin.sym} 620 90 0 1 {name=l188 sig_type=std_logic lab=vdd}
N 620 120 660 120 {}
C {lab_pin.sym} 660 120 0 1 {name=l189 sig_type=std_logic lab=vdd}
T {nand pull-up} 710 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MB63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l190 sig_type=std_logic lab=c0_a}
C {lab_pin.sym} 620 220 0 1 {name=l191 sig_type=std_logic lab=c0_b}
C {lab_pin.sym} 620 280 0 1 {name=l192 sig_type=std_logic lab=c0_stack}
N 620 250 660 250 {}
C {lab_pin.sym} 660 250 0 1 {name=l193 sig_type=std_logic lab=vss}
T {nand stack} 710 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=MB64 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 350 0 0 {name=l194 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 320 0 1 {name=l195 sig_type=std_logic lab=c0_stack}
C {lab_pin.sym} 620 380 0 1 {name=l196 sig_type=std_logic lab=vss}
N 620 350 660 350 {}
C {lab_pin.sym} 660 350 0 1 {name=l197 sig_type=std_logic lab=vss}
T {en at the bottom, narrow for leakage} 710 340 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MB65 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=l198 sig_type=std_logic lab=c0_b}
C {lab_pin.sym} 1020 150 0 1 {name=l199 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1020 90 0 1 {name=l200 sig_type=std_logic lab=vdd}
N 1020 120 1060 120 {}
C {lab_pin.sym} 1060 120 0 1 {name=l201 sig_type=std_logic lab=vdd}
T {output inverter} 1110 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MB66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l202 sig_type=std_logic lab=c0_b}
C {lab_pin.sym} 1020 220 0 1 {name=l203 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1020 280 0 1 {name=l204 sig_type=std_logic lab=vss}
N 1020 250 1060 250 {}
C {lab_pin.sym} 1060 250 0 1 {name=l205 sig_type=std_logic lab=vss}
T {output inverter} 1110 240 0 0 0.16 0.16 {}
T {clear_a to clear} 1460 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MB71 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l206 sig_type=std_logic lab=clear_a}
C {lab_pin.sym} 1520 30 0 1 {name=l207 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1520 -30 0 1 {name=l208 sig_type=std_logic lab=vdd}
N 1520 0 1560 0 {}
C {lab_pin.sym} 1560 0 0 1 {name=l209 sig_type=std_logic lab=vdd}
T {nand pull-up} 1610 -10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 120 0 0 {name=MB72 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 120 0 0 {name=l210 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 150 0 1 {name=l211 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1520 90 0 1 {name=l212 sig_type=std_logic lab=vdd}
N 1520 120 1560 120 {}
C {lab_pin.sym} 1560 120 0 1 {name=l213 sig_type=std_logic lab=vdd}
T {nand pull-up} 1610 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MB73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 250 0 0 {name=l214 sig_type=std_logic lab=clear_a}
C {lab_pin.sym} 1520 220 0 1 {name=l215 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1520 280 0 1 {name=l216 sig_type=std_logic lab=clear_stack}
N 1520 250 1560 250 {}
C {lab_pin.sym} 1560 250 0 1 {name=l217 sig_type=std_logic lab=vss}
T {nand stack} 1610 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 350 0 0 {name=MB74 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 350 0 0 {name=l218 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 320 0 1 {name=l219 sig_type=std_logic lab=clear_stack}
C {lab_pin.sym} 1520 380 0 1 {name=l220 sig_type=std_logic lab=vss}
N 1520 350 1560 350 {}
C {lab_pin.sym} 1560 350 0 1 {name=l221 sig_type=std_logic lab=vss}
T {en at the bottom, narrow for leakage} 1610 340 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 120 0 0 {name=MB75 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 120 0 0 {name=l222 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1920 150 0 1 {name=l223 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1920 90 0 1 {name=l224 sig_type=std_logic lab=vdd}
N 1920 120 1960 120 {}
C {lab_pin.sym} 1960 120 0 1 {name=l225 sig_type=std_logic lab=vdd}
T {output inverter} 2010 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 250 0 0 {name=MB76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 250 0 0 {name=l226 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1920 220 0 1 {name=l227 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1920 280 0 1 {name=l228 sig_type=std_logic lab=vss}
N 1920 250 1960 250 {}
C {lab_pin.sym} 1960 250 0 1 {name=l229 sig_type=std_logic lab=vss}
T {output inverter} 2010 240 0 0 0.16 0.16 {}
T {restart_a to restart} 2360 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MB81 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l230 sig_type=std_logic lab=restart_a}
C {lab_pin.sym} 2420 30 0 1 {name=l231 sig_type=std_logic lab=restart_b}
C {lab_pin.sym} 2420 -30 0 1 {name=l232 sig_type=std_logic lab=vdd}
N 2420 0 2460 0 {}
C {lab_pin.sym} 2460 0 0 1 {name=l233 sig_type=std_logic lab=vdd}
T {nand pull-up} 2510 -10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 120 0 0 {name=MB82 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 120 0 0 {name=l234 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 150 0 1 {name=l235 sig_type=std_logic lab=restart_b}
C {lab_pin.sym} 2420 90 0 1 {name=l236 sig_type=std_logic lab=vdd}
N 2420 120 2460 120 {}
C {lab_pin.sym} 2460 120 0 1 {name=l237 sig_type=std_logic lab=vdd}
T {nand pull-up} 2510 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=MB83 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 250 0 0 {name=l238 sig_type=std_logic lab=restart_a}
C {lab_pin.sym} 2420 220 0 1 {name=l239 sig_type=std_logic lab=restart_b}
C {lab_pin.sym} 2420 280 0 1 {name=l240 sig_type=std_logic lab=restart_stack}
N 2420 250 2460 250 {}
C {lab_pin.sym} 2460 250 0 1 {name=l241 sig_type=std_logic lab=vss}
T {nand stack} 2510 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 350 0 0 {name=MB84 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 350 0 0 {name=l242 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 320 0 1 {name=l243 sig_type=std_logic lab=restart_stack}
C {lab_pin.sym} 2420 380 0 1 {name=l244 sig_type=std_logic lab=vss}
N 2420 350 2460 350 {}
C {lab_pin.sym} 2460 350 0 1 {name=l245 sig_type=std_logic lab=vss}
T {en at the bottom, narrow for leakage} 2510 340 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 120 0 0 {name=MB85 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 120 0 0 {name=l246 sig_type=std_logic lab=restart_b}
C {lab_pin.sym} 2820 150 0 1 {name=l247 sig_type=std_logic lab=restart}
C {lab_pin.sym} 2820 90 0 1 {name=l248 sig_type=std_logic lab=vdd}
N 2820 120 2860 120 {}
C {lab_pin.sym} 2860 120 0 1 {name=l249 sig_type=std_logic lab=vdd}
T {output inverter} 2910 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 250 0 0 {name=MB86 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 250 0 0 {name=l250 sig_type=std_logic lab=restart_b}
C {lab_pin.sym} 2820 220 0 1 {name=l251 sig_type=std_logic lab=restart}
C {lab_pin.sym} 2820 280 0 1 {name=l252 sig_type=std_logic lab=vss}
N 2820 250 2860 250 {}
C {lab_pin.sym} 2860 250 0 1 {name=l253 sig_type=std_logic lab=vss}
T {output inverter} 2910 240 0 0 0.16 0.16 {}
T {ready_a to ready} 3260 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MB91 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 0 0 0 {name=l254 sig_type=std_logic lab=ready_a}
C {lab_pin.sym} 3320 30 0 1 {name=l255 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 3320 -30 0 1 {name=l256 sig_type=std_logic lab=vdd}
N 3320 0 3360 0 {}
C {lab_pin.sym} 3360 0 0 1 {name=l257 sig_type=std_logic lab=vdd}
T {nand pull-up} 3410 -10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 120 0 0 {name=MB92 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 120 0 0 {name=l258 sig_type=std_logic lab=en}
C {lab_pin.sym} 3320 150 0 1 {name=l259 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 3320 90 0 1 {name=l260 sig_type=std_logic lab=vdd}
N 3320 120 3360 120 {}
C {lab_pin.sym} 3360 120 0 1 {name=l261 sig_type=std_logic lab=vdd}
T {nand pull-up} 3410 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 250 0 0 {name=MB93 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 250 0 0 {name=l262 sig_type=std_logic lab=ready_a}
C {lab_pin.sym} 3320 220 0 1 {name=l263 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 3320 280 0 1 {name=l264 sig_type=std_logic lab=ready_stack}
N 3320 250 3360 250 {}
C {lab_pin.sym} 3360 250 0 1 {name=l265 sig_type=std_logic lab=vss}
T {nand stack} 3410 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 350 0 0 {name=MB94 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 350 0 0 {name=l266 sig_type=std_logic lab=en}
C {lab_pin.sym} 3320 320 0 1 {name=l267 sig_type=std_logic lab=ready_stack}
C {lab_pin.sym} 3320 380 0 1 {name=l268 sig_type=std_logic lab=vss}
N 3320 350 3360 350 {}
C {lab_pin.sym} 3360 350 0 1 {name=l269 sig_type=std_logic lab=vss}
T {en at the bottom, narrow for leakage} 3410 340 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 120 0 0 {name=MB95 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 120 0 0 {name=l270 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 3720 150 0 1 {name=l271 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3720 90 0 1 {name=l272 sig_type=std_logic lab=vdd}
N 3720 120 3760 120 {}
C {lab_pin.sym} 3760 120 0 1 {name=l273 sig_type=std_logic lab=vdd}
T {output inverter} 3810 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 250 0 0 {name=MB96 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 250 0 0 {name=l274 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 3720 220 0 1 {name=l275 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3720 280 0 1 {name=l276 sig_type=std_logic lab=vss}
N 3720 250 3760 250 {}
C {lab_pin.sym} 3760 250 0 1 {name=l277 sig_type=std_logic lab=vss}
T {output inverter} 3810 240 0 0 0.16 0.16 {}
T {reset delay} -400 700 0 0 0.3 0.3 {}
T {The ramp charges from vdda through a long pMOS, so it cannot run ahead of the rail, and rst_n rises} -400 740 0 0 0.2 0.2 {}
T {about a microsecond after the rail is up. No bank leg is on in agc mode to replace meter_power's 4 nA.} -400 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 900 0 0 {name=MC l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 900 0 0 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 930 0 1 {name=l279 sig_type=std_logic lab=ramp_src}
C {lab_pin.sym} -280 870 0 1 {name=l280 sig_type=std_logic lab=vdda}
N -280 900 -240 900 {}
C {lab_pin.sym} -240 900 0 1 {name=l281 sig_type=std_logic lab=vdd}
T {charges from vdda, long for a slow ramp} -190 890 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1020 0 0 {name=MCs l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 1020 0 0 {name=l282 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -280 1050 0 1 {name=l283 sig_type=std_logic lab=ramp}
C {lab_pin.sym} -280 990 0 1 {name=l284 sig_type=std_logic lab=ramp_src}
N -280 1020 -240 1020 {}
C {lab_pin.sym} -240 1020 0 1 {name=l285 sig_type=std_logic lab=vdd}
T {charge switch} -190 1010 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1180 0 0 {name=MD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1180 0 0 {name=l286 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -280 1150 0 1 {name=l287 sig_type=std_logic lab=ramp}
C {lab_pin.sym} -280 1210 0 1 {name=l288 sig_type=std_logic lab=vss}
N -280 1180 -240 1180 {}
C {lab_pin.sym} -240 1180 0 1 {name=l289 sig_type=std_logic lab=vss}
T {discharges the ramp, short for low leakage} -190 1170 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 500 1180 0 0 {name=Ctime model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1150 0 1 {name=l290 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 500 1210 0 1 {name=l291 sig_type=std_logic lab=vss}
T {timing capacitor, about 110 fF} 610 1170 0 0 0.16 0.16 {}
T {schmitt trigger and output} 1300 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 880 0 0 {name=MS4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 880 0 0 {name=l292 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1420 910 0 1 {name=l293 sig_type=std_logic lab=trig_p}
C {lab_pin.sym} 1420 850 0 1 {name=l294 sig_type=std_logic lab=vdd}
N 1420 880 1460 880 {}
C {lab_pin.sym} 1460 880 0 1 {name=l295 sig_type=std_logic lab=vdd}
T {long to limit the current} 1510 870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MS5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1000 0 0 {name=l296 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1420 1030 0 1 {name=l297 sig_type=std_logic lab=trig}
C {lab_pin.sym} 1420 970 0 1 {name=l298 sig_type=std_logic lab=trig_p}
N 1420 1000 1460 1000 {}
C {lab_pin.sym} 1460 1000 0 1 {name=l299 sig_type=std_logic lab=vdd}
T {long to limit the current} 1510 990 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1140 0 0 {name=MS2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1140 0 0 {name=l300 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1420 1110 0 1 {name=l301 sig_type=std_logic lab=trig}
C {lab_pin.sym} 1420 1170 0 1 {name=l302 sig_type=std_logic lab=trig_n}
N 1420 1140 1460 1140 {}
C {lab_pin.sym} 1460 1140 0 1 {name=l303 sig_type=std_logic lab=vss}
T {long to limit the current} 1510 1130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1260 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1260 0 0 {name=l304 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1420 1230 0 1 {name=l305 sig_type=std_logic lab=trig_n}
C {lab_pin.sym} 1420 1290 0 1 {name=l306 sig_type=std_logic lab=vss}
N 1420 1260 1460 1260 {}
C {lab_pin.sym} 1460 1260 0 1 {name=l307 sig_type=std_logic lab=vss}
T {short, it holds off vdd through MS3 when en is low} 1510 1250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1000 0 0 {name=MS6 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1000 0 0 {name=l308 sig_type=std_logic lab=trig}
C {lab_pin.sym} 2220 1030 0 1 {name=l309 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 970 0 1 {name=l310 sig_type=std_logic lab=trig_p}
N 2220 1000 2260 1000 {}
C {lab_pin.sym} 2260 1000 0 1 {name=l311 sig_type=std_logic lab=vdd}
T {feedback} 2310 990 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1140 0 0 {name=MS3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1140 0 0 {name=l312 sig_type=std_logic lab=trig}
C {lab_pin.sym} 2220 1110 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1170 0 1 {name=l314 sig_type=std_logic lab=trig_n}
N 2220 1140 2260 1140 {}
C {lab_pin.sym} 2260 1140 0 1 {name=l315 sig_type=std_logic lab=vss}
T {feedback, sets the rising threshold} 2310 1130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=MOp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1000 0 0 {name=l316 sig_type=std_logic lab=trig}
C {lab_pin.sym} 3020 1030 0 1 {name=l317 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 3020 970 0 1 {name=l318 sig_type=std_logic lab=vdd}
N 3020 1000 3060 1000 {}
C {lab_pin.sym} 3060 1000 0 1 {name=l319 sig_type=std_logic lab=vdd}
T {reset driver} 3110 990 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1140 0 0 {name=MOn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 1140 0 0 {name=l320 sig_type=std_logic lab=trig}
C {lab_pin.sym} 3020 1110 0 1 {name=l321 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 3020 1170 0 1 {name=l322 sig_type=std_logic lab=vss}
N 3020 1140 3060 1140 {}
C {lab_pin.sym} 3060 1140 0 1 {name=l323 sig_type=std_logic lab=vss}
T {reset driver} 3110 1130 0 0 0.16 0.16 {}
