v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1000 -60 0 0 {name=p1 lab=vout}
C {iopin.sym} 1000 -100 0 0 {name=p2 lab=v1}
C {ipin.sym} -200 200 0 0 {name=p3 lab=vcm}
C {ipin.sym} -200 0 0 0 {name=p4 lab=hold}
C {iopin.sym} -200 -160 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 240 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -70 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 70 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 2 1 {name=MPO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 2 1 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold inverter} -60 -250 0 0 0.2 0.2 {}
T {minimum size, drives two switch gates} -60 -230 0 0 0.2 0.2 {}
T {vout to vcm} 280 -250 0 0 0.2 0.2 {}
T {minimum length, charge injection of the pair cancels} 280 -230 0 0 0.2 0.2 {}
T {v1 to vcm} 600 -250 0 0 0.2 0.2 {}
T {same as the vout switch} 600 -230 0 0 0.2 0.2 {}
N -100 0 -100 150 {}
N -100 0 -40 0 {}
N -100 150 270 150 {}
N -20 -70 -40 -70 {}
N -200 -160 20 -160 {}
N -200 0 -100 0 {}
N -200 200 230 200 {}
N -200 240 20 240 {}
N -40 -70 -40 0 {}
N -40 0 -40 70 {}
N -40 70 -20 70 {}
N 20 -100 20 -160 {}
N 20 -160 50 -160 {}
N 20 -40 20 0 {}
N 20 -70 50 -70 {}
N 20 0 20 40 {}
N 20 0 80 0 {}
N 20 100 20 240 {}
N 20 240 50 240 {}
N 20 70 50 70 {}
N 230 200 230 60 {}
N 230 60 320 60 {}
N 270 0 280 0 {}
N 270 150 270 0 {}
N 270 150 590 150 {}
N 320 -30 320 -60 {}
N 320 -60 480 -60 {}
N 320 0 350 0 {}
N 320 30 320 60 {}
N 320 60 480 60 {}
N 350 0 350 240 {}
N 350 240 670 240 {}
N 420 -110 420 0 {}
N 420 -110 740 -110 {}
N 420 0 440 0 {}
N 480 -130 900 -130 {}
N 480 -60 480 -130 {}
N 480 -60 480 -30 {}
N 480 0 510 0 {}
N 480 60 480 30 {}
N 480 60 640 60 {}
N 50 -160 510 -160 {}
N 50 -70 50 -160 {}
N 50 240 350 240 {}
N 50 70 50 240 {}
N 510 -160 830 -160 {}
N 510 0 510 -160 {}
N 590 0 600 0 {}
N 590 150 590 0 {}
N 640 -30 640 -60 {}
N 640 -60 800 -60 {}
N 640 0 670 0 {}
N 640 30 640 60 {}
N 640 60 800 60 {}
N 670 0 670 240 {}
N 740 -110 740 0 {}
N 740 0 760 0 {}
N 80 -110 420 -110 {}
N 80 0 80 -110 {}
N 800 -60 800 -30 {}
N 800 -60 840 -60 {}
N 800 0 830 0 {}
N 800 60 800 30 {}
N 830 0 830 -160 {}
N 840 -100 960 -100 {}
N 840 -60 840 -100 {}
N 900 -130 900 -60 {}
N 900 -60 1000 -60 {}
N 960 -100 1000 -100 {}
