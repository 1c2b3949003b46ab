Shrellow OTA common-mode headroom on the A = 6 leg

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
xbank iref a0 a1 a2 test t1 t2 t3 t4 icmp istep irst vcn vcp vdd 0 bias_bank

* swept common mode; every OTA sits at it with its output held there
vcm vcm 0 {vdd/2}
vprobe t1 tail1 0
xgm1 vcm vcm out1 tail1 vcn vcp vdd 0 wlr_ota
xgm2 vcm vcm out2 t2 vcn vcp vdd 0 wlr_ota
xgm3 vcm vcm out3 t3 vcn vcp vdd 0 wlr_ota
xgm4 vcm vcm out4 t4 vcn vcp vdd 0 wlr_ota
vout1 out1 vcm 0
vout2 out2 vcm 0
vout3 out3 vcm 0
vout4 out4 vcm 0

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
