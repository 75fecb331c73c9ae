# MUDSIG build
CELLS   := ota integrator1_sc integrator2_sc comparator bias clock_generator
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(wildcard cells/*.sch))
CONFIG  := signoff/mudsig.toml

.PHONY: all netlist ideal loop test clean plot-loop

all: loop

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<) >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build

# MAIN JOB
loop: netlist
	tclsh scripts/convert.tcl

# TESTS AND SIGN-OFF
test: netlist
	tclsh tests/run.tcl
	tclsh scripts/ideal_run.tcl
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

ideal:
	tclsh scripts/ideal_run.tcl

# PLOTS
plot-loop: netlist
	tclsh scripts/plot_loop.tcl
