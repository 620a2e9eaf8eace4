# Kahlift ctrl timing at one corner

# Check the inputs
foreach name {CTRL_CORNER CTRL_LIBERTY CTRL_RESULTS CTRL_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "corner: $name is not set"
        exit 1
    }
}
set corner $::env(CTRL_CORNER)
set results $::env(CTRL_RESULTS)

# Load the routed block with this corner's Liberty alone
read_liberty $::env(CTRL_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Check that every driver has parasitics
with_output_to_variable annotation { report_parasitic_annotation }
if {![regexp {Found 0 unannotated drivers} $annotation]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
    puts stderr $annotation
    error "corner $corner: parasitics missing on some drivers"
}

# Check that the constraints cover every endpoint
with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
    puts stderr $problems
    error "corner $corner: check_setup found problems"
}

# Check that the 5 % derate was read
# OpenSTA writes a derate back as one line for cells and nets when both match.
set written $results/corner_$corner.sdc
write_sdc $written
set handle [open $written]
set constraints [read $handle]
close $handle
foreach {edge factor} {early 0.9500 late 1.0500} {
    if {![regexp -line "^set_timing_derate -$edge $factor\$" $constraints]} {
        error "corner $corner: no $edge derate of $factor on cells and nets"
    }
}

# Report the worst path of each group
puts "corner $corner"
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap} -digits 3

# Report the worst slew and load, then the CMP pin's own
puts "design rule checks"
report_check_types -max_slew -max_capacitance -max_fanout
report_check_types -max_slew -max_capacitance -net cmp
puts "end of design rule checks"
puts "end of corner $corner"
