PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := wlr_slice wlr_load bias_bank cap_pair swap in_mux hold_sw step_ref hyst_comp meter_power
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := cap_pair wlr_slice wlr_load bias_bank
LAYOUTS := $(LEAVES) filter_core

.PHONY: all netlists rtl layout layout-png typical test clean

all: netlists rtl layout

netlists: $(NETLISTS) build/xschem/filter_core.spice

# the core's schematic for LVS and simulation: the hand level and its leaf cells
build/xschem/filter_core.spice: design/filter_core.spice $(LEAVES:%=build/xschem/%.spice)
	cat $^ > $@

# xschem needs its own folder in HOME, and undo in memory when runs overlap
build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

rtl: build/rtl/f0_meter.vvp

build/rtl/f0_meter.vvp: rtl/f0_meter.sv rtl/f0_meter_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/f0_meter_cosim.sv rtl/f0_meter.sv

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/wlr_load.gds: build/layout/wlr_slice.gds
build/layout/filter_core.gds: $(LEAVES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/$*.log 2>&1 </dev/null
	@grep "^$*:" build/layout/$*.log
	@test -s $@ || { cat build/layout/$*.log; exit 1; }

layout-png: doc/filter_core_layout.png

doc/filter_core_layout.png: build/layout/filter_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

typical: all
	signoff sim signoff/shrellow.toml channel --corner tt

test: all
	tclsh tests/run.tcl
	signoff run signoff/shrellow.toml; status=$$?; echo; echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
