Shrellow node capacitances of vout and v1 with every cell on them, for the real-number model

* supply and references
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p

* code 1 in bandpass mode, hold low, input at vcm
va2 a2 0 0
va1 a1 0 0
va0 a0 0 {vdd}
vtest test 0 0
vhold hold 0 0
vin vin 0 {vdd/2}
virst irst 0 {vdd - 0.45}

* vout and v1 held about vcm, driven in turn
vtie_out vout vcm dc 0 ac 1
vtie_v1 v1 vcm dc 0 ac 0

xmux vin vstep g1in test vdd 0 in_mux
xswap vcm vout g4p g4n test vdd 0 swap
xcore g1in vcm g4p g4n vout v1 iref a0 a1 a2 test icmp istep irst vdd 0 filter_core
xtrim vout test vdd 0 lag_trim
xhold vout v1 vcm hold vdd 0 hold_sw
xstep vcm vstep test istep vdd 0 step_ref
xcmp vout vcm cmp test hold icmp vdd 0 hyst_comp

* next stage, on a node of its own
vtie_load load 0 dc {vdd/2} ac 1
xload load 0 cap_cmim w=25.8u l=25.8u

.control
let omega = 2 * pi * 1400

* The imaginary part of each held node's current at 1.4 kHz, over omega.
* Gm4 senses vout through swap, so its excess phase is counted with vout.
* Test mode is left out because its operating point does not converge at
* ss_cold, so benches/model_trim.sp gives the change of vout.
ac lin 1 1400 1400
let c_vout_bandpass_pf = -1e12 * imag(i(vtie_out)) / omega
let c_load_pf = -1e12 * imag(i(vtie_load)) / omega
print c_vout_bandpass_pf c_load_pf

alter vtie_out ac = 0
alter vtie_v1 ac = 1
ac lin 1 1400 1400
let c_v1_pf = -1e12 * imag(i(vtie_v1)) / omega
print c_v1_pf
.endc
