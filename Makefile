# ------------------------------------------------------------------------------
# Makefile  jonosc build, run and test
# ------------------------------------------------------------------------------

CELLS    := jonosc_ref jonosc_core jonosc_latch jonosc_buf jonosc_chop jonosc_vdiv jonosc_sbuf jonosc_vsel
BUILD    := build
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/jonosc.toml

.PHONY: all netlist run test tcltest signoff clean

all: netlist

# ------------------------------------------------------------------------------
# Netlists from xschem
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/netlist $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(BUILD)/netlist) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYERPROPS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PYTHON_EXE ?= python3

.PHONY: layout layout-png

# Magic exits 0 after a script error, so the GDS is removed first and must
# come back.
layout:
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/jonosc_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/jonosc_core.tcl
	@test -s $(BUILD)/layout/jonosc_core.gds || { echo "no GDS from layout/jonosc_core.tcl"; exit 1; }

layout-png: layout
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; \
	    view = lay.LayoutView(); view.load_layout(sys.argv[1]); \
	    view.load_layer_props(sys.argv[2]); view.max_hier(); view.zoom_fit(); \
	    view.save_image(sys.argv[3], 900, 900)' \
	    $(BUILD)/layout/jonosc_core.gds $(LAYERPROPS) doc/jonosc_core_layout.png

# ------------------------------------------------------------------------------
# Counter flow and datasheet curves
# ------------------------------------------------------------------------------

.PHONY: flow plots

flow:
	tclsh flow/flow.tcl

# Runs the benches through signoff sim at the three corners and the tt
# mismatch samples, then draws doc/*.png with gnuplot. A fresh machine has no
# gnuplot, so root installs Debian's gnuplot-nox and anyone else is told to.
plots: netlist layout-png
	@command -v gnuplot >/dev/null || [ "$$(id -u)" != 0 ] || \
	    { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	@command -v gnuplot >/dev/null || \
	    { echo "plots: no gnuplot, install the Debian package gnuplot-nox"; exit 1; }
	tclsh tcl/plots.tcl

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

run: netlist layout
	signoff sim $(CONFIG) osc --corner tt
	signoff sim $(CONFIG) idd --corner tt

tcltest:
	tclsh tests/all.tcl

signoff: netlist layout
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

test: netlist tcltest signoff

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Mismatch spread
# ------------------------------------------------------------------------------

MONTECARLO_SAMPLES := 100
MONTECARLO_SEED    := 14

.PHONY: montecarlo

# temp_error on 100 mismatch samples at tt, outside CI. The seed gives
# samples 140001 to 140100, none of which CI's rows draw.
montecarlo: netlist layout
	signoff sim $(CONFIG) temp_error --corner tt --samples $(MONTECARLO_SAMPLES) \
	    --seed $(MONTECARLO_SEED) -j 8 --out $(BUILD)/montecarlo
	tclsh tcl/montecarlo.tcl $(BUILD)/montecarlo/spec/values.csv temp_error_mismatch \
	    | tee $(BUILD)/montecarlo/summary.txt

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

CROSSINGS        := crossings/jonosc_crossings.toml
CROSSING_BENCHES := iref ref_start ref_loop core latch osc supply temp_error vsense vs_cross vsense_settle

.PHONY: crossings

# No --corner is given, because it would replace each row's own corners and
# judge every latch threshold window at every crossing. The core bench reads
# a device by name, so it runs on the schematics. Every bench runs even after
# a failure, and the target fails at the end if any bench did.
crossings: netlist layout
	@mkdir -p $(BUILD)/crossings
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	    log=$(BUILD)/crossings/$$bench.log; \
	    view=""; [ $$bench = core ] && view=--schematic; \
	    signoff sim $(CROSSINGS) $$bench $$view -j 8 --out $(BUILD)/crossings/$$bench \
	        > $$log 2>&1 || failed="$$failed $$bench"; \
	    cat $$log; \
	done; \
	cat $(BUILD)/crossings/*/spec/table.md > $(BUILD)/crossings/table.md; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi
