# Kahlift build

SHELL := /bin/bash
BUILD := build
YOSYS ?= yosys
PYTHON ?= python3
NGSPICE ?= ngspice
CONFIGS := signoff/sense.toml signoff/kahlift.toml

# Run every configuration, even after one fails, and fail if any did
SIGNOFF_RUNS := status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Corners as name:process:VDD:VIN:temperature
CORNERS ?= tt:tt:1.8:3.3:27 ss_cold:ss:1.62:3.0:-40 ff_hot:ff:1.98:3.6:125

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RAIL_NETLISTS := spice/kahlift.spice spice/pump.spice spice/phase_gen.spice spice/level_up.spice spice/pulldown.spice \
	spice/level_down.spice spice/sense.spice spice/test_mux.spice \
	$(BUILD)/ctrl/ctrl.spice benches/include/load.spice
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

.PHONY: all setup ctrl bench layout picture plots crossings check test signoff main logic logic_gates flow flow_report level_shift precharge_pnp ctrl_tran clean

all: setup flow ctrl layout bench

# Install the Python packages that the scripts and tests import
setup: $(BUILD)/setup.stamp

$(BUILD)/setup.stamp: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# Run the tests, then the whole sign-off of both configurations
check: all
	$(PYTHON) -m pytest -q
	$(SIGNOFF_RUNS)

test: setup
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF_RUNS)

# Run the whole rail at typical, start-up through the load step
main: all
	signoff sim signoff/kahlift.toml load_step --corner tt

# List the nodes that the stress check reads
bench: $(BUILD)/bench/stress_save.spice

$(BUILD)/bench/stress_save.spice: benches/include/rail.spice $(RAIL_NETLISTS) kahlift/netlist.py kahlift/savelist.py
	@mkdir -p $(BUILD)/bench
	$(PYTHON) -m kahlift.savelist $@ benches/include/rail.spice $(RAIL_NETLISTS)

# Netlist the control logic from the flow's routed block
# The rail benches, the gate-level logic benches and the layout all use this one
# netlist, so ctrl is never synthesised apart from the flow.
ctrl: $(BUILD)/ctrl/ctrl.spice

$(BUILD)/ctrl/ctrl.json: $(BUILD)/flow/flow.stamp scripts/synth_ctrl.tcl
	@mkdir -p $(BUILD)/ctrl
	cp $(BUILD)/flow/results/sky130hd/ctrl/base/6_final.v $(BUILD)/ctrl/ctrl_routed.v
	cp $(BUILD)/flow/results/sky130hd/ctrl/base/6_final_pg.v $(BUILD)/ctrl/ctrl_routed_pg.v
	@echo "reading the routed netlist with yosys"
	CTRL_VERILOG=$(BUILD)/ctrl/ctrl_routed_pg.v CTRL_JSON=$@ TMPDIR=/tmp \
		$(YOSYS) -q -l $(BUILD)/ctrl/yosys.log -c scripts/synth_ctrl.tcl
	@echo "yosys log in $(BUILD)/ctrl/yosys.log"

$(BUILD)/ctrl/ctrl.spice: $(BUILD)/ctrl/ctrl.json scripts/netlist_ctrl.py
	$(PYTHON) scripts/netlist_ctrl.py $< $@ --cells $(BUILD)/ctrl/ctrl_cells.spice

# Draw the sense core
layout: $(BUILD)/gds/sense.gds

$(BUILD)/gds/sense.gds: layout/sense.py
	@mkdir -p $(BUILD)/gds
	$(PYTHON) layout/sense.py $@

# Draw the picture of the sense core for the documents
picture: doc/img/sense_layout.png

doc/img/sense_layout.png: $(BUILD)/gds/sense.gds layout/picture.py
	@mkdir -p doc/img
	$(PYTHON) layout/picture.py $< $@

# Run the datasheet's benches at typical and draw its plots
plots: all picture
	$(PYTHON) scripts/plots.py $(BUILD)/plots doc/img

# Run each block's shortest bench at the crossings and write the table
crossings: ctrl
	$(PYTHON) scripts/crossings.py doc/crossings.md

# Run the testbench in Icarus on the RTL and on the routed gates
logic: ctrl
	@mkdir -p $(BUILD)/logic
	$(IVERILOG) -o $(BUILD)/logic/loop_rtl.vvp tests/logic/ctrl_tb.sv tests/logic/rail_model.sv rtl/ctrl.sv
	$(IVERILOG) -o $(BUILD)/logic/loop_gates.vvp tests/logic/ctrl_tb.sv tests/logic/rail_model.sv $(BUILD)/ctrl/ctrl_routed.v
	$(IVERILOG) -o $(BUILD)/logic/reset_gates.vvp tests/logic/ctrl_reset_tb.sv $(BUILD)/ctrl/ctrl_routed.v
	$(IVERILOG) -o $(BUILD)/logic/reset_rtl.vvp tests/logic/ctrl_reset_tb.sv rtl/ctrl.sv
	tests/logic/run.sh $(BUILD)/logic loop_rtl loop_gates reset_gates reset_rtl

logic_gates: ctrl
	@mkdir -p $(BUILD)/logic
	$(IVERILOG) -o $(BUILD)/logic/loop_gates.vvp tests/logic/ctrl_tb.sv tests/logic/rail_model.sv $(BUILD)/ctrl/ctrl_routed.v
	tests/logic/run.sh $(BUILD)/logic loop_gates

# Run the control logic through the stock OpenROAD flow
flow: $(BUILD)/flow/flow.stamp

$(BUILD)/flow/flow.stamp: rtl/ctrl.sv flow/ctrl/config.mk flow/ctrl/constraint.sdc flow/ctrl/keep.tcl \
		flow/ctrl/corner.tcl flow/ctrl/netlist.tcl scripts/flow.sh
	scripts/flow.sh $(BUILD)/flow

# Print the route violations and the slack at each corner of the netlisted run
flow_report: ctrl
	$(PYTHON) scripts/flow_report.py $(BUILD)/flow --netlist $(BUILD)/ctrl/ctrl_routed.v \
		--netlist $(BUILD)/ctrl/ctrl_routed_pg.v

# Run a block bench at every corner
# Each corner gets its own copy of the deck under build/benches, two folders
# deep like benches/blocks, so the deck's relative includes still resolve.
define run_corners
	@mkdir -p $(BUILD)/benches
	@for row in $(CORNERS); do \
	  IFS=: read -r name process vdd vin temp <<< "$$row"; \
	  deck=$(BUILD)/benches/$(1)_$$name.sp; \
	  sed -e "s|/opt/pdk/|$(PDK_ROOT)/|g" \
	      -e "s|^\(\.lib .*sky130.lib.spice\) tt$$|\1 $$process|" \
	      -e "s|^\.param vdd_v=1.8 vin_v=3.3$$|.param vdd_v=$$vdd vin_v=$$vin|" \
	      -e "s|^\.temp 27$$|.temp $$temp|" benches/blocks/$(1).sp > $$deck; \
	  echo "running $(1) at $$name"; \
	  $(NGSPICE) -b $$deck > $(BUILD)/benches/$(1)_$$name.log 2>&1 || exit 1; \
	  echo "corner = $$name"; \
	  grep -E '^[a-z0-9_]+ = ' $(BUILD)/benches/$(1)_$$name.log; \
	done
endef

level_shift:
	$(call run_corners,level_shift)

# Show the old precharge diode's substrate current as the kit's vertical PNP
precharge_pnp:
	$(call run_corners,precharge_pnp)

ctrl_tran: ctrl
	$(call run_corners,ctrl_tran)

clean:
	rm -rf $(BUILD)
