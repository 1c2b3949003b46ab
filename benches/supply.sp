Shrellow supply to output at f0 and at 100 Hz, codes 1 and 6

.include ../design/shrellow.spice
.include ../design/meter_logic_off.spice

* ripple = 0 gives the audio response, ripple = 1 the supply's
.param code=1 ripple=0

* supply and references
* vcm and iref come from outside the channel and stay still; the word's high
* bits come from logic on the same supply, so they ripple with it
vdd vdd 0 dc {vdd} ac {ripple}
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 10k
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p

* audio source
vin vin_src 0 dc {vdd/2} ac {1 - ripple}
rin vin_src vin 10k

* gain word from code, bandpass mode
.param bit2={code >= 4 ? 1 : 0}
.param bit1={floor(code/2) - 2*floor(code/4) > 0.5 ? 1 : 0}
.param bit0={code - 2*floor(code/2) > 0.5 ? 1 : 0}
va2 a2_pin 0 dc {bit2 * vdd} ac {bit2 * ripple}
va1 a1_pin 0 dc {bit1 * vdd} ac {bit1 * ripple}
va0 a0_pin 0 dc {bit0 * vdd} ac {bit0 * ripple}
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
* f0 of code 1 from the audio response
ac dec 200 300 6k
meas ac gain max vm(vout)
let edge = gain / sqrt(2)
meas ac f_low when vm(vout)=$&edge rise=1
meas ac f_high when vm(vout)=$&edge fall=1
let f0 = sqrt(f_low * f_high)
set f0_a1 = $&f0
destroy all

* the supply's response at f0 and at 100 Hz
alterparam ripple = 1
reset
ac dec 200 50 6k
meas ac at_f0 find vm(vout) at=$f0_a1
meas ac at_100 find vm(vout) at=100
let f0_a1_hz = $f0_a1
let supply_f0_a1_db = 20 * log10(at_f0)
let supply_100_a1_db = 20 * log10(at_100)
print f0_a1_hz supply_f0_a1_db supply_100_a1_db
destroy all

* the same at code 6
alterparam code = 6
alterparam ripple = 0
reset
ac dec 200 300 6k
meas ac gain max vm(vout)
let edge = gain / sqrt(2)
meas ac f_low when vm(vout)=$&edge rise=1
meas ac f_high when vm(vout)=$&edge fall=1
let f0 = sqrt(f_low * f_high)
set f0_a6 = $&f0
destroy all

alterparam ripple = 1
reset
ac dec 200 50 6k
meas ac at_f0 find vm(vout) at=$f0_a6
meas ac at_100 find vm(vout) at=100
let f0_a6_hz = $f0_a6
let supply_f0_a6_db = 20 * log10(at_f0)
let supply_100_a6_db = 20 * log10(at_100)
print f0_a6_hz supply_f0_a6_db supply_100_a6_db
.endc
