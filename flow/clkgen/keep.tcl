# ==============================================================================
# keep.tcl  connects supplies and marks every instance dont_touch
# ==============================================================================

# global_connect skips dont_touch instances, so the supply pins are connected
# here first. Without this the cells keep open VDD and VSS pins to the end.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
puts "dont_touch on [llength [get_cells *]] instances"
