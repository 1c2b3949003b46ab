v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -140 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -100 0 0 {name=p2 lab=inn}
C {opin.sym} 2000 100 0 0 {name=p3 lab=outp}
C {opin.sym} 2000 60 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 330 0 0 {name=p5 lab=test}
C {iopin.sym} -200 -240 0 1 {name=p6 lab=vdd}
C {iopin.sym} -200 440 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 230 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 370 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 2 0 {name=MPPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 2 0 {name=MPNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 2 0 {name=MPPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 2 0 {name=MPNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {test inverter} -60 160 0 0 0.2 0.2 {}
T {minimum size} -60 180 0 0 0.2 0.2 {}
T {straight, test low} 280 -330 0 0 0.2 0.2 {}
T {minimum length, carries only gate charge} 280 -310 0 0 0.2 0.2 {}
T {crossed, test high} 680 -330 0 0 0.2 0.2 {}
T {reverses Gm4 for oscillation} 680 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 180 1 0 {name=l1 sig_type=std_logic lab=vdd}
N -100 160 560 160 {}
N -100 330 -100 160 {}
N -100 330 -40 330 {}
N -20 230 -40 230 {}
N -200 -100 800 -100 {}
N -200 -140 400 -140 {}
N -200 -240 450 -240 {}
N -200 330 -100 330 {}
N -200 440 20 440 {}
N -40 230 -40 330 {}
N -40 330 -40 370 {}
N -40 370 -20 370 {}
N 1000 0 1080 0 {}
N 1000 0 920 0 {}
N 1000 300 1000 0 {}
N 1000 300 1760 300 {}
N 1120 -30 1120 -60 {}
N 1120 -60 1280 -60 {}
N 1120 0 1150 0 {}
N 1120 30 1120 60 {}
N 1120 60 1280 60 {}
N 1150 0 1150 440 {}
N 1150 440 1550 440 {}
N 1250 -240 1650 -240 {}
N 1250 0 1250 -240 {}
N 1280 -60 1280 -30 {}
N 1280 0 1250 0 {}
N 1280 60 1280 30 {}
N 1280 60 1520 60 {}
N 1320 0 1400 0 {}
N 1400 0 1480 0 {}
N 1400 160 1400 0 {}
N 1520 -30 1520 -60 {}
N 1520 -60 1600 -60 {}
N 1520 0 1550 0 {}
N 1520 30 1520 60 {}
N 1520 60 1680 60 {}
N 1550 0 1550 440 {}
N 1600 -140 1600 -60 {}
N 1600 -60 1680 -60 {}
N 1650 0 1650 -240 {}
N 1680 -60 1680 -30 {}
N 1680 0 1650 0 {}
N 1680 60 1680 30 {}
N 1680 60 1840 60 {}
N 1760 0 1720 0 {}
N 1760 300 1760 0 {}
N 1840 60 2000 60 {}
N 1900 100 2000 100 {}
N 20 180 50 180 {}
N 20 200 20 180 {}
N 20 260 20 300 {}
N 20 300 20 340 {}
N 20 300 240 300 {}
N 20 370 50 370 {}
N 20 400 20 440 {}
N 20 440 50 440 {}
N 240 0 280 0 {}
N 240 300 1000 300 {}
N 240 300 240 0 {}
N 320 -30 320 -60 {}
N 320 -60 400 -60 {}
N 320 0 350 0 {}
N 320 30 320 60 {}
N 320 60 480 60 {}
N 350 0 350 440 {}
N 350 440 750 440 {}
N 400 -140 1600 -140 {}
N 400 -140 400 -60 {}
N 400 -60 480 -60 {}
N 450 -240 850 -240 {}
N 450 0 450 -240 {}
N 480 -60 480 -30 {}
N 480 0 450 0 {}
N 480 60 480 30 {}
N 480 60 600 60 {}
N 50 180 50 230 {}
N 50 230 20 230 {}
N 50 370 50 440 {}
N 50 440 350 440 {}
N 520 0 560 0 {}
N 560 0 560 160 {}
N 560 0 600 0 {}
N 560 160 1400 160 {}
N 600 0 680 0 {}
N 600 100 1900 100 {}
N 600 60 600 100 {}
N 600 60 720 60 {}
N 720 -30 720 -60 {}
N 720 -60 800 -60 {}
N 720 0 750 0 {}
N 720 30 720 60 {}
N 720 60 880 60 {}
N 750 0 750 440 {}
N 750 440 1150 440 {}
N 800 -100 800 -60 {}
N 800 -60 880 -60 {}
N 850 -240 1250 -240 {}
N 850 0 850 -240 {}
N 880 -60 1120 -60 {}
N 880 -60 880 -30 {}
N 880 0 850 0 {}
N 880 60 880 30 {}
