Shrellow channel with the gain word stepped under a tone

.include ../design/shrellow.spice
.include ../design/meter_logic.spice

* supply and references
vdd vdd 0 {vdd}
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 10k
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p

* audio source
.param frequency=1.4k
.csparam frequency={frequency}
vin vin_src 0 dc {vdd/2} sin({vdd/2} 5m {frequency})
rin vin_src vin 10k

* gain word stepped 1 to 6 every 7 ms, bandpass mode
va2 a2_pin 0 pwl(0 {0} 21m {0} 21.00002m {vdd})
va1 a1_pin 0 pwl(0 {0} 7m {0} 7.00002m {vdd} 21m {vdd} 21.00002m {0} 35m {0} 35.00002m {vdd})
va0 a0_pin 0 pwl(0 {vdd} 7m {vdd} 7.00002m {0} 14m {0} 14.00002m {vdd} 21m {vdd} 21.00002m {0} 28m {0} 28.00002m {vdd} 35m {vdd} 35.00002m {0})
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
* One transient only. The co-simulated meter starts once per ngspice run, and
* any later analysis finds it without ports, so the tone sits at the nominal
* f0 rather than at an f0 measured first.
save v(vout)
tran 5u 42m 0 5u

* amplitude and average over the last two periods of each 7 ms segment
let gain_err_pct = 0
let average_low = 1
let average_high = 0
let code = 1
while code le 6
  let t_end = 7m * code - 10u
  let t_start = t_end - 2 / frequency
  meas tran swing pp v(vout) from=$&t_start to=$&t_end
  let gain_code = swing / 2 / 5m
  meas tran average avg v(vout) from=$&t_start to=$&t_end
  let error = 100 * abs(gain_code / code - 1)
  echo code $&code: gain $&gain_code, error $&error %, average $&average V
  let average_low = (average lt average_low) * average + (average ge average_low) * average_low
  let average_high = (average gt average_high) * average + (average le average_high) * average_high
  let gain_err_pct = (error gt gain_err_pct) * error + (error le gain_err_pct) * gain_err_pct
  let code = code + 1
end
let average_shift_mv = 1000 * (average_high - average_low)
print gain_err_pct average_shift_mv
.endc
