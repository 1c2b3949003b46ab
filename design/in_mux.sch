v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vin}
C {ipin.sym} -400 30 0 0 {name=p2 lab=vstep}
C {opin.sym} -400 60 0 0 {name=p3 lab=out}
C {ipin.sym} -400 90 0 0 {name=p4 lab=test}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vss}
T {test inverter} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=test_b}
C {lab_pin.sym} -20 0 0 1 {name=l8 sig_type=std_logic lab=test}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {minimum size} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l11 sig_type=std_logic lab=test_b}
C {lab_pin.sym} -20 100 0 1 {name=l12 sig_type=std_logic lab=test}
C {lab_pin.sym} 20 130 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l14 sig_type=std_logic lab=vss}
T {signal path, test low} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 280 0 0 1 {name=l16 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 320 30 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {minimum length, drives only the Gm1 gate} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MPV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l19 sig_type=std_logic lab=vin}
C {lab_pin.sym} 280 100 0 1 {name=l20 sig_type=std_logic lab=test}
C {lab_pin.sym} 320 70 0 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 100 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {step path, test high} 600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l23 sig_type=std_logic lab=vstep}
C {lab_pin.sym} 580 0 0 1 {name=l24 sig_type=std_logic lab=test}
C {lab_pin.sym} 620 30 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l27 sig_type=std_logic lab=vstep}
C {lab_pin.sym} 580 100 0 1 {name=l28 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 620 70 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 100 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {capa.sym} 900 0 0 0 {name=Cw1 value=3f m=1 device=capacitor}
C {lab_pin.sym} 900 -30 0 0 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 30 0 0 {name=l32 sig_type=std_logic lab=vss}
T {estimated wire load} 920 -10 0 0 0.2 0.2 {}
