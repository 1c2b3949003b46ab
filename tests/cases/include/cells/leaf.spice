* leaf, with a co-simulated model
.model leaf_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/f0_meter.vvp"]
