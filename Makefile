# Kahlift build

SHELL := /bin/bash
BUILD := build
YOSYS ?= yosys
PYTHON ?= python3
NGSPICE ?= ngspice
CONFIGS := signoff/sense.toml signoff/pump.toml signoff/cout.toml signoff/phase_gen.toml signoff/kahlift.toml

# Run the configurations side by side, then print each log and fail if any run did
# The drawn blocks' own configurations take two jobs each, so that the rail's keeps the cores.
SIGNOFF_RUNS := runs=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "signoff: starting $$config, log in $(BUILD)/signoff_$$name.log"; \
	  jobs=$$([ $$name = kahlift ] || echo "-j 2"); \
	  signoff run $$jobs $$config > $(BUILD)/signoff_$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	status=0; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  echo "signoff: $${run\#*:} finished"; cat $(BUILD)/signoff_$${run\#*:}.log; \
	done; \
	exit $$status

# Corners as name:process:VDD:VIN:temperature
CORNERS ?= tt:tt:1.8:3.3:27 ss_cold:ss:1.62:3.0:-40 ff_hot:ff:1.98:3.6:125

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RAIL_NETLISTS := spice/kahlift.spice spice/pump.spice spice/cout.spice spice/phase_gen.spice spice/level_up.spice spice/pulldown.spice \
	spice/level_down.spice spice/sense.spice spice/test_mux.spice \
	$(BUILD)/ctrl/ctrl.spice benches/include/load.spice
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

.PHONY: all setup ctrl bench layout extract picture plots crossings check test signoff main logic logic_gates flow flow_report level_shift precharge_pnp ctrl_tran clean

all: setup flow ctrl layout extract bench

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

# Run the whole rail at typical through the load step, and plot it
main: all
	$(PYTHON) scripts/main_run.py $(BUILD)/main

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

# Draw every drawn block, each by its own script with the shared parts
DRAWN := sense pump cout phase_gen

layout: $(DRAWN:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py layout/parts.py
	@mkdir -p $(BUILD)/gds
	$(PYTHON) layout/$*.py $@

# Prepare the power stage's extractions for the rail benches
# The pump's fingers are merged into devices with m, as its schematic gives them. The phase
# generator's coupling capacitors land on ground net by net, because as couplings they made
# every pumping rail run 40 to 70 % slower. Their own configurations simulate Magic's
# netlists as extracted.
RAIL_EXTRACTIONS := $(BUILD)/extracted/pump_rail.spice $(BUILD)/extracted/phase_gen_rail.spice

extract: $(RAIL_EXTRACTIONS)

$(BUILD)/extracted/pump_rail.spice: $(BUILD)/gds/pump.gds spice/pump.spice scripts/reduce_extraction.py
	signoff extract signoff/pump.toml pump
	$(PYTHON) scripts/reduce_extraction.py $(BUILD)/extracted/pump.spice $@ --merge-fingers

$(BUILD)/extracted/phase_gen_rail.spice: $(BUILD)/gds/phase_gen.gds spice/phase_gen.spice scripts/reduce_extraction.py
	signoff extract signoff/phase_gen.toml phase_gen
	$(PYTHON) scripts/reduce_extraction.py $(BUILD)/extracted/phase_gen.spice $@ --ground-couplings VSS

# Draw the pictures of the sense core and the power stage for the documents
picture: doc/img/sense_layout.png doc/img/power_stage_layout.png

doc/img/sense_layout.png: $(BUILD)/gds/sense.gds layout/picture.py
	@mkdir -p doc/img
	$(PYTHON) layout/picture.py $< $@

$(BUILD)/gds/power_stage.gds: $(BUILD)/gds/phase_gen.gds $(BUILD)/gds/pump.gds $(BUILD)/gds/cout.gds layout/power_stage.py
	$(PYTHON) layout/power_stage.py $(BUILD)/gds/phase_gen.gds $(BUILD)/gds/pump.gds $(BUILD)/gds/cout.gds $@

doc/img/power_stage_layout.png: $(BUILD)/gds/power_stage.gds layout/picture.py
	@mkdir -p doc/img
	$(PYTHON) layout/picture.py $< $@

# Run the datasheet's benches at typical and draw its plots
plots: all picture
	$(PYTHON) scripts/plots.py $(BUILD)/plots doc/img

# Run each block's shortest bench at the crossings and keep signoff's table
# The block decks carry their own corner lines for plain runs, so each gets a
# copy that takes VIN from vdd and the logic supply from vlogic.
CROSSING_DECKS := pump_open_loop level_shift comparator_dc comparator_latency comparator_nobias test_mux_leak ctrl_tran

$(BUILD)/crossings/%.sp: benches/blocks/%.sp
	@mkdir -p $(BUILD)/crossings
	sed -e '/^\.lib .*sky130\.lib\.spice [a-z]*$$/d' -e '/^\.temp [-0-9]*$$/d' \
	    -e 's|^\.param vdd_v=[0-9.]* vin_v=[0-9.]*$$|.param vdd_v={vlogic} vin_v={vdd}|' \
	    -e 's|^\.include \.\./\.\./|.include |' -e 's|^\.include \([a-z_]*\.cir\)$$|.include benches/blocks/\1|' $< > $@
	@grep -q '^\.param vdd_v={vlogic} vin_v={vdd}$$' $@ || { echo "$<: no corner line to replace"; rm $@; exit 1; }

CROSSING_JOBS ?= 2

crossings: ctrl layout bench $(CROSSING_DECKS:%=$(BUILD)/crossings/%.sp)
	signoff run -j $(CROSSING_JOBS) signoff/crossings.toml; status=$$?; \
	{ echo "# Block benches at the crossings"; echo; \
	  echo "Generated by \`make crossings\` from \`signoff run signoff/crossings.toml\`, which holds the crossings, the benches' supplies and the rows. Do not edit it by hand."; echo; \
	  cat $(BUILD)/signoff/crossings/spec/table.md; } > doc/crossings.md; exit $$status

# Print the trip sigma of 300 mismatch samples of the extracted sense core
.PHONY: trip_sigma_300
trip_sigma_300: layout
	signoff sim -j 2 signoff/sense.toml trip --corner tt --samples 300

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
		flow/ctrl/corner.tcl flow/ctrl/netlist.tcl flow/ctrl/cts.tcl scripts/flow.sh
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
