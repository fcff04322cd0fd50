# LUZCS build and verification entry point

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   ?= $(or $(PYTHON_EXE),python3)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
INCLUDES := $(addprefix build/include/,$(addsuffix .spice,$(LEAVES)))
DRAWN    := $(basename $(notdir $(wildcard layout/luzcs_*.tcl)))
LAYOUTS  := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))
LEAF_GDS := $(filter-out build/layout/luzcs_lpf.gds,$(LAYOUTS))
TYPICAL  := ac step loop

.PHONY: all netlist layout wiring build/generated/luzcs_lpf.spice pictures generated typ model ripple datasheet crossings law test tcltest signoff pending clean

all: netlist layout

netlist: $(NETLISTS) $(INCLUDES) build/netlist/luzcs_lpf.spice

layout: $(LAYOUTS) build/layout/luzcs_lpf.lef

# xschem needs its user folder, and runs started together need the undo option
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $<" >&2; exit 1; }

# Copies with the top .subckt restored, for configurations that hold a leaf as
# schematic beside a drawn block
build/include/%.spice: build/netlist/%.spice
	@mkdir -p build/include
	sed -e '/^\*\*\.subckt /{s/^\*\*//;:more' -e 'n;/^\*+/{s/^\*//;b more' -e '}' -e '}' \
		-e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# The whole macro for LVS: the leaves, the SPICE levels above them, and no
# wiring capacitors, which LVS would take for devices
build/netlist/luzcs_lpf.spice: $(INCLUDES) spice/luzcs_trimdac.spice spice/luzcs_lpf.spice
	@mkdir -p build/netlist
	cat $(INCLUDES) spice/luzcs_trimdac.spice spice/luzcs_lpf.spice \
		| sed -e '/^\* begin wiring/,/^\* end wiring/d' > $@

# The top places the leaves from their GDS and writes its LEF beside its GDS
build/layout/luzcs_lpf.gds: $(LEAF_GDS)
build/layout/luzcs_lpf.lef: build/layout/luzcs_lpf.gds
	@test -s $@ || { echo "error: magic wrote no LEF for luzcs_lpf" >&2; exit 1; }

# The top-level wiring loads of spice/luzcs_lpf.spice, from the extracted top
# and leaves. make wiring writes them into the committed file, and make
# generated checks that they are the ones the layout gives.
build/generated/luzcs_lpf.spice: netlist layout
	@mkdir -p build/generated
	signoff extract signoff/luzcs.toml luzcs_ota luzcs_caps luzcs_dac_array luzcs_dac_steer luzcs_buffer
	signoff extract signoff/luzcs_lpf.toml luzcs_lpf
	tclsh layout/wiring.tcl build/extracted spice/luzcs_lpf.spice $@

wiring: build/generated/luzcs_lpf.spice
	cp build/generated/luzcs_lpf.spice spice/luzcs_lpf.spice

# One Magic script a drawn cell, run from the project root into build/layout
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null \
		|| { tail -20 build/layout/$*.log >&2; echo "error: magic failed on $<" >&2; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log >&2; echo "error: magic wrote no layout for $<" >&2; exit 1; }

# Pictures of the drawn cells for the datasheet, committed under doc/
pictures: $(LAYOUTS)
	@for cell in $(DRAWN); do \
		$(PYTHON) layout/render.py build/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

# The committed array schematic and wiring loads must equal what their
# scripts write
generated: build/generated/luzcs_lpf.spice
	tclsh xschem/luzcs_dac_array.tcl build/generated/luzcs_dac_array.sch
	cmp build/generated/luzcs_dac_array.sch xschem/luzcs_dac_array.sch
	cmp build/generated/luzcs_lpf.spice spice/luzcs_lpf.spice

# One bench at one corner. The status is signoff's, and a row that gave no
# value fails the target too.
SIM = sh bench/sim.sh

# f0 at mid-code, step response and buffer phase margin at the typical corner
typ: netlist layout
	@for bench in $(TYPICAL); do \
		$(SIM) signoff/luzcs.toml $$bench tt || exit 1; \
	done

# The model's block runs at tt, and its f0 against the transistors at codes 0, 32
# and 63 in both modes
model: netlist layout
	signoff sim signoff/luzcs.toml model --corner tt

# The buck current-sense signal through the transistors and the model for 30 us,
# and through the model alone for 2 ms, at each corner, outside CI. The fast
# mode's 4 MHz signal goes through the model for 15 us and 1 ms at each corner
# and through the transistors for 15 us at tt (about 8 minutes at tt, 4 at the
# others). Records and figures go to build/ripple, the fast mode's named fast_.
ripple: netlist layout
	signoff sim -j 3 bench/ripple.toml ripple

# Records and plots of the datasheet, outside CI, after make test (the results
# and margins tables) and make ripple (the ripple plot)
datasheet: netlist layout
	rm -rf build/datasheet
	signoff sim -j 4 bench/datasheet.toml response response_fast step step_fast loop supply curves sleep wake mode
	signoff sim -j 3 bench/datasheet.toml distortion distortion_fast
	signoff sim -j 2 bench/datasheet.toml wp_sweep --corner ss_cold
	signoff sim -j 2 bench/datasheet.toml drift --corner tt
	tclsh bench/datasheet.tcl table
	tclsh doc/results.tcl build/signoff/luzcs doc/results.rst doc/margins.rst
	python3 doc/plots.py build/datasheet build/ripple doc

# Each block's shortest bench at the crossings of the ranges, outside CI.
# The figures are in build/signoff/crossings/spec/table.md.
crossings: netlist layout
	signoff run bench/crossings.toml

# f0 against code at tt, and the exponent of gm against tail current
law: netlist layout
	@$(SIM) bench/crossings.toml law tt

tcltest:
	tclsh tests/all.tcl

signoff: netlist layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Pending (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending

# The pending list is printed whatever the verdict, then the status is kept
test: generated netlist layout
	@status=0; \
	$(MAKE) --no-print-directory tcltest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
