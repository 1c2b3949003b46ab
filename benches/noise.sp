Shrellow input-referred noise at A = 6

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

* gain word 6, bandpass mode
va2 a2_pin 0 {vdd}
va1 a1_pin 0 {vdd}
va0 a0_pin 0 0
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

* KLU breaks .noise, so the sparse solver is kept
.options sparse

.control
ac dec 200 300 6k
meas ac gain max vm(vout)
noise v(vout) vin dec 50 100 10k
setplot noise2
let vn_out_uv = onoise_total * 1e6
let vn_in_uv = vn_out_uv / ac1.gain
print vn_out_uv vn_in_uv
.endc
