Shrellow filter core alone, ac response at A = 1

* supply and references
vdd vdd 0 {vdd}
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 10k
bref vdd iref i=4n*(temper+273.15)/300.15
rref vdd iref 100G
cref vdd iref 1p

* Gm1 input straight from the source, Gm4 as the follower that swap makes of it
vin vin_src 0 dc {vdd/2} ac 1
rin vin_src g1in 10k

* gain word 1, bandpass mode
va2 a2 0 0
va1 a1 0 0
va0 a0 0 {vdd}
vtest test 0 0

xcore g1in vcm vcm vout vout v1 iref a0 a1 a2 test icmp istep irst 0 vdd vdd vdd 0 filter_core

* next stage
xload vout 0 cap_cmim w=25.8u l=25.8u

.control
ac dec 200 100 10k
meas ac gain max vm(vout)
let edge = gain / sqrt(2)
meas ac f_low when vm(vout)=$&edge rise=1
meas ac f_high when vm(vout)=$&edge fall=1
let f0_hz = sqrt(f_low * f_high)
let q = f0_hz / (f_high - f_low)
print f0_hz q gain
.endc
