* Shrellow two-integrator-loop biquad

.subckt biquad vin vstep vcm iref a0 a1 a2 test hold vout v1 icmp istep irst den idet itimer vdd vss

* input select
xmux vin vstep g1in test vdd vss in_mux

* Gm4 inputs, reversed in test mode
xswap vcm vout g4p g4n test vdd vss swap

xcore g1in vcm g4p g4n vout v1 iref a0 a1 a2 test icmp istep irst den idet itimer vdd vss filter_core

* lag trim, taken off vout in test mode
xtrim vout test vdd vss lag_trim

* start-up hold for test mode
xhold vout v1 vcm hold vdd vss hold_sw

.ends biquad
