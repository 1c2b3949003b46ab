* Shrellow channel: the analog macro and the meter's logic

.subckt shrellow vin vcm iref a2 a1 a0 test clk vout sdo sdo_valid vdd vss

* The bank's detector and timer legs stay off (den low, idet and itimer on
* vdd) until lvl_det is placed on vout and v1.
xchannel vin vcm iref a2 a1 a0 test clk vout sdo sdo_valid clk_m rst_n cmp_m hold sdo_m valid_m vddm v1 vss vdd vdd vdd vss channel
xmeter clk_m rst_n cmp_m sdo_m valid_m hold vddm vss meter_logic

.ends shrellow
