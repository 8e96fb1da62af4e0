# ----------------------------------------------------------------------------
# keep_cells.tcl : library instances kept from resizing and removal
# ----------------------------------------------------------------------------

# The resizer may swap an inverter for a kit one of the same function, and
# signoff's routed check needs every row cell of the library in the block.
set library_cells [get_cells -hierarchical -filter "ref_name =~ cu_*"]
if {[llength $library_cells] == 0} {
    error "keep_cells: the netlist holds no cu_ cell"
}

# Supplies first, because global_connect skips instances marked dont_touch
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch $library_cells
puts "keep_cells: [llength $library_cells] library instances kept"
