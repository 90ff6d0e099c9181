# genbq build: schematic netlists, the synthesised sequencer, the capacitor arrays and the drawn cells

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := genbq_ota genbq_tg genbq_bias genbq_clkgen
DRAWN := genbq_tg genbq_ota
export TMPDIR := /tmp

.PHONY: all netlists layout-cells seq test tone clean

all: netlists layout-cells seq build/benches/clock.spice

# SCHEMATIC NETLISTS
netlists: $(LEAVES:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# DRAWN CELLS
layout-cells: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# SEQUENCER: RTL TO KIT CELLS
seq: build/seq/genbq_seq.spice

build/seq/genbq_seq.json: rtl/genbq_seq.sv synth/genbq_seq.ys
	@mkdir -p build/seq
	cp $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/seq/typical.lib
	TERM=xterm yosys -q -s synth/genbq_seq.ys -l build/seq/synth.log

# The kit's cell netlists carry no junctions or wiring, which left the flops' nodes almost
# without charge; the cells are simulated as their layouts, extracted.
build/seq/genbq_seq.spice: build/seq/genbq_seq.json scripts/cells_to_spice.py
	signoff extract signoff/genbq.toml $$($(PYTHON) scripts/cells_to_spice.py $< genbq_seq /dev/null --list) \
	  --to build/seq/cells --out build/seq/extract
	$(PYTHON) scripts/cells_to_spice.py $< genbq_seq $@ --cells build/seq/cells

# BENCH CLOCK
build/benches/clock.spice: scripts/clock_source.py
	@mkdir -p build/benches
	$(PYTHON) scripts/clock_source.py --write $@

# CAPACITOR ARRAYS (generated file, committed)
netlist/genbq_caps.spice: scripts/capacitors.py genbq/filter.py
	$(PYTHON) scripts/capacitors.py --write $@

# TESTS AND SIGN-OFF
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

test: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "signoff/pending, the items not met or not built yet:"; cat signoff/pending; exit $$status

# MAIN BENCH AT TYPICAL
tone: all
	signoff sim signoff/genbq.toml tone --corner tt --samples 0

clean:
	rm -rf build
