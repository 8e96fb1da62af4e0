# ----------------------------------------------------------------------------
# gds.tcl : GDS of one cell from its Magic layout
# ----------------------------------------------------------------------------

set cell    $::env(CELL)
set source  layout/$cell.mag
set target  build/gds/$cell.gds

# Load the cell
# A missing file would load as an empty new cell, so it is refused first.
if {![file exists $source]} {
    puts stderr "gds.tcl: no layout $source"
    exit 1
}
load $source
select top cell
if {[box width] == 0} {
    puts stderr "gds.tcl: $source is empty"
    exit 1
}

# Write the stream
file mkdir [file dirname $target]
gds write $target
quit -noprompt
