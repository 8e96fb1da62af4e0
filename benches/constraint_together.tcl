# ----------------------------------------------------------------------------
# constraint_together.tcl : setup and hold with every bit moving together
# ----------------------------------------------------------------------------

set together_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $together_root char measure.tcl]
source [file join $together_root char datasheet.tcl]

namespace eval together {
    # Liberty waveform of the check, 20% to 80% slews in ns, and the load
    # of every output
    variable clock_slew 0.2
    variable data_slew  0.05
    variable load       12.5f

    # Liberty tolerance of a re-simulated constraint
    variable share 0.05
    variable floor 2.0

    # Bisection bracket around each bit's Liberty value, in ps, and its
    # halvings, which leave 0.5 ps
    variable below    100.0
    variable above    156.0
    variable halvings 9

    # Capture rule of the characteriser, specification section 7.1, against
    # a reference run with the data 1 ns from the clock
    variable push_out  1.1
    variable band      0.1
    variable reference 1.0e-9

    # Liberty group and table of each case
    variable cases {
        setup_rise {setup_rising rise_constraint}
        setup_fall {setup_rising fall_constraint}
        hold_rise  {hold_rising  rise_constraint}
        hold_fall  {hold_rising  fall_constraint}
    }

    # Times in ns. LCK rises at store and falls 1 ns later, which stores
    # the old level, and rises again at test. A hold case's data takes the
    # level to capture at change. The run ends settle after the test edge.
    variable store  0.5
    variable change 1.5
    variable test   3.0
    variable settle 2.0
}

# ============================================================================
# Liberty
# ============================================================================

# Liberty constraint in ps of each data pin and case at the check's slews
proc together::liberty_constraints {library cell_name clock} {
    variable cases
    variable clock_slew
    variable data_slew
    set cell [datasheet::cell $library $cell_name]
    set result [dict create]
    dict for {pin body} [datasheet::pins $cell] {
        if {![regexp {^D\d+$} $pin]} {
            continue
        }
        dict for {case group} $cases {
            lassign $group type table
            set timings [datasheet::timings $body $clock $type]
            if {[llength $timings] != 1} {
                error "$cell_name pin $pin has [llength $timings] $type groups on $clock"
            }
            set values [datasheet::table_of [lindex $timings 0] $table]
            dict set result $pin $case \
                [expr {1e3 * [datasheet::lookup $values $clock_slew $data_slew]}]
        }
    }
    if {[dict size $result] == 0} {
        error "$cell_name has no data pin in the Liberty file"
    }
    return $result
}

# ============================================================================
# Judgement
# ============================================================================

# Amount in ps by which a re-simulated constraint exceeds its Liberty value
# beyond the tolerance, 5% of the re-simulated value or 2 ps
proc together::excess {resimulated liberty} {
    variable share
    variable floor
    set allowed [expr {max($floor, $share * abs($resimulated))}]
    return [expr {$resimulated - $liberty - $allowed}]
}

# Count of optimistic Liberty constraints and the worst excess over every
# pin and case, from dicts of pin, case and value in ps
proc together::judge {resimulated liberty} {
    set worst ""
    set count 0
    set lines {}
    dict for {pin cases} $resimulated {
        dict for {case value} $cases {
            if {![dict exists $liberty $pin $case]} {
                error "no Liberty $case of $pin"
            }
            set given [dict get $liberty $pin $case]
            set over  [excess $value $given]
            if {$over > 0} {
                incr count
            }
            if {$worst eq "" || $over > $worst} {
                set worst $over
            }
            lappend lines [format "%-10s %-4s resimulated %8.2f ps, Liberty %8.2f ps, excess %7.2f ps" \
                $case $pin $value $given $over]
        }
    }
    if {$worst eq ""} {
        error "no constraint was re-simulated"
    }
    return [dict create optimistic $count worst $worst lines $lines]
}

# ============================================================================
# Deck
# ============================================================================

# Level that Q takes at the test edge: the new level of a setup case and
# the level before the data edge of a hold case
proc together::captured {case} {
    set rising [string match *rise $case]
    if {[string match setup* $case]} {
        return $rising
    }
    return [expr {1 - $rising}]
}

# Source of a data pin for a case, through the half-supply points of its
# edges, with the offset parameter of its bit
proc together::data_source {name case parameter ramp} {
    variable change
    variable test
    set moved [string match *rise $case]
    if {[string match setup* $case]} {
        set start [expr {1 - $moved}]
        set edges [list "${test}n - $parameter"]
    } else {
        set start $moved
        set edges [list "${change}n" "${test}n + $parameter"]
    }
    set level  $start
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    foreach time $edges {
        set next [expr {1 - $level}]
        lappend points "{$time - $ramp / 2}" [expr {$level ? "{vdd}" : 0}] \
            "{$time + $ramp / 2}" [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "v$name $name 0 pwl([join $points { }])"
}

# Node of each port of the cell in the deck
proc together::nodes {cell ports} {
    set nodes {}
    foreach port $ports {
        switch -regexp -matchvar match -- $port {
            {^CK$}     { lappend nodes ck }
            {^LCK$}    { lappend nodes lck }
            {^VDDC$}   { lappend nodes vddc }
            {^VDD$}    { lappend nodes vdd }
            {^VSS$}    { lappend nodes vss }
            {^D(\d+)$} { lappend nodes d[lindex $match 1] }
            {^Q(\d+)$} { lappend nodes q[lindex $match 1] }
            default    { error "port $port of $cell has no place in this bench" }
        }
    }
    return $nodes
}

# Deck of one case, whose every bit is bisected in the same transients
# around its own Liberty value, given as a dict of bit and value in ps.
# Run 0 moves every bit's data 1 ns from the clock and gives the reference
# delays. Run 1 puts every bit at its bracket's passing end, which every
# bit must pass, run 2 at its failing end, which every bit must fail, and
# the later runs halve each bit's bracket.
proc together::deck {header netlist cell ports case centres} {
    variable clock_slew
    variable data_slew
    variable load
    variable below
    variable above
    variable halvings
    variable push_out
    variable band
    variable reference
    variable store
    variable test
    variable settle

    set bits  [dict keys $centres]
    set count [llength $bits]
    set stop  [expr {$test + $settle}]
    set lines [list "* $case of $cell, every bit together, written by benches/constraint_together.tcl" \
        ".include $header" ".include $netlist" \
        "vdd  vdd  0 {vdd}" "vddc vddc 0 {vdd}" "vss  vss  0 0" "vck  ck   0 0" \
        ".csparam supply = {vdd}" \
        ".param clock_ramp = [expr {$clock_slew / 0.6}]n" \
        ".param data_ramp  = [expr {$data_slew / 0.6}]n"]

    set points [list 0 0]
    foreach {time level next} [list $store 0 1 [expr {$store + 1.0}] 1 0 $test 0 1] {
        lappend points "{${time}n - clock_ramp / 2}" [expr {$level ? "{vdd}" : 0}] \
            "{${time}n + clock_ramp / 2}" [expr {$next ? "{vdd}" : 0}]
    }
    lappend lines "vlck lck 0 pwl([join $points { }])"

    set lows  {}
    set highs {}
    dict for {bit centre} $centres {
        lappend lows  [format %.6g [expr {($centre - $below) * 1e-12}]]
        lappend highs [format %.6g [expr {($centre + $above) * 1e-12}]]
        lappend lines ".param offset$bit = [lindex $highs end]" \
            [data_source d$bit $case offset$bit data_ramp]
    }
    lappend lines "x1 [join [nodes $cell $ports]] $cell"
    foreach bit $bits {
        lappend lines "cq$bit q$bit 0 $load"
    }

    # Each bracket end is put in parentheses, as ngspice reads a negative
    # value after another as a subtraction
    set level  [captured $case]
    set edge   [expr {$level ? "rise" : "fall"}]
    set middle [format %.6g [expr {$test * 1e-9}]]
    set end    [format %.6g [expr {($stop - 0.05) * 1e-9}]]
    lappend lines .control "set num_threads=1" \
        "let half = 0.5 * supply" "let band = $band * supply" "let rail = $level * supply" \
        "compose low values [join [lmap value $lows {format (%s) $value}]]" \
        "compose high values [join [lmap value $highs {format (%s) $value}]]" \
        "let try = high * 0" "let nominal = high * 0" "let passed = high * 0" \
        "let usable = 1" "let step = 0" \
        "while step lt [expr {$halvings + 3}]" \
        "if step eq 0" "let try = high * 0 + $reference" "end" \
        "if step eq 1" "let try = high" "end" \
        "if step eq 2" "let try = low" "end" \
        "if step gt 2" "let try = (low + high) / 2" "end"
    set index 0
    foreach bit $bits {
        lappend lines "let value = try\[$index\]" "alterparam offset$bit = \$&value"
        incr index
    }
    lappend lines reset "save v(lck) [join [lmap bit $bits {format v(q%s) $bit}]]" \
        "tran 1p ${stop}n 0 5p" \
        "let samples = length(time)" "let complete = time\[samples - 1\] ge $end"
    set index 0
    foreach bit $bits {
        lappend lines "let delay = -1" \
            "meas tran delay trig v(lck) val=\$&half td=[format %.6g [expr {$middle - 0.5e-9}]] rise=1 targ v(q$bit) val=\$&half td=[format %.6g [expr {$middle - 0.05e-9}]] $edge=1" \
            "let at_end = -1" "meas tran at_end find v(q$bit) at=$end" \
            "let held = abs(at_end - rail) le band" \
            "if step eq 0" "let nominal\[$index\] = delay" \
            "let usable = usable * complete * held * (delay gt 0)" "end" \
            "let passed\[$index\] = complete * held * (delay gt 0) * (delay le $push_out * nominal\[$index\])" \
            "if step eq 1" "let usable = usable * passed\[$index\]" "end" \
            "if step eq 2" "let usable = usable * (1 - passed\[$index\])" "end" \
            "if step gt 2" \
            "let high\[$index\] = passed\[$index\] * try\[$index\] + (1 - passed\[$index\]) * high\[$index\]" \
            "let low\[$index\] = passed\[$index\] * low\[$index\] + (1 - passed\[$index\]) * try\[$index\]" \
            "end"
        incr index
    }
    lappend lines "destroy all" "let step = step + 1" "end"
    set names usable
    set index 0
    foreach bit $bits {
        lappend lines "let d${bit}_ps = high\[$index\] * 1e12" "let d${bit}_nominal_ps = nominal\[$index\] * 1e12"
        lappend names d${bit}_ps d${bit}_nominal_ps
        incr index
    }
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines quit .endc .end
    return [list [join $lines "\n"]\n $names]
}

# ============================================================================
# Run
# ============================================================================

# ngspice exits 0 on many failures, so its log is read for them. A bit
# whose Q does not cross in a run leaves its delay measure without a value,
# which is that bit's failing verdict, so only those two lines are let pass.
proc together::check_log {text} {
    set kept {}
    foreach line [split $text "\n"] {
        if {[regexp {^Error: measure\s+delay\s+trig\(TARG\) : out of interval\s*$} $line]
            || [regexp {^\s*meas tran delay trig .* failed!\s*$} $line]} {
            continue
        }
        lappend kept $line
    }
    measure::check_log [join $kept "\n"]
}

# Re-simulated constraint in ps of each data pin and case
proc together::resimulate {header netlist folder cell ports liberty} {
    variable cases
    set resimulated [dict create]
    foreach case [dict keys $cases] {
        set centres [dict create]
        dict for {pin given} $liberty {
            dict set centres [string range $pin 1 end] [dict get $given $case]
        }
        lassign [deck $header $netlist $cell $ports $case $centres] text names
        set path [file join $folder $case.sp]
        measure::write_text $path $text
        catch {exec ngspice -b $path 2>@1} output
        measure::write_text [file join $folder $case.log] $output
        check_log $output
        set figures [measure::read_prints $output $names]
        if {[dict get $figures usable] != 1} {
            error "$case: a bracket end did not give its verdict, so no constraint is found"
        }
        foreach bit [dict keys $centres] {
            dict set resimulated D$bit $case [dict get $figures d${bit}_ps]
        }
    }
    return $resimulated
}

proc together::main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "$name is not set; signoff sim runs this bench"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    if {![dict exists $datasheet::corners $corner]} {
        error "corner $corner has no Liberty file"
    }
    set path    [file join lib [dict get $datasheet::corners $corner library].lib]
    set library [datasheet::liberty $path $corner]

    set netlist $::env(SIGNOFF_NETLIST)
    set text    [measure::read_text $netlist]
    if {![regexp -nocase -line {^\s*\.subckt\s+(\S+)} $text -> cell]} {
        error "the netlist $netlist has no subcircuit"
    }
    set ports   [dict get [measure::read_netlist $netlist $cell {}] ports]
    set liberty [liberty_constraints $library $cell LCK]
    set resimulated [resimulate $::env(SIGNOFF_HEADER) $netlist $::env(SIGNOFF_DIR) \
        $cell $ports $liberty]

    set result [judge $resimulated $liberty]
    foreach line [dict get $result lines] {
        puts $line
    }
    puts "optimistic = [dict get $result optimistic]"
    puts "worst_excess_ps = [format %.3f [dict get $result worst]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {together::main} message]} {
        puts stderr "constraint_together: $message"
        exit 1
    }
}
