Shrellow OTA transconductance, degeneration and excess phase on the bank's legs

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p
vcm vcm 0 {vdd/2}
but thermal 0 v=8.617e-5*(temper+273.15)

* bank in bandpass mode at code 1
va2 a2 0 0
va1 a1 0 0
va0 a0 0 {vdd}
vtest test 0 0
xbank iref a0 a1 a2 test t1a t1b t1c t2 t3 t4 icmp istep irst vcn vcp vdd 0 vdd vdd 0 bias_bank

* Gm4, one slice, output held at vcm
vdiff inp vcm dc 0 ac 1
vprobe4 t4 tail4 0
xslice4 inp vcm arm4p arm4n tail4 vdd 0 wlr_slice
xload4 arm4p arm4n out4 vcn vcp vdd 0 wlr_load
vout4 out4 vcm 0

* Gm2, four slices, output held at vcm
xslice2a inp vcm arm2p arm2n t2 vdd 0 wlr_slice
xslice2b inp vcm arm2p arm2n t2 vdd 0 wlr_slice
xslice2c inp vcm arm2p arm2n t2 vdd 0 wlr_slice
xslice2d inp vcm arm2p arm2n t2 vdd 0 wlr_slice
xload2 arm2p arm2n out2 vcn vcp vdd 0 wlr_load
vout2 out2 vcm 0

.control
save all

* operating point and Gm/I of Gm4 at the centre of a small sweep; Gm/I is
* normalised to UT so that a PTAT tail reads flat
dc vdiff -2m 2m 1m
meas dc ut find v(thermal) at=0
meas dc tail find i(vprobe4) at=0
meas dc source find v(xslice4.srcp) at=0
meas dc bottom find v(tail4) at=0
meas dc lower find v(xload4.lower) at=0
let gm4 = abs(deriv(i(vout4)))
meas dc gm4_s find gm4 at=0
let tail_na = 1e9 * abs(tail)
let gm4_ns = 1e9 * gm4_s
let gm_ut_over_i = gm4_ns / tail_na * ut
let diode_vds_ut = (source - bottom) / ut
let mirror_vds_ut = lower / ut
print tail_na gm4_ns gm_ut_over_i diode_vds_ut mirror_vds_ut

* excess phase of Gm2 at f0; Gm3 is the same cell on the same current
ac lin 3 1.4k 1.6k
let phase2 = cph(i(vout2))
meas ac phase_gm2 find phase2 at=1.4k
let phi_g_rad = -2 * phase_gm2
print phi_g_rad
.endc
