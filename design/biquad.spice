* Shrellow two-integrator-loop biquad

.subckt biquad vin vstep vcm vout v1 test hold t1 t2 t3 t4 vcn vcp vdd vss

* input select
xmux vin vstep g1in test vdd vss in_mux

* Gm1, input into C1
xgm1 g1in vcm vout t1 vcn vcp vdd vss wlr_ota

* gyrator, Gm2 onto C2 and Gm3 back onto C1
xgm2 vout vcm v1 t2 vcn vcp vdd vss wlr_ota
xgm3 vcm v1 vout t3 vcn vcp vdd vss wlr_ota

* Gm4, the loss, reversed in test mode
xswap vcm vout g4p g4n test vdd vss swap
xgm4 g4p g4n vout t4 vcn vcp vdd vss wlr_ota

* integrating capacitors
xcap vout v1 vss cap_pair

* lag trim, taken off vout in test mode
xtrim vout test vdd vss lag_trim

* start-up hold for test mode
xhold vout v1 vcm hold vdd vss hold_sw

.ends biquad
