* f0_meter with its rail off, for benches that stay in bandpass mode
*
* With test low, meter_power holds the meter's rail near vss and gates every
* output, so the logic does nothing in these runs. Each output follows the
* dead rail through the output stage's leakage.

.subckt meter_logic clk rst_n cmp sdo sdo_valid hold vddm vss

* output stages, unpowered
rsdo sdo vddm 100meg
rvalid sdo_valid vddm 100meg
rhold hold vddm 100meg

.ends meter_logic
