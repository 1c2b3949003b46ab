Shrellow level detectors and hold-off timer, cell alone: tones ramped through both thresholds on each node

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
set tones_0 = ( 0.5 2 )
set tones_1 = ( 0.5 1 2 )
set names = ( vout v1 )

* ramps from 8 mV by 0.5 dB a period through 20 dB, tones at 0.5 and 2 f0 on
* vout and at 0.5, 1 and 2 f0 on v1 (benches/lvl_det_f0.sp takes vout at
* f0); a threshold is the envelope at the peak before its latch rose. Each
* run's figures are printed as it ends, because every reset starts a new
* plot and the vectors of the last one go out of reach.
* The latches are bistable on nA, and steps longer than a few us let the
* solver flip a latch that nothing drives.
foreach nd 0 1
  if $nd = 0
    set tones = ( $tones_0 )
  else
    set tones = ( $tones_1 )
  end
  foreach mult $tones
    let fs = $mult * f0_hz
    let a0 = 8m
    let kdb = 0.5
    let tstop = t_start_s + 20 / kdb / fs
    alterparam node = $nd
    alterparam fsig = $&fs
    alterparam a0 = $&a0
    alterparam rate = $&kdb
    reset
    tran 2u $&tstop 0 2u
    let half = 0.5 * vdd_v
    let a0 = 8m
    let kdb = 0.5
    let fs = $mult * f0_hz
    meas tran lo_before find v(lo) at=$&t_start_s
    meas tran hi_before find v(hi) at=$&t_start_s
    meas tran t_lo when v(lo)=$&half rise=1 from=$&t_start_s
    meas tran t_hi when v(hi)=$&half rise=1 from=$&t_start_s
    let vlo_mv = 1000 * a0 * 10^(kdb * fs * (t_lo - t_start_s - 0.25 / fs) / 20)
    let vhi_mv = 1000 * a0 * 10^(kdb * fs * (t_hi - t_start_s - 0.25 / fs) / 20)
    let ratio = vhi_mv / vlo_mv
    let rest = (lo_before > half) + (hi_before > half)
    if $nd = 0
      set tag = vout
    else
      set tag = v1
    end
    if $mult = 0.5
      set tag = "$tag"_half
    end
    if $mult = 1
      set tag = "$tag"_f0
    end
    if $mult = 2
      set tag = "$tag"_double
    end
    echo "vlo_$tag = $&vlo_mv"
    echo "vhi_$tag = $&vhi_mv"
    echo "ratio_$tag = $&ratio"
    echo "rest_$tag = $&rest"
    if $nd = 0
      if $mult = 0.5
        set vlo_keep = "$&vlo_mv"
      end
      if $mult = 2
        set vhi_keep = "$&vhi_mv"
      end
    end
  end
end

* supply with a soft tone at f0 on vout between the thresholds (the geometric
* mean of vout's vlo at 0.5 f0 and vhi at 2 f0), lo set every period and
* cleared on every 1 ms tick
let soft = sqrt($vlo_keep * $vhi_keep) / 1000
alterparam node = 0
alterparam fsig = $&f0_hz
alterparam a0 = $&soft
alterparam rate = 0
alterparam tick = 1
reset
tran 2u 45m 0 2u
meas tran i_soft avg i(vdd) from=30m to=45m
let p_det_nw = -1e9 * i_soft * vdd_v
echo "p_det_nw = $&p_det_nw"

* supply with en low
alterparam tick = 0
alterparam t_en = 1
alterparam a0 = 0
reset
tran 10u 5m
meas tran i_off avg i(vdd) from=3m to=5m
let i_off_pa = -1e12 * i_off
echo "i_off_pa = $&i_off_pa"
.endc
