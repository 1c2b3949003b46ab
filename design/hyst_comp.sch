v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p_inp lab=inp}
C {ipin.sym} -600 200 0 0 {name=p_inn lab=inn}
C {opin.sym} 2100 0 0 0 {name=p_out lab=out}
C {ipin.sym} -600 1900 0 0 {name=p_en lab=en}
C {ipin.sym} -600 2000 0 0 {name=p_hold lab=hold}
C {lab_pin.sym} -600 360 0 0 {name=l500 sig_type=std_logic lab=en}
C {iopin.sym} -600 1300 0 1 {name=p_ibias lab=ibias}
C {lab_pin.sym} -600 60 0 0 {name=l200 sig_type=std_logic lab=tail}
C {iopin.sym} -600 -300 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -600 480 0 1 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=M1a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 1 {name=M2a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3a l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 1 {name=M4a l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 1 {name=M5a l=8u w=1.16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M6a l=8u w=1.16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M7 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M8 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 1 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 290 0 0 {name=MEp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 430 0 0 {name=MEn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -70 0 0 {name=MI1p l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 70 0 0 {name=MI1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -70 0 0 {name=MI2p l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 70 0 0 {name=MI2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -180 0 0 {name=MO1p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -60 0 0 {name=MO2p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 60 0 0 {name=MO1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 60 0 0 {name=MO2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 110 2 1 {name=MOt l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -200 0 0 {name=MOl l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 1 {name=MOr l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch load} -200 -560 0 0 0.3 0.3 {}
T {pMOS loads keep the latch devices saturated. nMOS loads sit at VGS near 0.1 V here and lose the hysteresis.} -200 -520 0 0 0.2 0.2 {}
T {diode load, long so VSG stays near 0.3 V} -100 -250 0 0 0.16 0.16 {}
T {latch, 1.16 times the diode for about +-1.1 mV of hysteresis; equal widths keep the ratio at every corner} 140 -420 0 0 0.16 0.16 {}
T {latch, same as M5} 360 -400 0 0 0.16 0.16 {}
T {diode load} 560 -250 0 0 0.16 0.16 {}
T {input pair on a 64 nA tail} -200 -640 0 0 0.3 0.3 {}
T {The tail is four times the bank leg, from the mirror below. At 16 nA the latch took 40 to 80 us to flip at the slope of a 10 mV oscillation.} -200 -600 0 0 0.2 0.2 {}
T {input pair, W/L 2 for weak inversion} -100 40 0 0 0.16 0.16 {}
T {input pair} 560 40 0 0 0.16 0.16 {}
T {parks the tail at vdd when off so that the pair is cut off; without it the tail floats and the channel DC point fails at ss_cold} 200 240 0 0 0.16 0.16 {}
T {holds left at vdd when off and while hold is high, so the latch waits in its low state; the unbiased latch has no unique DC point} -500 -250 0 0 0.16 0.16 {}
T {parks right at vdd when off, same as MOl to keep the pair balanced} 560 -460 0 0 0.16 0.16 {}
T {current output stage} 860 -640 0 0 0.3 0.3 {}
T {copies the right load current} 860 -420 0 0 0.16 0.16 {}
T {copies the left load current} 1080 -380 0 0 0.16 0.16 {}
T {output mirror} 820 140 0 0 0.16 0.16 {}
T {output mirror} 1080 160 0 0 0.16 0.16 {}
T {parks the stage high when off, so that cmp wakes up low} 560 160 0 0 0.16 0.16 {}
T {output buffer and gating} 1240 -640 0 0 0.3 0.3 {}
T {Logic nMOS are minimum length and logic pMOS 0.5 um long, which gives the lowest leakage in this kit.} 1240 -600 0 0 0.2 0.2 {}
T {squares the slow stage edge} 1240 -140 0 0 0.16 0.16 {}
T {squares the slow stage edge} 1240 130 0 0 0.16 0.16 {}
T {second inverter} 1440 -160 0 0 0.16 0.16 {}
T {second inverter} 1440 150 0 0 0.16 0.16 {}
T {output nor, series pMOS twice as wide} 1740 -260 0 0 0.16 0.16 {}
T {output nor} 1740 -20 0 0 0.16 0.16 {}
T {output nor} 1620 140 0 0 0.16 0.16 {}
T {output nor, holds out low when off} 1800 140 0 0 0.16 0.16 {}
T {off inverter} -300 250 0 0 0.16 0.16 {}
T {off inverter} -300 420 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 700 0 0 {name=M1b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 700 0 0 {name=M2b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 700 0 0 {name=M5b l=8u w=1.16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 700 0 0 {name=M6b l=8u w=1.16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second halves, drawn ABBA with the first} 0 600 0 0 0.3 0.3 {}
C {lab_pin.sym} 40 700 0 0 {name=l101 sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 670 0 1 {name=l102 sig_type=std_logic lab=left}
C {lab_pin.sym} 80 730 0 1 {name=l103 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 700 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 700 0 0 {name=l105 sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 670 0 1 {name=l106 sig_type=std_logic lab=right}
C {lab_pin.sym} 380 730 0 1 {name=l107 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 700 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 700 0 0 {name=l109 sig_type=std_logic lab=left}
C {lab_pin.sym} 680 730 0 1 {name=l110 sig_type=std_logic lab=right}
C {lab_pin.sym} 680 670 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 700 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 700 0 0 {name=l113 sig_type=std_logic lab=right}
C {lab_pin.sym} 980 730 0 1 {name=l114 sig_type=std_logic lab=left}
C {lab_pin.sym} 980 670 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 700 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -30 0 1 {name=l117 sig_type=std_logic lab=left}
C {lab_pin.sym} 520 -30 0 0 {name=l118 sig_type=std_logic lab=right}
C {lab_pin.sym} 140 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 160 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 110 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 110 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} -200 -200 0 0 {name=l6 sig_type=std_logic lab=run}
C {lab_pin.sym} 800 -200 0 1 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 100 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} 1660 -180 0 0 {name=l9 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1820 60 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1780 -60 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 360 0 1 {name=l12 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -80 240 1 0 {name=l13 sig_type=std_logic lab=vdd}
N -110 -200 -110 -300 {}
N -110 -300 20 -300 {}
N -120 290 -140 290 {}
N -140 -120 -40 -120 {}
N -140 -170 -140 -120 {}
N -140 -200 -110 -200 {}
N -140 -230 -140 -300 {}
N -140 -300 -110 -300 {}
N -140 290 -140 360 {}
N -140 360 -140 430 {}
N -140 430 -120 430 {}
N -180 -200 -200 -200 {}
N -20 -200 -40 -200 {}
N -40 -120 20 -120 {}
N -40 -200 -40 -120 {}
N -50 240 -80 240 {}
N -50 290 -50 240 {}
N -50 430 -50 480 {}
N -50 480 720 480 {}
N -600 -300 -140 -300 {}
N -600 0 40 0 {}
N -600 200 600 200 {}
N -600 360 -140 360 {}
N -600 480 -80 480 {}
N -600 60 80 60 {}
N -80 260 -80 240 {}
N -80 290 -50 290 {}
N -80 320 -80 360 {}
N -80 360 -80 400 {}
N -80 360 0 360 {}
N -80 430 -50 430 {}
N -80 460 -80 480 {}
N -80 480 -50 480 {}
N 100 -120 220 -120 {}
N 100 -80 100 -120 {}
N 1060 -200 1080 -200 {}
N 1060 -260 1060 -200 {}
N 1060 100 1060 40 {}
N 1060 40 1120 40 {}
N 1080 100 1060 100 {}
N 1120 -170 1120 40 {}
N 1120 -200 1150 -200 {}
N 1120 -230 1120 -300 {}
N 1120 -300 1150 -300 {}
N 1120 100 1150 100 {}
N 1120 130 1120 480 {}
N 1120 40 1120 70 {}
N 1120 480 1150 480 {}
N 1150 -200 1150 -300 {}
N 1150 -300 1320 -300 {}
N 1150 100 1150 480 {}
N 1150 480 1320 480 {}
N 1260 -70 1260 0 {}
N 1260 0 1260 70 {}
N 1260 70 1280 70 {}
N 1280 -70 1260 -70 {}
N 1320 -100 1320 -300 {}
N 1320 -300 1350 -300 {}
N 1320 -40 1320 0 {}
N 1320 -70 1350 -70 {}
N 1320 0 1320 40 {}
N 1320 0 1460 0 {}
N 1320 100 1320 480 {}
N 1320 480 1350 480 {}
N 1320 70 1350 70 {}
N 1350 -300 1520 -300 {}
N 1350 -70 1350 -300 {}
N 1350 480 1520 480 {}
N 1350 70 1350 480 {}
N 1460 -70 1460 0 {}
N 1460 0 1460 70 {}
N 1460 70 1480 70 {}
N 1480 -70 1460 -70 {}
N 150 -100 500 -100 {}
N 150 -200 150 -100 {}
N 1520 -100 1520 -300 {}
N 1520 -300 1550 -300 {}
N 1520 -40 1520 0 {}
N 1520 -70 1550 -70 {}
N 1520 0 1520 40 {}
N 1520 0 1640 0 {}
N 1520 100 1520 480 {}
N 1520 480 1550 480 {}
N 1520 70 1550 70 {}
N 1550 -300 1720 -300 {}
N 1550 -70 1550 -300 {}
N 1550 480 1720 480 {}
N 1550 70 1550 480 {}
N 1640 -60 1680 -60 {}
N 1640 0 1640 -60 {}
N 1640 0 1640 60 {}
N 1640 60 1680 60 {}
N 1680 -180 1660 -180 {}
N 1720 -150 1720 -90 {}
N 1720 -180 1750 -180 {}
N 1720 -210 1720 -300 {}
N 1720 -30 1720 0 {}
N 1720 -300 1750 -300 {}
N 1720 -60 1780 -60 {}
N 1720 0 1720 30 {}
N 1720 0 1880 0 {}
N 1720 480 1750 480 {}
N 1720 60 1750 60 {}
N 1720 90 1720 480 {}
N 1750 -180 1750 -300 {}
N 1750 480 1880 480 {}
N 1750 60 1750 480 {}
N 180 -200 150 -200 {}
N 1840 60 1820 60 {}
N 1880 0 1880 30 {}
N 1880 0 2000 0 {}
N 1880 480 1910 480 {}
N 1880 60 1910 60 {}
N 1880 90 1880 480 {}
N 1910 60 1910 480 {}
N 20 -120 20 -170 {}
N 20 -120 80 -120 {}
N 20 -200 50 -200 {}
N 20 -230 20 -300 {}
N 20 -300 50 -300 {}
N 2000 0 2100 0 {}
N 220 -120 220 -170 {}
N 220 -200 250 -200 {}
N 220 -230 220 -300 {}
N 220 -300 250 -300 {}
N 250 -200 250 -300 {}
N 250 -300 350 -300 {}
N 260 110 240 110 {}
N 300 110 360 110 {}
N 300 140 300 160 {}
N 300 60 520 60 {}
N 300 80 300 60 {}
N 350 -200 350 -300 {}
N 350 -300 380 -300 {}
N 380 -120 500 -120 {}
N 380 -170 380 -120 {}
N 380 -200 350 -200 {}
N 380 -230 380 -300 {}
N 380 -300 550 -300 {}
N 420 -200 450 -200 {}
N 450 -200 450 -260 {}
N 450 -200 450 -80 {}
N 450 -260 1060 -260 {}
N 450 -80 100 -80 {}
N 50 -200 50 -300 {}
N 50 -300 220 -300 {}
N 500 -100 500 -120 {}
N 500 -120 520 -120 {}
N 520 -120 580 -120 {}
N 520 -30 520 -120 {}
N 520 0 460 0 {}
N 520 60 520 30 {}
N 550 -200 550 -300 {}
N 550 -300 580 -300 {}
N 580 -120 580 -170 {}
N 580 -200 550 -200 {}
N 580 -230 580 -300 {}
N 580 -300 710 -300 {}
N 600 0 560 0 {}
N 600 200 600 0 {}
N 620 -200 640 -200 {}
N 640 -120 580 -120 {}
N 640 -120 740 -120 {}
N 640 -200 640 -120 {}
N 680 100 660 100 {}
N 710 -200 710 -300 {}
N 710 -300 740 -300 {}
N 720 0 720 70 {}
N 720 480 750 480 {}
N 740 -120 860 -120 {}
N 740 -170 740 -120 {}
N 740 -200 710 -200 {}
N 740 -230 740 -300 {}
N 740 -300 920 -300 {}
N 750 480 890 480 {}
N 780 -200 800 -200 {}
N 80 -120 100 -120 {}
N 80 -30 80 -120 {}
N 80 0 140 0 {}
N 80 30 80 60 {}
N 80 60 300 60 {}
N 860 -120 860 -200 {}
N 860 -200 880 -200 {}
N 890 100 890 480 {}
N 890 480 920 480 {}
N 920 -170 920 0 {}
N 920 -200 950 -200 {}
N 920 -230 920 -300 {}
N 920 -300 950 -300 {}
N 920 0 1260 0 {}
N 920 0 720 0 {}
N 920 0 920 70 {}
N 920 100 890 100 {}
N 920 130 920 480 {}
N 920 480 1120 480 {}
N 950 -200 950 -300 {}
N 950 -300 1120 -300 {}
N 960 100 1060 100 {}
T {input pair, third and fourth quarters, drawn ABBA with the first two} 0 900 0 0 0.3 0.3 {}
T {Four devices a side halve the pair's offset against two, and its gates add about 30 fF to vout in test mode only.} 0 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1000 0 0 {name=M1c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1000 0 0 {name=l301 sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 970 0 1 {name=l302 sig_type=std_logic lab=left}
C {lab_pin.sym} 80 1030 0 1 {name=l303 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 1000 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1000 0 0 {name=M2c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1000 0 0 {name=l305 sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 970 0 1 {name=l306 sig_type=std_logic lab=right}
C {lab_pin.sym} 380 1030 0 1 {name=l307 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 1000 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1000 0 0 {name=M2d l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1000 0 0 {name=l309 sig_type=std_logic lab=inn}
C {lab_pin.sym} 680 970 0 1 {name=l310 sig_type=std_logic lab=right}
C {lab_pin.sym} 680 1030 0 1 {name=l311 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 1000 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=M1d l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1000 0 0 {name=l313 sig_type=std_logic lab=inp}
C {lab_pin.sym} 980 970 0 1 {name=l314 sig_type=std_logic lab=left}
C {lab_pin.sym} 980 1030 0 1 {name=l315 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 1000 0 1 {name=l316 sig_type=std_logic lab=vss}
T {tail mirror} 0 1150 0 0 0.3 0.3 {}
T {The bank leg sinks its 16 nA from the diode MB, and four copies feed the tail's nMOS mirror.} 0 1190 0 0 0.2 0.2 {}
T {diode on the bank leg, as long as the loads} -40 1230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1300 0 0 {name=MB l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 1300 0 0 {name=l317 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 1270 0 1 {name=l318 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1330 0 1 {name=l319 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 1300 0 1 {name=l320 sig_type=std_logic lab=vdd}
T {four copies of MB, 64 nA} 260 1230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1300 0 0 {name=MBa l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1300 0 0 {name=l321 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 1270 0 1 {name=l322 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1330 0 1 {name=l323 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 1300 0 1 {name=l324 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1300 0 0 {name=MBb l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1300 0 0 {name=l325 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 680 1270 0 1 {name=l326 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1330 0 1 {name=l327 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 680 1300 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=MBc l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1300 0 0 {name=l329 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 1270 0 1 {name=l330 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1330 0 1 {name=l331 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 1300 0 1 {name=l332 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=MBd l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1300 0 0 {name=l333 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 1270 0 1 {name=l334 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1330 0 1 {name=l335 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 1300 0 1 {name=l336 sig_type=std_logic lab=vdd}
T {tail diode, wide for a small VDS at the tail} -40 1530 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1600 0 0 {name=MN l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1600 0 0 {name=l337 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 80 1570 0 1 {name=l338 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 80 1630 0 1 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1600 0 1 {name=l340 sig_type=std_logic lab=vss}
T {tail, same as MN} 260 1530 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1600 0 0 {name=MT l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1600 0 0 {name=l341 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 1570 0 1 {name=l342 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 1630 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1600 0 1 {name=l344 sig_type=std_logic lab=vss}
T {parks ibias at vdd when off, so the copies are off} 560 1530 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1600 0 0 {name=MOb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1600 0 0 {name=l345 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 1570 0 1 {name=l346 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1630 0 1 {name=l347 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 680 1600 0 1 {name=l348 sig_type=std_logic lab=vdd}
T {parks nbias low when off} 860 1530 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=MOn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1600 0 0 {name=l349 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 980 1570 0 1 {name=l350 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 980 1630 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1600 0 1 {name=l352 sig_type=std_logic lab=vss}
T {diode loads, second halves} 1260 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 700 0 0 {name=M3b l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 700 0 0 {name=l401 sig_type=std_logic lab=left}
C {lab_pin.sym} 1280 670 0 1 {name=l402 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 730 0 1 {name=l403 sig_type=std_logic lab=left}
C {lab_pin.sym} 1280 700 0 1 {name=l404 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 700 0 0 {name=M4b l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 700 0 0 {name=l405 sig_type=std_logic lab=right}
C {lab_pin.sym} 1580 670 0 1 {name=l406 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 730 0 1 {name=l407 sig_type=std_logic lab=right}
C {lab_pin.sym} 1580 700 0 1 {name=l408 sig_type=std_logic lab=vdd}
T {latch hold} 0 1800 0 0 0.3 0.3 {}
T {While hold ties vout to vcm, MOl holds the latch in its low state. Left to itself with equal inputs it resolved slowly on its offset, and both that and a latch woken at hold release stopped transient runs.} 0 1840 0 0 0.2 0.2 {}
T {en inverter} -40 1930 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 2000 0 0 {name=MXp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 2000 0 0 {name=l601 sig_type=std_logic lab=en}
C {lab_pin.sym} 80 1970 0 1 {name=l602 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2030 0 1 {name=l603 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 80 2000 0 1 {name=l604 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 2200 0 0 {name=MXn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 2200 0 0 {name=l605 sig_type=std_logic lab=en}
C {lab_pin.sym} 80 2170 0 1 {name=l606 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 80 2230 0 1 {name=l607 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 2200 0 1 {name=l608 sig_type=std_logic lab=vss}
T {run = en and not hold, nor; series pMOS twice as wide} 260 1930 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2000 0 0 {name=MHp1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2000 0 0 {name=l609 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 380 1970 0 1 {name=l610 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2030 0 1 {name=l611 sig_type=std_logic lab=run_series}
C {lab_pin.sym} 380 2000 0 1 {name=l612 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2000 0 0 {name=MHp2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2000 0 0 {name=l613 sig_type=std_logic lab=hold}
C {lab_pin.sym} 680 1970 0 1 {name=l614 sig_type=std_logic lab=run_series}
C {lab_pin.sym} 680 2030 0 1 {name=l615 sig_type=std_logic lab=run}
C {lab_pin.sym} 680 2000 0 1 {name=l616 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2200 0 0 {name=MHn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2200 0 0 {name=l617 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 380 2170 0 1 {name=l618 sig_type=std_logic lab=run}
C {lab_pin.sym} 380 2230 0 1 {name=l619 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2200 0 1 {name=l620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2200 0 0 {name=MHn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2200 0 0 {name=l621 sig_type=std_logic lab=hold}
C {lab_pin.sym} 680 2170 0 1 {name=l622 sig_type=std_logic lab=run}
C {lab_pin.sym} 680 2230 0 1 {name=l623 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 2200 0 1 {name=l624 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 130 0 1 {name=l700 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 100 0 1 {name=l701 sig_type=std_logic lab=vdd}
