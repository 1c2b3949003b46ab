v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=armp}
C {ipin.sym} -400 60 0 0 {name=p2 lab=armn}
C {opin.sym} -400 120 0 0 {name=p3 lab=out}
C {ipin.sym} -400 180 0 0 {name=p4 lab=vcn}
C {ipin.sym} -400 240 0 0 {name=p5 lab=vcp}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p7 lab=vss}
T {pmos mirrors} -60 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M6a l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=armp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=midp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {mirror, matching against pole} -40 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M6b l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l6 sig_type=std_logic lab=armn}
C {lab_pin.sym} 20 290 0 1 {name=l7 sig_type=std_logic lab=midn}
C {lab_pin.sym} 20 260 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {mirror, matching against pole} -40 315 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M8a l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l10 sig_type=std_logic lab=armp}
C {lab_pin.sym} 20 550 0 1 {name=l11 sig_type=std_logic lab=upperp}
C {lab_pin.sym} 20 520 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {copy of M6a} -40 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M8b l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l14 sig_type=std_logic lab=armn}
C {lab_pin.sym} 20 810 0 1 {name=l15 sig_type=std_logic lab=uppern}
C {lab_pin.sym} 20 780 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {copy of M6b} -40 835 0 0 0.20 0.20 {}
T {pmos tops} 480 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 0 0 0 {name=M7a l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l17 sig_type=std_logic lab=midp}
C {lab_pin.sym} 520 0 0 0 {name=l18 sig_type=std_logic lab=armp}
C {lab_pin.sym} 560 30 0 1 {name=l19 sig_type=std_logic lab=armp}
C {lab_pin.sym} 560 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {top, sets M6a VDS; its gate loads the mirror pole} 500 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 520 0 0 {name=M7c l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 490 0 1 {name=l25 sig_type=std_logic lab=midn}
C {lab_pin.sym} 520 520 0 0 {name=l26 sig_type=std_logic lab=armn}
C {lab_pin.sym} 560 550 0 1 {name=l27 sig_type=std_logic lab=armn}
C {lab_pin.sym} 560 520 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {top, sets M6b VDS; its gate loads the mirror pole} 500 575 0 0 0.20 0.20 {}
T {pmos cascodes} 1020 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M9a l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l33 sig_type=std_logic lab=upperp}
C {lab_pin.sym} 1060 0 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1100 30 0 1 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 1100 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {output cascode, small so that upperp stays fast} 1040 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=M9c l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l41 sig_type=std_logic lab=uppern}
C {lab_pin.sym} 1060 520 0 0 {name=l42 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1100 550 0 1 {name=l43 sig_type=std_logic lab=lower}
C {lab_pin.sym} 1100 520 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {cascode, same VDS on M8b as M8a} 1040 575 0 0 0.20 0.20 {}
T {nmos mirror} 1560 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 0 0 0 {name=M10a l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 1 {name=l49 sig_type=std_logic lab=lower}
C {lab_pin.sym} 1600 0 0 0 {name=l50 sig_type=std_logic lab=lower}
C {lab_pin.sym} 1640 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 0 0 1 {name=l52 sig_type=std_logic lab=vss}
T {thick oxide, a thin-oxide copy compresses the gain 3 % at code 6; 2/10 for the mirror pole} 1580 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 260 0 0 {name=M10b l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 230 0 1 {name=l53 sig_type=std_logic lab=sinkx}
C {lab_pin.sym} 1600 260 0 0 {name=l54 sig_type=std_logic lab=lower}
C {lab_pin.sym} 1640 290 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 260 0 1 {name=l56 sig_type=std_logic lab=vss}
T {copy of M10a} 1580 315 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 520 0 0 {name=M11a l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 490 0 1 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 1600 520 0 0 {name=l58 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1640 550 0 1 {name=l59 sig_type=std_logic lab=sinkx}
C {lab_pin.sym} 1640 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {output cascode, small so that sinkx stays fast} 1580 575 0 0 0.20 0.20 {}
