* Shrellow channel: the analog macro and the meter's logic

.subckt shrellow vin vcm iref a2 a1 a0 test clk vout sdo sdo_valid vdd vss

xchannel vin vcm iref a2 a1 a0 test clk vout sdo sdo_valid clk_m rst_n cmp_m hold sdo_m valid_m vddm vdd vss channel
xmeter clk_m rst_n cmp_m sdo_m valid_m hold vddm vss meter_logic

.ends shrellow
