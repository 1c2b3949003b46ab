Shrellow extracted channel with vout and v1 held: Gm2, Gm3, Gm4 and noise currents for the real-number model

.include ../design/meter_logic_off.spice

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
vclk clk 0 0

* input and vout held about vcm, and v1
vin vin vcm dc 0 ac 1
vtie_out vout vcm dc 0 ac 0
vtie_v1 v1 vcm 0

* currents of the held nodes as voltages, for .noise
hout sense_out 0 vtie_out 1
hv1 sense_v1 0 vtie_v1 1

xchan vin vcm iref a2 a1 a0 test clk vout sdo sdo_valid clk_m rst_n cmp_m hold_m sdo_m valid_m vddm v1 0 vdd vdd vdd 0 channel
xmeter clk_m rst_n cmp_m sdo_m valid_m hold_m vddm 0 meter_logic

* Direct Newton iterations fail at this operating point, and skipping them
* cut a run at tt from 90 s to 7 s
.option noopiter

.control
let high = supply
set wr_singlescale
set wr_vecnames

* The sweeps stop 40 mV inside the rails. Each OTA saturates within them,
* while +-300 mV leaves Gm2 and Gm3 still rising by 7 % of their slope at zero.
let limit = supply / 2 - 0.04
let lower = -limit

* Noise currents into the held nodes at codes 1 and 6, and into v1. The noise
* runs come first so that their plots are noise1, noise3 and noise5.
noise v(sense_out) vin dec 20 100 10k
setplot noise1
wrdata model_noise_vout_1 onoise_spectrum
alter va0 dc = 0
alter va1 dc = $&high
alter va2 dc = $&high
noise v(sense_out) vin dec 20 100 10k
setplot noise3
wrdata model_noise_vout_6 onoise_spectrum
alter va0 dc = $&high
alter va1 dc = 0
alter va2 dc = 0
alter vtie_out ac = 1
alter vin ac = 0
noise v(sense_v1) vtie_out dec 20 100 10k
setplot noise5
wrdata model_noise_v1 onoise_spectrum

* Gm2 from vout onto v1. Gm4 senses vout through swap, so the current into
* vout is Gm4's curve with the output conductances of vout on it.
dc vtie_out $&lower $&limit 0.01
wrdata model_gm2 i(vtie_v1)
wrdata model_gm4 i(vtie_out)

* Gm2's output conductance from v1 at -20, 0 and +20 mV with vout at zero.
* Only these three points of the two outer sweeps of a nested sweep were read,
* and the nested sweep cost twice the points of both sweeps here.
dc vtie_v1 -0.02 0.02 0.02
wrdata model_go2 i(vtie_v1)

* Gm3 from v1 onto vout
dc vtie_v1 $&lower $&limit 0.01
wrdata model_gm3 i(vtie_out)
echo "block runs done"
.endc
