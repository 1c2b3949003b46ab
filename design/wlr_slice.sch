v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 60 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 120 0 0 {name=p3 lab=armp}
C {iopin.sym} -400 180 0 0 {name=p4 lab=armn}
C {iopin.sym} -400 240 0 0 {name=p5 lab=tail}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p7 lab=vss}
T {input pair} -60 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1a l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=armp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {two 10/2.5 fingers make W/L 8, weak inversion and area for flicker} -40 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1b l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=armn}
C {lab_pin.sym} -20 260 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 290 0 1 {name=l7 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 20 260 0 1 {name=l8 sig_type=std_logic lab=vss}
T {two 10/2.5 fingers make W/L 8, weak inversion and area for flicker} -40 315 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M1c l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l901 sig_type=std_logic lab=armp}
C {lab_pin.sym} -20 520 0 0 {name=l902 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 550 0 1 {name=l903 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 20 520 0 1 {name=l904 sig_type=std_logic lab=vss}
T {second finger of M1a, as drawn} -40 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M1d l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l905 sig_type=std_logic lab=armn}
C {lab_pin.sym} -20 780 0 0 {name=l906 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 810 0 1 {name=l907 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 20 780 0 1 {name=l908 sig_type=std_logic lab=vss}
T {second finger of M1b, as drawn} -40 835 0 0 0.20 0.20 {}
T {degeneration} 480 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=M2a l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l9 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 520 0 0 0 {name=l10 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 560 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 560 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1/20 stays above 3.5 UT at ff 70 C} 500 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 260 0 0 {name=M2b l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 230 0 1 {name=l13 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 520 260 0 0 {name=l14 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 560 290 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 560 260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1/20 stays above 3.5 UT at ff 70 C} 500 315 0 0 0.20 0.20 {}
T {bump} 1020 -160 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M3a l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1100 30 0 1 {name=l19 sig_type=std_logic lab=bump}
C {lab_pin.sym} 1100 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {half the arm width sets VL} 1040 55 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=M3b l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 260 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1100 290 0 1 {name=l23 sig_type=std_logic lab=bump}
C {lab_pin.sym} 1100 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {half the arm width sets VL} 1040 315 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=M4a l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l25 sig_type=std_logic lab=bump}
C {lab_pin.sym} 1060 520 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1100 550 0 1 {name=l27 sig_type=std_logic lab=bumpsrc}
C {lab_pin.sym} 1100 520 0 1 {name=l28 sig_type=std_logic lab=vss}
T {half the arm width sets VL} 1040 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=M4b l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 750 0 1 {name=l29 sig_type=std_logic lab=bump}
C {lab_pin.sym} 1060 780 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1100 810 0 1 {name=l31 sig_type=std_logic lab=bumpsrc}
C {lab_pin.sym} 1100 780 0 1 {name=l32 sig_type=std_logic lab=vss}
T {half the arm width sets VL} 1040 835 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=M5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=l33 sig_type=std_logic lab=bumpsrc}
C {lab_pin.sym} 1060 1040 0 0 {name=l34 sig_type=std_logic lab=bumpsrc}
C {lab_pin.sym} 1100 1070 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1100 1040 0 1 {name=l36 sig_type=std_logic lab=vss}
T {same density as M2a and M2b} 1040 1095 0 0 0.20 0.20 {}
T {Gm4 runs one slice, Gm2 and Gm3 four, Gm1 one, two and four on separate legs, so every diode sits at one current density} -400 -360 0 0 0.30 0.30 {}
