# ratedcoil_frontend build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := rectifier bias_reference regulator clock_comparator modulator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC := build/logic/tag_logic.spice

.PHONY: all netlists views logic logic-bench logic-count whole crossings test clean

all: netlists logic

netlists: $(NETLISTS)

# netlist one leaf schematic
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(abspath $(@D)) --netlist_filename $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# draw each leaf schematic as a PNG to look at
VIEWS := $(CELLS:%=build/views/%.png)

views: $(VIEWS)

build/views/%.png: xschem/%.sch xschem/%.sym scripts/sheet_area.py
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
		--command "xschem print svg $(abspath $(@:.png=.svg)) $$(python3 scripts/sheet_area.py $<)" $<
	rsvg-convert -b white $(@:.png=.svg) | convert - -trim +repage -bordercolor white -border 20 $@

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

# count the logic's toggles at transistor level under the solver options
CORNER ?= tt
TEMP ?= 27
SOLVER ?= $(shell sed -n 's/^\.options //p' benches/whole_run.sp)
COUNT_DIR ?= build/logic_count

# Take the kit's spinit as the run's .spiceinit, since the kit models need ngbehavior=hsa.
# xschem writes the top cell with its .subckt lines commented out and an .end, so
# restore the subcircuit before the wrapper includes it.
logic-count: netlists logic
	@mkdir -p $(COUNT_DIR) $(HOME)/.xschem
	cp $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit $(COUNT_DIR)/.spiceinit
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		build/netlist/clock_comparator.spice > $(COUNT_DIR)/clock_comparator.spice
	{ head -n 1 benches/logic_count.sp; \
	  echo '.lib $(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice $(CORNER)'; \
	  echo '.temp $(TEMP)'; \
	  echo '.include $(COUNT_DIR)/clock_comparator.spice'; \
	  echo '.include $(LOGIC)'; \
	  echo '.include $(KIT_CELLS)'; \
	  $(if $(SOLVER),echo '.options $(SOLVER)';) \
	  tail -n +2 benches/logic_count.sp; } > $(COUNT_DIR)/run.sp
	SPICE_USERINIT_DIR=$(COUNT_DIR) ngspice -b $(COUNT_DIR)/run.sp

test: netlists
	python3 -m pytest -v tests

whole: all
	signoff sim signoff/frontend.toml whole --corner tt

# run the block benches at the crossings and write doc/crossings.rst
JOBS ?= 4
crossings: all
	python3 scripts/crossings.py --jobs $(JOBS)

clean:
	rm -rf build
