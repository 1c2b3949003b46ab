PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := wlr_slice wlr_load bias_bank cap_pair swap in_mux hold_sw step_ref hyst_comp meter_power lag_trim word_mux logic_power lvl_det
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := cap_pair wlr_slice wlr_load bias_bank
CHANNEL_CELLS := swap in_mux hold_sw lag_trim step_ref hyst_comp meter_power
LAYOUTS := $(LEAVES) filter_core $(CHANNEL_CELLS) channel

MISMATCH_CORNERS := tt ff_hot ss_cold
MISMATCH_FIGURES := t_code_ms,code_err_counts,f0_err_pct,f0_bandpass_hz,code,kick_mv,window_mv,lag_us
JOBS := 3

.PHONY: all netlists rtl model layout typical test crossings testmode-mismatch model-sweep level-curves level-plot layout-png plots logic flow clean

all: netlists rtl model layout

netlists: $(NETLISTS) build/xschem/filter_core.spice build/xschem/channel.spice

# the core's schematic for LVS and simulation: the hand level and its leaf cells
build/xschem/filter_core.spice: design/filter_core.spice $(LEAVES:%=build/xschem/%.spice)
	cat $^ > $@

# the channel's schematic: its hand levels, the core and the cells around it
build/xschem/channel.spice: design/channel.spice design/biquad.spice build/xschem/filter_core.spice $(CHANNEL_CELLS:%=build/xschem/%.spice)
	cat $^ > $@

# xschem needs its own folder in HOME, and undo in memory when runs overlap
build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

rtl: build/rtl/f0_meter.vvp build/rtl/agc_ctrl.vvp

build/rtl/f0_meter.vvp: rtl/f0_meter.sv rtl/f0_meter_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/f0_meter_cosim.sv rtl/f0_meter.sv

build/rtl/agc_ctrl.vvp: rtl/agc_ctrl.sv rtl/agc_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/agc_ctrl_cosim.sv rtl/agc_ctrl.sv

MODEL := model/shrellow_model.sv model/ota.sv model/comparator.sv model/meter_power.sv rtl/f0_meter.sv

model: build/model/model_bench.vvp

build/model/model_bench.vvp: $(MODEL) model/model_bench.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/wlr_load.gds: build/layout/wlr_slice.gds
build/layout/filter_core.gds: $(LEAVES:%=build/layout/%.gds)
build/layout/channel.gds: build/layout/filter_core.gds $(CHANNEL_CELLS:%=build/layout/%.gds)
build/layout/swap.gds build/layout/in_mux.gds build/layout/hold_sw.gds build/layout/lag_trim.gds: layout/tgate.tcl
build/layout/hyst_comp.gds build/layout/step_ref.gds build/layout/meter_power.gds: layout/rows.tcl

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/$*.log 2>&1 </dev/null
	@grep "^$*:" build/layout/$*.log
	@test -s $@ || { cat build/layout/$*.log; exit 1; }

layout-png: doc/filter_core_layout.png doc/channel_layout.png

# datasheet plots from a finished run of signoff/shrellow.toml (RUN is its folder)
RUN := build/signoff/shrellow
plots: scripts/plots.tcl
	tclsh scripts/plots.tcl $(RUN) doc

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# the meter's Icarus benches; the bench around the model needs model/
logic:
	tclsh scripts/logic.tcl

# the meter through the kit's ORFS flow into build/flow
flow:
	tclsh flow/run.tcl

typical: all
	signoff sim signoff/shrellow.toml channel --corner tt

# The configurations run side by side, because the main one spends its last
# ten minutes on three testmode runs; each log is printed whole once all end.
test: all
	tclsh tests/run.tcl
	@mkdir -p build/test
	status=0; pids=; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config >build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		cat build/test/$$(basename $$config .toml).log; \
	done; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# The specification's crossings, run once outside CI: slow and cold at high
# supply, fast and hot at low supply, and each extreme of the transistors with
# the other extreme of the passives (plain ngspice on the decks signoff wrote).
# The long testmode and thd benches run at the two supply crossings only, side
# by side.
CROSSING_BENCHES := ac codes noise ring powerup ota ota_dc
SUPPLY_CROSSING_BENCHES := testmode thd
crossings: all
	@mkdir -p build/crossings
	status=0; pids=; \
	for bench in $(SUPPLY_CROSSING_BENCHES); do \
		signoff sim signoff/shrellow.toml $$bench --corner ss_cold --samples 0 --at vdd=1.32 \
			--out build/crossings/$$bench.ss_cold_1v32 >build/crossings/$$bench.ss_cold_1v32.log 2>&1 & pids="$$pids $$!"; \
		signoff sim signoff/shrellow.toml $$bench --corner ff_hot --samples 0 --at vdd=1.08 \
			--out build/crossings/$$bench.ff_hot_1v08 >build/crossings/$$bench.ff_hot_1v08.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/shrellow.toml $$bench --corner ss_cold --at vdd=1.32 >build/crossings/$$bench.ss_cold_1v32.log 2>&1 || status=1; \
		signoff sim signoff/shrellow.toml $$bench --corner ff_hot --at vdd=1.08 >build/crossings/$$bench.ff_hot_1v08.log 2>&1 || status=1; \
		signoff sim signoff/shrellow.toml $$bench --corner ss_cold --samples 0 >/dev/null 2>&1 && \
		tclsh scripts/passive_crossing.tcl build/signoff/shrellow.sim.$$bench/spec/$$bench/ss_cold build/crossings/$$bench.ss_cap_bcs bcs bcs \
			>build/crossings/$$bench.ss_cap_bcs.log 2>&1 || status=1; \
		signoff sim signoff/shrellow.toml $$bench --corner ff_hot --samples 0 >/dev/null 2>&1 && \
		tclsh scripts/passive_crossing.tcl build/signoff/shrellow.sim.$$bench/spec/$$bench/ff_hot build/crossings/$$bench.ff_cap_wcs wcs wcs \
			>build/crossings/$$bench.ff_cap_wcs.log 2>&1 || status=1; \
	done; \
	grep -H "" build/crossings/*.log; \
	exit $$status

# testmode over 10 mismatch samples (seeds 1 to 10) and the nominal run, the
# corners side by side with JOBS runs each
testmode-mismatch: all
	@mkdir -p build/testmode_mismatch
	status=0; pids=; \
	for corner in $(MISMATCH_CORNERS); do \
		signoff sim signoff/shrellow.toml testmode --corner $$corner --samples 10 -j $(JOBS) \
			--out build/testmode_mismatch/$$corner >build/testmode_mismatch/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(MISMATCH_CORNERS); do cat build/testmode_mismatch/$$corner.log; done; \
	tclsh scripts/sample_table.tcl $(MISMATCH_FIGURES) \
		$(MISMATCH_CORNERS:%=build/testmode_mismatch/%/spec/testmode) >build/testmode_mismatch.md || status=1; \
	cat build/testmode_mismatch.md; \
	exit $$status

# The model bench with the noise at every code and THD in steps of 1.5 dB, outside CI
MODEL_CORNERS := tt ss_cold ff_hot
model-sweep: all
	@mkdir -p build/model_sweep
	status=0; \
	for corner in $(MODEL_CORNERS); do \
		MODEL_SWEEP=1 signoff sim signoff/shrellow.toml model --corner $$corner --out build/model_sweep/$$corner \
			>build/model_sweep/$$corner.log 2>&1 || status=1; \
		echo "$$corner:"; \
		grep -E "^(note|vn_in|vin_max|f0_|q_model|dr_db)" build/model_sweep/$$corner/spec/model/$$corner/command.log || status=1; \
	done; \
	exit $$status

# The level bench at its fixed levels, 5 to 150 mVrms, for the datasheet
# curves (make level-plot). The corners run side by side with three ngspice
# runs each, and each corner's table is copied to
# build/level_curves/CORNER/level_points.txt.
LEVEL_CORNERS := tt ss_cold ff_hot
level-curves: all
	@mkdir -p build/level_curves
	status=0; pids=; \
	for corner in $(LEVEL_CORNERS); do \
		LEVEL_SWEEP=1 signoff sim signoff/shrellow.toml level --corner $$corner --out build/level_curves/$$corner \
			>build/level_curves/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(LEVEL_CORNERS); do \
		cat build/level_curves/$$corner.log; \
		cp build/level_curves/$$corner/spec/level/$$corner/level_points.txt build/level_curves/$$corner/level_points.txt || status=1; \
	done; \
	exit $$status

level-plot: scripts/plots.tcl
	tclsh scripts/plots.tcl level build/level_curves doc

clean:
	rm -rf build
