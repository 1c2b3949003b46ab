Shrellow gain at one input level and one tone, A = 1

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
* amplitude, frequency and the run's number are set for each tone by
* scripts/level.tcl, which takes the tones from benches/ac.sp on the same netlist
.csparam t_stop={6m + 4 / frequency}
.csparam wave={run}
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
* settle for 6 ms, then the four periods that scripts/level.tcl reads
* At 50 mVrms and tt a 3 us step reads f0 0.016 % below a 1 us step, in two
* thirds of the steps that 2 us takes.
save v(vin_src) v(vout)
tran 3u $&t_stop 0 3u
* the three tones of a level share the run folder, so each file takes its run's number
set wr_singlescale
wrdata level_wave_$&wave v(vin_src) v(vout)
.endc
