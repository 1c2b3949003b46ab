Shrellow filter core with its ports held: noise currents into vout at codes 2 to 5, for make model-sweep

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

xcore g1in vcm g4p g4n vout v1 iref a0 a1 a2 test icmp istep irst vdd 0 filter_core

* Direct Newton iterations fail at this operating point at every corner, and
* skipping them saves about 18 s an analysis
.option noopiter

.control
let high = supply
set wr_singlescale
set wr_vecnames

* Noise currents into vout. The plots of the spectra are noise1, noise3,
* noise5 and noise7.
alter va0 dc = 0
alter va1 dc = $&high
noise v(sense_out) vg1 dec 20 100 10k
setplot noise1
wrdata model_noise_vout_2 onoise_spectrum
alter va0 dc = $&high
noise v(sense_out) vg1 dec 20 100 10k
setplot noise3
wrdata model_noise_vout_3 onoise_spectrum
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = $&high
noise v(sense_out) vg1 dec 20 100 10k
setplot noise5
wrdata model_noise_vout_4 onoise_spectrum
alter va0 dc = $&high
noise v(sense_out) vg1 dec 20 100 10k
setplot noise7
wrdata model_noise_vout_5 onoise_spectrum
echo "block runs done"
.endc
