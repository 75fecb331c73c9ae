# MUDSIG build
CELLS   := ota integrator1_sc integrator2_sc comparator bias clock_generator
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(wildcard cells/*.sch))
CONFIG  := signoff/mudsig.toml
CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml)) $(CONFIG)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MERGED  := $(patsubst layout/%.tcl,build/extracted/merged/%.spice,$(wildcard layout/*.tcl))
DRAWN   := $(patsubst layout/%.tcl,build/netlist/drawn/%.spice,$(wildcard layout/*.tcl))

.PHONY: all netlist layout ideal loop loop_tools test test_tools clean plot-loop crossings sweeps plots logic logic_flow

# The tool check must finish before any netlist or layout starts, even under -j.
.NOTPARALLEL: all loop test

all: loop

netlist: $(NETLISTS) $(DRAWN)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<) >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# LAYOUT
layout: $(LAYOUTS) $(MERGED)

# A drawn block's schematic for LVS, without its estimated wire loads
build/netlist/drawn/%.spice: build/netlist/%.spice
	@mkdir -p $(@D)
	grep -v '^CW' $< >$@

# Magic's extraction, made by each drawn cell's own configuration, with the fingers merged
build/extracted/merged/%.spice: build/layout/%.gds build/netlist/%.spice build/netlist/drawn/%.spice
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout script of $* wrote no $@"; exit 1; }

# Layout pictures come from KLayout in batch, since Magic's plot pnm draws nothing without a display.
doc/%_layout.png: build/layout/%.gds
	klayout -b -r scripts/layout_png.py -rd gds=$< -rd png=$@

clean:
	rm -rf build

# MAIN JOB
loop: loop_tools netlist layout
	tclsh scripts/convert.tcl

loop_tools:
	@tclsh scripts/check_tools.tcl loop

# TESTS AND SIGN-OFF
test: test_tools netlist layout
	tclsh tests/run.tcl
	tclsh scripts/ideal_run.tcl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test_tools:
	@tclsh scripts/check_tools.tcl test

ideal:
	tclsh scripts/ideal_run.tcl

# TEST LOGIC
logic:
	tclsh benches/logic_bench.tcl

logic_flow:
	tclsh benches/logic_flow.tcl

# CROSSINGS
crossings: netlist
	tclsh scripts/crossings.tcl $(BENCHES)

# PLOTS
plot-loop: netlist
	tclsh scripts/plot_loop.tcl

# The model's records run at ff_hot with 1.62 V, where SNDR is least.
WORST := ff_hot
WORST_VDD := 1.62

sweeps: netlist layout
	rm -rf build/sweeps
	signoff sim sweeps/mudsig.toml model_sweeps --corner $(WORST) --at vdd=$(WORST_VDD) --out build/sweeps
	tclsh scripts/plot_sweeps.tcl build/sweeps/spec/model_sweeps/$(WORST)_vdd_$(WORST_VDD) "$(WORST), $(WORST_VDD) V"

doc/int1_settling.png: benches/int1_step.sp scripts/plot_settling.tcl
	rm -rf build/plots/int1_step
	signoff sim signoff/mudsig.toml int1_step --corner tt --out build/plots/int1_step
	tclsh scripts/plot_settling.tcl build/plots/int1_step/spec/int1_step/tt/int1_step_wave.txt tt

plots: sweeps doc/int1_settling.png doc/ota_layout.png doc/integrator1_sc_layout.png
