v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 640 -60 0 0 {name=p1 lab=vout}
C {ipin.sym} -200 0 0 0 {name=p2 lab=test}
C {iopin.sym} -200 -160 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 160 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -70 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 70 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 2 1 {name=MPS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 90 0 0 {name=Ct w=28u l=28u m=1 model=cap_cmim spiceprefix=X}
T {test inverter} -60 -230 0 0 0.2 0.2 {}
T {minimum size} -60 -210 0 0 0.2 0.2 {}
T {switch, on while test is low} 280 -230 0 0 0.2 0.2 {}
T {minimum length, carries only the trim charge} 280 -210 0 0 0.2 0.2 {}
T {trim capacitor, about 1.18 pF, sized on the extracted channel with its fast comparator} 560 -230 0 0 0.2 0.2 {}
T {leaves vout in test mode to cancel the lag of the reversed Gm4} 560 -210 0 0 0.15 0.15 {}
N -100 0 -100 130 {}
N -100 0 -40 0 {}
N -100 130 410 130 {}
N -20 -70 -40 -70 {}
N -200 -160 20 -160 {}
N -200 0 -100 0 {}
N -200 160 20 160 {}
N -40 -70 -40 0 {}
N -40 0 -40 70 {}
N -40 70 -20 70 {}
N 20 -100 20 -160 {}
N 20 -160 50 -160 {}
N 20 -40 20 0 {}
N 20 -70 50 -70 {}
N 20 0 20 40 {}
N 20 0 280 0 {}
N 20 100 20 160 {}
N 20 160 50 160 {}
N 20 70 50 70 {}
N 320 -30 320 -60 {}
N 320 -60 480 -60 {}
N 320 0 350 0 {}
N 320 30 320 60 {}
N 320 60 480 60 {}
N 350 0 350 160 {}
N 350 160 640 160 {}
N 410 0 440 0 {}
N 410 130 410 0 {}
N 480 -60 480 -30 {}
N 480 -60 640 -60 {}
N 480 0 510 0 {}
N 480 60 480 30 {}
N 480 60 640 60 {}
N 50 -160 510 -160 {}
N 50 -70 50 -160 {}
N 50 160 350 160 {}
N 50 70 50 160 {}
N 510 0 510 -160 {}
N 640 120 640 160 {}
