v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=c1}
C {iopin.sym} -400 30 0 0 {name=p2 lab=c2}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vss}
T {C1, ten 1 pF units} 0 -100 0 0 0.2 0.2 {}
T {25.8 um square units, about 1.0 pF each with the fringe} 0 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1a w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l4 sig_type=std_logic lab=c1}
C {lab_pin.sym} 0 30 0 0 {name=l5 sig_type=std_logic lab=vss}
T {top plate on c1, bottom to vss} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C1b w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l6 sig_type=std_logic lab=c1}
C {lab_pin.sym} 120 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C1c w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l8 sig_type=std_logic lab=c1}
C {lab_pin.sym} 240 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1d w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l10 sig_type=std_logic lab=c1}
C {lab_pin.sym} 360 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1e w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l12 sig_type=std_logic lab=c1}
C {lab_pin.sym} 480 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1f w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l14 sig_type=std_logic lab=c1}
C {lab_pin.sym} 600 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C1g w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l16 sig_type=std_logic lab=c1}
C {lab_pin.sym} 720 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1h w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l18 sig_type=std_logic lab=c1}
C {lab_pin.sym} 840 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C1i w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l20 sig_type=std_logic lab=c1}
C {lab_pin.sym} 960 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C1j w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l22 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1080 30 0 0 {name=l23 sig_type=std_logic lab=vss}
T {C2, ten 1 pF units interleaved with C1} 0 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C2a w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l24 sig_type=std_logic lab=c2}
C {lab_pin.sym} 0 280 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 250 0 0 {name=C2b w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l26 sig_type=std_logic lab=c2}
C {lab_pin.sym} 120 280 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 250 0 0 {name=C2c w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l28 sig_type=std_logic lab=c2}
C {lab_pin.sym} 240 280 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 250 0 0 {name=C2d w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 220 0 0 {name=l30 sig_type=std_logic lab=c2}
C {lab_pin.sym} 360 280 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 250 0 0 {name=C2e w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 480 220 0 0 {name=l32 sig_type=std_logic lab=c2}
C {lab_pin.sym} 480 280 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=C2f w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l34 sig_type=std_logic lab=c2}
C {lab_pin.sym} 600 280 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 250 0 0 {name=C2g w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l36 sig_type=std_logic lab=c2}
C {lab_pin.sym} 720 280 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 250 0 0 {name=C2h w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 220 0 0 {name=l38 sig_type=std_logic lab=c2}
C {lab_pin.sym} 840 280 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 250 0 0 {name=C2i w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 960 220 0 0 {name=l40 sig_type=std_logic lab=c2}
C {lab_pin.sym} 960 280 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 250 0 0 {name=C2j w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 220 0 0 {name=l42 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1080 280 0 0 {name=l43 sig_type=std_logic lab=vss}
T {dummy ring, both plates on vss} 0 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CD1 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 530 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 500 0 0 {name=CD2 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 530 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 500 0 0 {name=CD3 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 240 470 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 530 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 500 0 0 {name=CD4 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 470 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 530 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 500 0 0 {name=CD5 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 480 470 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 530 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CD6 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 530 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 500 0 0 {name=CD7 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 530 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 500 0 0 {name=CD8 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 470 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 530 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 500 0 0 {name=CD9 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 960 470 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 530 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 500 0 0 {name=CD10 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 470 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 530 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=CD11 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 530 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 650 0 0 {name=CD12 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 620 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 680 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 650 0 0 {name=CD13 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 120 620 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 680 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 650 0 0 {name=CD14 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 240 620 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 680 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 650 0 0 {name=CD15 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 620 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 680 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 650 0 0 {name=CD16 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 480 620 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 680 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 650 0 0 {name=CD17 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 620 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 680 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 650 0 0 {name=CD18 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 620 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 680 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 650 0 0 {name=CD19 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 620 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 680 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 650 0 0 {name=CD20 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 960 620 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 680 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 650 0 0 {name=CD21 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 620 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 680 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 650 0 0 {name=CD22 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 620 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 680 0 0 {name=l87 sig_type=std_logic lab=vss}
