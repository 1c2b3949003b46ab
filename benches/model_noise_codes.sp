Shrellow extracted channel with vout and v1 held: noise currents into vout at codes 2 to 5, for make model-sweep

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

* current of the held output as a voltage, for .noise
hout sense_out 0 vtie_out 1

xchan vin vcm iref a2 a1 a0 test clk vout sdo sdo_valid clk_m rst_n cmp_m hold_m sdo_m valid_m vddm v1 0 vdd vdd vdd 0 channel
xmeter clk_m rst_n cmp_m sdo_m valid_m hold_m vddm 0 meter_logic

* Direct Newton iterations fail at this operating point, and skipping them
* cut a run at tt from 90 s to 7 s
.option noopiter

.control
let high = supply
set wr_singlescale
set wr_vecnames

* Noise currents into vout. The plots of the spectra are noise1, noise3,
* noise5 and noise7.
alter va0 dc = 0
alter va1 dc = $&high
noise v(sense_out) vin dec 20 100 10k
setplot noise1
wrdata model_noise_vout_2 onoise_spectrum
alter va0 dc = $&high
noise v(sense_out) vin dec 20 100 10k
setplot noise3
wrdata model_noise_vout_3 onoise_spectrum
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = $&high
noise v(sense_out) vin dec 20 100 10k
setplot noise5
wrdata model_noise_vout_4 onoise_spectrum
alter va0 dc = $&high
noise v(sense_out) vin dec 20 100 10k
setplot noise7
wrdata model_noise_vout_5 onoise_spectrum
echo "block runs done"
.endc
