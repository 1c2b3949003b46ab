* Shrellow analog channel: the biquad with its test-mode cells, everything but the meter's logic

.subckt channel vin vcm iref a2 a1 a0 test clk vout sdo sdo_valid clk_m rst_n cmp_m hold_m sdo_m valid_m vddm v1 den idet itimer vdd vss

* filter and bias
xfilter vin vstep vcm iref a0 a1 a2 test hold vout v1 icmp istep irst den idet itimer vdd vss biquad

* test mode
xstep vcm vstep test istep vdd vss step_ref
xcmp vout vcm cmp test hold icmp vdd vss hyst_comp
xpower test clk cmp irst sdo_m valid_m hold_m vddm clk_m cmp_m rst_n sdo sdo_valid hold vdd vss meter_power

.ends channel
