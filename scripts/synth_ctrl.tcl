# Kahlift ctrl routed netlist import

# Find the cell views under PDK_ROOT
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "synth_ctrl: PDK_ROOT is not set"
    exit 1
}
set views "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox_pp.v"
if {![file isfile $views]} {
    puts stderr "synth_ctrl: no sky130_fd_sc_hd cell views under PDK_ROOT=$::env(PDK_ROOT) (looked for $views)"
    exit 1
}

# Check the input and output paths
foreach name {CTRL_VERILOG CTRL_JSON} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "synth_ctrl: $name is not set"
        exit 1
    }
}
if {![file isfile $::env(CTRL_VERILOG)]} {
    puts stderr "synth_ctrl: no routed netlist at $::env(CTRL_VERILOG)"
    exit 1
}

# Read the cells with their supply pins as black boxes
yosys read_verilog -lib $views

# Read the flow's routed netlist as it stands
# Nothing is synthesised or optimised, so every instance and net name of the
# routed block reaches the transistor netlist unchanged.
yosys read_verilog $::env(CTRL_VERILOG)
yosys hierarchy -check -top ctrl

# Check for undriven, multiply driven and unknown nets
yosys check -assert
yosys stat

# Split buses into single-bit ports for the netlister
yosys splitnets -ports
yosys write_json $::env(CTRL_JSON)
