* agc_ctrl, co-simulated in Icarus through d_cosim

.subckt agc_logic tick rst_n a2 a1 a0 hi lo done c2 c1 c0 clear restart ready vdda vss

* input bridges
* in_low equals in_high on purpose, as for the meter: a band between them would
* reach Verilog as an unknown and turn one tick edge into two events.
ain [tick rst_n a0 a1 a2 hi lo done] [tick_d rst_n_d a0_d a1_d a2_d hi_d lo_d done_d] agc_in
.model agc_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* logic
* d_cosim gives the first node of each bracket to the MSB of the vector.
aagc [done_d lo_d hi_d a2_d a1_d a0_d rst_n_d tick_d] [ready_d restart_d clear_d c2_d c1_d c0_d] agc_cosim
.model agc_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/agc_ctrl.vvp"]

* output bridges
* The bridges drive from ground to the vdd parameter, not from vdda;
* logic_power's isolation gates are what hold the outputs low while the rail
* is off.
aout [c2_d c1_d c0_d clear_d restart_d ready_d] [c2 c1 c0 clear restart ready] agc_out
.model agc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20n t_fall=20n

* rail capacitance of the logic, which logic_power switches
cagc_rail vdda vss 1p

.ends agc_logic
