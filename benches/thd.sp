Shrellow distortion at one input level, A = 1

.include ../design/shrellow.spice
.include ../design/meter_logic_off.spice

* supply and references
vdd vdd 0 {vdd}
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 10k
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p

* audio source
* amplitude and frequency are set for each level by scripts/thd.tcl, which
* takes the frequency from benches/ac.sp on the same netlist
.csparam t_stop={6m + 4 / frequency}
vin vin_src 0 sin({vdd/2} {amplitude} {frequency})
rin vin_src vin 10k

* gain word 1, bandpass mode
va2 a2_pin 0 0
va1 a1_pin 0 0
va0 a0_pin 0 {vdd}
vtest test_pin 0 0
vclk clk_pin 0 0
ra2 a2_pin a2 1k
ra1 a1_pin a1 1k
ra0 a0_pin a0 1k
rtest test_pin test 1k
rclk clk_pin clk 1k

xdut vin vcm iref a2 a1 a0 test clk vout sdo sdo_valid vdd 0 shrellow

* next stage
xload vout 0 cap_cmim w=25.8u l=25.8u

.control
* settle for 6 ms, then the four periods that scripts/thd.tcl reads
save v(vout)
tran 2u $&t_stop 0 2u
set wr_singlescale
wrdata thd_wave v(vout)
.endc
