Shrellow level detectors and hold-off timer, cell alone: a tone at f0 on vout ramped through both thresholds, and the timer

* supply and enable; en rises with a 20 ns edge at t_en, so that every run
* starts from the parked state and the bias settles as it does in the channel
.param t_en=0.5m
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {t_en} 0 {t_en + 20n} {vdd})

* bank legs as the bank draws them: a PTAT reference into a diode unit and
* unit copies (idet two units, itimer one), on from t_en. The corner's
* temperature is told apart by the supply because .param cannot read it.
.param tk={vdd < 1.14 ? 273.15 : (vdd > 1.26 ? 343.15 : 300.15)}
.param iunit={0.52n*tk/300.15}
iref_det 0 ndet pwl(0 0 {t_en} 0 {t_en + 20n} {2*iunit})
xmdref ndet ndet 0 0 sg13_hv_nmos w=2u l=40u ng=1 m=1
xmdet idet ndet 0 0 sg13_hv_nmos w=2u l=40u ng=1 m=1
iref_tim 0 ntim pwl(0 0 {t_en} 0 {t_en + 20n} {iunit})
xmtref ntim ntim 0 0 sg13_hv_nmos w=2u l=40u ng=1 m=1
xmtim itimer ntim 0 0 sg13_hv_nmos w=2u l=40u ng=1 m=1
* The bank's gate line carries the gates of all its units, tens of pF; with
* the diode unit alone the line is a node of 30 nS and under 1 pF, and the
* run stopped with "Timestep too small" on it where the hi latch flipped.
cdet ndet 0 10p
ctim ntim 0 10p

* f0 of the channel at this corner (ac bench on the extracted channel), told
* apart by the supply because .param cannot read the temperature
.param f0={vdd < 1.14 ? 1255 : (vdd > 1.26 ? 1517 : 1368)}
.csparam f0_hz={f0}
.csparam vdd_v={vdd}

* One node carries the tone, the other sits at its own DC, and both DCs sit
* a few mV off vdd/2. The envelope grows by rate dB a period from a0 after
* t_start. node (0 vout, 1 v1), fsig, a0 and rate are set for each run.
.param fsig=1368 node=0 a0=8m rate=0.5 t_start=25m
.csparam t_start_s={t_start}
bvo vout 0 v={vdd/2 + 5m} + (node < 0.5 ? 1 : 0)*(time > t_start ? 1 : 0)*a0*pow(10, rate*fsig*(time - t_start)/20)*sin(6.2831853*fsig*(time - t_start))
bv1 v1 0 v={vdd/2 - 4m} + (node > 0.5 ? 1 : 0)*(time > t_start ? 1 : 0)*a0*pow(10, rate*fsig*(time - t_start)/20)*sin(6.2831853*fsig*(time - t_start))

* clear 1 ms before the tone (the bias has settled by then at every corner,
* about 18 ms at ss_cold), and on every 1 ms tick when tick is 1; restart
* held until 26 ms, so that the timer runs once the bias has settled
.param tick=0 t_restart=26m
bclr clear 0 v={vdd}*((time > t_start - 1m && time < t_start - 0.98m) || (tick > 0.5 && time > t_start && (time - 1m*floor(time/1m)) < 20u) ? 1 : 0)
brst restart 0 v={vdd}*(time < t_restart ? 1 : 0)

xdut vout v1 en idet itimer clear restart hi lo done vdd 0 lvl_det

* The followers settle in seconds, so each starts at its own node's DC.
.ic v(xdut.vf_out)={vdd/2 + 5m} v(xdut.vf_v1)={vdd/2 - 4m}

* Shunts of 1e15 ohm let the parked operating point converge at ss_cold
* (without them gmin and source stepping fail and the transient operating
* point leaves the followers at 0 V); they draw 1 fA a volt. With the
* project's reltol of 1e-4 the run at tt spent minutes of tiny steps where
* the hi latch flips; 1e-3 runs through in under 2 minutes and gives vlo,
* vhi and the timer within 0.1 % of a run at 1e-4 (design notes, The level
* detectors).
.option rshunt=1e15 reltol=1e-3

* standard-cell inputs on the outputs
chi hi 0 5f
clo lo 0 5f
cdone done 0 5f

.control
set wr_singlescale
save v(hi) v(lo) v(done) i(vdd)
let half = 0.5 * vdd_v
let f0 = f0_hz
let a0 = 8m
let kdb = 0.5
let rest_errors = 0

* one ramp from 8 mV by 0.5 dB a period through 20 dB at f0 on vout; a
* threshold is the envelope at the peak before its latch rose
* The latches are bistable on nA, and steps longer than a few us let the
* solver flip a latch that nothing drives.
let tstop = t_start_s + 20 / kdb / f0
alterparam node = 0
alterparam fsig = $&f0
alterparam a0 = $&a0
alterparam rate = $&kdb
reset
tran 2u $&tstop 0 2u
meas tran lo_before find v(lo) at=$&t_start_s
meas tran hi_before find v(hi) at=$&t_start_s
if lo_before > half
  let rest_errors = rest_errors + 1
end
if hi_before > half
  let rest_errors = rest_errors + 1
end
meas tran t_lo when v(lo)=$&half rise=1 from=$&t_start_s
meas tran t_hi when v(hi)=$&half rise=1 from=$&t_start_s
let vlo_f0_mv = 1000 * a0 * 10^(kdb * f0 * (t_lo - t_start_s - 0.25 / f0) / 20)
let vhi_f0_mv = 1000 * a0 * 10^(kdb * f0 * (t_hi - t_start_s - 0.25 / f0) / 20)
let ratio_f0 = vhi_f0_mv / vlo_f0_mv

* the hold-off timer, from the fall of restart 1 ms after the tone starts
meas tran t_dn when v(done)=$&half rise=1 from=$&t_start_s
let t_done_ms = 1000 * (t_dn - t_start_s - 1m)

print vlo_f0_mv vhi_f0_mv ratio_f0 rest_errors t_done_ms
.endc
