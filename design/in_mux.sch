v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=vin}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=vstep}
C {opin.sym} 1100 60 0 0 {name=p3 lab=out}
C {ipin.sym} -200 330 0 0 {name=p4 lab=test}
C {iopin.sym} -200 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 440 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 230 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 370 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 2 0 {name=MPV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 2 0 {name=MPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {test inverter} -60 160 0 0 0.2 0.2 {}
T {minimum size} -60 180 0 0 0.2 0.2 {}
T {signal path, test low} 280 -270 0 0 0.2 0.2 {}
T {minimum length, drives only the Gm1 gate} 280 -250 0 0 0.2 0.2 {}
T {step path, test high} 620 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 180 1 0 {name=l1 sig_type=std_logic lab=vdd}
N -100 150 570 150 {}
N -100 330 -100 150 {}
N -100 330 -40 330 {}
N -20 230 -40 230 {}
N -200 -120 680 -120 {}
N -200 -200 450 -200 {}
N -200 -60 320 -60 {}
N -200 330 -100 330 {}
N -200 440 20 440 {}
N -40 230 -40 330 {}
N -40 330 -40 370 {}
N -40 370 -20 370 {}
N 1000 60 1100 60 {}
N 20 180 50 180 {}
N 20 200 20 180 {}
N 20 260 20 300 {}
N 20 300 20 340 {}
N 20 300 240 300 {}
N 20 370 50 370 {}
N 20 400 20 440 {}
N 20 440 50 440 {}
N 240 0 280 0 {}
N 240 300 240 0 {}
N 240 300 920 300 {}
N 320 -30 320 -60 {}
N 320 -60 480 -60 {}
N 320 0 350 0 {}
N 320 30 320 60 {}
N 320 60 480 60 {}
N 350 0 350 440 {}
N 350 440 710 440 {}
N 450 -200 810 -200 {}
N 450 0 450 -200 {}
N 480 -60 480 -30 {}
N 480 0 450 0 {}
N 480 60 480 30 {}
N 480 60 680 60 {}
N 50 180 50 230 {}
N 50 230 20 230 {}
N 50 370 50 440 {}
N 50 440 350 440 {}
N 520 0 570 0 {}
N 570 0 640 0 {}
N 570 150 570 0 {}
N 680 -120 680 -60 {}
N 680 -30 680 -60 {}
N 680 -60 840 -60 {}
N 680 0 710 0 {}
N 680 30 680 60 {}
N 680 60 840 60 {}
N 710 0 710 440 {}
N 810 0 810 -200 {}
N 840 -60 840 -30 {}
N 840 0 810 0 {}
N 840 60 1000 60 {}
N 840 60 840 30 {}
N 920 0 880 0 {}
N 920 300 920 0 {}
