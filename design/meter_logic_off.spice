* f0_meter with its rail off, for benches that stay in bandpass mode
*
* With test low, meter_power's header is off and every input and output of
* the meter is gated, so the logic takes no part in these runs. Each output
* is tied to the unpowered rail.

.subckt meter_logic clk rst_n cmp sdo sdo_valid hold vddm vss

* output stages, unpowered
rsdo sdo vddm 100meg
rvalid sdo_valid vddm 100meg
rhold hold vddm 100meg

* rail capacitance of the logic, which meter_power switches
cmeter_rail vddm vss 1p

.ends meter_logic
