v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p_test lab=test}
C {ipin.sym} -400 20 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 470 0 0 {name=p_cmp lab=cmp}
C {iopin.sym} 900 -640 0 1 {name=p_irst lab=irst}
C {ipin.sym} -400 920 0 0 {name=p_sdo_m lab=sdo_m}
C {ipin.sym} -400 1370 0 0 {name=p_valid_m lab=valid_m}
C {ipin.sym} -400 1820 0 0 {name=p_hold_m lab=hold_m}
C {iopin.sym} 800 -600 0 0 {name=p_vddm lab=vddm}
C {opin.sym} 900 -40 0 0 {name=p_clk_m lab=clk_m}
C {opin.sym} 900 410 0 0 {name=p_cmp_m lab=cmp_m}
C {opin.sym} 2800 -500 0 0 {name=p_rst_n lab=rst_n}
C {opin.sym} 900 860 0 0 {name=p_sdo lab=sdo}
C {opin.sym} 900 1310 0 0 {name=p_sdo_valid lab=sdo_valid}
C {opin.sym} 900 1760 0 0 {name=p_hold lab=hold}
C {iopin.sym} -400 -800 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -400 0 1 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -670 0 0 {name=MXp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -530 0 0 {name=MXn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -700 0 0 {name=MH l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MCa1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MCa2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MCa3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 110 0 0 {name=MCa4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -110 0 0 {name=MCa5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 30 0 0 {name=MCa6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 350 0 0 {name=MCb1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 350 0 0 {name=MCb2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 470 0 0 {name=MCb3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=MCb4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 340 0 0 {name=MCb5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MCb6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=MCc1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MCc2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 920 0 0 {name=MCc3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1010 0 0 {name=MCc4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 790 0 0 {name=MCc5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 930 0 0 {name=MCc6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1250 0 0 {name=MCd1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1250 0 0 {name=MCd2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1370 0 0 {name=MCd3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1460 0 0 {name=MCd4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1240 0 0 {name=MCd5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1380 0 0 {name=MCd6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1700 0 0 {name=MCe1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1700 0 0 {name=MCe2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1820 0 0 {name=MCe3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1910 0 0 {name=MCe4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1690 0 0 {name=MCe5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1830 0 0 {name=MCe6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=MR l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=MRoff l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=MC l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -580 0 0 {name=MCs l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -420 0 0 {name=MD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 -440 0 0 {name=Ctime model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -220 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -360 0 0 {name=MS2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -360 0 0 {name=MS3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -780 0 0 {name=MS4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -640 0 0 {name=MS5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -640 0 0 {name=MS6 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -570 0 0 {name=MOp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -430 0 0 {name=MOn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {meter rail header} -300 -1000 0 0 0.3 0.3 {}
T {test inverter, drives the header gate} -300 -720 0 0 0.16 0.16 {}
T {test inverter} -300 -480 0 0 0.16 0.16 {}
T {thick-oxide header, leaks pA when off} 300 -880 0 0 0.16 0.16 {}
T {isolation gates} -300 -300 0 0 0.3 0.3 {}
T {Every gate runs from vdd so that its output is driven low while vddm is off. The test nMOS sits at the} -300 -270 0 0 0.2 0.2 {}
T {bottom of each NAND stack, so an input left floating by the unpowered meter draws no current.} -300 -250 0 0 0.2 0.2 {}
T {nand pull-up} 60 -175 0 0 0.16 0.16 {}
T {nand pull-up} 260 -175 0 0 0.16 0.16 {}
T {nand stack} 160 30 0 0 0.16 0.16 {}
T {test at the bottom, narrow for leakage} 160 150 0 0 0.16 0.16 {}
T {output inverter} 540 -175 0 0 0.16 0.16 {}
T {output inverter} 540 70 0 0 0.16 0.16 {}
T {nand pull-up} 60 275 0 0 0.16 0.16 {}
T {nand pull-up} 260 275 0 0 0.16 0.16 {}
T {nand stack} 160 480 0 0 0.16 0.16 {}
T {test at the bottom, narrow for leakage} 160 600 0 0 0.16 0.16 {}
T {output inverter} 540 275 0 0 0.16 0.16 {}
T {output inverter} 540 520 0 0 0.16 0.16 {}
T {nand pull-up} 60 725 0 0 0.16 0.16 {}
T {nand pull-up} 260 725 0 0 0.16 0.16 {}
T {nand stack} 160 930 0 0 0.16 0.16 {}
T {test at the bottom, narrow for leakage} 160 1050 0 0 0.16 0.16 {}
T {output inverter} 540 725 0 0 0.16 0.16 {}
T {output inverter} 540 970 0 0 0.16 0.16 {}
T {nand pull-up} 60 1175 0 0 0.16 0.16 {}
T {nand pull-up} 260 1175 0 0 0.16 0.16 {}
T {nand stack} 160 1380 0 0 0.16 0.16 {}
T {test at the bottom, narrow for leakage} 160 1500 0 0 0.16 0.16 {}
T {output inverter} 540 1175 0 0 0.16 0.16 {}
T {output inverter} 540 1420 0 0 0.16 0.16 {}
T {nand pull-up} 60 1625 0 0 0.16 0.16 {}
T {nand pull-up} 260 1625 0 0 0.16 0.16 {}
T {nand stack} 160 1830 0 0 0.16 0.16 {}
T {test at the bottom, narrow for leakage} 160 1950 0 0 0.16 0.16 {}
T {output inverter} 540 1625 0 0 0.16 0.16 {}
T {output inverter} 540 1870 0 0 0.16 0.16 {}
T {Logic nMOS are minimum length and logic pMOS 0.5 um long, which gives the lowest leakage in this kit.} -300 2080 0 0 0.2 0.2 {}
T {reset delay} 1000 -1100 0 0 0.3 0.3 {}
T {The 4 nA bank leg charges the timing capacitor to the trigger threshold in about 20 us.} 1000 -1060 0 0 0.2 0.2 {}
T {diode for the 4 nA bank leg} 1000 -780 0 0 0.16 0.16 {}
T {holds the mirror off, narrow to leak little} 1200 -800 0 0 0.16 0.16 {}
T {charging copy 1:1} 1540 -760 0 0 0.16 0.16 {}
T {charge switch} 1540 -610 0 0 0.16 0.16 {}
T {discharges the ramp, short for low leakage} 1540 -370 0 0 0.16 0.16 {}
T {timing capacitor, about 110 fF} 1720 -520 0 0 0.16 0.16 {}
T {schmitt trigger and output} 1900 -1100 0 0 0.3 0.3 {}
T {long to limit the current} 1820 -830 0 0 0.16 0.16 {}
T {long to limit the current} 1820 -690 0 0 0.16 0.16 {}
T {long to limit the current} 1820 -300 0 0 0.16 0.16 {}
T {short, it holds off vdd through MS3 when test is low} 1820 -160 0 0 0.16 0.16 {}
T {feedback} 2240 -690 0 0 0.16 0.16 {}
T {feedback, sets the rising threshold} 2240 -300 0 0 0.16 0.16 {}
T {reset driver} 2540 -620 0 0 0.16 0.16 {}
T {reset driver} 2540 -390 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 350 0 0 {name=MCb7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MCb8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nand pull-up, hold_b} 1060 275 0 0 0.16 0.16 {}
T {nand stack, hold_b between cmp and test} 1160 530 0 0 0.16 0.16 {}
T {hold_b holds cmp_m low through hold, so that the first rising edge the meter sees after hold is the kick's} 1000 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 350 0 0 {name=l39 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1120 320 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 350 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 380 0 1 {name=l42 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 1080 520 0 0 {name=l43 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1120 490 0 1 {name=l44 sig_type=std_logic lab=cmp_stack_upper}
C {lab_pin.sym} 1120 520 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 550 0 1 {name=l46 sig_type=std_logic lab=cmp_stack_lower}
C {lab_pin.sym} 120 500 0 1 {name=l47 sig_type=std_logic lab=cmp_stack_upper}
C {lab_pin.sym} 120 530 0 1 {name=l48 sig_type=std_logic lab=cmp_stack_lower}
C {lab_pin.sym} 460 410 0 0 {name=l49 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 460 1760 0 0 {name=l50 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 200 -560 3 0 {name=l1 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 180 20 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -100 0 0 {name=l3 sig_type=std_logic lab=test}
C {lab_pin.sym} 60 110 0 0 {name=l4 sig_type=std_logic lab=test}
C {lab_pin.sym} -60 -200 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 470 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 350 0 0 {name=l8 sig_type=std_logic lab=test}
C {lab_pin.sym} 60 560 0 0 {name=l9 sig_type=std_logic lab=test}
C {lab_pin.sym} -60 250 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 650 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 920 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 800 0 0 {name=l13 sig_type=std_logic lab=test}
C {lab_pin.sym} 60 1010 0 0 {name=l14 sig_type=std_logic lab=test}
C {lab_pin.sym} -60 700 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 1100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1370 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1250 0 0 {name=l18 sig_type=std_logic lab=test}
C {lab_pin.sym} 60 1460 0 0 {name=l19 sig_type=std_logic lab=test}
C {lab_pin.sym} -60 1150 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 1550 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1820 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1700 0 0 {name=l23 sig_type=std_logic lab=test}
C {lab_pin.sym} 60 1910 0 0 {name=l24 sig_type=std_logic lab=test}
C {lab_pin.sym} -60 1600 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 2000 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -700 0 0 {name=l27 sig_type=std_logic lab=test}
C {lab_pin.sym} 1460 -580 0 0 {name=l28 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 1580 -580 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 -420 0 0 {name=l30 sig_type=std_logic lab=test_b}
C {lab_pin.sym} 2080 -640 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -360 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -580 3 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -420 1 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -640 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -360 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -900 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -100 0 0 {name=l38 sig_type=std_logic lab=vss}
N -20 -670 -40 -670 {}
N -40 -530 -20 -530 {}
N -40 -600 -40 -530 {}
N -40 -670 -40 -600 {}
N -400 -400 20 -400 {}
N -400 -600 -40 -600 {}
N -400 -800 20 -800 {}
N -400 1370 40 1370 {}
N -400 1820 40 1820 {}
N -400 20 40 20 {}
N -400 470 40 470 {}
N -400 920 40 920 {}
N -60 -200 120 -200 {}
N -60 1100 120 1100 {}
N -60 1150 120 1150 {}
N -60 1550 120 1550 {}
N -60 1600 120 1600 {}
N -60 200 120 200 {}
N -60 2000 120 2000 {}
N -60 250 120 250 {}
N -60 650 120 650 {}
N -60 700 120 700 {}
N 1000 -100 1520 -100 {}
N 1000 -900 1120 -900 {}
N 1060 -640 1120 -640 {}
N 1060 -700 1060 -640 {}
N 1080 -700 1060 -700 {}
N 1120 -640 1120 -670 {}
N 1120 -640 1320 -640 {}
N 1120 -700 1150 -700 {}
N 1120 -730 1120 -900 {}
N 1120 -900 1150 -900 {}
N 1150 -700 1150 -900 {}
N 1150 -900 1320 -900 {}
N 120 -10 120 -40 {}
N 120 -100 150 -100 {}
N 120 -130 120 -200 {}
N 120 -200 150 -200 {}
N 120 -40 320 -40 {}
N 120 -70 120 -40 {}
N 120 1010 150 1010 {}
N 120 1040 120 1100 {}
N 120 110 150 110 {}
N 120 1100 150 1100 {}
N 120 1150 150 1150 {}
N 120 1220 120 1150 {}
N 120 1250 150 1250 {}
N 120 1280 120 1310 {}
N 120 1310 320 1310 {}
N 120 1340 120 1310 {}
N 120 1370 180 1370 {}
N 120 140 120 200 {}
N 120 1400 120 1430 {}
N 120 1460 150 1460 {}
N 120 1490 120 1550 {}
N 120 1550 150 1550 {}
N 120 1600 150 1600 {}
N 120 1670 120 1600 {}
N 120 1700 150 1700 {}
N 120 1730 120 1760 {}
N 120 1760 320 1760 {}
N 120 1790 120 1760 {}
N 120 1820 180 1820 {}
N 120 1850 120 1880 {}
N 120 1910 150 1910 {}
N 120 1940 120 2000 {}
N 120 20 180 20 {}
N 120 200 150 200 {}
N 120 2000 150 2000 {}
N 120 250 150 250 {}
N 120 320 120 250 {}
N 120 350 150 350 {}
N 120 380 120 410 {}
N 120 410 320 410 {}
N 120 440 120 410 {}
N 120 470 180 470 {}
N 120 50 120 80 {}
N 120 560 150 560 {}
N 120 590 120 650 {}
N 120 650 150 650 {}
N 120 700 150 700 {}
N 120 770 120 700 {}
N 120 800 150 800 {}
N 120 830 120 860 {}
N 120 860 320 860 {}
N 120 890 120 860 {}
N 120 920 180 920 {}
N 120 950 120 980 {}
N 1280 -700 1260 -700 {}
N 1320 -640 1320 -670 {}
N 1320 -640 1460 -640 {}
N 1320 -700 1350 -700 {}
N 1320 -730 1320 -900 {}
N 1320 -900 1350 -900 {}
N 1350 -700 1350 -900 {}
N 1350 -900 1520 -900 {}
N 1460 -640 1460 -700 {}
N 1460 -700 1480 -700 {}
N 1480 -420 1460 -420 {}
N 1480 -580 1460 -580 {}
N 150 -100 150 -200 {}
N 150 -200 320 -200 {}
N 150 1010 150 1100 {}
N 150 110 150 200 {}
N 150 1100 520 1100 {}
N 150 1150 320 1150 {}
N 150 1250 150 1150 {}
N 150 1460 150 1550 {}
N 150 1550 520 1550 {}
N 150 1600 320 1600 {}
N 150 1700 150 1600 {}
N 150 1910 150 2000 {}
N 150 200 520 200 {}
N 150 2000 520 2000 {}
N 150 250 320 250 {}
N 150 350 150 250 {}
N 150 560 150 650 {}
N 150 650 520 650 {}
N 150 700 320 700 {}
N 150 800 150 700 {}
N 1520 -100 1550 -100 {}
N 1520 -390 1520 -100 {}
N 1520 -420 1550 -420 {}
N 1520 -500 1520 -450 {}
N 1520 -500 1700 -500 {}
N 1520 -550 1520 -500 {}
N 1520 -580 1580 -580 {}
N 1520 -670 1520 -610 {}
N 1520 -700 1550 -700 {}
N 1520 -730 1520 -900 {}
N 1520 -900 1550 -900 {}
N 1550 -100 1700 -100 {}
N 1550 -420 1550 -100 {}
N 1550 -700 1550 -900 {}
N 1550 -900 2020 -900 {}
N 1700 -100 2020 -100 {}
N 1700 -410 1700 -100 {}
N 1700 -500 1700 -470 {}
N 1700 -500 1940 -500 {}
N 1940 -220 1980 -220 {}
N 1940 -360 1940 -220 {}
N 1940 -500 1940 -360 {}
N 1940 -640 1940 -500 {}
N 1940 -780 1940 -640 {}
N 1980 -360 1940 -360 {}
N 1980 -640 1940 -640 {}
N 1980 -780 1940 -780 {}
N 20 -400 50 -400 {}
N 20 -500 20 -400 {}
N 20 -530 50 -530 {}
N 20 -600 20 -560 {}
N 20 -600 200 -600 {}
N 20 -640 20 -600 {}
N 20 -670 50 -670 {}
N 20 -700 20 -800 {}
N 20 -800 50 -800 {}
N 200 -600 200 -560 {}
N 200 -600 200 -700 {}
N 200 -700 280 -700 {}
N 2020 -100 2050 -100 {}
N 2020 -190 2020 -100 {}
N 2020 -220 2050 -220 {}
N 2020 -290 2020 -250 {}
N 2020 -330 2020 -290 {}
N 2020 -360 2080 -360 {}
N 2020 -500 2020 -390 {}
N 2020 -500 2160 -500 {}
N 2020 -610 2020 -500 {}
N 2020 -640 2080 -640 {}
N 2020 -710 2020 -670 {}
N 2020 -750 2020 -710 {}
N 2020 -780 2050 -780 {}
N 2020 -810 2020 -900 {}
N 2020 -900 2050 -900 {}
N 2050 -100 2520 -100 {}
N 2050 -220 2050 -100 {}
N 2050 -780 2050 -900 {}
N 2050 -900 2520 -900 {}
N 2160 -360 2180 -360 {}
N 2160 -500 2160 -360 {}
N 2160 -500 2460 -500 {}
N 2160 -640 2160 -500 {}
N 2180 -640 2160 -640 {}
N 2220 -290 2020 -290 {}
N 2220 -330 2220 -290 {}
N 2220 -360 2280 -360 {}
N 2220 -390 2220 -420 {}
N 2220 -610 2220 -580 {}
N 2220 -640 2280 -640 {}
N 2220 -670 2220 -710 {}
N 2220 -710 2020 -710 {}
N 2460 -430 2480 -430 {}
N 2460 -500 2460 -430 {}
N 2460 -570 2460 -500 {}
N 2480 -570 2460 -570 {}
N 2520 -100 2550 -100 {}
N 2520 -400 2520 -100 {}
N 2520 -430 2550 -430 {}
N 2520 -500 2520 -460 {}
N 2520 -500 2700 -500 {}
N 2520 -540 2520 -500 {}
N 2520 -570 2550 -570 {}
N 2520 -600 2520 -900 {}
N 2520 -900 2550 -900 {}
N 2550 -430 2550 -100 {}
N 2550 -570 2550 -900 {}
N 2700 -500 2800 -500 {}
N 280 -100 260 -100 {}
N 280 1250 260 1250 {}
N 280 1700 260 1700 {}
N 280 350 260 350 {}
N 280 800 260 800 {}
N 320 -100 350 -100 {}
N 320 -130 320 -200 {}
N 320 -200 350 -200 {}
N 320 -40 320 -70 {}
N 320 -40 460 -40 {}
N 320 -600 600 -600 {}
N 320 -670 320 -600 {}
N 320 -700 350 -700 {}
N 320 -730 320 -800 {}
N 320 -800 350 -800 {}
N 320 1150 350 1150 {}
N 320 1220 320 1150 {}
N 320 1250 350 1250 {}
N 320 1310 320 1280 {}
N 320 1310 460 1310 {}
N 320 1600 350 1600 {}
N 320 1670 320 1600 {}
N 320 1700 350 1700 {}
N 320 1760 320 1730 {}
N 320 1760 460 1760 {}
N 320 250 350 250 {}
N 320 320 320 250 {}
N 320 350 350 350 {}
N 320 410 320 380 {}
N 320 410 460 410 {}
N 320 700 350 700 {}
N 320 770 320 700 {}
N 320 800 350 800 {}
N 320 860 320 830 {}
N 320 860 460 860 {}
N 350 -100 350 -200 {}
N 350 -200 520 -200 {}
N 350 -700 350 -800 {}
N 350 1150 520 1150 {}
N 350 1250 350 1150 {}
N 350 1600 520 1600 {}
N 350 1700 350 1600 {}
N 350 250 520 250 {}
N 350 350 350 250 {}
N 350 700 520 700 {}
N 350 800 350 700 {}
N 40 -100 80 -100 {}
N 40 1250 80 1250 {}
N 40 1370 40 1250 {}
N 40 1370 80 1370 {}
N 40 1700 80 1700 {}
N 40 1820 40 1700 {}
N 40 1820 80 1820 {}
N 40 20 40 -100 {}
N 40 20 80 20 {}
N 40 350 80 350 {}
N 40 470 40 350 {}
N 40 470 80 470 {}
N 40 800 80 800 {}
N 40 920 40 800 {}
N 40 920 80 920 {}
N 460 -110 460 -40 {}
N 460 -40 460 30 {}
N 460 1240 460 1310 {}
N 460 1310 460 1380 {}
N 460 1380 480 1380 {}
N 460 1690 460 1760 {}
N 460 1760 460 1830 {}
N 460 1830 480 1830 {}
N 460 30 480 30 {}
N 460 340 460 410 {}
N 460 410 460 480 {}
N 460 480 480 480 {}
N 460 790 460 860 {}
N 460 860 460 930 {}
N 460 930 480 930 {}
N 480 -110 460 -110 {}
N 480 1240 460 1240 {}
N 480 1690 460 1690 {}
N 480 340 460 340 {}
N 480 790 460 790 {}
N 50 -530 50 -400 {}
N 50 -670 50 -800 {}
N 50 -800 320 -800 {}
N 520 -110 550 -110 {}
N 520 -140 520 -200 {}
N 520 -200 550 -200 {}
N 520 -40 520 0 {}
N 520 -40 700 -40 {}
N 520 -80 520 -40 {}
N 520 1100 550 1100 {}
N 520 1150 550 1150 {}
N 520 1210 520 1150 {}
N 520 1240 550 1240 {}
N 520 1270 520 1310 {}
N 520 1310 520 1350 {}
N 520 1310 700 1310 {}
N 520 1380 550 1380 {}
N 520 1410 520 1550 {}
N 520 1550 550 1550 {}
N 520 1600 550 1600 {}
N 520 1660 520 1600 {}
N 520 1690 550 1690 {}
N 520 1720 520 1760 {}
N 520 1760 520 1800 {}
N 520 1760 700 1760 {}
N 520 1830 550 1830 {}
N 520 1860 520 2000 {}
N 520 200 550 200 {}
N 520 2000 550 2000 {}
N 520 250 550 250 {}
N 520 30 550 30 {}
N 520 310 520 250 {}
N 520 340 550 340 {}
N 520 370 520 410 {}
N 520 410 520 450 {}
N 520 410 700 410 {}
N 520 480 550 480 {}
N 520 510 520 650 {}
N 520 60 520 200 {}
N 520 650 550 650 {}
N 520 700 550 700 {}
N 520 760 520 700 {}
N 520 790 550 790 {}
N 520 820 520 860 {}
N 520 860 520 900 {}
N 520 860 700 860 {}
N 520 930 550 930 {}
N 520 960 520 1100 {}
N 550 -110 550 -200 {}
N 550 1240 550 1150 {}
N 550 1380 550 1550 {}
N 550 1690 550 1600 {}
N 550 1830 550 2000 {}
N 550 30 550 200 {}
N 550 340 550 250 {}
N 550 480 550 650 {}
N 550 790 550 700 {}
N 550 930 550 1100 {}
N 600 -600 800 -600 {}
N 700 -40 900 -40 {}
N 700 1310 900 1310 {}
N 700 1760 900 1760 {}
N 700 410 900 410 {}
N 700 860 900 860 {}
N 80 1010 60 1010 {}
N 80 110 60 110 {}
N 80 1460 60 1460 {}
N 80 1910 60 1910 {}
N 80 560 60 560 {}
N 900 -640 1060 -640 {}
