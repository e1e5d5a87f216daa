# Apurel build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3

SC_HD := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LIBERTY := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(SC_HD)/spice/sky130_fd_sc_hd.spice

LOGIC_SOURCES := rtl/apurel_seq.sv rtl/apurel_logic.sv
LOGIC_BUILD := build/logic

.PHONY: all setup logic logic-bench logic-bench-gates netlists demo test flow crossings clamp-vref supply-split rail-scan data-hold

all: logic netlists

logic: $(LOGIC_BUILD)/apurel_logic.spice $(LOGIC_BUILD)/bench_cells.spice

# Synthesise the logic onto sky130_fd_sc_hd
# abc hangs when TERM is unset or dumb and TMPDIR is a long path.
$(LOGIC_BUILD)/apurel_logic.json: $(LOGIC_SOURCES) scripts/synth.tcl
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp TERM=xterm LIBERTY=$(LIBERTY) SOURCES="$(LOGIC_SOURCES)" BUILD=$(LOGIC_BUILD) \
		yosys -q -l $(LOGIC_BUILD)/yosys.log -c scripts/synth.tcl

# Write the gate netlist as SPICE of kit cells
$(LOGIC_BUILD)/apurel_logic.spice: $(LOGIC_BUILD)/apurel_logic.json scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py --json $< --kit $(KIT_SPICE) --output $@.tmp
	mv $@.tmp $@

logic-bench:
	scripts/logic_bench.sh

logic-bench-gates: logic
	scripts/logic_bench.sh --gates

# Copy the kit cells that drive and load the macro in the benches
# signoff simulates every kit cell from its layout, by the cell list of signoff/kit_cells.toml.
$(LOGIC_BUILD)/bench_cells.spice: $(LOGIC_BUILD)/apurel_logic.spice scripts/bench_cells.py
	$(PYTHON) scripts/bench_cells.py --kit $(KIT_SPICE) --exclude $< --output $@ \
		sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__inv_2

# Install the Python packages that the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Type out the regular netlists and decks again into build/netlists
# signoff's rebuilt check compares them with the committed copies.
netlists:
	@mkdir -p build/netlists/cells build/netlists/benches
	$(PYTHON) scripts/make_array.py --output build/netlists/cells/apurel_array.spice
	$(PYTHON) scripts/make_rowdec.py build/netlists/cells/apurel_rowdec.spice
	$(PYTHON) scripts/make_top.py build/netlists/cells
	$(PYTHON) scripts/make_benches.py build/netlists/benches

# Write and read the macro at the typical corner, and plot it
demo: setup all
	signoff sim signoff/apurel.toml func --corner tt
	$(PYTHON) scripts/plot_func.py build/signoff/apurel.sim.func/spec/func/tt build/func_tt.png

# Unit tests, then the whole sign-off run
# A whole-macro ngspice run holds about 3.7 GB, so the run count follows the free memory.
JOBS ?= $(shell $(PYTHON) scripts/jobs.py)

test: setup all
	$(PYTHON) -m pytest -v tests
	signoff run -j $(JOBS) signoff/apurel.toml

# Run each block's shortest bench and func at the crossings, and write doc/crossings.rst
# MACRO_JOBS caps the whole-macro runs at once, whatever JOBS is.
MACRO_JOBS ?= 1

crossings: logic
	$(PYTHON) scripts/crossings.py --jobs $(JOBS) --macro-jobs $(MACRO_JOBS)

# Place and route the logic with the stock flow
flow:
	scripts/flow.sh

# Sweep the hold and setup of D against the column latches
data-hold: logic
	$(PYTHON) scripts/data_timing.py benches/blocks/data_hold.sp
	signoff sim benches/blocks/periphery.toml data_hold --corner ss,sf,fs,ff

# Search the VREF range that keeps the clamp level within 0.6 to 0.7 V
# Two whole-macro runs, one after the other, at the corners that set the lowest and highest level.
CLAMP_LOW ?= fs:70
CLAMP_HIGH ?= sf:70

clamp-vref: logic
	$(PYTHON) scripts/clamp_vref.py --low $(CLAMP_LOW) --high $(CLAMP_HIGH)

# Split the supply charge of a whole-macro bench by block, with gear integration
# SPLIT_BENCH is power (charge a read and a write cycle) or retention (current a block).
# SPLIT_DEVICES=ctrl, logic or rowdec splits that block device by device as well, into
# build/split_NAME.
SPLIT_BENCH ?= power
SPLIT_CORNER ?= tt
SPLIT_DEVICES ?=

supply-split: logic
	$(PYTHON) scripts/supply_split.py $(SPLIT_BENCH) --corner $(SPLIT_CORNER) \
		$(if $(SPLIT_DEVICES),--devices $(SPLIT_DEVICES) --build build/split_$(SPLIT_DEVICES))

# Save every node of the func bench at one corner and list the nodes that leave VSS or their own
# supply by more than 0.2 V. The raw file of one run takes about 280 MB under build/signoff.
RAIL_CORNER ?= tt

rail-scan: logic
	$(PYTHON) scripts/rail_scan.py --corner $(RAIL_CORNER)
