Shrellow step response at A = 1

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
* 30 mV step with a 1 us edge
vin vin_src 0 pwl(0 {vdd/2} 2m {vdd/2} 2.001m {vdd/2 + 0.03})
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
save v(vout)
tran 2u 8m
meas tran rest avg v(vout) from=7m to=8m

* damped sine about the rest level: extremes one period apart fall by exp(-delta)
meas tran cross1 when v(vout)=$&rest cross=1 td=2.01m
meas tran cross2 when v(vout)=$&rest cross=2 td=2.01m
meas tran cross3 when v(vout)=$&rest cross=3 td=2.01m
meas tran cross4 when v(vout)=$&rest cross=4 td=2.01m
meas tran cross5 when v(vout)=$&rest cross=5 td=2.01m
meas tran low1 min v(vout) from=$&cross1 to=$&cross2
meas tran high1 max v(vout) from=$&cross2 to=$&cross3
meas tran low2 min v(vout) from=$&cross3 to=$&cross4
meas tran high2 max v(vout) from=$&cross4 to=$&cross5
let delta_low = ln((rest - low1) / (rest - low2))
let delta_high = ln((high1 - rest) / (high2 - rest))
let delta = (delta_low + delta_high) / 2
let q_ring = sqrt(pi^2 / delta^2 + 0.25)
print delta_low delta_high q_ring
.endc
