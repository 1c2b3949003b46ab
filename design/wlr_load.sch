v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 60 0 0 {name=p1 lab=armp}
C {ipin.sym} 1080 -100 0 1 {name=p2 lab=armn}
C {opin.sym} 1080 80 0 0 {name=p3 lab=out}
C {ipin.sym} -200 160 0 0 {name=p4 lab=vcn}
C {ipin.sym} -200 100 0 0 {name=p5 lab=vcp}
C {iopin.sym} -200 -280 0 1 {name=p6 lab=vdd}
C {iopin.sym} -200 420 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M6a l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 1 {name=M6b l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -160 0 0 {name=M8a l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -160 0 0 {name=M8b l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M7a l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 1 {name=M7c l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M9a l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=M9c l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 320 0 0 {name=M10a l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 320 0 0 {name=M10b l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 160 0 0 {name=M11a l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pmos mirrors} -560 -175 0 0 0.4 0.4 {}
T {mirror, matching against pole} -200 -125 0 0 0.16 0.16 {}
T {top, sets M6a VDS; its gate loads the mirror pole} -300 35 0 0 0.16 0.16 {}
T {mirror, matching against pole} 840 -125 0 0 0.16 0.16 {}
T {top, sets M6b VDS; its gate loads the mirror pole} 840 35 0 0 0.16 0.16 {}
T {pmos tops} -560 -15 0 0 0.4 0.4 {}
T {pmos cascodes} 290 -95 0 0 0.4 0.4 {}
T {copy of M6b} 280 -125 0 0 0.16 0.16 {}
T {cascode, same VDS on M8b as M8a} 280 35 0 0 0.16 0.16 {}
T {copy of M6a} 520 -125 0 0 0.16 0.16 {}
T {output cascode, small so that upperp stays fast} 520 35 0 0 0.16 0.16 {}
T {nmos mirror} 220 480 0 0 0.4 0.4 {}
T {thick oxide, a thin-oxide copy compresses the gain 3 % at code 6; 2/10 for the mirror pole} 100 510 0 0 0.16 0.16 {}
T {copy of M10a} 520 355 0 0 0.16 0.16 {}
T {output cascode, small so that sinkx stays fast} 520 195 0 0 0.16 0.16 {}
C {lab_wire.sym} 500 -65 0 1 {name=l1 sig_type=std_logic lab=upperp}
C {lab_pin.sym} 260 200 0 1 {name=l2 sig_type=std_logic lab=lower}
C {lab_wire.sym} 500 240 0 1 {name=l3 sig_type=std_logic lab=sinkx}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 160 0 1 {name=l8 sig_type=std_logic lab=vss}
N -20 -160 -40 -160 {}
N -200 -280 20 -280 {}
N -200 100 200 100 {}
N -200 160 460 160 {}
N -200 420 260 420 {}
N -200 60 -40 60 {}
N -40 -160 -40 -215 {}
N -40 -160 -40 0 {}
N -40 -215 440 -215 {}
N -40 0 -20 0 {}
N -40 60 -40 0 {}
N 1080 -100 840 -100 {}
N 20 -130 20 -30 {}
N 20 -160 50 -160 {}
N 20 -190 20 -280 {}
N 20 -280 50 -280 {}
N 20 0 80 0 {}
N 20 30 20 60 {}
N 20 60 -40 60 {}
N 200 -160 220 -160 {}
N 200 -230 200 -160 {}
N 200 0 220 0 {}
N 200 100 200 0 {}
N 200 100 440 100 {}
N 200 250 260 250 {}
N 200 320 200 250 {}
N 220 320 200 320 {}
N 260 -130 260 -30 {}
N 260 -160 290 -160 {}
N 260 -190 260 -280 {}
N 260 -280 290 -280 {}
N 260 0 320 0 {}
N 260 200 260 250 {}
N 260 250 260 290 {}
N 260 250 420 250 {}
N 260 30 260 200 {}
N 260 320 290 320 {}
N 260 350 260 420 {}
N 260 420 290 420 {}
N 290 -160 290 -280 {}
N 290 -280 500 -280 {}
N 290 320 290 420 {}
N 290 420 500 420 {}
N 420 250 420 320 {}
N 420 320 460 320 {}
N 440 -160 460 -160 {}
N 440 -215 440 -160 {}
N 440 0 460 0 {}
N 440 100 440 0 {}
N 50 -160 50 -280 {}
N 50 -280 260 -280 {}
N 500 -130 500 -65 {}
N 500 -160 530 -160 {}
N 500 -190 500 -280 {}
N 500 -280 530 -280 {}
N 500 -65 500 -30 {}
N 500 0 560 0 {}
N 500 160 560 160 {}
N 500 190 500 240 {}
N 500 240 500 290 {}
N 500 30 500 80 {}
N 500 320 530 320 {}
N 500 350 500 420 {}
N 500 420 530 420 {}
N 500 80 1080 80 {}
N 500 80 500 130 {}
N 530 -160 530 -280 {}
N 530 -280 750 -280 {}
N 530 320 530 420 {}
N 750 -160 750 -280 {}
N 750 -280 780 -280 {}
N 780 -130 780 -30 {}
N 780 -160 750 -160 {}
N 780 -190 780 -280 {}
N 780 0 720 0 {}
N 780 30 780 60 {}
N 780 60 840 60 {}
N 820 -160 840 -160 {}
N 840 -100 840 0 {}
N 840 -160 840 -100 {}
N 840 -160 840 -230 {}
N 840 -230 200 -230 {}
N 840 0 820 0 {}
N 840 60 840 0 {}
