Shrellow channel, step reference in test mode

* supply and references
vdd vdd 0 {vdd}
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 10k
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p

* audio input at rest
vin vin_src 0 {vdd/2}
rin vin_src vin 10k

* test mode from 20 us, with the meter holding the biquad at vcm
va2 a2_pin 0 0
va1 a1_pin 0 0
va0 a0_pin 0 {vdd}
vtest test_pin 0 pwl(0 0 20u 0 20.02u {vdd})
vclk clk_pin 0 0
vhold hold_pin 0 {vdd}
vsdo sdo_pin 0 0
vvalid valid_pin 0 0
ra2 a2_pin a2 1k
ra1 a1_pin a1 1k
ra0 a0_pin a0 1k
rtest test_pin test 1k
rclk clk_pin clk 1k
rhold hold_pin hold_m 1k
rsdo sdo_pin sdo_m 1k
rvalid valid_pin valid_m 1k

xdut vin vcm iref a2 a1 a0 test clk vout sdo sdo_valid clk_m rst_n cmp_m hold_m sdo_m valid_m vddm v1 0 vdd vdd vdd 0 channel

* next stages: the meter's rail and inputs, the 1 pF on vout
cmeter vddm 0 1p
xload vout 0 cap_cmim w=25.8u l=25.8u

.control
save v(xdut.vstep) v(vcm)
tran 2u 3m 0 5u
meas tran step_avg avg v(xdut.vstep) from=2.5m to=3m
meas tran vcm_avg avg v(vcm) from=2.5m to=3m
let vstep_mv = 1000 * (step_avg - vcm_avg)
print vstep_mv
.endc
