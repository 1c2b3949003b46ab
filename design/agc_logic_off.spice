* agc_ctrl with its rail off, for benches that keep agc low
*
* With agc low, logic_power's header is off and every input and output of the
* controller is gated, so the logic takes no part in these runs. Each output
* is tied to the unpowered rail.

.subckt agc_logic tick rst_n a2 a1 a0 hi lo done c2 c1 c0 clear restart ready vdda vss

* output stages, unpowered
rc2 c2 vdda 100meg
rc1 c1 vdda 100meg
rc0 c0 vdda 100meg
rclear clear vdda 100meg
rrestart restart vdda 100meg
rready ready vdda 100meg

* rail capacitance of the logic, which logic_power switches
cagc_rail vdda vss 1p

.ends agc_logic
