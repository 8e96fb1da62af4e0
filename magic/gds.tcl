# ----------------------------------------------------------------------------
# gds.tcl : GDS of one cell from its Magic layout
# ----------------------------------------------------------------------------

source magic/cell.tcl

set cell    $::env(CELL)
set folder  layout
set target  build/gds/$cell.gds

# A study input lies outside layout/ and keeps its GDS apart from the library's
if {[info exists ::env(LAYOUT)]} {
    set folder $::env(LAYOUT)
}
if {[info exists ::env(GDS)]} {
    set target $::env(GDS)
}

load_cell gds.tcl $cell $folder
file mkdir [file dirname $target]
gds write $target
quit -noprompt
