# ----------------------------------------------------------------------------
# lines.tcl : draw and extract the clock study's test lines
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. char measure.tcl]

# ============================================================================
# Slice template
# ============================================================================

# Coordinates are in um from the lower left corner of a slice
set site         0.48
set bit_pitch    6.24
set bit_lengths  {12.48 24.96}

# Metal2 straps of one bit as x from the bit's left edge and y span
set strap_d {0.38 0.58 0.46 3.78}
set strap_q {5.18 5.38 0.00 3.18}

# ============================================================================
# Drawing
# ============================================================================

proc shape {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Pieces of one net carry the same label and are joined by name in the
# netlist, which Magic warns about and which is what is wanted here
proc net {layer x1 y1 x2 y2 name} {
    shape $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Rails, wells and taps of every slice, as doc/specification.md section 3
# gives them. The taps tie the substrate to VSS and the NWell to VDD, so
# that capacitance to either lands on a rail as in a real slice.
proc draw_template {width} {
    shape nwell -0.24 1.75 [expr {$width + 0.24}] 4.17
    shape psubdiff 0 -0.15 $width 0.15
    shape nsubdiff 0 3.63 $width 3.93
    set sites [expr {round($width / $::site)}]
    for {set index 0} {$index < $sites} {incr index} {
        set centre [expr {0.24 + $index * $::site}]
        shape psubdiffcont [expr {$centre - 0.08}] -0.08 [expr {$centre + 0.08}] 0.08
        shape nsubdiffcont [expr {$centre - 0.08}] 3.70 [expr {$centre + 0.08}] 3.86
    }
    net metal1 0 -0.22 $width 0.22 VSS
    net metal1 0 3.56 $width 4.00 VDD
}

proc draw_strap {left strap name} {
    lassign $strap x1 x2 y1 y2
    net metal2 [expr {$left + $x1}] $y1 [expr {$left + $x2}] $y2 $name
}

# D and Q straps of every bit, the Metal2 that the template fixes
proc draw_pins {length} {
    for {set left 0.0} {$left < $length - 0.01} {set left [expr {$left + $::bit_pitch}]} {
        draw_strap $left $::strap_d D
        draw_strap $left $::strap_q Q
    }
}

# Metal2 of a bit of cu_dff2_mb as drawn, from its bit 0 at x = 3.84. The
# four inner straps and their jogs are data nets, all named DATA.
set today_metal2 {
    0.89 1.09 0.46 3.18
    2.26 2.46 0.46 3.18
    2.77 2.97 0.46 3.18
    4.14 4.34 0.46 3.18
    1.30 1.50 1.67 2.40
    1.30 2.46 2.20 2.40
    1.85 2.05 1.25 1.97
    0.89 2.05 1.25 1.45
    3.18 3.38 1.67 2.40
    3.18 4.34 2.20 2.40
    3.73 3.93 1.25 1.97
    2.77 3.93 1.25 1.45
}

# Metal1 of the same bit other than its phase lines: the data gates'
# contact track, the contacts of the NMOS and PMOS rows, and the straps
# that join sources to the rails
set today_metal1 {
    1.03 1.55 1.71 1.93 DATA
    1.80 2.32 1.71 1.93 DATA
    2.91 3.43 1.71 1.93 DATA
    3.68 4.20 1.71 1.93 DATA
    0.33 0.63 0.43 0.73 D
    0.84 1.14 0.43 0.73 DATA
    2.21 2.51 0.43 0.73 DATA
    2.72 3.02 0.43 0.73 DATA
    4.09 4.39 0.43 0.73 DATA
    5.13 5.43 0.43 0.73 Q
    1.72 1.98 0.22 0.73 VSS
    3.60 3.86 0.22 0.73 VSS
    4.64 4.90 0.22 0.73 VSS
    5.66 5.92 0.22 0.73 VSS
    0.33 0.63 2.91 3.21 D
    0.84 1.14 2.91 3.21 DATA
    2.21 2.51 2.91 3.21 DATA
    2.72 3.02 2.91 3.21 DATA
    4.09 4.39 2.91 3.21 DATA
    5.13 5.43 2.91 3.21 Q
    1.72 1.98 2.91 3.56 VDD
    3.60 3.86 2.91 3.56 VDD
    4.64 4.90 2.91 3.56 VDD
    5.66 5.92 2.91 3.56 VDD
}

proc draw_today_bits {length} {
    draw_pins $length
    for {set left 0.0} {$left < $length - 0.01} {set left [expr {$left + $::bit_pitch}]} {
        foreach {x1 x2 y1 y2} $::today_metal2 {
            net metal2 [expr {$left + $x1}] $y1 [expr {$left + $x2}] $y2 DATA
        }
        foreach {x1 x2 y1 y2 name} $::today_metal1 {
            net metal1 [expr {$left + $x1}] $y1 [expr {$left + $x2}] $y2 $name
        }
    }
}

# ============================================================================
# Structures
# ============================================================================

# Metal1 phase lines of cu_dff2_mb, 0.16 um wide, from the bottom up: LCK_P
# and LCK_N below the contact track, LCK_P and LCK_N above it. The victim is
# the upper LCK_P line, with LCK_N 0.30 um above it and the contact track
# 0.18 um below, behind which the lower LCK_N line lies 0.58 um away. The
# lower LCK_P line is the victim's own net under the name PARTNER.
proc m1_phase_today {length} {
    draw_template $length
    draw_today_bits $length
    net metal1 0 0.92 $length 1.08 PARTNER
    net metal1 0 1.37 $length 1.53 OPPOSITE
    net metal1 0 2.11 $length 2.27 PHASE
    net metal1 0 2.57 $length 2.73 OPPOSITE
}

# One line per phase. The upper LCK_N line is gone, so the opposite phase
# lies 0.58 um away behind the contact track, and the same phase's second
# line is gone with it.
proc m1_phase_apart {length} {
    draw_template $length
    draw_today_bits $length
    net metal1 0 1.37 $length 1.53 OPPOSITE
    net metal1 0 2.11 $length 2.27 PHASE
}

# D and Q together cover every height of a bit, so a horizontal Metal2 line
# cannot pass one. A Metal2 phase is a vertical stub from a Metal3 phase down
# to the gates, here on a site track with quiet straps on both neighbouring
# tracks. Its length is the one the study varies, from y = 0.60 up.
proc m2_phase {length} {
    draw_template $::bit_pitch
    draw_pins $::bit_pitch
    net metal2 1.82 0.46 2.02 3.18 DATA
    net metal2 2.30 0.60 2.50 [expr {0.60 + $length}] PHASE
    net metal2 2.78 0.46 2.98 3.18 DATA
}

# Metal3 lines on the tracks at 1.26, 1.68 and 2.10 um, 0.20 um wide
proc m3_between {length} {
    draw_template $length
    draw_pins $length
    net metal3 0 1.16 $length 1.36 LOWER
    net metal3 0 1.58 $length 1.78 PHASE
    net metal3 0 2.00 $length 2.20 UPPER
}

proc m3_one_side {length} {
    draw_template $length
    draw_pins $length
    net metal3 0 1.58 $length 1.78 PHASE
    net metal3 0 2.00 $length 2.20 UPPER
}

# CK on the lowest track whose wire stays inside the slice, 0.42 um, as the
# track at y = 0 would cross the bottom edge. The tracks at 0.84 and 1.26 um
# stay empty. The third track inward, 1.68 um, carries a line, as the
# study's plan is free to use it.
proc ck_edge {length} {
    draw_template $length
    draw_pins $length
    net metal3 0 0.32 $length 0.52 CK
    net metal3 0 1.58 $length 1.78 INWARD
}

# The two phases of the new plan, on tracks 4 and 6 at 1.68 and 2.52 um
# with track 5 empty between them. The victim is the lower one.
proc m3_phase_apart {length} {
    draw_template $length
    draw_pins $length
    net metal3 0 1.58 $length 1.78 PHASE
    net metal3 0 2.42 $length 2.62 OPPOSITE
}

set plan [dict create \
    m1_phase_today $bit_lengths \
    m1_phase_apart $bit_lengths \
    m2_phase       {1.20 2.40} \
    m3_between     $bit_lengths \
    m3_one_side    $bit_lengths \
    m3_phase_apart $bit_lengths \
    ck_edge        $bit_lengths]

# ============================================================================
# Extraction
# ============================================================================

# The commands of signoff's extract.tcl, in a fresh Magic in the run folder
proc extraction_script {gds cell} {
    return [join [list \
        "crashbackups stop" \
        "if \{\[catch \{" \
        "drc off" \
        "gds read [list $gds]" \
        "if \{\[cellname list exists [list $cell]\] eq 0\} \{ error \{the cell was not read\} \}" \
        "load [list $cell]" \
        "select top cell" \
        "expand" \
        "puts \"UNIT \[cif scale out\]\"" \
        "extract do local" \
        "ext2spice lvs" \
        "ext2spice hierarchy off" \
        "ext2spice subcircuit top on" \
        "ext2spice cthresh 0" \
        "extract no resistance" \
        "extract do aliases" \
        "extract all" \
        "ext2spice -o flat.spice" \
        "\} problem\]\} \{ puts \"Error: \$problem\" \} else \{ puts \"\\nSCRIPT FINISHED\" \}" \
        "quit -noprompt"] "\n"]\n
}

# Magic leaves its exit code at 0 on a failed script, so the log's closing
# line and the netlist decide
proc extract_line {folder gds cell} {
    measure::write_text [file join $folder extract.tcl] [extraction_script $gds $cell]
    set magicrc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    set command "cd [list $folder] && magic -dnull -noconsole -rcfile [list $magicrc] extract.tcl"
    if {[catch {exec sh -c "$command > extract.log 2>&1 < /dev/null"} problem]} {
        error "Magic stopped on $cell: $problem"
    }
    set log [measure::read_text [file join $folder extract.log]]
    if {![string match "*SCRIPT FINISHED*" $log] || [string match "*\nError: *" $log]} {
        error "extraction of $cell did not finish, see [file join $folder extract.log]"
    }
    if {![file exists [file join $folder flat.spice]]} {
        error "extraction of $cell wrote no flat.spice"
    }
}

# ============================================================================
# Run
# ============================================================================

proc draw_and_extract {output structures} {
    foreach structure $structures {
        if {![dict exists $::plan $structure]} {
            error "no test structure $structure"
        }
        foreach length [dict get $::plan $structure] {
            set folder [file join $output $structure $length]
            set cell   ${structure}_[string map {. p} $length]
            set gds    [file join $folder $cell.gds]
            file delete -force $folder
            file mkdir $folder

            load $cell -silent
            $structure $length
            select top cell
            gds write $gds
            extract_line $folder $gds $cell
            puts "line  $structure $length um"
        }
    }
}

# LINES_FOLDER names the output folder, and LINES_STRUCTURES the structures
# to draw when not all of them
if {[catch {
    foreach name {PDK_ROOT LINES_FOLDER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set structures [dict keys $plan]
    if {[info exists env(LINES_STRUCTURES)] && [string trim $env(LINES_STRUCTURES)] ne ""} {
        set structures $env(LINES_STRUCTURES)
    }
    drc off
    crashbackups stop
    snap internal
    draw_and_extract [file normalize $env(LINES_FOLDER)] $structures
} problem]} {
    puts stderr "lines.tcl: $problem"
    exit 1
}
quit -noprompt
