Shrellow extracted channel with vout held: Gm1 legs and the output conductance of vout for the real-number model

.include ../design/meter_logic_off.spice

* supply and references
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p
.csparam supply={vdd}

* word low until the control section sets a leg, bandpass mode
va2 a2 0 0
va1 a1 0 0
va0 a0 0 0
vtest test 0 0
vclk clk 0 0

* input and vout held about vcm, and v1
vin vin vcm 0
vtie_out vout vcm 0
vtie_v1 v1 vcm 0

* Gm4's inverting input held at vcm, so that a move of vout reaches no input
* of Gm4. The swap switch from vout then passes current into this source, so
* the current into vout is read as the sum of both sources.
vtie_g4n xchan.xfilter_g4n vcm 0

xchan vin vcm iref a2 a1 a0 test clk vout sdo sdo_valid clk_m rst_n cmp_m hold_m sdo_m valid_m vddm v1 0 vdd vdd vdd 0 channel
xmeter clk_m rst_n cmp_m sdo_m valid_m hold_m vddm 0 meter_logic

* Direct Newton iterations fail at this operating point, and skipping them
* cut a run at tt from 90 s to 7 s
.option noopiter

.control
let high = supply
set wr_singlescale
set wr_vecnames

* The sweeps keep the input 200 mV inside the rails, where each leg has
* saturated. At ss_cold the point 100 mV above ground converged only by the
* transient fallback and left vout's current 0.09 nA off beyond it.
let limit = supply / 2 - 0.2
let lower = -limit

* Gm1 legs, one at a time, onto vout. The output conductance comes from a
* sweep of vout of its own at zero input. Nested in the wide sweep, each
* return of the input from one rail to the other needed the transient
* fallback at ss_cold.
alter va0 dc = $&high
dc vin $&lower $&limit 0.01
let i_vout = i(vtie_out) + i(vtie_g4n)
wrdata model_gm1_1 i_vout
dc vtie_out -0.02 0.02 0.02
let i_vout = i(vtie_out) + i(vtie_g4n)
wrdata model_go_1 i_vout
alter va0 dc = 0
alter va1 dc = $&high
dc vin $&lower $&limit 0.01
let i_vout = i(vtie_out) + i(vtie_g4n)
wrdata model_gm1_2 i_vout
dc vtie_out -0.02 0.02 0.02
let i_vout = i(vtie_out) + i(vtie_g4n)
wrdata model_go_2 i_vout
alter va1 dc = 0
alter va2 dc = $&high
dc vin $&lower $&limit 0.01
let i_vout = i(vtie_out) + i(vtie_g4n)
wrdata model_gm1_4 i_vout
dc vtie_out -0.02 0.02 0.02
let i_vout = i(vtie_out) + i(vtie_g4n)
wrdata model_go_4 i_vout
alter va2 dc = 0

* Code 3 gives the code-1 leg's share, because code 0 does not converge at
* ss_cold and the rest of vout's conductance is Gm3's, Gm4's and the cells'
alter va0 dc = $&high
alter va1 dc = $&high
dc vtie_out -0.02 0.02 0.02
let i_vout = i(vtie_out) + i(vtie_g4n)
wrdata model_go_3 i_vout
echo "block runs done"
.endc
