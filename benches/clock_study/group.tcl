# ----------------------------------------------------------------------------
# group.tcl : schematic copies of one 4-bit group with lumped wiring
# ----------------------------------------------------------------------------

namespace eval group {
    variable bits    4
    variable minimum 0.13
    variable models  {n sg13_lv_nmos p sg13_lv_pmos}

    # Length in um of a contacted diffusion, from the 57 aF of a 0.30 um
    # drain in the extracted cu_dff2_mb. The kit's model takes 0.34 um
    # when a schematic gives no junctions.
    variable diffusion 0.19
}

# ============================================================================
# Devices
# ============================================================================

# One transistor line. Bodies are VSS for NMOS and VDD for PMOS.
proc group::device {name type drain gate source width {length ""}} {
    variable models
    variable minimum
    variable diffusion
    if {$length eq ""} {
        set length $minimum
    }
    if {![string is double -strict $width] || $width <= 0} {
        error "device $name has width '$width', which is no positive number"
    }
    set body [expr {$type eq "n" ? "vss" : "vdd"}]
    set area      [format %.4gp [expr {$width * $diffusion}]]
    set perimeter [format %.4gu [expr {2 * ($width + $diffusion)}]]
    return [format "X%-10s %-8s %-8s %-8s %-4s %s w=%gu l=%gu ng=1 m=1 as=%s ad=%s ps=%s pd=%s" \
        $name $drain $gate $source $body [dict get $models $type] $width $length \
        $area $area $perimeter $perimeter]
}

# Static inverter. The supply is given, because the clock inverters run from
# VDDC and the data path from VDD.
proc group::inverter {name input output widths supply} {
    lassign $widths n p
    return [list \
        [device ${name}n n $output $input vss    $n] \
        [device ${name}p p $output $input $supply $p]]
}

# Clocked inverter, which drives while high is high and low is low. The
# clock devices sit next to the output, or next to the rails as in the
# feedback of the drawn bit.
proc group::clocked_inverter {name input output high low widths {clock output}} {
    lassign $widths n p
    if {$clock eq "rail"} {
        return [list \
            [device ${name}dn n $output      $input ${name}_n $n] \
            [device ${name}cn n ${name}_n    $high  vss       $n] \
            [device ${name}dp p $output      $input ${name}_p $p] \
            [device ${name}cp p ${name}_p    $low   vdd       $p]]
    }
    return [list \
        [device ${name}cn n $output      $high  ${name}_n $n] \
        [device ${name}dn n ${name}_n    $input vss       $n] \
        [device ${name}cp p $output      $low   ${name}_p $p] \
        [device ${name}dp p ${name}_p    $input vdd       $p]]
}

# Transmission gate from one node to another, on while high is high
proc group::transmission_gate {name from to high low widths} {
    lassign $widths n p
    return [list \
        [device ${name}n n $to $high $from $n] \
        [device ${name}p p $to $low  $from $p]]
}

# Weak inverter of long channel, always on
proc group::keeper {name input output widths length} {
    lassign $widths n p
    return [list \
        [device ${name}n n $output $input vss $n $length] \
        [device ${name}p p $output $input vdd $p $length]]
}

# ============================================================================
# Bits
# ============================================================================

# One bit of a latch style. Phase open is high while the master is
# transparent and phase shut is its complement. The bit's nodes carry its
# index, so that four bits share one subcircuit.
proc group::bit {style index open shut sizes} {
    set i $index
    set d d$i
    set q q$i
    set m m$i
    set mb mb$i
    set s s$i
    set sb sb$i
    set clocked  [dict get $sizes clocked]
    set slave    $clocked
    if {[dict exists $sizes slave]} {
        set slave [dict get $sizes slave]
    }
    set feedback [dict get $sizes feedback]
    set latch    [dict get $sizes latch]
    set output   [dict get $sizes output]
    set lines {}

    switch -- $style {
        tg {
            lappend lines {*}[transmission_gate b${i}mt $d $m $open $shut $clocked]
            lappend lines {*}[clocked_inverter b${i}mf $mb $m $shut $open $feedback rail]
            lappend lines {*}[inverter b${i}mi $m $mb $latch vdd]
            lappend lines {*}[transmission_gate b${i}st $mb $s $shut $open $clocked]
            lappend lines {*}[clocked_inverter b${i}sf $sb $s $open $shut $feedback rail]
            lappend lines {*}[inverter b${i}si $s $sb $latch vdd]
        }
        c2mos {
            lappend lines {*}[clocked_inverter b${i}mt $d $m $open $shut $clocked]
            lappend lines {*}[inverter b${i}mi $m $mb $latch vdd]
            lappend lines {*}[clocked_inverter b${i}mf $mb $m $shut $open $feedback]
            lappend lines {*}[clocked_inverter b${i}st $mb $s $shut $open $clocked]
            lappend lines {*}[inverter b${i}si $s $sb $latch vdd]
            lappend lines {*}[clocked_inverter b${i}sf $sb $s $open $shut $feedback]
        }
        keeper {
            set weak [dict get $sizes keeper_length]
            lappend lines {*}[transmission_gate b${i}mt $d $m $open $shut $clocked]
            lappend lines {*}[inverter b${i}mi $m $mb $latch vdd]
            lappend lines {*}[keeper b${i}mf $mb $m $feedback $weak]
            lappend lines {*}[transmission_gate b${i}st $mb $s $shut $open $slave]
            lappend lines {*}[inverter b${i}si $s $sb $latch vdd]
            lappend lines {*}[keeper b${i}sf $sb $s $feedback $weak]
        }
        default {
            error "no latch style '$style'; the styles are tg, c2mos and keeper"
        }
    }
    lappend lines {*}[inverter b${i}o $s $q $output vdd]
    return $lines
}

# Gates that a bit puts on each phase, counted from its device lines
proc group::phase_gates {lines net} {
    set count 0
    foreach line $lines {
        if {[lindex $line 2] eq $net} {
            incr count
        }
    }
    return $count
}

# ============================================================================
# Clock inverters
# ============================================================================

# The driver's two stages, then the shared inverters of the scheme. Every
# inverter runs from VDDC.
proc group::clock_inverters {candidate} {
    set lines {}
    lappend lines {*}[inverter drv1 ck ck_n [dict get $candidate driver first] vddc]
    lappend lines {*}[inverter drv2 ck_n lck [dict get $candidate driver output] vddc]
    foreach {name input output widths} [dict get $candidate shared] {
        lappend lines {*}[inverter $name $input $output $widths vddc]
    }
    return $lines
}

# ============================================================================
# Wiring
# ============================================================================

# Lumped capacitors of a candidate, from the per-um figures of the test lines.
# A run puts its length of a structure on a net. Where the structure's
# neighbour is a clock net of the copy, the coupling is given once as its own
# entry and the run keeps only the rest. Each gate on a phase adds its stub
# and its coupling to the other phase, and each finger of a clock inverter
# that drives a phase its drain wiring.
proc group::wiring {candidate figures gates} {
    set capacitors {}
    foreach run [dict get $candidate runs] {
        lassign $run net structure length coupled
        set figure [figure $figures $structure]
        set share  [dict get $figure total]
        if {$coupled} {
            set share [expr {$share - [dict get $figure coupling]}]
        }
        lappend capacitors [list $net vss [expr {$share * $length}]]
    }
    foreach coupling [dict get $candidate couplings] {
        lassign $coupling net neighbour structure length
        set figure [figure $figures $structure]
        lappend capacitors [list $net $neighbour [expr {[dict get $figure coupling] * $length}]]
    }
    set stub [dict get $candidate stub]
    foreach net [dict keys $gates] {
        lappend capacitors [list $net vss [expr {$stub * [dict get $gates $net]}]]
    }
    lassign [dict keys $gates] open shut
    set count [expr {[dict get $gates $open] + [dict get $gates $shut]}]
    lappend capacitors [list $open $shut [expr {[dict get $candidate stub_coupling] * $count}]]
    set drain [dict get $candidate drain]
    foreach {name input output widths} [dict get $candidate shared] {
        if {[dict exists $gates $output]} {
            set fingers [candidates::fingers [list $name $input $output $widths]]
            lappend capacitors [list $output vss [expr {$drain * $fingers}]]
        }
    }
    foreach fixed [dict get $candidate fixed] {
        lappend capacitors $fixed
    }
    return $capacitors
}

proc group::figure {figures structure} {
    if {![dict exists $figures $structure]} {
        error "no wiring figure for structure $structure"
    }
    return [dict get $figures $structure]
}

# ============================================================================
# Netlist
# ============================================================================

# Subcircuit of the whole group: driver, shared inverters, four bits and
# their wiring. Parts can be left out for the split of the charge.
proc group::netlist {candidate figures {parts {wiring bits}}} {
    variable bits
    set name    [dict get $candidate name]
    set style   [dict get $candidate style]
    set open    [dict get $candidate open]
    set shut    [dict get $candidate shut]
    set sizes   [dict get $candidate bit]
    set ports   [list ck]
    for {set i 0} {$i < $bits} {incr i} {
        lappend ports d$i
    }
    for {set i 0} {$i < $bits} {incr i} {
        lappend ports q$i
    }
    lappend ports vdd vddc vss

    set lines [list "* Schematic copy of group $name, written by benches/clock_study/group.tcl" \
        ".subckt group_$name [join $ports]"]
    lappend lines {*}[clock_inverters $candidate]

    set gates [dict create $open 0 $shut 0]
    set bit_lines {}
    for {set i 0} {$i < $bits} {incr i} {
        lappend bit_lines {*}[bit $style $i $open $shut $sizes]
    }
    foreach net [list $open $shut] {
        dict set gates $net [phase_gates $bit_lines $net]
    }
    if {"bits" in $parts} {
        lappend lines {*}$bit_lines
    } else {
        for {set i 0} {$i < $bits} {incr i} {
            lappend lines "Rq$i q$i vss 1meg"
        }
    }

    if {"wiring" in $parts} {
        if {"bits" ni $parts} {
            dict set gates $open 0
            dict set gates $shut 0
        }
        set index 0
        foreach capacitor [wiring $candidate $figures $gates] {
            lassign $capacitor a b value
            if {$value > 0} {
                lappend lines [format "Cw%-3d %-8s %-8s %.4gf" $index $a $b $value]
                incr index
            }
        }
    }
    lappend lines ".ends group_$name"
    return [join $lines "\n"]\n
}
