# Ovaret build and run targets

SHELL := /bin/bash
CONFIG := signoff/ovaret.toml
CORE_CONFIG := signoff/core.toml
BUILD := build

.PHONY: all build gds typ plots corners layout layout_figure model aer datasheet tables check test clean

all: build

# Handshake controller for ngspice
# vlnggen names its library after the first .v file and can exit 0 on a
# failed build, so the old library is removed first and the new one checked.
# The clock gate is the kit's own functional model, read in place as a
# library so that only the cells the controller uses are built.
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_MODELS := -DFUNCTIONAL -DUNIT_DELAY= --timescale 1ns/1ps \
	-v $(CELL_VERILOG)/primitives.v -v $(CELL_VERILOG)/sky130_fd_sc_hd.v

build: $(BUILD)/aer_cosim.so $(BUILD)/aer_handshake.spice

$(BUILD)/aer_cosim.so: rtl/aer_cosim.sv rtl/aer_handshake.sv
	mkdir -p $(BUILD)
	rm -f $@
	ln -sf ../rtl/aer_cosim.sv $(BUILD)/aer_cosim.v
	cd $(BUILD) && ngspice vlnggen -- -j 2 --top-module aer_cosim aer_cosim.v ../rtl/aer_handshake.sv $(CELL_MODELS) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@

# Controller as standard-cell transistors
$(BUILD)/aer_handshake.spice: rtl/aer_handshake.sv scripts/aer_netlist.tcl
	mkdir -p $(BUILD)
	tclsh scripts/aer_netlist.tcl $@

# Whole channel at typical
typ: build
	tclsh scripts/run_typ.tcl

# Committed plots of the typical run and the drawn core
plots: typ layout_figure
	cp $(BUILD)/typ/typ_waves.png doc/typ_waves.png

# Corners, mismatch, loops and supply injection
corners: build gds
	signoff run $(CONFIG) --only spec

# Drawn core
# Magic can report a script error and still exit 0, so the old GDS is
# removed first and each new one checked.
gds:
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -T sky130A layout/core.tcl > $(BUILD)/layout/magic.log 2>&1 || { cat $(BUILD)/layout/magic.log; exit 1; }
	for cell in highpass lowpass_pair core; do test -f $(BUILD)/layout/$$cell.gds || { tail -20 $(BUILD)/layout/magic.log; exit 1; }; done

# DRC, LVS and extraction of the drawn core
layout: gds
	signoff run $(CORE_CONFIG) --only drawn

# Figure of the drawn core
layout_figure: gds
	tclsh scripts/core_figure.tcl $(BUILD)/layout/core.gds doc/core_layout.png

# Real-number model
# The model bench fits the blocks at typical and compares the model with the
# transistor channel; the records then use that fit.
MODEL_RUN := $(BUILD)/model
model: build gds
	rm -rf $(MODEL_RUN)
	signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN)
	tclsh scripts/model_records.tcl $(MODEL_RUN)/spec/model/tt/fitted.params $(MODEL_RUN)/records

# Logic bench, reset test and flow
aer:
	tclsh scripts/aer_bench.tcl
	tclsh scripts/aer_reset.tcl
	tclsh scripts/aer_flow.tcl

# Datasheet curves from the last sign-off run and the model records
datasheet:
	tclsh scripts/datasheet_plots.tcl $(BUILD)/signoff/ovaret/spec $(MODEL_RUN)/records

# Characteristics table of the last sign-off run, into the README and the datasheet
tables:
	tclsh scripts/characteristics.tcl $(BUILD)/signoff/ovaret/spec README.md doc/datasheet.md

# Project tests alone
check: build gds
	tclsh tests/all.tcl

# Project tests and the whole sign-off of each configuration
test: build gds
	tclsh tests/all.tcl
	status=0; \
	signoff run $(CORE_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
