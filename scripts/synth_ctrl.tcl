# Kahlift ctrl synthesis

# Find the cell library under PDK_ROOT
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "synth_ctrl: PDK_ROOT is not set"
    exit 1
}
set liberty "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
if {![file isfile $liberty]} {
    puts stderr "synth_ctrl: no sky130_fd_sc_hd library under PDK_ROOT=$::env(PDK_ROOT) (looked for $liberty)"
    exit 1
}

# Read the cell library as black boxes
yosys read_liberty -lib $liberty

# Read and elaborate the logic
yosys read_slang rtl/ctrl.sv --top ctrl
yosys hierarchy -check -top ctrl

# Map generic logic
yosys synth -top ctrl -flatten

# Map onto the hd cells
# Keep the lpflow, probe and clock-tree cells out of the logic, as a stock flow does.
yosys dfflibmap -dont_use *lpflow* -dont_use *probe* -liberty $liberty
yosys abc -dont_use *lpflow* -dont_use *probe* -dont_use *clkbuf* -dont_use *clkinv* -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# Check and report
yosys check -assert
yosys stat -liberty $liberty

# Write the gate-level Verilog with the RTL's bus ports
yosys write_verilog -noattr build/ctrl/ctrl_syn.v

# Split buses into single-bit ports for the netlister
yosys splitnets -ports
yosys opt_clean -purge
yosys write_json build/ctrl/ctrl.json
