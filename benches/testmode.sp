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

* audio source, a 25 mVrms tone throughout
.param t_code0=2.3m t_test=2.5m
.csparam t_test={t_test}
vin vin_src 0 sin({vdd/2} 35.36m 1.4k)
rin vin_src vin 10k

* code 1 while the tone charges C1 and C2, code 0 before test entry, clock from just before
va2 a2_pin 0 0
va1 a1_pin 0 0
va0 a0_pin 0 pwl(0 {vdd} {t_code0} {vdd} {t_code0 + 20n} 0)
vtest test_pin 0 pwl(0 0 {t_test} 0 {t_test + 20n} {vdd})
* 5 ns clock edges, as a processor drives them. With 50 ns edges ngspice took
* most of its time steps inside each edge, and the whole run took about 730 s
* at tt against 570 s; 1 ns edges stopped the run at tt (timestep too small)
* and at ss_cold (time reversal in the Icarus shim).
vclk clk_pin 0 pulse(0 {vdd} {t_test - 17.5u} 5n 5n {5u - 5n} 10u)
ra2 a2_pin a2 1k
ra1 a1_pin a1 1k
ra0 a0_pin a0 1k
rtest test_pin test 1k
rclk clk_pin clk 1k

xdut vin vcm iref a2 a1 a0 test clk vout sdo sdo_valid vdd 0 shrellow

* next stage
xload vout 0 cap_cmim w=25.8u l=25.8u

.control
* One transient only, because the co-simulated meter starts once per ngspice
* run. The bandpass f0 comes from benches/ac.sp, run beside it on the same
* netlist, corner and seed by scripts/testmode.tcl.
save v(vout) v(vcm) v(xdut.hold) v(clk) v(sdo) v(sdo_valid) v(xdut.cmp_m)

* ngspice drops trtol to 1 once the deck holds the XSPICE meter, which makes
* every clock edge in test mode about 1.5 times as slow. xtrtol keeps the 7
* of every other bench, and the code and its errors print the same with it.
set xtrtol=7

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
wrdata testmode.txt v(vout) v(vcm) v(xdut.hold) v(clk) v(sdo) v(sdo_valid) v(xdut.cmp_m)
echo "$&t_test" > testmode_times.txt
.endc
