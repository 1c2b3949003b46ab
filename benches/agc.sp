Shrellow agc mode at a = 6: a soft tone at f0, then a loud one

.include ../design/shrellow.spice
.include ../design/meter_logic_off.spice
.include ../design/agc_logic.spice

* supply and references
vdd vdd 0 {vdd}
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 10k
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p

* f0 of the channel at this corner (ac bench on the extracted channel), told
* apart by the supply because .param cannot read the temperature
.param f0={vdd < 1.14 ? 1255 : (vdd > 1.26 ? 1517 : 1368)}
.csparam f0_hz={f0}
.csparam vdd_v={vdd}

* audio source
* 3 mVrms puts vout about halfway between vlo and vhi at A = 6. The tone
* steps to 60 mVrms at t_step, once the detectors' bias has settled (about
* 17 ms after agc rises) and the hold-off that follows the load of g has run
* out.
.param soft=3m loud=60m t_step=25m
.csparam t_step_s={t_step}
bin vin_src 0 v={vdd/2} + 1.41421*(time < t_step ? soft : loud)*sin(6.2831853*f0*time)
rin vin_src vin 10k

* word 6, agc raised at 0.1 ms, tick at 2 kHz
va2 a2_pin 0 {vdd}
va1 a1_pin 0 {vdd}
va0 a0_pin 0 0
vagc agc_pin 0 pwl(0 0 0.1m 0 {0.1m + 20n} {vdd})
vtick tick_pin 0 pulse(0 {vdd} 0.25m 20n 20n {0.25m - 20n} 0.5m)
vtest test_pin 0 0
vclk clk_pin 0 0
ra2 a2_pin a2 1k
ra1 a1_pin a1 1k
ra0 a0_pin a0 1k
ragc agc_pin agc 1k
rtick tick_pin tick 1k
rtest test_pin test 1k
rclk clk_pin clk 1k

xdut vin vcm iref a2 a1 a0 agc tick test clk vout g2 g1 g0 sdo sdo_valid vdd 0 shrellow

* next stage
xload vout 0 cap_cmim w=25.8u l=25.8u

* The detector's latches are bistable on fractions of a nA, and steps
* longer than a few microseconds let the solver flip one that nothing
* drives. The shunts and reltol are those of the lvl_det benches (design
* notes, The level detectors).
.option rshunt=1e15 reltol=1e-3

.control
save v(vout) v(g2) v(g1) v(g0) v(xdut.hi) v(xdut.lo) v(xdut.done) v(xdut.clear) v(xdut.restart) v(xdut.ready) i(vdd)
let t_step = t_step_s
let f0 = f0_hz
let tstop = t_step + 3m
tran 2u $&tstop 0 2u

let half = vdd_v / 2
let code = 4 * (v(g2) gt half) + 2 * (v(g1) gt half) + (v(g0) gt half)

* The load of g from a[2:0] is the controller's first step, and its clear
* falls one tick later. The soft window runs from there to the loud step.
meas tran t_load_clear when v(xdut.clear)=$&half fall=1
let soft = (time gt t_load_clear) * (time lt t_step)
let t_load_ms = t_load_clear * 1e3
let hi_soft = vecmax(soft * (v(xdut.hi) gt half))
let lo_soft = vecmax(soft * (v(xdut.lo) gt half))
let steps_soft = vecmax(soft * abs(code - 6))
print t_load_ms hi_soft lo_soft steps_soft

* attack
* A code already below 6 at the loud step leaves the attack untested, and
* the figure then reads about a second.
let code_at_step = vecmax((time gt t_step - 20u) * (time lt t_step) * code)
let down = (time gt t_step) * (code lt 6) * (code_at_step eq 6)
let t_down = vecmin(time + 1 - down)
let t_first_step_ms = (t_down - t_step) * 1e3
let code_lowest = 6 - vecmax(down * (6 - code))
print code_at_step t_first_step_ms code_lowest

* vout's average over two periods before the loud step and over the last two
let period = 1 / f0
let t_early = t_step - 2 * period
meas tran vout_before avg v(vout) from=$&t_early to=$&t_step
let t_late = tstop - 2 * period
meas tran vout_after avg v(vout) from=$&t_late to=$&tstop
let vout_shift_mv = (vout_after - vout_before) * 1e3
print vout_shift_mv

* supply power over the last millisecond before the loud step and the last
* one of the run, the controller's own logic not included
let t_soft = t_step - 1m
meas tran supply_soft avg i(vdd) from=$&t_soft to=$&t_step
let t_loud = tstop - 1m
meas tran supply_loud avg i(vdd) from=$&t_loud to=$&tstop
let p_soft_nw = -supply_soft * vdd_v * 1e9
let p_loud_nw = -supply_loud * vdd_v * 1e9
print p_soft_nw p_loud_nw
.endc
