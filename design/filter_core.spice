* Shrellow filter core: the four OTAs, the bank and the capacitor pair

.subckt filter_core g1in vcm g4p g4n vout v1 iref a0 a1 a2 test icmp istep irst den idet itimer vdd vss

* bias
xbank iref a0 a1 a2 test t1a t1b t1c t2 t3 t4 icmp istep irst vcn vcp vdd vss idet itimer den bias_bank

* Gm1, one, two and four slices on the word's legs
xgm1_s1 g1in vcm arm1p arm1n t1a vdd vss wlr_slice
xgm1_s2a g1in vcm arm1p arm1n t1b vdd vss wlr_slice
xgm1_s2b g1in vcm arm1p arm1n t1b vdd vss wlr_slice
xgm1_s4a g1in vcm arm1p arm1n t1c vdd vss wlr_slice
xgm1_s4b g1in vcm arm1p arm1n t1c vdd vss wlr_slice
xgm1_s4c g1in vcm arm1p arm1n t1c vdd vss wlr_slice
xgm1_s4d g1in vcm arm1p arm1n t1c vdd vss wlr_slice
xgm1_load arm1p arm1n vout vcn vcp vdd vss wlr_load

* Gm2, vout onto C2
xgm2_sa vout vcm arm2p arm2n t2 vdd vss wlr_slice
xgm2_sb vout vcm arm2p arm2n t2 vdd vss wlr_slice
xgm2_sc vout vcm arm2p arm2n t2 vdd vss wlr_slice
xgm2_sd vout vcm arm2p arm2n t2 vdd vss wlr_slice
xgm2_load arm2p arm2n v1 vcn vcp vdd vss wlr_load

* Gm3, v1 back onto C1
xgm3_sa vcm v1 arm3p arm3n t3 vdd vss wlr_slice
xgm3_sb vcm v1 arm3p arm3n t3 vdd vss wlr_slice
xgm3_sc vcm v1 arm3p arm3n t3 vdd vss wlr_slice
xgm3_sd vcm v1 arm3p arm3n t3 vdd vss wlr_slice
xgm3_load arm3p arm3n vout vcn vcp vdd vss wlr_load

* Gm4, the loss; two loads in parallel halve its mirror mismatch, whose
* slower poles only move f0 a little
xgm4_s g4p g4n arm4p arm4n t4 vdd vss wlr_slice
xgm4_load_a arm4p arm4n vout vcn vcp vdd vss wlr_load
xgm4_load_b arm4p arm4n vout vcn vcp vdd vss wlr_load

* integrating capacitors
xcap vout v1 vss cap_pair

.ends filter_core
