Shrellow filter core with its ports held: Gm1 legs and the test mode for the real-number model

* supply and references
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p
.csparam supply={vdd}

* word and test, every bit low until the control section sets a leg
va2 a2 0 0
va1 a1 0 0
va0 a0 0 0
vtest test 0 0

* ports of the core, held about vcm
vg1 g1in vcm dc 0 ac 1
vg4p g4p vcm 0
vg4n g4n vcm 0
vtie_out vout vcm dc 0 ac 0
vtie_v1 v1 vcm 0

* test legs, held so that their currents can be read
vicmp icmp 0 {vdd/2 - 0.3}
vistep istep 0 {vdd/2 - 0.3}
virst irst 0 {vdd - 0.45}

xcore g1in vcm g4p g4n vout v1 iref a0 a1 a2 test icmp istep irst vdd 0 filter_core

* Direct Newton iterations fail at this operating point at every corner, and
* skipping them saves about 18 s an analysis
.option noopiter

.control
let high = supply
set wr_singlescale
set wr_vecnames

* Each sweep runs at three output voltages, -20, 0 and +20 mV, so that one
* operating point gives the curve and the output conductance.

* Gm1 legs, one at a time, onto vout
alter va0 dc = $&high
dc vg1 -0.3 0.3 0.02 vtie_out -0.02 0.02 0.02
wrdata model_gm1_1 i(vtie_out)
alter va0 dc = 0
alter va1 dc = $&high
dc vg1 -0.3 0.3 0.02 vtie_out -0.02 0.02 0.02
wrdata model_gm1_2 i(vtie_out)
alter va1 dc = 0
alter va2 dc = $&high
dc vg1 -0.3 0.3 0.02 vtie_out -0.02 0.02 0.02
wrdata model_gm1_4 i(vtie_out)
alter va2 dc = 0

* Code 3 gives the code-1 leg's share, because code 0 does not converge at
* ss_cold and the rest of vout's conductance is Gm3's and Gm4's
alter va0 dc = $&high
alter va1 dc = $&high
dc vtie_out -0.02 0.02 0.02
wrdata model_go_3 i(vtie_out)
alter va0 dc = 0
alter va1 dc = 0

* test mode: Gm1 on its code-4 leg, Gm4 reversed on its test leg, the test legs on
alter vtest dc = $&high
dc vg1 -0.3 0.3 0.02 vtie_out -0.02 0.02 0.02
wrdata model_gm1_test i(vtie_out)
* Gm4's test leg is swept over +-200 mV only, because at ss_cold the sweep
* jumps to another operating point above +260 mV
dc vg4p -0.2 0.2 0.02 vtie_out -0.02 0.02 0.02
wrdata model_gm4_test i(vtie_out)
let leg_icmp_na = -1e9 * i(vicmp)[31]
let leg_istep_na = -1e9 * i(vistep)[31]
let leg_irst_na = -1e9 * i(virst)[31]
print leg_icmp_na leg_istep_na leg_irst_na
echo "block runs done"
.endc
