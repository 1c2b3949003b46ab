Shrellow OTA common-mode headroom on the A = 6 legs

* supply and reference
vdd vdd 0 {vdd}
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
.csparam middle={vdd/2}

* gain word 6, bandpass mode
va2 a2 0 {vdd}
va1 a1 0 {vdd}
va0 a0 0 0
vtest test 0 0

* bank
xbank iref a0 a1 a2 test t1a t1b t1c t2 t3 t4 icmp istep irst vcn vcp vdd 0 vdd vdd 0 bias_bank

* Gm1 at A = 6 on the swept common mode, its output held there
vcm vcm 0 {vdd/2}
vprobe t1c tail4 0
xslice2a vcm vcm armp armn t1b vdd 0 wlr_slice
xslice2b vcm vcm armp armn t1b vdd 0 wlr_slice
xslice4a vcm vcm armp armn tail4 vdd 0 wlr_slice
xslice4b vcm vcm armp armn tail4 vdd 0 wlr_slice
xslice4c vcm vcm armp armn tail4 vdd 0 wlr_slice
xslice4d vcm vcm armp armn tail4 vdd 0 wlr_slice
xload armp armn out vcn vcp vdd 0 wlr_load
vout out vcm 0

.control
dc vcm 0 $&middle 1m

* how far vcm can fall before the A = 6 tail current drops 1 %
meas dc tail_a find i(vprobe) at=$&middle
let edge = 0.99 * tail_a
meas dc vcm_edge when i(vprobe)=$&edge cross=last
let tail_na = abs(tail_a) * 1e9
let headroom_mv = 1000 * (middle - vcm_edge)
print tail_na headroom_mv
.endc
