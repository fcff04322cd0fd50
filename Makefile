# LUZCS build and verification entry point

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
TYPICAL  := ac step loop

.PHONY: all netlist generated typ test tcltest signoff pending clean

all: netlist

netlist: $(NETLISTS)

# xschem needs its user folder, and runs started together need the undo option
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $<" >&2; exit 1; }

# The committed array schematic must equal what its script types out
generated:
	@mkdir -p build/generated
	tclsh xschem/luzcs_dac_array.tcl build/generated/luzcs_dac_array.sch
	cmp build/generated/luzcs_dac_array.sch xschem/luzcs_dac_array.sch

# f0 at mid-code, step response and buffer phase margin at the typical corner
typ: netlist
	@for bench in $(TYPICAL); do \
		signoff sim signoff/luzcs.toml $$bench --corner tt | grep -v '^Not a sign-off' || exit 1; \
	done

tcltest:
	tclsh tests/all.tcl

signoff: netlist
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Pending (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending

# The pending list is printed whatever the verdict, then the status is kept
test: generated netlist
	@status=0; \
	$(MAKE) --no-print-directory tcltest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
