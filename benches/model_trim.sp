Shrellow lag trim on vout in bandpass and in test mode, for the real-number model

vdd vdd 0 {vdd}

* one copy in each mode, each on a held node of its own
vtie_on on 0 dc {vdd/2} ac 1
xtrim_on on 0 vdd 0 lag_trim
vtie_off off 0 dc {vdd/2} ac 1
xtrim_off off vdd vdd 0 lag_trim

.control
let omega = 2 * pi * 1400
ac lin 1 1400 1400
let c_trim_on_pf = -1e12 * imag(i(vtie_on)) / omega
let c_trim_off_pf = -1e12 * imag(i(vtie_off)) / omega
print c_trim_on_pf c_trim_off_pf
.endc
