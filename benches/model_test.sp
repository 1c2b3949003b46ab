Shrellow filter core with its ports held: test mode and the test legs for the real-number model

* supply and references
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p
.csparam supply={vdd}

* test mode, which puts Gm1 on its code-4 leg and Gm4 on its test leg
va2 a2 0 0
va1 a1 0 0
va0 a0 0 0
vtest test 0 {vdd}

* ports of the core, held about vcm
vg1 g1in vcm 0
vg4p g4p vcm 0
vg4n g4n vcm 0
vtie_out vout vcm 0
vtie_v1 v1 vcm 0

* test legs, held so that their currents can be read
vicmp icmp 0 {vdd/2 - 0.3}
vistep istep 0 {vdd/2 - 0.3}
virst irst 0 {vdd - 0.45}

xcore g1in vcm g4p g4n vout v1 iref a0 a1 a2 test icmp istep irst 0 vdd vdd vdd 0 filter_core

* Test mode runs on the core rather than on the channel. The channel's
* operating point in test mode failed dynamic gmin, true gmin and source
* stepping at tt, even with vout 50 mV off vcm, and each test leg's current
* can be read only where a source holds its node.

* Direct Newton iterations fail at this operating point at every corner, and
* skipping them saves about 18 s an analysis
.option noopiter

.control
set wr_singlescale
set wr_vecnames

* Each sweep runs at three output voltages, -20, 0 and +20 mV, so that one
* operating point gives the curve and the output conductance. The sweeps
* keep the input 200 mV inside the rails, where both legs have saturated.
* At ss_cold Gm4's test leg converged only by the transient fallback at
* 190 mV above ground, and read a wrong current there.
let limit = supply / 2 - 0.2
let lower = -limit

* Gm1 on its code-4 leg, and Gm4 reversed on its test leg
dc vg1 $&lower $&limit 0.01 vtie_out -0.02 0.02 0.02
wrdata model_gm1_test i(vtie_out)
dc vg4p $&lower $&limit 0.01 vtie_out -0.02 0.02 0.02
wrdata model_gm4_test i(vtie_out)

* test legs at the operating point
op
let leg_icmp_na = -1e9 * i(vicmp)
let leg_istep_na = -1e9 * i(vistep)
let leg_irst_na = -1e9 * i(virst)
print leg_icmp_na leg_istep_na leg_irst_na
echo "block runs done"
.endc
