XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := wlr_ota bias_bank cap_pair swap in_mux hold_sw step_ref hyst_comp meter_power lag_trim
NETLISTS := $(CELLS:%=build/xschem/%.spice)

MISMATCH_CORNERS := tt ff_hot
MISMATCH_FIGURES := t_code_ms,code_err_counts,f0_err_pct,f0_bandpass_hz,code
JOBS := 3

.PHONY: all netlists rtl typical test testmode-mismatch clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and undo in memory when runs overlap
build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

rtl: build/rtl/f0_meter.vvp

build/rtl/f0_meter.vvp: rtl/f0_meter.sv rtl/f0_meter_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/f0_meter_cosim.sv rtl/f0_meter.sv

typical: all
	signoff sim signoff/shrellow.toml channel --corner tt

test: all
	tclsh tests/run.tcl
	signoff run signoff/shrellow.toml; status=$$?; echo; echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# testmode over 10 mismatch samples (seeds 1 to 10) and the nominal run, each corner
testmode-mismatch: all
	@mkdir -p build/testmode_mismatch
	status=0; \
	for corner in $(MISMATCH_CORNERS); do \
		signoff sim signoff/shrellow.toml testmode --corner $$corner --samples 10 -j $(JOBS) \
			--out build/testmode_mismatch/$$corner >build/testmode_mismatch/$$corner.log 2>&1 || status=1; \
		cat build/testmode_mismatch/$$corner.log; \
	done; \
	tclsh scripts/sample_table.tcl $(MISMATCH_FIGURES) \
		$(MISMATCH_CORNERS:%=build/testmode_mismatch/%/spec/testmode) >build/testmode_mismatch.md || status=1; \
	cat build/testmode_mismatch.md; \
	exit $$status

clean:
	rm -rf build
