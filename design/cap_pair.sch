v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -60 0 1 {name=p1 lab=c1}
C {iopin.sym} -200 190 0 1 {name=p2 lab=c2}
C {iopin.sym} -200 800 0 1 {name=p3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1a w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1b w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C1c w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1d w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C1e w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1f w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C1g w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=C1h w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=C1i w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C1j w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C2a w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 250 0 0 {name=C2b w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 250 0 0 {name=C2c w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 250 0 0 {name=C2d w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 250 0 0 {name=C2e w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 250 0 0 {name=C2f w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 250 0 0 {name=C2g w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 250 0 0 {name=C2h w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 250 0 0 {name=C2i w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 250 0 0 {name=C2j w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CD1 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 500 0 0 {name=CD2 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 500 0 0 {name=CD3 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 500 0 0 {name=CD4 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 500 0 0 {name=CD5 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=CD6 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 500 0 0 {name=CD7 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 500 0 0 {name=CD8 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 500 0 0 {name=CD9 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 500 0 0 {name=CD10 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 500 0 0 {name=CD11 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 650 0 0 {name=CD12 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 650 0 0 {name=CD13 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 650 0 0 {name=CD14 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 650 0 0 {name=CD15 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 650 0 0 {name=CD16 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 650 0 0 {name=CD17 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 650 0 0 {name=CD18 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 650 0 0 {name=CD19 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 650 0 0 {name=CD20 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 650 0 0 {name=CD21 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 650 0 0 {name=CD22 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
T {C1, ten 1 pF units} 0 -160 0 0 0.2 0.2 {}
T {25.8 um square units, about 1.0 pF each with the fringe} 0 -140 0 0 0.15 0.15 {}
T {top plate on c1, bottom to vss} 20 80 0 0 0.2 0.2 {}
T {C2, ten 1 pF units interleaved with C1} 0 120 0 0 0.2 0.2 {}
T {dummy ring, both plates on vss} 0 370 0 0 0.2 0.2 {}
N -200 -60 0 -60 {}
N -200 190 0 190 {}
N 0 -30 0 -60 {}
N 0 -60 160 -60 {}
N 0 190 160 190 {}
N 0 220 0 190 {}
N 0 280 0 310 {}
N 0 30 0 60 {}
N 0 310 160 310 {}
N 0 440 160 440 {}
N 0 470 0 440 {}
N 0 530 0 560 {}
N 0 560 160 560 {}
N 0 590 160 590 {}
N 0 60 160 60 {}
N 0 620 0 590 {}
N 0 680 0 710 {}
N 0 710 160 710 {}
N 1120 -30 1120 -60 {}
N 1120 -60 1280 -60 {}
N 1120 190 1280 190 {}
N 1120 220 1120 190 {}
N 1120 280 1120 310 {}
N 1120 30 1120 60 {}
N 1120 310 1280 310 {}
N 1120 440 1280 440 {}
N 1120 470 1120 440 {}
N 1120 530 1120 560 {}
N 1120 560 1280 560 {}
N 1120 590 1280 590 {}
N 1120 60 1280 60 {}
N 1120 620 1120 590 {}
N 1120 680 1120 710 {}
N 1120 710 1280 710 {}
N 1280 -30 1280 -60 {}
N 1280 -60 1440 -60 {}
N 1280 190 1440 190 {}
N 1280 220 1280 190 {}
N 1280 280 1280 310 {}
N 1280 30 1280 60 {}
N 1280 310 1440 310 {}
N 1280 440 1440 440 {}
N 1280 470 1280 440 {}
N 1280 530 1280 560 {}
N 1280 560 1440 560 {}
N 1280 590 1440 590 {}
N 1280 60 1440 60 {}
N 1280 620 1280 590 {}
N 1280 680 1280 710 {}
N 1280 710 1440 710 {}
N 1440 -30 1440 -60 {}
N 1440 220 1440 190 {}
N 1440 280 1440 310 {}
N 1440 30 1440 60 {}
N 1440 310 1760 310 {}
N 1440 440 1600 440 {}
N 1440 470 1440 440 {}
N 1440 530 1440 560 {}
N 1440 560 1600 560 {}
N 1440 590 1600 590 {}
N 1440 60 1760 60 {}
N 1440 620 1440 590 {}
N 1440 680 1440 710 {}
N 1440 710 1600 710 {}
N 160 -30 160 -60 {}
N 160 -60 320 -60 {}
N 160 190 320 190 {}
N 160 220 160 190 {}
N 160 280 160 310 {}
N 160 30 160 60 {}
N 160 310 320 310 {}
N 160 440 320 440 {}
N 160 470 160 440 {}
N 160 530 160 560 {}
N 160 560 320 560 {}
N 160 590 320 590 {}
N 160 60 320 60 {}
N 160 620 160 590 {}
N 160 680 160 710 {}
N 160 710 320 710 {}
N 1600 440 1760 440 {}
N 1600 470 1600 440 {}
N 1600 530 1600 560 {}
N 1600 560 1760 560 {}
N 1600 590 1760 590 {}
N 1600 620 1600 590 {}
N 1600 680 1600 710 {}
N 1600 710 1760 710 {}
N 1760 310 1760 440 {}
N 1760 440 1760 560 {}
N 1760 560 1760 590 {}
N 1760 590 1760 710 {}
N 1760 60 1760 310 {}
N 1760 710 1760 800 {}
N 1760 800 -200 800 {}
N 320 -30 320 -60 {}
N 320 -60 480 -60 {}
N 320 190 480 190 {}
N 320 220 320 190 {}
N 320 280 320 310 {}
N 320 30 320 60 {}
N 320 310 480 310 {}
N 320 440 480 440 {}
N 320 470 320 440 {}
N 320 530 320 560 {}
N 320 560 480 560 {}
N 320 590 480 590 {}
N 320 60 480 60 {}
N 320 620 320 590 {}
N 320 680 320 710 {}
N 320 710 480 710 {}
N 480 -30 480 -60 {}
N 480 -60 640 -60 {}
N 480 190 640 190 {}
N 480 220 480 190 {}
N 480 280 480 310 {}
N 480 30 480 60 {}
N 480 310 640 310 {}
N 480 440 640 440 {}
N 480 470 480 440 {}
N 480 530 480 560 {}
N 480 560 640 560 {}
N 480 590 640 590 {}
N 480 60 640 60 {}
N 480 620 480 590 {}
N 480 680 480 710 {}
N 480 710 640 710 {}
N 640 -30 640 -60 {}
N 640 -60 800 -60 {}
N 640 190 800 190 {}
N 640 220 640 190 {}
N 640 280 640 310 {}
N 640 30 640 60 {}
N 640 310 800 310 {}
N 640 440 800 440 {}
N 640 470 640 440 {}
N 640 530 640 560 {}
N 640 560 800 560 {}
N 640 590 800 590 {}
N 640 60 800 60 {}
N 640 620 640 590 {}
N 640 680 640 710 {}
N 640 710 800 710 {}
N 800 -30 800 -60 {}
N 800 -60 960 -60 {}
N 800 190 960 190 {}
N 800 220 800 190 {}
N 800 280 800 310 {}
N 800 30 800 60 {}
N 800 310 960 310 {}
N 800 440 960 440 {}
N 800 470 800 440 {}
N 800 530 800 560 {}
N 800 560 960 560 {}
N 800 590 960 590 {}
N 800 60 960 60 {}
N 800 620 800 590 {}
N 800 680 800 710 {}
N 800 710 960 710 {}
N 960 -30 960 -60 {}
N 960 -60 1120 -60 {}
N 960 190 1120 190 {}
N 960 220 960 190 {}
N 960 280 960 310 {}
N 960 30 960 60 {}
N 960 310 1120 310 {}
N 960 440 1120 440 {}
N 960 470 960 440 {}
N 960 530 960 560 {}
N 960 560 1120 560 {}
N 960 590 1120 590 {}
N 960 60 1120 60 {}
N 960 620 960 590 {}
N 960 680 960 710 {}
N 960 710 1120 710 {}
