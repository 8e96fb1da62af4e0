# ----------------------------------------------------------------------------
# cell.tcl : load one hand-drawn cell for the batch scripts
# ----------------------------------------------------------------------------

# Loads FOLDER/CELL.mag, layout/ unless given, and fails the batch run when it
# is missing or empty. A missing file would load as an empty new cell, so it is
# refused first.
proc load_cell {script cell {folder layout}} {
    set source $folder/$cell.mag
    if {![file exists $source]} {
        puts stderr "$script: no layout $source"
        exit 1
    }
    load $source
    select top cell
    if {[box width] == 0} {
        puts stderr "$script: $source is empty"
        exit 1
    }
    return $source
}
