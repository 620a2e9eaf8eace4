# Kahlift ctrl kept cells

# Tie cmp_driver to the supplies
# global_connect skips a dont_touch instance, so its supply pins must be
# connected before it is marked.
add_global_connection -net VDD -inst_pattern {^cmp_driver$} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -inst_pattern {^cmp_driver$} -pin_pattern {^(VGND|VNB)$} -ground
global_connect

# Carry the RTL's keep on cmp_driver into the database
# Without it the placer's remove_buffers takes out cmp_driver and puts the
# CMP pin's load back on the sample net. The clock gate is left free,
# because the tree builder must reconnect its clock pin.
set_dont_touch [get_cells cmp_driver]
set_dont_touch [get_nets cmp]
