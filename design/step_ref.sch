v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -80 0 0 {name=p_vcm lab=vcm}
C {opin.sym} 3600 340 0 0 {name=p_vstep lab=vstep}
C {ipin.sym} -400 250 0 0 {name=p_en lab=en}
C {iopin.sym} -400 -240 0 1 {name=p_ibias lab=ibias}
C {iopin.sym} -400 -400 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -400 400 0 1 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MB l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MBoff l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MTa l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MTb l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -130 0 0 {name=MTs l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 180 0 0 {name=MEp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 320 0 0 {name=MEn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=M1a l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 20 0 0 {name=M1b l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 20 0 0 {name=M1c l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 20 0 0 {name=M1d l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 20 0 0 {name=M1e l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 20 0 0 {name=M1f l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 20 0 0 {name=M1g l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 20 0 0 {name=M2a l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 20 0 0 {name=M2b l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 20 0 0 {name=M2c l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 20 0 0 {name=M2d l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 20 0 0 {name=M2e l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 20 0 0 {name=M2f l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 20 0 0 {name=M2g l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 20 0 0 {name=M2h l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 20 0 0 {name=M2i l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 20 0 0 {name=M2j l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 20 0 0 {name=M2k l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 20 0 0 {name=M2l l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 20 0 0 {name=M2m l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 250 0 0 {name=M3a l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=M4a l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 150 0 0 {name=MOt l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MOs l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias and enable} -300 -640 0 0 0.3 0.3 {}
T {The tail runs at twice the bank leg so that the large pair and load gates charge within 100 us of en.} -300 -600 0 0 0.2 0.2 {}
T {diode for the 4 nA bank leg, small so it starts fast} -300 -460 0 0 0.16 0.16 {}
T {holds the mirror off, narrow to leak little} 100 -440 0 0 0.16 0.16 {}
T {tail, 2 units of MB} 400 -460 0 0 0.16 0.16 {}
T {tail unit} 600 -440 0 0 0.16 0.16 {}
T {tail switch} 610 -190 0 0 0.16 0.16 {}
T {offset pair} 1200 -460 0 0 0.3 0.3 {}
T {vstep sits n UT ln(13/7) above vcm because the vstep side has more units at the same current.} 1200 -420 0 0 0.2 0.2 {}
T {Pair wells are tied to the tail for headroom at ss_cold.} 1200 -390 0 0 0.2 0.2 {}
T {vcm unit, long so VSG stays above 4 UT at ff_hot} -40 130 0 0 0.16 0.16 {}
T {vcm unit} 120 90 0 0 0.16 0.16 {}
T {vcm unit} 280 90 0 0 0.16 0.16 {}
T {vcm unit} 440 90 0 0 0.16 0.16 {}
T {vcm unit} 600 90 0 0 0.16 0.16 {}
T {vcm unit} 760 90 0 0 0.16 0.16 {}
T {vcm unit} 920 90 0 0 0.16 0.16 {}
T {vstep unit, same as the vcm units} 1160 110 0 0 0.16 0.16 {}
T {vstep unit} 1320 110 0 0 0.16 0.16 {}
T {vstep unit} 1480 110 0 0 0.16 0.16 {}
T {vstep unit} 1640 110 0 0 0.16 0.16 {}
T {vstep unit} 1800 110 0 0 0.16 0.16 {}
T {vstep unit} 1960 110 0 0 0.16 0.16 {}
T {vstep unit} 2120 110 0 0 0.16 0.16 {}
T {vstep unit} 2280 110 0 0 0.16 0.16 {}
T {vstep unit} 2440 110 0 0 0.16 0.16 {}
T {vstep unit} 2600 110 0 0 0.16 0.16 {}
T {vstep unit} 2760 110 0 0 0.16 0.16 {}
T {vstep unit} 2920 110 0 0 0.16 0.16 {}
T {vstep unit} 3080 110 0 0 0.16 0.16 {}
T {mirror load} 1200 -320 0 0 0.3 0.3 {}
T {Thick-oxide nMOS keep the diode above 4 UT at ff_hot, where a thin-oxide diode sits near 40 mV.} 1200 -280 0 0 0.2 0.2 {}
T {mirror diode, large area for matching} 400 330 0 0 0.16 0.16 {}
T {mirror output, same as M3} 1400 330 0 0 0.16 0.16 {}
T {off-state pull-down of the tail, minimum size; without it the tail floats and the channel DC point fails} 2900 230 0 0 0.16 0.16 {}
T {off-state pull-down of vstep, minimum size, off in test mode} 1800 330 0 0 0.16 0.16 {}
T {enable inverter} -380 130 0 0 0.16 0.16 {}
T {enable inverter} -380 370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=M3b l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 700 0 0 {name=M4b l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second halves of the mirror, drawn ABBA with the first} 400 600 0 0 0.3 0.3 {}
C {lab_pin.sym} 480 700 0 0 {name=l201 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 670 0 1 {name=l202 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 730 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 700 0 1 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 700 0 0 {name=l205 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 670 0 1 {name=l206 sig_type=std_logic lab=vstep}
C {lab_pin.sym} 920 730 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 700 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 180 0 1 {name=l209 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 160 -300 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 510 -130 0 0 {name=l2 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 630 -130 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 250 0 0 {name=l4 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 3360 150 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -100 250 0 1 {name=l6 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -180 130 1 0 {name=l7 sig_type=std_logic lab=vdd}
N -150 130 -180 130 {}
N -150 180 -150 130 {}
N -150 320 -150 400 {}
N -150 400 520 400 {}
N -180 150 -180 130 {}
N -180 180 -150 180 {}
N -180 210 -180 250 {}
N -180 250 -100 250 {}
N -180 250 -180 290 {}
N -180 320 -150 320 {}
N -180 350 -180 400 {}
N -180 400 -150 400 {}
N -20 -300 -40 -300 {}
N -20 20 -40 20 {}
N -220 180 -240 180 {}
N -240 180 -240 250 {}
N -240 250 -240 320 {}
N -240 320 -220 320 {}
N -40 -240 20 -240 {}
N -40 -300 -40 -240 {}
N -40 -80 120 -80 {}
N -40 20 -40 -80 {}
N -400 -240 -40 -240 {}
N -400 -400 20 -400 {}
N -400 -80 -40 -80 {}
N -400 250 -240 250 {}
N -400 400 -180 400 {}
N 1010 -40 1220 -40 {}
N 1010 20 1010 -40 {}
N 1160 20 1160 80 {}
N 1160 80 1220 80 {}
N 1180 20 1160 20 {}
N 120 -80 280 -80 {}
N 120 20 120 -80 {}
N 1220 -10 1220 -40 {}
N 1220 -40 1250 -40 {}
N 1220 20 1250 20 {}
N 1220 50 1220 80 {}
N 1220 80 1320 80 {}
N 1250 -40 1380 -40 {}
N 1250 20 1250 -40 {}
N 1320 20 1320 80 {}
N 1320 80 1380 80 {}
N 1340 20 1320 20 {}
N 1380 -10 1380 -40 {}
N 1380 -40 1410 -40 {}
N 1380 20 1410 20 {}
N 1380 50 1380 80 {}
N 1380 80 1480 80 {}
N 140 20 120 20 {}
N 1410 -40 1540 -40 {}
N 1410 20 1410 -40 {}
N 1460 180 1460 250 {}
N 1460 250 1480 250 {}
N 1480 20 1480 80 {}
N 1480 80 1520 80 {}
N 1500 20 1480 20 {}
N 1520 220 1520 80 {}
N 1520 250 1550 250 {}
N 1520 280 1520 400 {}
N 1520 400 1550 400 {}
N 1520 80 1540 80 {}
N 1540 -10 1540 -40 {}
N 1540 -40 1570 -40 {}
N 1540 20 1570 20 {}
N 1540 50 1540 80 {}
N 1540 80 1640 80 {}
N 1550 250 1550 400 {}
N 1550 400 2020 400 {}
N 1570 -40 1700 -40 {}
N 1570 20 1570 -40 {}
N 1640 20 1640 80 {}
N 1640 80 1700 80 {}
N 1660 20 1640 20 {}
N 1700 -10 1700 -40 {}
N 1700 -40 1730 -40 {}
N 1700 20 1730 20 {}
N 1700 50 1700 80 {}
N 1700 80 1800 80 {}
N 1730 -40 1860 -40 {}
N 1730 20 1730 -40 {}
N 180 -10 180 -40 {}
N 180 -300 160 -300 {}
N 180 -40 210 -40 {}
N 180 20 210 20 {}
N 180 50 180 80 {}
N 180 80 340 80 {}
N 1800 20 1800 80 {}
N 1800 80 1860 80 {}
N 1820 20 1800 20 {}
N 1860 -10 1860 -40 {}
N 1860 -40 1890 -40 {}
N 1860 20 1890 20 {}
N 1860 50 1860 80 {}
N 1860 80 1960 80 {}
N 1890 -40 2020 -40 {}
N 1890 20 1890 -40 {}
N 1960 20 1960 80 {}
N 1960 80 2020 80 {}
N 1980 20 1960 20 {}
N 1980 250 1960 250 {}
N 20 -10 20 -40 {}
N 20 -240 20 -270 {}
N 20 -240 220 -240 {}
N 20 -300 50 -300 {}
N 20 -330 20 -400 {}
N 20 -40 50 -40 {}
N 20 -400 50 -400 {}
N 20 20 50 20 {}
N 20 50 20 80 {}
N 20 80 180 80 {}
N 2020 -10 2020 -40 {}
N 2020 -40 2050 -40 {}
N 2020 20 2050 20 {}
N 2020 220 2020 80 {}
N 2020 250 2050 250 {}
N 2020 280 2020 400 {}
N 2020 400 2050 400 {}
N 2020 50 2020 80 {}
N 2020 80 2120 80 {}
N 2050 -40 2180 -40 {}
N 2050 20 2050 -40 {}
N 2050 250 2050 400 {}
N 2050 400 2400 400 {}
N 210 -40 340 -40 {}
N 210 20 210 -40 {}
N 2120 20 2120 80 {}
N 2120 80 2180 80 {}
N 2140 20 2120 20 {}
N 2180 -10 2180 -40 {}
N 2180 -40 2210 -40 {}
N 2180 20 2210 20 {}
N 2180 50 2180 80 {}
N 2180 80 2280 80 {}
N 220 -240 220 -270 {}
N 220 -240 360 -240 {}
N 220 -300 250 -300 {}
N 220 -330 220 -400 {}
N 220 -400 250 -400 {}
N 2210 -40 2340 -40 {}
N 2210 20 2210 -40 {}
N 2280 20 2280 80 {}
N 2280 80 2340 80 {}
N 2300 20 2280 20 {}
N 2340 -10 2340 -40 {}
N 2340 -40 2370 -40 {}
N 2340 20 2370 20 {}
N 2340 50 2340 80 {}
N 2340 80 2400 80 {}
N 2370 -40 2500 -40 {}
N 2370 20 2370 -40 {}
N 2400 400 3420 400 {}
N 2400 80 2440 80 {}
N 2440 20 2440 80 {}
N 2440 80 2500 80 {}
N 2460 20 2440 20 {}
N 250 -300 250 -400 {}
N 250 -400 420 -400 {}
N 2500 -10 2500 -40 {}
N 2500 -40 2530 -40 {}
N 2500 20 2530 20 {}
N 2500 50 2500 80 {}
N 2500 80 2600 80 {}
N 2530 -40 2660 -40 {}
N 2530 20 2530 -40 {}
N 2600 20 2600 80 {}
N 2600 80 2660 80 {}
N 2620 20 2600 20 {}
N 2660 -10 2660 -40 {}
N 2660 -40 2690 -40 {}
N 2660 20 2690 20 {}
N 2660 50 2660 80 {}
N 2660 80 2760 80 {}
N 2690 -40 2820 -40 {}
N 2690 20 2690 -40 {}
N 2760 20 2760 80 {}
N 2760 80 2820 80 {}
N 2780 20 2760 20 {}
N 280 -80 440 -80 {}
N 280 20 280 -80 {}
N 2820 -10 2820 -40 {}
N 2820 -40 2850 -40 {}
N 2820 20 2850 20 {}
N 2820 50 2820 80 {}
N 2820 80 2920 80 {}
N 2850 -40 2980 -40 {}
N 2850 20 2850 -40 {}
N 2920 20 2920 80 {}
N 2920 80 2980 80 {}
N 2940 20 2920 20 {}
N 2980 -10 2980 -40 {}
N 2980 -40 3010 -40 {}
N 2980 20 3010 20 {}
N 2980 50 2980 80 {}
N 2980 80 3080 80 {}
N 300 20 280 20 {}
N 3010 -40 3140 -40 {}
N 3010 20 3010 -40 {}
N 3080 20 3080 80 {}
N 3080 80 3140 80 {}
N 3100 20 3080 20 {}
N 3140 -10 3140 -40 {}
N 3140 -40 3170 -40 {}
N 3140 20 3170 20 {}
N 3140 50 3140 80 {}
N 3140 80 3200 80 {}
N 3170 -40 3420 -40 {}
N 3170 20 3170 -40 {}
N 3200 340 3600 340 {}
N 3200 80 3200 340 {}
N 3380 150 3360 150 {}
N 340 -10 340 -40 {}
N 340 -40 370 -40 {}
N 340 20 370 20 {}
N 340 50 340 80 {}
N 340 80 500 80 {}
N 3420 120 3420 -40 {}
N 3420 150 3450 150 {}
N 3420 180 3420 400 {}
N 3420 400 3450 400 {}
N 3450 150 3450 400 {}
N 360 -240 360 -300 {}
N 360 -240 560 -240 {}
N 360 -300 380 -300 {}
N 370 -40 500 -40 {}
N 370 20 370 -40 {}
N 420 -200 570 -200 {}
N 420 -270 420 -200 {}
N 420 -300 450 -300 {}
N 420 -330 420 -400 {}
N 420 -400 450 -400 {}
N 440 -80 600 -80 {}
N 440 20 440 -80 {}
N 450 -300 450 -400 {}
N 450 -400 620 -400 {}
N 460 180 520 180 {}
N 460 20 440 20 {}
N 460 250 460 180 {}
N 480 250 460 250 {}
N 50 -300 50 -400 {}
N 50 -40 180 -40 {}
N 50 -400 220 -400 {}
N 50 20 50 -40 {}
N 500 -10 500 -40 {}
N 500 -40 530 -40 {}
N 500 20 530 20 {}
N 500 50 500 80 {}
N 500 80 520 80 {}
N 520 180 1460 180 {}
N 520 180 520 80 {}
N 520 220 520 180 {}
N 520 250 550 250 {}
N 520 280 520 400 {}
N 520 400 550 400 {}
N 520 80 660 80 {}
N 530 -130 510 -130 {}
N 530 -40 570 -40 {}
N 530 20 530 -40 {}
N 550 250 550 400 {}
N 550 400 1520 400 {}
N 560 -240 560 -300 {}
N 560 -300 580 -300 {}
N 570 -100 570 -40 {}
N 570 -130 630 -130 {}
N 570 -200 570 -160 {}
N 570 -200 620 -200 {}
N 570 -40 660 -40 {}
N 600 -80 760 -80 {}
N 600 20 600 -80 {}
N 620 -200 620 -270 {}
N 620 -300 650 -300 {}
N 620 -330 620 -400 {}
N 620 -400 650 -400 {}
N 620 20 600 20 {}
N 650 -300 650 -400 {}
N 660 -10 660 -40 {}
N 660 -40 690 -40 {}
N 660 20 690 20 {}
N 660 50 660 80 {}
N 660 80 820 80 {}
N 690 -40 820 -40 {}
N 690 20 690 -40 {}
N 760 -80 920 -80 {}
N 760 20 760 -80 {}
N 780 20 760 20 {}
N 820 -10 820 -40 {}
N 820 -40 850 -40 {}
N 820 20 850 20 {}
N 820 50 820 80 {}
N 820 80 980 80 {}
N 850 -40 980 -40 {}
N 850 20 850 -40 {}
N 920 20 920 -80 {}
N 940 20 920 20 {}
N 980 -10 980 -40 {}
N 980 -40 1010 -40 {}
N 980 20 1010 20 {}
N 980 50 980 80 {}
