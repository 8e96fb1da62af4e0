# ----------------------------------------------------------------------------
# gds.tcl : GDS of one cell from its Magic layout
# ----------------------------------------------------------------------------

source magic/cell.tcl

set cell    $::env(CELL)
set target  build/gds/$cell.gds

load_cell gds.tcl $cell
file mkdir [file dirname $target]
gds write $target
quit -noprompt
