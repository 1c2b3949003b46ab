Shrellow filter core with its ports held: Gm2, Gm3, Gm4 and noise currents for the real-number model

* supply and references
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p
.csparam supply={vdd}

* code 1 in bandpass mode, because code 0 leaves Gm1's load without current
* and its operating point does not converge at ss_cold
va2 a2 0 0
va1 a1 0 0
va0 a0 0 {vdd}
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

* currents of the held outputs as voltages, for .noise
hout sense_out 0 vtie_out 1
hv1 sense_v1 0 vtie_v1 1

xcore g1in vcm g4p g4n vout v1 iref a0 a1 a2 test icmp istep irst vdd 0 filter_core

* Direct Newton iterations fail at this operating point at every corner, and
* skipping them saves about 18 s an analysis
.option noopiter

.control
let high = supply
set wr_singlescale
set wr_vecnames

* Noise currents into the held nodes at codes 1 and 6, and into v1. The noise
* runs come first so that their plots are noise1, noise3 and noise5.
noise v(sense_out) vg1 dec 20 100 10k
setplot noise1
wrdata model_noise_vout_1 onoise_spectrum
alter va0 dc = 0
alter va1 dc = $&high
alter va2 dc = $&high
noise v(sense_out) vg1 dec 20 100 10k
setplot noise3
wrdata model_noise_vout_6 onoise_spectrum
alter va0 dc = $&high
alter va1 dc = 0
alter va2 dc = 0
alter vtie_out ac = 1
alter vg1 ac = 0
noise v(sense_v1) vtie_out dec 20 100 10k
setplot noise5
wrdata model_noise_v1 onoise_spectrum

* Gm2 from vout onto v1 at three voltages of v1, for its output conductance
dc vtie_out -0.3 0.3 0.02 vtie_v1 -0.02 0.02 0.02
wrdata model_gm2 i(vtie_v1)

* Gm3 from v1 onto vout
dc vtie_v1 -0.3 0.3 0.02
wrdata model_gm3 i(vtie_out)

* Gm4 in bandpass mode, vout on its inverting input
dc vg4n -0.3 0.3 0.02
wrdata model_gm4 i(vtie_out)
echo "block runs done"
.endc
