# ----------------------------------------------------------------------------
# make_tracks.tcl : routing tracks from the technology LEF
# ----------------------------------------------------------------------------

# The platform's own script puts Metal2 at a 0.42 um pitch, off the 0.48 um
# grid of the technology LEF and of the library's pins, so every routing layer
# takes its pitch and offset from the LEF instead.
foreach layer [[ord::get_db_tech] getLayers] {
    if {[$layer getType] ne "ROUTING"} {
        continue
    }
    set pitch  [ord::dbu_to_microns [$layer getPitch]]
    set offset [ord::dbu_to_microns [$layer getOffset]]

    make_tracks [$layer getName] \
        -x_pitch  $pitch  -y_pitch  $pitch \
        -x_offset $offset -y_offset $offset
}
