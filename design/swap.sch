v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {opin.sym} -400 60 0 0 {name=p3 lab=outp}
C {opin.sym} -400 90 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 120 0 0 {name=p5 lab=test}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}
T {test inverter} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=test_b}
C {lab_pin.sym} -20 0 0 1 {name=l9 sig_type=std_logic lab=test}
C {lab_pin.sym} 20 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {minimum size} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l12 sig_type=std_logic lab=test_b}
C {lab_pin.sym} -20 100 0 1 {name=l13 sig_type=std_logic lab=test}
C {lab_pin.sym} 20 130 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l15 sig_type=std_logic lab=vss}
T {straight, test low} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 0 0 1 {name=l17 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 320 30 0 0 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {minimum length, carries only gate charge} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MPPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 100 0 1 {name=l21 sig_type=std_logic lab=test}
C {lab_pin.sym} 320 70 0 0 {name=l22 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 100 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l24 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 0 0 1 {name=l25 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 620 30 0 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MPNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l28 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 100 0 1 {name=l29 sig_type=std_logic lab=test}
C {lab_pin.sym} 620 70 0 0 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 100 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {crossed, test high} 900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l32 sig_type=std_logic lab=inp}
C {lab_pin.sym} 880 0 0 1 {name=l33 sig_type=std_logic lab=test}
C {lab_pin.sym} 920 30 0 0 {name=l34 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 0 0 0 {name=l35 sig_type=std_logic lab=vss}
T {reverses Gm4 for oscillation} 940 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MPPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l36 sig_type=std_logic lab=inp}
C {lab_pin.sym} 880 100 0 1 {name=l37 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 920 70 0 0 {name=l38 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 100 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l40 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1180 0 0 1 {name=l41 sig_type=std_logic lab=test}
C {lab_pin.sym} 1220 30 0 0 {name=l42 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 0 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l44 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1180 100 0 1 {name=l45 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 1220 70 0 0 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 100 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {capa.sym} 1500 0 0 0 {name=Cw1 value=2f m=1 device=capacitor}
C {lab_pin.sym} 1500 -30 0 0 {name=l48 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1500 30 0 0 {name=l49 sig_type=std_logic lab=vss}
T {estimated wire load} 1520 -10 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cw2 value=2f m=1 device=capacitor}
C {lab_pin.sym} 1600 -30 0 0 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1600 30 0 0 {name=l51 sig_type=std_logic lab=vss}
