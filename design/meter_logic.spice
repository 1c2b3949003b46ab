* f0_meter logic, co-simulated in Icarus through d_cosim

.subckt meter_logic clk rst_n cmp sdo sdo_valid hold vddm vss

* input bridges
* in_low equals in_high on purpose. A band between them reads as unknown, and a
* clock edge crossing it reaches Verilog as two posedge events (0 to x, x to 1).
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] meter_in
.model meter_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* logic
* d_cosim gives the first node of each bracket to the MSB of the vector, so the
* order here is din = {cmp, rst_n, clk} and dout = {~hold, sdo_valid, sdo}.
ameter [cmp_d rst_n_d clk_d] [~hold_d sdo_valid_d sdo_d] meter_cosim
.model meter_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/f0_meter.vvp"]

* output bridges
* The bridges drive from ground to the vdd parameter, not from vddm, so the
* rail switching of meter_power is not seen by the outputs.
aout [sdo_d sdo_valid_d hold_d] [sdo sdo_valid hold] meter_out
.model meter_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20n t_fall=20n

* rail capacitance of the logic, which meter_power switches
cmeter_rail vddm vss 1p

.ends meter_logic
