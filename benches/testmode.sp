Shrellow test mode, entered at code 0 under a tone

.include ../design/shrellow.spice
.include ../design/meter_logic.spice

* supply and references
vdd vdd 0 {vdd}
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 10k
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p

* audio source: a step for the bandpass ring-down, then a 25 mVrms tone
.param t_step=0.2m t_tone=2.2m t_code0=2.8m t_test=3m
.csparam t_step={t_step} t_tone={t_tone} t_test={t_test}
vin vin_mid 0 pwl(0 {vdd/2} {t_step} {vdd/2} {t_step + 20u} {vdd/2 + 20m})
vtone vin_src vin_mid sin(0 35.36m 1.4k {t_tone})
rin vin_src vin 10k

* code 1 for the ring-down, code 0 before test entry, clock from just before
va2 a2_pin 0 0
va1 a1_pin 0 0
va0 a0_pin 0 pwl(0 {vdd} {t_code0} {vdd} {t_code0 + 20n} 0)
vtest test_pin 0 pwl(0 0 {t_test} 0 {t_test + 20n} {vdd})
vclk clk_pin 0 pulse(0 {vdd} {t_test - 97.5u} 50n 50n 4.95u 10u)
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
* any later analysis finds it without ports, so the bandpass f0 comes from the
* ring-down before test entry, in scripts/testcode.tcl.
save v(vout) v(vcm) v(xdut.hold) v(clk) v(sdo) v(sdo_valid)

* stop 130 us after the first word starts, ten clock cycles and a margin
stop when v(sdo_valid) > 0.5
tran 1u 10m 0 2u
let t_word = time[length(time) - 1]
if t_word < 9.9m
  delete all
  let t_stop = t_word + 130u
  stop when time > $&t_stop
  resume
end
delete all

set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(vout) v(vcm) v(xdut.hold) v(clk) v(sdo) v(sdo_valid)
echo "$&t_step $&t_tone $&t_test" > testmode_times.txt
.endc
