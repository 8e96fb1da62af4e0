# ----------------------------------------------------------------------------
# extraction_compare.tcl : Magic and klayout-pex extractions must agree
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. char measure.tcl]

set usage "usage: tclsh check/extraction_compare.tcl ?-magic DIR? ?-kpex DIR? ?-pending FILE? CELL ..."

# ============================================================================
# Agreement
# ============================================================================

# A net's figure is its capacitance summed over every other net. A net at
# or above the threshold in either netlist may differ from its Magic figure
# by a share of that figure, a smaller net by a fixed margin.
set large_net_ff    0.5
set large_net_share 0.30
set small_net_ff    0.15

# klayout-pex puts the substrate on the net that its LVS finds under the
# taps, and names it VSUBS or sub! when it finds none. Both count as VSS.
set substrate_renames {VSUBS VSS sub! VSS}

# ============================================================================
# Devices
# ============================================================================

# Both extractors write one device per finger, so the devices are compared
# finger by finger without merging. Returns the differences, none if equal.
proc device_differences {magic kpex} {
    set counts {}
    foreach device [dict get $magic devices] {
        dict incr counts [lindex $device 0] 1
    }
    foreach device [dict get $kpex devices] {
        dict incr counts [lindex $device 0] -1
    }
    set differences {}
    dict for {kind count} $counts {
        lassign $kind model width length
        set size "$model W [format %.3f [expr {$width / 1e3}]] um L [format %.3f [expr {$length / 1e3}]] um"
        if {$count > 0} {
            lappend differences "Magic has $count more $size"
        } elseif {$count < 0} {
            lappend differences "klayout-pex has [expr {-$count}] more $size"
        }
    }
    return $differences
}

# ============================================================================
# Net matching
# ============================================================================

# A name found in both netlists, or in both but for case, matches first,
# which pairs the ports. Magic names an inner net from its label in lower
# case (ck_n), or after its position when it has none (net_1_22_0_48).
# klayout-pex names every inner net after its LVS net number ($2), so inner
# nets rarely meet by name. A net left over is matched through the devices
# it touches. Its signature lists each such device's model and size with the
# matched names of the other terminals, drain and source taken as a pair.
# A signature held by one net on each side matches the two, and the rounds
# go on while they match more nets. Nets that the devices cannot tell apart,
# such as the outputs of two inverters that drive the same gates, are paired
# by their capacitance to the nets matched so far, closest first. A net that
# touches no device is a floating net and is paired the same way with the
# floating nets of the other side.

proc terminal_label {terminal net names} {
    if {$terminal eq $net} {
        return self
    }
    if {[dict exists $names $terminal]} {
        return [dict get $names $terminal]
    }
    return ?
}

proc signature {net netlist names} {
    set entries {}
    foreach device [dict get $netlist devices] {
        lassign $device kind drain gate source bulk
        if {$net ni [list $drain $gate $source $bulk]} {
            continue
        }
        set labels [lmap terminal [list $drain $gate $source $bulk] {terminal_label $terminal $net $names}]
        lassign $labels drain gate source bulk
        lappend entries [list $kind [lsort [list $drain $source]] $gate $bulk]
    }
    return [lsort $entries]
}

# Capacitance of a net to each matched net, by the matched name
proc coupling {net netlist names} {
    set result {}
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor first second value
        if {$first eq $net} {
            set other $second
        } elseif {$second eq $net} {
            set other $first
        } else {
            continue
        }
        if {$other eq $net || ![dict exists $names $other]} {
            continue
        }
        set name [dict get $names $other]
        if {![dict exists $result $name]} {
            dict set result $name 0.0
        }
        dict set result $name [expr {[dict get $result $name] + $value}]
    }
    return $result
}

# Sum of the differences of two couplings over the nets of either
proc coupling_distance {first second} {
    set distance 0.0
    foreach net [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        set one [expr {[dict exists $first $net]  ? [dict get $first $net]  : 0.0}]
        set two [expr {[dict exists $second $net] ? [dict get $second $net] : 0.0}]
        set distance [expr {$distance + abs($one - $two)}]
    }
    return $distance
}

# Unmatched nets of a netlist grouped by signature
proc groups {netlist nets names} {
    set result {}
    foreach net $nets {
        if {![dict exists $names $net]} {
            dict lappend result [signature $net $netlist $names] $net
        }
    }
    return $result
}

# Pairs of Magic and klayout-pex nets, each with the way it was matched,
# then the nets of each side left without a partner
proc match_nets {magic kpex magic_nets kpex_nets} {
    set pairs {}
    set magic_names {}
    set kpex_names  {}

    # Same name
    foreach net $magic_nets {
        if {$net in $kpex_nets} {
            lappend pairs [list $net $net name]
            dict set magic_names $net $net
            dict set kpex_names  $net $net
        }
    }

    # Same name but for case, where no other net has it
    set magic_left [lmap net $magic_nets {expr {[dict exists $magic_names $net] ? [continue] : $net}}]
    set kpex_left  [lmap net $kpex_nets  {expr {[dict exists $kpex_names  $net] ? [continue] : $net}}]
    foreach net $magic_left {
        set alike  [lsearch -all -inline -nocase -exact $kpex_left $net]
        set rivals [lsearch -all -inline -nocase -exact $magic_left $net]
        if {[llength $alike] == 1 && [llength $rivals] == 1} {
            set other [lindex $alike 0]
            lappend pairs [list $net $other name]
            dict set magic_names $net $net
            dict set kpex_names  $other $net
        }
    }

    while 1 {
        set magic_groups [groups $magic $magic_nets $magic_names]
        set kpex_groups  [groups $kpex $kpex_nets $kpex_names]

        # Signatures of one net on each side
        set found 0
        dict for {key nets} $magic_groups {
            if {[llength $nets] == 1 && [dict exists $kpex_groups $key]
                && [llength [dict get $kpex_groups $key]] == 1} {
                set net   [lindex $nets 0]
                set other [lindex [dict get $kpex_groups $key] 0]
                lappend pairs [list $net $other [expr {$key eq "" ? "floating" : "devices"}]]
                dict set magic_names $net $net
                dict set kpex_names  $other $net
                incr found
            }
        }
        if {$found > 0} {
            continue
        }

        # Nets alike by their devices, as many on each side, closest pair first
        dict for {key nets} $magic_groups {
            if {![dict exists $kpex_groups $key]
                || [llength [dict get $kpex_groups $key]] != [llength $nets]} {
                continue
            }
            set distances {}
            foreach net $nets {
                set mine [coupling $net $magic $magic_names]
                foreach other [dict get $kpex_groups $key] {
                    set theirs [coupling $other $kpex $kpex_names]
                    lappend distances [list $net $other [coupling_distance $mine $theirs]]
                }
            }
            foreach candidate [lsort -real -index 2 $distances] {
                lassign $candidate net other
                if {![dict exists $magic_names $net] && ![dict exists $kpex_names $other]} {
                    lappend pairs [list $net $other coupling]
                    dict set magic_names $net $net
                    dict set kpex_names  $other $net
                    incr found
                }
            }
            break
        }
        if {$found == 0} {
            break
        }
    }

    set magic_only [lmap net $magic_nets {expr {[dict exists $magic_names $net] ? [continue] : $net}}]
    set kpex_only  [lmap net $kpex_nets  {expr {[dict exists $kpex_names  $net] ? [continue] : $net}}]
    return [list $pairs $magic_only $kpex_only]
}

# ============================================================================
# Comparison of one cell
# ============================================================================

# Difference, allowance and the share of the allowance used, for a net of
# Magic figure magic and klayout-pex figure kpex
proc judge {magic kpex} {
    set difference [expr {$kpex - $magic}]
    if {max($magic, $kpex) >= $::large_net_ff} {
        set allowed [expr {$::large_net_share * abs($magic)}]
        set limit   "[format %g [expr {100 * $::large_net_share}]]%"
    } else {
        set allowed $::small_net_ff
        set limit   "[format %g $::small_net_ff] fF"
    }
    set used [expr {$allowed > 0 ? abs($difference) / $allowed : Inf}]
    return [list $difference $allowed $limit $used]
}

# Problems of a cell, those of nets counted by kind
proc problem_counts {problems} {
    set counts {}
    foreach problem $problems {
        dict incr counts $problem
    }
    set result {}
    dict for {problem count} $counts {
        if {$problem in {"devices differ" "ports differ"}} {
            lappend result $problem
        } else {
            lappend result "$count [expr {$count == 1 ? "net" : "nets"}] $problem"
        }
    }
    return $result
}

proc figure {value} {
    return [format %.3f $value]
}

# Rounded first, so that a difference of a few aF prints as +0.000
proc signed {value} {
    return [format %+.3f [expr {round($value * 1000) / 1000.0}]]
}

# Prints the table of a cell and returns its worst net with the problems
# found, none when devices, ports and every net agree
proc compare_cell {cell magic_folder kpex_folder} {
    set magic [measure::read_netlist [file join $magic_folder $cell.spice] $cell {}]
    set kpex  [measure::read_netlist [file join $kpex_folder $cell.spice] $cell $::substrate_renames]
    set problems {}

    set differences [device_differences $magic $kpex]
    set count [llength [dict get $magic devices]]
    if {[llength $differences] == 0} {
        puts "  devices  $count in each netlist, same models, W and L, fingers unmerged"
    } else {
        foreach difference $differences {
            puts "  devices  $difference"
        }
        lappend problems "devices differ"
    }

    set magic_ports [lsort -unique [dict get $magic ports]]
    set kpex_ports  [lsort -unique [dict get $kpex ports]]
    if {$magic_ports ne $kpex_ports} {
        puts "  ports    Magic $magic_ports, klayout-pex $kpex_ports"
        lappend problems "ports differ"
    }

    set magic_totals [measure::net_totals $magic]
    set kpex_totals  [measure::net_totals $kpex]
    lassign [match_nets $magic $kpex [dict keys $magic_totals] [dict keys $kpex_totals]] \
        pairs magic_only kpex_only

    set format "  %-16s %-16s %-9s %9s %9s %11s %9s %6s  %s"
    puts [format $format net "klayout-pex" "matched" "Magic fF" "kpex fF" "difference" "limit" "used" verdict]
    set worst {}
    foreach pair [lsort -dictionary -index 0 $pairs] {
        lassign $pair net other how
        set magic_ff [dict get $magic_totals $net]
        set kpex_ff  [dict get $kpex_totals $other]
        lassign [judge $magic_ff $kpex_ff] difference allowed limit used
        set verdict [expr {abs($difference) <= $allowed ? "pass" : "FAIL"}]
        if {$verdict ne "pass"} {
            lappend problems "outside the limits"
        }
        puts [format $format $net $other $how [figure $magic_ff] [figure $kpex_ff] \
            [signed $difference] $limit [format %.0f%% [expr {100 * $used}]] $verdict]
        if {$worst eq "" || $used > [lindex $worst end]} {
            set worst [list $net $magic_ff $kpex_ff $difference $limit $verdict $used]
        }
    }
    foreach net [lsort -dictionary $magic_only] {
        puts [format $format $net - - [figure [dict get $magic_totals $net]] - - - - "FAIL, only in Magic"]
        lappend problems "only in Magic"
    }
    foreach net [lsort -dictionary $kpex_only] {
        puts [format $format - $net - - [figure [dict get $kpex_totals $net]] - - - "FAIL, only in klayout-pex"]
        lappend problems "only in klayout-pex"
    }
    if {$worst eq ""} {
        error "no net of $cell is in both netlists"
    }
    return [list $worst $problems]
}

# ============================================================================
# Listed misses
# ============================================================================

# Cells whose miss stands in the pending list as a row extraction:CELL. Such
# a cell is open and fails nothing. A row on a cell that agrees must go.
proc listed_cells {path} {
    if {![file exists $path]} {
        error "no pending list $path"
    }
    set cells {}
    foreach line [split [measure::read_text $path] "\n"] {
        if {[regexp {^extraction:(\S+)\s+\S} [string trim $line] -> cell]} {
            lappend cells $cell
        }
    }
    return $cells
}

# ============================================================================
# Main
# ============================================================================

set magic_folder build/extracted
set kpex_folder  build/kpex
set pending      signoff/pending
set cells        {}
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -- $word {
        -magic   { set argv [lassign $argv magic_folder] }
        -kpex    { set argv [lassign $argv kpex_folder] }
        -pending { set argv [lassign $argv pending] }
        default {
            if {[string match -* $word]} {
                puts stderr $usage
                exit 2
            }
            lappend cells $word
        }
    }
}
if {[llength $cells] == 0 || $magic_folder eq "" || $kpex_folder eq "" || $pending eq ""} {
    puts stderr $usage
    exit 2
}
if {[catch {listed_cells $pending} listed]} {
    puts "extraction_compare: ERROR $listed"
    exit 1
}

set failures 0
set summary  {}
foreach cell $cells {
    puts $cell
    if {[catch {compare_cell $cell $magic_folder $kpex_folder} result]} {
        puts "$cell: ERROR $result"
        lappend summary [list $cell - - - - - ERROR]
        incr failures
        continue
    }
    lassign $result worst problems
    lassign $worst net magic_ff kpex_ff difference limit
    set agrees  [expr {[llength $problems] == 0}]
    if {$agrees} {
        set verdict [expr {$cell in $listed ? "FAIL" : "pass"}]
    } else {
        set verdict [expr {$cell in $listed ? "OPEN" : "FAIL"}]
    }
    set line "$cell: $verdict, worst net $net, Magic [figure $magic_ff] fF,\
        klayout-pex [figure $kpex_ff] fF, [signed $difference] fF against $limit"
    if {!$agrees} {
        append line ", [join [problem_counts $problems] {, }]"
    }
    if {$verdict eq "OPEN"} {
        append line ", listed in $pending"
    } elseif {$agrees && $cell in $listed} {
        append line ", and the row extraction:$cell of $pending covers nothing that fails: remove it"
    }
    if {$verdict eq "FAIL"} {
        incr failures
    }
    puts $line
    lappend summary [list $cell $net [figure $magic_ff] [figure $kpex_ff] \
        [signed $difference] $limit $verdict]
}

puts ""
set format "%-20s %-16s %9s %9s %11s %9s  %s"
puts [format $format cell "worst net" "Magic fF" "kpex fF" difference limit verdict]
foreach row $summary {
    puts [format $format {*}$row]
}
exit [expr {$failures > 0}]
