v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vout}
C {ipin.sym} -400 30 0 0 {name=p2 lab=test}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
T {test inverter} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=test_b}
C {lab_pin.sym} -20 0 0 1 {name=l6 sig_type=std_logic lab=test}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {minimum size} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 sig_type=std_logic lab=test_b}
C {lab_pin.sym} -20 100 0 1 {name=l10 sig_type=std_logic lab=test}
C {lab_pin.sym} 20 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {switch, on while test is low} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=vout}
C {lab_pin.sym} 280 0 0 1 {name=l14 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 320 30 0 0 {name=l15 sig_type=std_logic lab=trim}
C {lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {minimum length, carries only the trim charge} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l17 sig_type=std_logic lab=vout}
C {lab_pin.sym} 280 100 0 1 {name=l18 sig_type=std_logic lab=test}
C {lab_pin.sym} 320 70 0 0 {name=l19 sig_type=std_logic lab=trim}
C {lab_pin.sym} 320 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {trim capacitor, about 0.87 pF, sized on the extracted core} 600 -100 0 0 0.2 0.2 {}
T {leaves vout in test mode to cancel the lag of the reversed Gm4} 600 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Ct w=24u l=24u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l21 sig_type=std_logic lab=trim}
C {lab_pin.sym} 600 30 0 0 {name=l22 sig_type=std_logic lab=vss}
