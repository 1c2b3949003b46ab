Shrellow power-up settling

.include ../design/shrellow.spice
.include ../design/meter_logic_off.spice

* supply and references
* 100 us supply ramp
vdd vdd 0 pwl(0 0 100u {vdd})
vcm vcm_src 0 pwl(0 0 100u {vdd/2})
rcm vcm_src vcm 10k
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p

* audio source
vin vin_src 0 pwl(0 0 100u {vdd/2})
rin vin_src vin 10k

* gain word 1, bandpass mode
va2 a2_pin 0 0
va1 a1_pin 0 0
va0 a0_pin 0 pwl(0 0 100u {vdd})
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
tran 5u 14m
meas tran final avg v(vout) from=13m to=14m
let error = abs(v(vout) - final)
meas tran settle when error=2m cross=last
let settle_ms = settle * 1e3
print final settle_ms
.endc
