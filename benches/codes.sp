Shrellow f0, Q and gain over gain codes 1 to 6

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
vin vin_src 0 dc {vdd/2} ac 1
rin vin_src vin 10k

* gain word from code, bandpass mode
.param code=1
va2 a2_pin 0 {code >= 4 ? vdd : 0}
va1 a1_pin 0 {floor(code/2) - 2*floor(code/4) > 0.5 ? vdd : 0}
va0 a0_pin 0 {code - 2*floor(code/2) > 0.5 ? vdd : 0}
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
set f0_list = ( )
set q_list = ( )
set error_list = ( )
foreach code 1 2 3 4 5 6
  alterparam code = $code
  reset
  ac dec 200 300 6k
  meas ac gain max vm(vout)
  let edge = gain / sqrt(2)
  meas ac f_low when vm(vout)=$&edge rise=1
  meas ac f_high when vm(vout)=$&edge fall=1
  let f0_hz = sqrt(f_low * f_high)
  let q = f0_hz / (f_high - f_low)
  echo code $code: f0 = $&f0_hz Hz, Q = $&q, gain = $&gain
  set f0_list = ( $f0_list $&f0_hz )
  set q_list = ( $q_list $&q )
  let error = 100 * abs(gain / $code - 1)
  set error_list = ( $error_list $&error )
  destroy all
end

* spread of f0 and of Q over the six codes, larger of the two
let f0_values = vector(6)
let q_values = vector(6)
let index = 0
foreach value $f0_list
  let f0_values[index] = $value
  let index = index + 1
end
let index = 0
foreach value $q_list
  let q_values[index] = $value
  let index = index + 1
end
let errors = vector(6)
let index = 0
foreach value $error_list
  let errors[index] = $value
  let index = index + 1
end
let gain_err_pct = vecmax(errors)
let f0_shift = 100 * (vecmax(f0_values) - vecmin(f0_values)) / vecmin(f0_values)
let q_shift = 100 * (vecmax(q_values) - vecmin(q_values)) / vecmin(q_values)
let shift_pct = (f0_shift gt q_shift) * f0_shift + (f0_shift le q_shift) * q_shift
print f0_shift q_shift shift_pct gain_err_pct
.endc
