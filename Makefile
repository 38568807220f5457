# ------------------------------------------------------------------------------
# Makefile  jonosc build, run and test
# ------------------------------------------------------------------------------

CELLS    := jonosc_ref jonosc_core jonosc_latch jonosc_buf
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
# Main job and tests
# ------------------------------------------------------------------------------

run: netlist
	signoff sim $(CONFIG) osc --corner tt
	signoff sim $(CONFIG) idd --corner tt

tcltest:
	tclsh tests/all.tcl

signoff: netlist
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

test: netlist tcltest signoff

clean:
	rm -rf $(BUILD)
