v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -230 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=inn}
C {iopin.sym} 1240 -340 0 0 {name=p3 lab=armp}
C {iopin.sym} 1240 -180 0 0 {name=p4 lab=armn}
C {iopin.sym} 1240 300 0 0 {name=p5 lab=tail}
C {iopin.sym} -200 -300 0 1 {name=p6 lab=vdd}
C {iopin.sym} -200 380 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M1a l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -120 0 1 {name=M1b l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=M1c l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -120 0 1 {name=M1d l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 220 0 0 {name=M2a l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 1 {name=M2b l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=M3a l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=M3b l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M4a l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M4b l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=M5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Gm4 runs one slice, Gm2 and Gm3 four, Gm1 one, two and four on separate legs, so every diode sits at one current density} -200 -560 0 0 0.3 0.3 {}
T {input pair} -60 -480 0 0 0.4 0.4 {}
T {two 10/2.5 fingers make W/L 8, weak inversion and area for flicker} -200 -52 0 0 0.16 0.16 {}
T {second finger of M1a, as drawn} 160 -52 0 0 0.16 0.16 {}
T {second finger of M1b, as drawn} 840 -52 0 0 0.16 0.16 {}
T {two 10/2.5 fingers make W/L 8, weak inversion and area for flicker} 1040 -52 0 0 0.16 0.16 {}
T {bump} 360 -480 0 0 0.4 0.4 {}
T {half the arm width sets VL} 380 -52 0 0 0.16 0.16 {}
T {half the arm width sets VL} 580 -52 0 0 0.16 0.16 {}
T {half the arm width sets VL} 380 150 0 0 0.16 0.16 {}
T {half the arm width sets VL} 600 180 0 0 0.16 0.16 {}
T {degeneration} 60 340 0 0 0.4 0.4 {}
T {1/20 stays above 3.5 UT at ff 70 C} 60 310 0 0 0.16 0.16 {}
T {same density as M2a and M2b} 460 310 0 0 0.16 0.16 {}
T {1/20 stays above 3.5 UT at ff 70 C} 880 310 0 0 0.16 0.16 {}
C {lab_pin.sym} 140 100 0 1 {name=l1 sig_type=std_logic lab=srcp}
C {lab_pin.sym} 940 100 0 0 {name=l2 sig_type=std_logic lab=srcn}
C {lab_pin.sym} 80 -120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -120 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -120 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 220 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 220 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -120 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -120 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 220 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 380 0 1 {name=l14 sig_type=std_logic lab=vss}
N -200 -230 -40 -230 {}
N -200 -260 740 -260 {}
N -200 -300 420 -300 {}
N -200 380 -140 380 {}
N -40 -120 -20 -120 {}
N -40 -230 -40 -120 {}
N -40 -230 160 -230 {}
N 100 220 80 220 {}
N 1000 160 940 160 {}
N 1000 220 1000 160 {}
N 1060 -120 1000 -120 {}
N 1060 -180 1060 -150 {}
N 1060 -180 1240 -180 {}
N 1060 -60 1060 -90 {}
N 1120 -120 1100 -120 {}
N 1120 -260 1120 -120 {}
N 120 -180 120 -340 {}
N 120 -180 220 -180 {}
N 120 -340 1240 -340 {}
N 140 -60 140 100 {}
N 140 -60 220 -60 {}
N 140 100 140 160 {}
N 140 160 140 190 {}
N 140 220 200 220 {}
N 140 250 140 300 {}
N 140 300 520 300 {}
N 160 -120 180 -120 {}
N 160 -230 160 -120 {}
N 160 -230 360 -230 {}
N 20 -120 80 -120 {}
N 20 -150 20 -180 {}
N 20 -180 120 -180 {}
N 20 -60 140 -60 {}
N 20 -90 20 -60 {}
N 220 -120 280 -120 {}
N 220 -180 220 -150 {}
N 220 -60 220 -90 {}
N 360 -120 380 -120 {}
N 360 -230 360 -120 {}
N 360 -230 560 -230 {}
N 360 140 360 60 {}
N 360 60 380 60 {}
N 420 -120 480 -120 {}
N 420 -150 420 -300 {}
N 420 -300 620 -300 {}
N 420 -60 520 -60 {}
N 420 -90 420 -60 {}
N 420 0 520 0 {}
N 420 120 520 120 {}
N 420 30 420 0 {}
N 420 60 480 60 {}
N 420 90 420 120 {}
N 460 160 520 160 {}
N 460 220 460 160 {}
N 480 220 460 220 {}
N 520 -60 520 0 {}
N 520 -60 620 -60 {}
N 520 0 620 0 {}
N 520 120 520 160 {}
N 520 120 620 120 {}
N 520 160 520 190 {}
N 520 220 580 220 {}
N 520 250 520 300 {}
N 520 300 940 300 {}
N 560 -120 580 -120 {}
N 560 -230 560 -120 {}
N 560 140 360 140 {}
N 560 140 560 60 {}
N 560 160 560 140 {}
N 560 60 580 60 {}
N 620 -120 680 -120 {}
N 620 -150 620 -300 {}
N 620 -60 620 -90 {}
N 620 0 620 30 {}
N 620 120 620 90 {}
N 620 60 680 60 {}
N 740 -260 740 160 {}
N 740 -260 920 -260 {}
N 740 160 560 160 {}
N 80 160 140 160 {}
N 80 220 80 160 {}
N 860 -120 800 -120 {}
N 860 -150 860 -180 {}
N 860 -180 1060 -180 {}
N 860 -60 940 -60 {}
N 860 -90 860 -60 {}
N 920 -120 900 -120 {}
N 920 -260 1120 -260 {}
N 920 -260 740 -260 {}
N 920 -260 920 -120 {}
N 940 -60 1060 -60 {}
N 940 -60 940 100 {}
N 940 100 940 160 {}
N 940 160 940 190 {}
N 940 220 880 220 {}
N 940 250 940 300 {}
N 940 300 1240 300 {}
N 980 220 1000 220 {}
