# ----------------------------------------------------------------------------
# clocked_keeper.tcl : clocked master keeper of the flip-flop slices
# ----------------------------------------------------------------------------

source magic/cell.tcl

# Coordinates are in units of 0.01 um in the frame of bit 0 of cu_dff2_mb.
# A bit is placed by a mirror about x = 7.44 um and an offset along x. The
# script erases the master's keeper, transmission gate and contacts of each
# bit and paints them again, so it may be run on a cell that it has already
# painted.

# ============================================================================
# Painting
# ============================================================================

proc place {mirror offset x0 x1} {
    if {$mirror} {
        return [list [expr {1488 - $x1 + $offset}] [expr {1488 - $x0 + $offset}]]
    }
    return [list [expr {$x0 + $offset}] [expr {$x1 + $offset}]]
}

proc area {mirror offset x0 y0 x1 y1} {
    lassign [place $mirror $offset $x0 $x1] left right
    box values [expr {$left / 100.0}]um [expr {$y0 / 100.0}]um \
        [expr {$right / 100.0}]um [expr {$y1 / 100.0}]um
}

proc draw {mirror offset layer x0 y0 x1 y1} {
    area $mirror $offset $x0 $y0 $x1 $y1
    paint $layer
}

proc clear {mirror offset layers x0 y0 x1 y1} {
    area $mirror $offset $x0 $y0 $x1 $y1
    erase $layers
}

proc redraw_bit {mirror offset} {
    set m $mirror
    set o $offset

    # erase the master half
    clear $m $o ndiff,ndiffc,nmos,pdiff,pdiffc,pmos 552 40 700 100
    clear $m $o pdiff,pdiffc,pmos                   552 270 700 320
    clear $m $o poly,polycont                       546 30 700 335
    clear $m $o poly,polycont                       506 143 536 215
    clear $m $o metal1                              494 80 700 280
    clear $m $o metal1                              600 43 700 321
    clear $m $o metal2,via1,via2                    494 80 655 300
    draw  $m $o poly                                505 143 518 215

    # NMOS row, keeper, clocked device and master gate on narrow necks
    draw $m $o ndiff  552 48 610 63
    draw $m $o ndiff  610 48 640 78
    draw $m $o ndiff  640 48 667 63
    draw $m $o ndiff  667 48 697 78
    draw $m $o nmos   559 48 572 63
    draw $m $o nmos   590 48 603 63
    draw $m $o nmos   647 48 660 63
    draw $m $o ndiffc 617 55 633 71
    draw $m $o ndiffc 674 55 690 71

    # PMOS row, the same
    draw $m $o pdiff  552 302 610 317
    draw $m $o pdiff  610 287 640 317
    draw $m $o pdiff  640 302 667 317
    draw $m $o pdiff  667 287 697 317
    draw $m $o pmos   559 302 572 317
    draw $m $o pmos   590 302 603 317
    draw $m $o pmos   647 302 660 317
    draw $m $o pdiffc 617 294 633 310
    draw $m $o pdiffc 674 294 690 310

    # keeper gate MB, shared by both rows
    draw $m $o poly     559 30 572 48
    draw $m $o poly     559 63 572 302
    draw $m $o poly     559 317 572 335
    draw $m $o poly     542 119 572 149
    draw $m $o polycont 549 126 565 142

    # NMOS clocked gate on LCK
    draw $m $o poly     590 30 603 48
    draw $m $o poly     590 63 603 181
    draw $m $o poly     590 151 620 181
    draw $m $o polycont 597 158 613 174

    # PMOS clocked gate on LCK_N, joined to the master gate
    draw $m $o poly 590 213 603 302
    draw $m $o poly 590 317 603 335
    draw $m $o poly 590 213 660 226

    # master gate, LCK_N below and LCK above
    draw $m $o poly 647 30 660 48
    draw $m $o poly 647 63 660 226
    draw $m $o poly 647 85 700 98
    draw $m $o poly 647 257 660 302
    draw $m $o poly 647 317 660 335
    draw $m $o poly 647 257 700 270

    # inverter gate M, contact moved above the keeper's MB contact
    draw $m $o poly     505 180 535 210
    draw $m $o polycont 512 187 528 203

    # MB to the keeper gate
    draw $m $o metal1 494 119 566 149

    # M from both rows and the inverter gate
    draw $m $o metal1 617 50 633 133
    draw $m $o metal1 617 117 676 133
    draw $m $o metal1 660 117 676 221
    draw $m $o metal1 512 182 528 221
    draw $m $o metal1 512 205 676 221
    draw $m $o metal1 617 205 633 315

    # D contacts and the pin's vias
    draw $m $o metal1 657 43 694 76
    draw $m $o metal1 657 288 694 321
    draw $m $o via1   662 51 682 73
    draw $m $o via1   662 293 682 313

    # LCK down to the NMOS clocked gate
    draw $m $o metal1 590 151 620 181
    draw $m $o via1   595 156 615 176
    draw $m $o metal2 586 147 624 185
    draw $m $o via2   595 158 615 178
}

# Contacts of a pair's master gates. LCK_N's contact sits 0.22 um above the
# D contacts' Metal1. LCK's contact lies under the LCK track at the end of a
# poly spur, so that its Metal2 runs beside neither D nor LCK_N.
proc redraw_pair {offset} {
    set o $offset

    # LCK_N contact above the NMOS gates
    clear 0 $o poly,polycont 700 85 740 130
    clear 0 $o metal1        700 80 740 130
    clear 0 $o via1          705 80 735 130
    draw  0 $o poly          700 85 740 98
    draw  0 $o poly          705 98 735 128
    draw  0 $o polycont      712 105 728 121
    draw  0 $o metal1        705 98 735 128
    draw  0 $o via1          710 103 730 123
    draw  0 $o metal2        710 85 730 130

    # erase the contact above the LCK track
    clear 0 $o poly,polycont    740 238 788 270
    clear 0 $o metal1           745 235 790 275
    clear 0 $o metal2,via1,via2 750 130 790 275
    draw  0 $o poly             740 257 788 270
    draw  0 $o metal3           750 158 790 178

    # LCK spur and contact stack
    draw 0 $o poly     760 188 773 257
    draw 0 $o poly     751 158 781 188
    draw 0 $o polycont 758 165 774 181
    draw 0 $o metal1   751 158 781 188
    draw 0 $o via1     756 163 776 183
    draw 0 $o metal2   756 130 776 202
    draw 0 $o via2     756 158 776 178
}

# Shared inverter's NMOS of 0.96 um, the most that the NWell spacing allows,
# with its gate contact above it
proc redraw_inverter {} {
    clear 0 0 poly,polycont 11 140 58 181
    draw  0 0 ndiff         11 112 45 144
    draw  0 0 ndiff         58 105 92 144
    draw  0 0 nmos          45 112 58 144
    draw  0 0 poly          45 144 58 217
    draw  0 0 poly          11 151 58 181
    draw  0 0 polycont      18 158 34 174
}

# ============================================================================
# Cells
# ============================================================================

# Each bit as mirror and offset, bit 0 first, and the offset of each pair
set bits {
    cu_dff2_mb {{0 0} {1 0}}
    cu_dff4_mb {{0 0} {1 0} {0 1200} {1 1200}}
}
set pairs {
    cu_dff2_mb {0}
    cu_dff4_mb {0 1200}
}

set cell $::env(CELL)
if {![dict exists $bits $cell]} {
    puts stderr "clocked_keeper.tcl: no bits listed for $cell"
    exit 1
}
load_cell clocked_keeper.tcl $cell

foreach bit [dict get $bits $cell] {
    redraw_bit {*}$bit
}
foreach offset [dict get $pairs $cell] {
    redraw_pair $offset
}
redraw_inverter

select top cell
drc check
drc catchup
set errors [drc list count total]
if {$errors != 0} {
    puts stderr "clocked_keeper.tcl: $errors DRC errors in $cell"
    exit 1
}
save layout/$cell.mag
quit -noprompt
