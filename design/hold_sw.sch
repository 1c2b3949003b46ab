v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vout}
C {iopin.sym} -400 30 0 0 {name=p2 lab=v1}
C {ipin.sym} -400 60 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 90 0 0 {name=p4 lab=hold}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vss}
T {hold inverter} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} -20 0 0 1 {name=l8 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {minimum size, drives two switch gates} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l11 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} -20 100 0 1 {name=l12 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 130 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l14 sig_type=std_logic lab=vss}
T {vout to vcm} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l15 sig_type=std_logic lab=vout}
C {lab_pin.sym} 280 0 0 1 {name=l16 sig_type=std_logic lab=hold}
C {lab_pin.sym} 320 30 0 0 {name=l17 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {minimum length, charge injection of the pair cancels} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MPO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l19 sig_type=std_logic lab=vout}
C {lab_pin.sym} 280 100 0 1 {name=l20 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 320 70 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 100 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {v1 to vcm} 600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l23 sig_type=std_logic lab=v1}
C {lab_pin.sym} 580 0 0 1 {name=l24 sig_type=std_logic lab=hold}
C {lab_pin.sym} 620 30 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {same as the vout switch} 640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l27 sig_type=std_logic lab=v1}
C {lab_pin.sym} 580 100 0 1 {name=l28 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 620 70 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 100 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {capa.sym} 900 0 0 0 {name=Cw1 value=2f m=1 device=capacitor}
C {lab_pin.sym} 900 -30 0 0 {name=l31 sig_type=std_logic lab=vout}
C {lab_pin.sym} 900 30 0 0 {name=l32 sig_type=std_logic lab=vss}
T {estimated wire load} 920 -10 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=Cw2 value=2f m=1 device=capacitor}
C {lab_pin.sym} 1000 -30 0 0 {name=l33 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1000 30 0 0 {name=l34 sig_type=std_logic lab=vss}
