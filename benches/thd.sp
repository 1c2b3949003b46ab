Shrellow distortion over input level at A = 1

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
.param amplitude=10m frequency=1.4k
vin vin_src 0 dc {vdd/2} ac 1 sin({vdd/2} {amplitude} {frequency})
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
ac dec 200 300 6k
meas ac gain max vm(vout)
let edge = gain / sqrt(2)
meas ac f_low when vm(vout)=$&edge rise=1
meas ac f_high when vm(vout)=$&edge fall=1
let f0_hz = sqrt(f_low * f_high)
print f0_hz
set frequency = "$&f0_hz"
let t_stop = 6m + 4 / f0_hz
set t_stop = "$&t_stop"
destroy all

* one transient a level, the last four periods go to scripts/thd.tcl
echo "# level_mvrms frequency_hz file" > thd_levels.txt
foreach level 10 20 25 30 40 50 60 80
  let amplitude = $level * sqrt(2) * 1m
  alterparam amplitude = $&amplitude
  alterparam frequency = $frequency
  reset
  save v(vout)
  tran 2u $t_stop 0 2u
  set wr_singlescale
  wrdata thd_$level v(vout)
  echo "$level $frequency thd_$level" >> thd_levels.txt
  destroy all
end
.endc
