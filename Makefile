# genbq build: schematic netlists, the synthesised sequencer and the capacitor arrays

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1
LEAVES := genbq_ota genbq_tg genbq_bias genbq_clkgen
export TMPDIR := /tmp

.PHONY: all netlists seq test tone clean

all: netlists seq

# SCHEMATIC NETLISTS
netlists: $(LEAVES:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_TCL)' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# SEQUENCER: RTL TO KIT CELLS
seq: build/seq/genbq_seq.spice

build/seq/genbq_seq.json: rtl/genbq_seq.sv synth/genbq_seq.ys
	@mkdir -p build/seq
	cp $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/seq/typical.lib
	TERM=xterm yosys -q -s synth/genbq_seq.ys -l build/seq/synth.log

build/seq/genbq_seq.spice: build/seq/genbq_seq.json scripts/cells_to_spice.py
	$(PYTHON) scripts/cells_to_spice.py $< genbq_seq $@

# CAPACITOR ARRAYS (generated file, committed)
netlist/genbq_caps.spice: scripts/capacitors.py genbq/filter.py
	$(PYTHON) scripts/capacitors.py --write $@

clean:
	rm -rf build
