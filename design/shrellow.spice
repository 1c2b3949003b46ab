* Shrellow channel: the analog macro, the meter's logic and the agc loop

.subckt shrellow vin vcm iref a2 a1 a0 agc tick test clk vout g2 g1 g0 sdo sdo_valid vdd vss

* word in force
xword a2 a1 a0 agc test ready c2 c1 c0 w2 w1 w0 g2 g1 g0 den vdd vss word_mux

* analog channel and the meter
xchannel vin vcm iref w2 w1 w0 test clk vout sdo sdo_valid clk_m rst_n cmp_m hold sdo_m valid_m vddm v1 den idet itimer vdd vss channel
xmeter clk_m rst_n cmp_m sdo_m valid_m hold vddm vss meter_logic

* level detectors and gain controller
xdet vout v1 den idet itimer clear restart hi lo done vdd vss lvl_det
xagc_power den tick hi lo done c2_a c1_a c0_a clear_a restart_a ready_a vdda tick_a hi_a lo_a done_a rst_a c2 c1 c0 clear restart ready vdd vss logic_power
xagc tick_a rst_a a2 a1 a0 hi_a lo_a done_a c2_a c1_a c0_a clear_a restart_a ready_a vdda vss agc_logic

.ends shrellow
