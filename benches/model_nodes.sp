Shrellow node capacitances of vout and v1 on the extracted channel, for the real-number model

.include ../design/meter_logic_off.spice

* supply and references
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p

* code 1 in bandpass mode, input at vcm
va2 a2 0 0
va1 a1 0 0
va0 a0 0 {vdd}
vtest test 0 0
vclk clk 0 0
vin vin vcm 0

* vout and v1 held about vcm, driven in turn, v1 inside the channel
vtie_out vout vcm dc 0 ac 1
vtie_v1 v1 vcm dc 0 ac 0

xchan vin vcm iref a2 a1 a0 test clk vout sdo sdo_valid clk_m rst_n cmp_m hold_m sdo_m valid_m vddm v1 0 vdd vdd vdd 0 channel
xmeter clk_m rst_n cmp_m sdo_m valid_m hold_m vddm 0 meter_logic

* next stage, on a node of its own
vtie_load load 0 dc {vdd/2} ac 1
xload load 0 cap_cmim w=25.8u l=25.8u

* Direct Newton iterations fail at this operating point, and skipping them
* cut a run at tt from 90 s to 7 s
.option noopiter

.control
let omega = 2 * pi * 1400

* The imaginary part of each held node's current at 1.4 kHz, over omega.
* Gm4 senses vout through swap, so its excess phase is counted with vout.
* Test mode is left out because its operating point does not converge,
* so benches/model_trim.sp gives the change of vout.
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
