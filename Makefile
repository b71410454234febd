# ratedcoil_frontend build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := rectifier bias_reference regulator clock_comparator modulator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC := build/logic/tag_logic.spice

.PHONY: all netlists logic logic-bench whole test clean

all: netlists logic

netlists: $(NETLISTS)

# netlist one leaf schematic
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(abspath $(@D)) --netlist_filename $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

logic: $(LOGIC)

# synthesise the logic to sky130_fd_sc_hd
build/logic/tag_logic.json: rtl/tag_logic.sv scripts/synth_logic.tcl
	@mkdir -p $(@D)
	LOGIC_OUT=$(@D) TMPDIR=/tmp yosys -q -c scripts/synth_logic.tcl -l $(@D)/synth.log

# write the logic as a SPICE subcircuit of kit cells
$(LOGIC): build/logic/tag_logic.json scripts/logic_spice.py
	python3 scripts/logic_spice.py $< $(KIT_CELLS) $@

# run the logic testbench in Icarus
logic-bench: build/logic/tag_logic_tb.vvp
	vvp -n $<

build/logic/tag_logic_tb.vvp: rtl/tag_logic.sv benches/logic/tag_logic_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test:
	python3 -m pytest -v tests

whole: all
	signoff sim signoff/frontend.toml whole --corner tt

clean:
	rm -rf build
