# Kahlift ctrl routed netlist with supplies

if {![info exists ::env(CTRL_RESULTS)] || $::env(CTRL_RESULTS) eq ""} {
    puts stderr "netlist: CTRL_RESULTS is not set"
    exit 1
}
set results $::env(CTRL_RESULTS)

# Write the final database's netlist with every cell on its supplies
read_db $results/6_final.odb
write_verilog -include_pwr_gnd $results/6_final_pg.v
puts "netlist: wrote $results/6_final_pg.v"
