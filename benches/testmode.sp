Shrellow test mode, entered at code 0 under a tone

.include ../design/shrellow.spice

* supply and references
vdd vdd 0 {vdd}
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 10k
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p

* audio source
.param frequency=1.4k
* 25 mVrms tone
vin vin_src 0 dc {vdd/2} ac 1 sin({vdd/2} 35.36m {frequency})
rin vin_src vin 10k

* gain word from code, test entered at 1 ms, 100 kHz tester clock
.param code=1
va2 a2_pin 0 {code >= 4 ? vdd : 0}
va1 a1_pin 0 {floor(code/2) - 2*floor(code/4) > 0.5 ? vdd : 0}
va0 a0_pin 0 {code - 2*floor(code/2) > 0.5 ? vdd : 0}
vtest test_pin 0 pwl(0 0 1m 0 1.00002m {vdd})
vclk clk_pin 0 pulse(0 {vdd} 2.5u 50n 50n 4.95u 10u)
ra2 a2_pin a2 1k
ra1 a1_pin a1 1k
ra0 a0_pin a0 1k
rtest test_pin test 1k
rclk clk_pin clk 1k

xdut vin vcm iref a2 a1 a0 test clk vout sdo sdo_valid vdd 0 shrellow

* next stage
xload vout 0 cap_cmim w=25.8u l=25.8u

.control
* bandpass f0 at code 1, test low
alterparam code = 1
reset
ac dec 200 300 6k
meas ac gain max vm(vout)
let edge = gain / sqrt(2)
meas ac f_low when vm(vout)=$&edge rise=1
meas ac f_high when vm(vout)=$&edge fall=1
let f0_hz = sqrt(f_low * f_high)
print f0_hz
echo "$&f0_hz 1e-3" > testmode_f0.txt
set frequency = "$&f0_hz"
destroy all

* test mode at code 0, decoded by scripts/testcode.tcl
alterparam code = 0
alterparam frequency = $frequency
reset
save v(vout) v(vcm) v(xdut.hold) v(clk) v(sdo) v(sdo_valid)
tran 1u 8m 0 2u
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(vout) v(vcm) v(xdut.hold) v(clk) v(sdo) v(sdo_valid)
.endc
