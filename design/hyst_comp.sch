v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 40 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 80 0 0 {name=p_out lab=out}
C {ipin.sym} -400 120 0 0 {name=p_en lab=en}
C {iopin.sym} -400 160 0 0 {name=p_ibias lab=ibias}
C {iopin.sym} -400 200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p_vss lab=vss}
T {input pair on the bank leg} 0 -140 0 0 0.3 0.3 {}
T {The bank leg sinks the 16 nA tail directly from ibias, so the cell needs no bias branch of its own.} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1 lab=left}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 120 230 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 120 200 0 1 {name=l4 lab=vss}
T {input pair, W/L 2 for weak inversion} 40 250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=right}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=ibias}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=vss}
T {input pair} 340 250 0 0 0.16 0.16 {}
T {latch load} 0 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 530 0 1 {name=l9 lab=left}
C {lab_pin.sym} 80 500 0 0 {name=l10 lab=left}
C {lab_pin.sym} 120 470 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 500 0 1 {name=l12 lab=vdd}
T {diode load, long so VSG stays near 0.3 V} 40 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=M4 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l13 lab=right}
C {lab_pin.sym} 380 500 0 0 {name=l14 lab=right}
C {lab_pin.sym} 420 470 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=l16 lab=vdd}
T {diode load} 340 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=M5 l=8u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l17 lab=right}
C {lab_pin.sym} 680 500 0 0 {name=l18 lab=left}
C {lab_pin.sym} 720 470 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 720 500 0 1 {name=l20 lab=vdd}
T {latch, wider than the diode by the hysteresis ratio} 640 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=M6 l=8u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l21 lab=left}
C {lab_pin.sym} 980 500 0 0 {name=l22 lab=right}
C {lab_pin.sym} 1020 470 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 500 0 1 {name=l24 lab=vdd}
T {latch, same as M5} 940 550 0 0 0.16 0.16 {}
T {pMOS loads keep the latch devices saturated. nMOS loads sit at VGS near 0.1 V here and lose the hysteresis.} 0 660 0 0 0.2 0.2 {}
T {current output stage} 1300 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M7 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l25 lab=mirror}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=left}
C {lab_pin.sym} 1420 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l28 lab=vdd}
T {copies the left load current} 1340 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M8 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l29 lab=stage}
C {lab_pin.sym} 1680 0 0 0 {name=l30 lab=right}
C {lab_pin.sym} 1720 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l32 lab=vdd}
T {copies the right load current} 1640 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} 1380 300 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 1420 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l36 lab=vss}
T {output mirror} 1340 350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l37 lab=stage}
C {lab_pin.sym} 1680 300 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 1720 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l40 lab=vss}
T {output mirror} 1640 350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l41 lab=stage}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=en_b}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l44 lab=vss}
T {parks the stage low when off, short to leak little} 1940 350 0 0 0.16 0.16 {}
T {output buffer and gating} 1300 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MEp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l45 lab=en_b}
C {lab_pin.sym} 1380 700 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1420 670 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1420 700 0 1 {name=l48 lab=vdd}
T {enable inverter} 1340 750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MEn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l49 lab=en_b}
C {lab_pin.sym} 1380 900 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1420 930 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1420 900 0 1 {name=l52 lab=vss}
T {enable inverter} 1340 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=MI1p l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 730 0 1 {name=l53 lab=sharp}
C {lab_pin.sym} 1680 700 0 0 {name=l54 lab=stage}
C {lab_pin.sym} 1720 670 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1720 700 0 1 {name=l56 lab=vdd}
T {squares the slow stage edge} 1640 750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=MI1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 870 0 1 {name=l57 lab=sharp}
C {lab_pin.sym} 1680 900 0 0 {name=l58 lab=stage}
C {lab_pin.sym} 1720 930 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1720 900 0 1 {name=l60 lab=vss}
T {squares the slow stage edge} 1640 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=MI2p l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 730 0 1 {name=l61 lab=low_when_high}
C {lab_pin.sym} 1980 700 0 0 {name=l62 lab=sharp}
C {lab_pin.sym} 2020 670 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2020 700 0 1 {name=l64 lab=vdd}
T {second inverter} 1940 750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MI2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l65 lab=low_when_high}
C {lab_pin.sym} 1980 900 0 0 {name=l66 lab=sharp}
C {lab_pin.sym} 2020 930 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l68 lab=vss}
T {second inverter} 1940 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 700 0 0 {name=MO1p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 730 0 1 {name=l69 lab=nor_mid}
C {lab_pin.sym} 2280 700 0 0 {name=l70 lab=en_b}
C {lab_pin.sym} 2320 670 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2320 700 0 1 {name=l72 lab=vdd}
T {output nor, series pMOS twice as wide} 2240 750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 900 0 0 {name=MO2p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 930 0 1 {name=l73 lab=out}
C {lab_pin.sym} 2280 900 0 0 {name=l74 lab=low_when_high}
C {lab_pin.sym} 2320 870 0 1 {name=l75 lab=nor_mid}
C {lab_pin.sym} 2320 900 0 1 {name=l76 lab=vdd}
T {output nor} 2240 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 900 0 0 {name=MO1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 870 0 1 {name=l77 lab=out}
C {lab_pin.sym} 2580 900 0 0 {name=l78 lab=en_b}
C {lab_pin.sym} 2620 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2620 900 0 1 {name=l80 lab=vss}
T {output nor, holds out low when off} 2540 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 900 0 0 {name=MO2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 870 0 1 {name=l81 lab=out}
C {lab_pin.sym} 2880 900 0 0 {name=l82 lab=low_when_high}
C {lab_pin.sym} 2920 930 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2920 900 0 1 {name=l84 lab=vss}
T {output nor} 2840 950 0 0 0.16 0.16 {}
T {Logic nMOS are minimum length and logic pMOS 0.5 um long, which gives the lowest leakage in this kit.} 1300 1060 0 0 0.2 0.2 {}
C {capa.sym} 2600 1250 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 1220 0 1 {name=l85 lab=out}
C {lab_pin.sym} 2600 1280 0 1 {name=l86 lab=vss}
T {estimated wire load to meter_power} 2540 1300 0 0 0.16 0.16 {}
T {Cw capacitors are estimated wire loads.} 2300 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=MOt l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2280 300 0 0 {name=l88 lab=en}
C {lab_pin.sym} 2320 330 0 1 {name=l89 lab=ibias}
C {lab_pin.sym} 2320 300 0 1 {name=l90 lab=vdd}
T {parks the tail at vdd when off so that the pair is cut off; without it the tail floats and the channel DC point fails at ss_cold} 2240 350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 300 0 0 {name=MOl l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2580 300 0 0 {name=l92 lab=en}
C {lab_pin.sym} 2620 330 0 1 {name=l93 lab=left}
C {lab_pin.sym} 2620 300 0 1 {name=l94 lab=vdd}
T {parks left at vdd when off; the unbiased latch has no unique DC point} 2540 350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 300 0 0 {name=MOr l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 270 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2880 300 0 0 {name=l96 lab=en}
C {lab_pin.sym} 2920 330 0 1 {name=l97 lab=right}
C {lab_pin.sym} 2920 300 0 1 {name=l98 lab=vdd}
T {parks right at vdd when off, same as MOl to keep the pair balanced} 2840 350 0 0 0.16 0.16 {}
