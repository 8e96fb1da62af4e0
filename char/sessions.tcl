# ----------------------------------------------------------------------------
# sessions.tcl : ngspice decks of each session kind and their readings
# ----------------------------------------------------------------------------

namespace eval sessions {
    variable options "method=gear reltol=1e-4"

    # Time step of every transient, which sets ngspice's first step
    variable step 1e-12

    # Largest time step of each step kind, in s. The kinds are the delay
    # sessions of cells without a clock, the clock-to-output sessions, the
    # capacitance sessions and the setup, hold and pulse-width runs. In the
    # run of char/step_convergence.txt, halving every one of them moved all
    # but three Liberty figures by less than 1% or their floor, and
    # signoff/pending lists the three.
    #
    # ngspice 45 stopped with "Timestep too small" on reaching a source's
    # corner with some steps, 2 ps in the delay sessions of cells without a
    # clock, 1 ps in the clock-to-output sessions, where 0.9 ps and 1.1 ps
    # ran, and 4 ps in the clock sessions. Such a run is void, so a new step
    # must pass a whole characterisation.
    variable max_steps {
        combinational    1e-12
        clock_to_output  5e-12
        capacitance      1e-12
        constraint      10e-12
    }

    # Output's distance from its rail at the end of a window, as a share of
    # the supply
    variable tolerance 0.01

    # Largest distance of a held output from its rail inside a window of
    # the clock session, as a share of the supply
    variable still 0.1
}

# ============================================================================
# Netlist
# ============================================================================

# Port order of the cell in the extracted netlist, which must hold exactly
# the pins of the plan
proc sessions::ports {netlist cell plan} {
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist"
    }
    set text [measure::read_text $netlist]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$netlist has no subcircuit $cell"
    }
    set ports [regexp -all -inline {\S+} $ports]
    set pins [list {*}[dict keys [dict get $plan supplies]] {*}[dict get $plan inputs] \
        {*}[dict keys [dict get $plan outputs]]]
    if {[lsort $ports] ne [lsort $pins]} {
        error "$cell has ports $ports in $netlist but pins $pins in its plan"
    }
    return $ports
}

proc sessions::net {pin} {
    return [string tolower $pin]
}

# Supplies with their voltage at a corner
proc sessions::supplies {plan vdd} {
    set result {}
    foreach {supply role} [dict get $plan supplies] {
        dict set result $supply [expr {$role eq "power" ? $vdd : 0.0}]
    }
    return $result
}

# ============================================================================
# Time steps
# ============================================================================

# Step kind of a session, empty for the operating points of leakage
proc sessions::step_kind {session} {
    switch -- [dict get $session kind] {
        delay {
            lassign [lindex [dict get $session arcs] 0] from to sense
            return [expr {$sense eq "rising_edge" ? "clock_to_output" : "combinational"}]
        }
        bits - clock         { return clock_to_output }
        capacitance          { return capacitance }
        leakage              { return "" }
        setup - hold - pulse { return constraint }
    }
    error "unknown session kind [dict get $session kind]"
}

proc sessions::max_step {kind} {
    variable max_steps
    if {![dict exists $max_steps $kind]} {
        error "no largest step of kind $kind; the kinds are [dict keys $max_steps]"
    }
    return [format %.12g [dict get $max_steps $kind]]
}

# Kind of a session's transients at the recorded times, its step kind or
# the operating points of a leakage session
proc sessions::cost_kind {session} {
    set kind [step_kind $session]
    return [expr {$kind eq "" ? "operating_point" : $kind}]
}

# Transients of a session, or operating points of a leakage session
proc sessions::transients {session plan} {
    switch -- [dict get $session kind] {
        delay                { return [llength [dict get $plan loads]] }
        bits                 { return [llength [dict get $session arcs]] }
        capacitance - clock  { return 1 }
        leakage              { return [llength [plan::states $plan]] }
        setup - hold - pulse {
            return [constraints::transients [dict get $session kind] [constraints::bit_count $plan]]
        }
    }
    error "unknown session kind [dict get $session kind]"
}

# Replaces the largest steps of the kinds that steps names, then scales
# every kind's step by scale
proc sessions::set_steps {steps scale} {
    variable max_steps
    if {[catch {dict size $steps}]} {
        error "steps must be pairs of a kind and a step, not '$steps'"
    }
    foreach value [list {*}[dict values $steps] $scale] {
        if {![string is double -strict $value] || $value <= 0} {
            error "a step or step scale must be a positive number, not '$value'"
        }
    }
    dict for {kind value} $steps {
        max_step $kind
        dict set max_steps $kind $value
    }
    dict for {kind value} $max_steps {
        dict set max_steps $kind [expr {$value * $scale}]
    }
}

# ============================================================================
# Timing of a session
# ============================================================================

# Each edge gets a window of its ramp and a settling time. The first edge
# follows a quiet lead-in, whose end gives the steady current before it.
# The second edge of an unclocked input comes a window after the first's
# window ends. An output that the first window leaves up to 1% from its
# rail into a large load would otherwise still discharge into the second,
# and a two-input NAND at ss counted 17% too much on its rising edge so.
# Windows are rounded to whole picoseconds, which keeps the decks readable.
proc sessions::timing {plan slew} {
    set ramp   [expr {$slew * 1e-9 / 0.6}]
    set window [expr {round(($ramp + [dict get $plan settle_ns] * 1e-9) * 1e12) * 1e-12}]
    set start  [expr {round(0.2 * $window * 1e12) * 1e-12}]
    return [dict create ramp $ramp window $window start $start second [expr {$start + 2 * $window}]]
}

# A transient runs 10 ps past its last window, so that the window's end
# lies inside the waveform.
proc sessions::stop {end} {
    return [format %.12g [expr {$end + 10e-12}]]
}

# Piecewise-linear source that rises at each time of rises and falls at
# each time of falls, starting low
proc sessions::ramp_source {name net vdd ramp rises falls stop} {
    set edges {}
    foreach time $rises {
        lappend edges [list $time 0 $vdd $ramp]
    }
    foreach time $falls {
        lappend edges [list $time $vdd 0 $ramp]
    }
    return [edge_source $name $net $edges $stop]
}

# Piecewise-linear source through edges of time, start level, end level
# and ramp, starting low
proc sessions::edge_source {name net edges stop} {
    set points [list 0 0]
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time from to ramp
        lappend points $time $from [expr {$time + $ramp}] $to
    }
    lappend points $stop [lindex $points end]
    return "v$name $net 0 pwl([join [lmap value $points {format %.12g $value}] { }])"
}

# ============================================================================
# Decks
# ============================================================================

proc sessions::models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
    if {![file exists $path]} {
        error "no model file $path"
    }
    return $path
}

proc sessions::header {title plan cell corner netlist ports} {
    variable options
    set settings [plan::corner $corner]
    set vdd [dict get $settings vdd]
    set lines [list "* $title" \
        ".lib [models] [dict get $settings models]" \
        ".temp [dict get $settings temp]" \
        ".include [file normalize $netlist]" \
        "xdut [join [lmap port $ports {net $port}]] $cell"]
    dict for {supply voltage} [supplies $plan $vdd] {
        lappend lines "v[net $supply] [net $supply] 0 $voltage"
    }
    lappend lines ".option $options"
    return $lines
}

proc sessions::deck {session plan netlist} {
    set cell   [dict get $session cell]
    set corner [dict get $session corner]
    set name   [plan::session_name $session]
    set ports  [ports $netlist $cell $plan]
    set vdd    [dict get [plan::corner $corner] vdd]
    set lines  [header "$cell at $corner, [dict get $session kind]" $plan $cell $corner $netlist $ports]
    switch -- [dict get $session kind] {
        delay       { lappend lines {*}[delay_deck $session $plan $vdd $name] }
        bits        { lappend lines {*}[bits_deck $session $plan $vdd $name] }
        capacitance { lappend lines {*}[capacitance_deck $plan $vdd $name] }
        clock       { lappend lines {*}[clock_deck $plan $vdd $name] }
        leakage     { lappend lines {*}[leakage_deck $plan $vdd] }
        setup - hold - pulse {
            lappend lines {*}[constraints::deck $session $plan $vdd]
        }
        default     { error "unknown session kind [dict get $session kind]" }
    }
    lappend lines ".end"
    return [join $lines "\n"]\n
}

# The related pin rises, then falls. The loads are swept in the session,
# with one waveform file for each.
proc sessions::delay_deck {session plan vdd name} {
    set arcs [dict get $session arcs]
    lassign [lindex $arcs 0] from to sense side
    if {$sense eq "rising_edge"} {
        return [clocked_deck $session $plan $vdd $name]
    }
    if {[llength $arcs] != 1} {
        error "a session of a cell without a clock holds one arc, not [llength $arcs]"
    }
    set slew   [lindex [dict get $plan slews] [dict get $session slew]]
    set times  [timing $plan $slew]
    set start  [dict get $times start]
    set second [dict get $times second]
    set stop   [stop [expr {$second + [dict get $times window]}]]

    set lines {}
    foreach input [dict get $plan inputs] {
        if {$input eq $from} {
            lappend lines [ramp_source [net $input] [net $input] $vdd [dict get $times ramp] \
                $start $second $stop]
        } else {
            set level [expr {[dict exists $side $input] ? [dict get $side $input] * $vdd : 0}]
            lappend lines "v[net $input] [net $input] 0 $level"
        }
    }
    lappend lines {*}[load_sweep $plan $vdd $from [list $to] $name $stop [max_step combinational]]
    return $lines
}

# Load index of an arc's output in a transient. The outputs of a session
# take the loads in turn, each one place further along, so that over as
# many transients as there are loads every output meets every load.
proc sessions::rotated {output transient count} {
    return [expr {($output + $transient) % $count}]
}

# One transient for each load, with every output on the first load and
# the arcs' outputs on their rotated loads. Each transient writes the
# related input, the arcs' outputs and the supply currents.
proc sessions::load_sweep {plan vdd from outputs name stop max_step} {
    variable step
    set loads [dict get $plan loads]
    set lines {}
    foreach output [dict keys [dict get $plan outputs]] {
        lappend lines "cload_[net $output] [net $output] 0 [lindex $loads 0]p"
    }

    set saved [list v([net $from]) {*}[lmap output $outputs {format v(%s) [net $output]}]]
    foreach source [list {*}[dict keys [sources $plan $vdd {}]] {*}[grounds $plan]] {
        lappend saved i(v$source)
    }
    lappend lines .control set\ wr_singlescale set\ wr_vecnames
    for {set transient 0} {$transient < [llength $loads]} {incr transient} {
        set index 0
        foreach output $outputs {
            set load [lindex $loads [rotated $index $transient [llength $loads]]]
            lappend lines "alter cload_[net $output] = ${load}p"
            incr index
        }
        lappend lines "tran $step $stop 0 $max_step" \
            "wrdata $name.load$transient.txt [join $saved]" \
            "destroy all"
    }
    lappend lines quit .endc
    return $lines
}

# Clock period of a clocked arc: high for one window and low for one and a
# half, with the data moving one window before the next rise. The first
# rise stores a zero. The transient stops after the clock's last fall, so
# that the points of its source stay in time order.
proc sessions::clocked_times {plan slew} {
    set times  [timing $plan $slew]
    set window [dict get $times window]
    set first  [dict get $times start]
    set rise   [expr {$first + 2.5 * $window}]
    set fall   [expr {$rise + 2.5 * $window}]
    return [dict merge $times [dict create first $first rise $rise fall $fall \
        stop [stop [expr {$fall + $window + [dict get $times ramp]}]]]]
}

# The data inputs of the session's arcs rise before the second clock rise
# and fall before the third, so that every arc's output rises at the
# second and falls at the third. The other inputs are held low.
proc sessions::clocked_deck {session plan vdd name} {
    set arcs    [dict get $session arcs]
    set from    [lindex $arcs 0 0]
    set outputs [lmap arc $arcs {lindex $arc 1}]
    set slew    [lindex [dict get $plan slews] [dict get $session slew]]
    set times   [clocked_times $plan $slew]
    set window  [dict get $times window]
    set stop    [dict get $times stop]
    set data    [lmap output $outputs {dict get [constraints::registers $plan] $output}]
    set edges   [list [dict get $times first] [dict get $times rise] [dict get $times fall]]

    set lines [list [ramp_source [net $from] [net $from] $vdd [dict get $times ramp] \
        $edges [lmap edge $edges {expr {$edge + $window}}] $stop]]
    set ramp [expr {[lindex [dict get $plan slews] [lindex [plan::reference $plan] 0]] * 1e-9 / 0.6}]
    foreach input $data {
        lappend lines [ramp_source [net $input] [net $input] $vdd $ramp \
            [expr {[dict get $times rise] - $window}] [expr {[dict get $times fall] - $window}] $stop]
    }
    foreach input [dict get $plan inputs] {
        if {$input ni [list $from {*}$data]} {
            lappend lines "v[net $input] [net $input] 0 0"
        }
    }
    lappend lines {*}[load_sweep $plan $vdd $from $outputs $name $stop [max_step clock_to_output]]
    return $lines
}

# The clocked arcs at the reference point, one bit at a time, as a session
# of one arc runs them. In each transient one data input moves, its output
# is on the reference load and the other outputs on the first load. The
# bits' own energies set each bit's share apart from the mean share that
# the sessions of every bit give.
proc sessions::bits_deck {session plan vdd name} {
    variable step
    set arcs    [dict get $session arcs]
    set from    [lindex $arcs 0 0]
    set outputs [lmap arc $arcs {lindex $arc 1}]
    lassign [plan::reference $plan] slew_index load_index
    set loads   [dict get $plan loads]
    set times   [clocked_times $plan [lindex [dict get $plan slews] $slew_index]]
    set window  [dict get $times window]
    set stop    [dict get $times stop]
    set data    [lmap output $outputs {dict get [constraints::registers $plan] $output}]
    set edges   [list [dict get $times first] [dict get $times rise] [dict get $times fall]]
    set ramp    [dict get $times ramp]

    set lines [list ".param [join [lmap input $data {format moves_%s=0 [net $input]}] { }]" \
        [ramp_source [net $from] [net $from] $vdd $ramp $edges \
            [lmap edge $edges {expr {$edge + $window}}] $stop]]
    set rise [expr {[dict get $times rise] - $window}]
    set fall [expr {[dict get $times fall] - $window}]
    foreach input $data {
        set level "'moves_[net $input] * $vdd'"
        lappend lines "v[net $input] [net $input] 0 pwl(0 0 [format %.12g $rise] 0\
            [format %.12g [expr {$rise + $ramp}]] $level [format %.12g $fall] $level\
            [format %.12g [expr {$fall + $ramp}]] 0 $stop 0)"
    }
    foreach input [dict get $plan inputs] {
        if {$input ni [list $from {*}$data]} {
            lappend lines "v[net $input] [net $input] 0 0"
        }
    }
    foreach output [dict keys [dict get $plan outputs]] {
        lappend lines "cload_[net $output] [net $output] 0 [lindex $loads 0]p"
    }

    lappend lines .control set\ wr_singlescale set\ wr_vecnames
    foreach output $outputs input $data {
        foreach other $data {
            lappend lines "alterparam moves_[net $other] = [expr {$other eq $input}]"
        }
        lappend lines reset
        foreach other $outputs {
            set load [lindex $loads [expr {$other eq $output ? $load_index : 0}]]
            lappend lines "alter cload_[net $other] = ${load}p"
        }
        set saved [list v([net $from]) v([net $output])]
        foreach source [list {*}[dict keys [sources $plan $vdd {}]] {*}[grounds $plan]] {
            lappend saved i(v$source)
        }
        lappend lines "tran $step $stop 0 [max_step clock_to_output]" \
            "wrdata $name.[net $output].txt [join $saved]" "destroy all"
    }
    lappend lines quit .endc
    return $lines
}

# Time at which each input rises for its capacitance, one slot of two
# windows each. A clocked cell's clock comes first and then stays low, so
# that the other inputs move while the masters are open and charge the
# master nets behind them, as data does before a capturing edge.
proc sessions::capacitance_slots {plan times} {
    set start  [dict get $times start]
    set window [dict get $times window]
    set clock  [expr {[dict exists $plan clock] ? [dict get $plan clock] : ""}]
    set inputs [dict get $plan inputs]
    if {$clock ne ""} {
        set inputs [concat [list $clock] [lsearch -all -inline -not -exact $inputs $clock]]
    }
    set slots {}
    set rise $start
    foreach input $inputs {
        dict set slots $input $rise
        set rise [expr {$rise + 2 * $window}]
    }
    return [dict create slots $slots end $rise]
}

# Each input in turn rises and falls, the others held low, every output on
# the reference load
proc sessions::capacitance_deck {plan vdd name} {
    variable step
    lassign [plan::reference $plan] slew_index load_index
    set times  [timing $plan [lindex [dict get $plan slews] $slew_index]]
    set window [dict get $times window]
    set slots  [capacitance_slots $plan $times]
    set stop   [stop [dict get $slots end]]

    set lines {}
    set saved {}
    dict for {input rise} [dict get $slots slots] {
        lappend lines [ramp_source [net $input] [net $input] $vdd [dict get $times ramp] \
            [list $rise] [expr {$rise + $window}] $stop]
        lappend saved v([net $input]) i(v[net $input])
    }
    set load [lindex [dict get $plan loads] $load_index]
    foreach output [dict keys [dict get $plan outputs]] {
        lappend lines "cload_[net $output] [net $output] 0 ${load}p"
    }
    lappend lines .control set\ wr_singlescale set\ wr_vecnames \
        "tran $step $stop 0 [max_step capacitance]" \
        "wrdata $name.txt [join $saved]" \
        quit .endc
    return $lines
}

# Pulses of the clock session, each a rise, ramp and window, with the data
# level that it holds. The data is held low and then high, and each level
# is first stored by a pulse at the first slew, whose edges are not
# measured. Every other pulse is one slew of the grid, in turn.
proc sessions::clock_pulses {plan} {
    set slews  [dict get $plan slews]
    set first  [timing $plan [lindex $slews 0]]
    set time   [dict get $first start]
    set pulses {}
    set measured [list 0 {*}[lrepeat [llength $slews] 1]]
    foreach level {0 1} {
        foreach slew [list [lindex $slews 0] {*}$slews] kept $measured {
            set times  [timing $plan $slew]
            set window [dict get $times window]
            lappend pulses [dict create rise $time ramp [dict get $times ramp] window $window \
                level $level measured $kept]
            set time [expr {$time + 2 * $window}]
        }

        # The data moves while the clock is low and settles through the
        # open masters before the next rise
        if {$level == 0} {
            set data $time
            set time [expr {$time + [dict get $first window]}]
        }
    }
    return [dict create pulses $pulses data $data end $time]
}

# The clock pulses at every slew with the data held low and then high, so
# that no output moves at a measured edge. Every output is on the
# reference load.
proc sessions::clock_deck {plan vdd name} {
    variable step
    set clock  [dict get $plan clock]
    set times  [clock_pulses $plan]
    set stop   [stop [dict get $times end]]
    set edges  {}
    foreach pulse [dict get $times pulses] {
        set rise [dict get $pulse rise]
        set ramp [dict get $pulse ramp]
        lappend edges [list $rise 0 $vdd $ramp] \
            [list [expr {$rise + [dict get $pulse window]}] $vdd 0 $ramp]
    }
    set lines [list [edge_source [net $clock] [net $clock] $edges $stop]]

    lassign [plan::reference $plan] slew_index load_index
    set ramp [dict get [timing $plan [lindex [dict get $plan slews] $slew_index]] ramp]
    set data [dict values [constraints::registers $plan]]
    foreach input [dict get $plan inputs] {
        if {$input in $data} {
            lappend lines [ramp_source [net $input] [net $input] $vdd $ramp \
                [dict get $times data] {} $stop]
        } elseif {$input ne $clock} {
            lappend lines "v[net $input] [net $input] 0 0"
        }
    }

    set load [lindex [dict get $plan loads] $load_index]
    set saved [list v([net $clock])]
    foreach output [dict keys [dict get $plan outputs]] {
        lappend lines "cload_[net $output] [net $output] 0 ${load}p"
        lappend saved v([net $output])
    }
    foreach source [list {*}[dict keys [sources $plan $vdd {}]] {*}[grounds $plan]] {
        lappend saved i(v$source)
    }
    lappend lines .control set\ wr_singlescale set\ wr_vecnames \
        "tran $step $stop 0 [max_step clock_to_output]" \
        "wrdata $name.txt [join $saved]" \
        quit .endc
    return $lines
}

# One operating point for each input state. A clocked cell's operating
# points are guided into stable states, since an unguided one may leave a
# latch between its two levels.
proc sessions::leakage_deck {plan vdd} {
    if {[dict exists $plan clock]} {
        return [clocked_leakage_deck $plan $vdd]
    }
    set lines {}
    foreach input [dict get $plan inputs] {
        lappend lines "v[net $input] [net $input] 0 dc 0"
    }
    lappend lines .control
    set index 0
    foreach state [plan::states $plan] {
        dict for {input value} $state {
            lappend lines "alter v[net $input] dc = [expr {$value * $vdd}]"
        }
        lappend lines op
        dict for {source voltage} [sources $plan $vdd $state] {
            lappend lines "let state${index}_$source = i(v$source)" \
                "print state${index}_$source"
        }
        incr index
    }
    lappend lines quit .endc
    return $lines
}

# Operating points of a clocked cell, each guided by a node set to the
# stable state that a clock edge would leave: every net that the plan's
# holds names takes its bit's data or its inverse, as the data input of
# that state gives it
proc sessions::clocked_leakage_deck {plan vdd} {
    set inputs [dict get $plan inputs]
    set lines  [list ".param [join [lmap input $inputs {format level_%s=0 [net $input]}] { }]"]
    foreach input $inputs {
        lappend lines "v[net $input] [net $input] 0 {$vdd * level_[net $input]}"
    }
    set bit 0
    foreach {output data} [constraints::registers $plan] {
        set level level_[net $data]
        foreach {prefix sense} [dict get $plan holds] {
            set value [expr {$sense eq "D" ? "$level" : "(1 - $level)"}]
            lappend lines ".nodeset v(xdut.$prefix$bit)={$vdd * $value}"
        }
        incr bit
    }
    lappend lines .control
    set index 0
    foreach state [plan::states $plan] {
        dict for {input value} $state {
            lappend lines "alterparam level_[net $input] = $value"
        }
        lappend lines reset op
        dict for {source voltage} [sources $plan $vdd $state] {
            lappend lines "let state${index}_$source = i(v$source)" \
                "print state${index}_$source"
        }
        incr index
    }
    lappend lines quit .endc
    return $lines
}

# Nets of the sources above ground in an input state, supplies and inputs,
# with their voltage. An input's gate leakage is drawn from the cell that
# drives it, so it counts as leakage of this cell.
proc sessions::sources {plan vdd state} {
    set result {}
    dict for {supply voltage} [supplies $plan $vdd] {
        if {$voltage > 0} {
            dict set result [net $supply] $voltage
        }
    }
    dict for {input value} $state {
        if {$value} {
            dict set result [net $input] $vdd
        }
    }
    return $result
}

# Nets of the ground supplies
proc sessions::grounds {plan} {
    set result {}
    foreach {supply role} [dict get $plan supplies] {
        if {$role eq "ground"} {
            lappend result [net $supply]
        }
    }
    return $result
}

# ============================================================================
# Readings
# ============================================================================

# Current vectors of the power sources, each with its voltage, and of the
# ground sources
proc sessions::supply_currents {plan vdd} {
    set powers {}
    dict for {source voltage} [sources $plan $vdd {}] {
        dict set powers i(v$source) $voltage
    }
    set grounds [lmap source [grounds $plan] {format i(v%s) $source}]
    return [list $powers $grounds]
}

# Charge drawn from a source over an edge's window, less the steady current
# that flows before and after it. ngspice gives a source's current into its
# positive node, so charge drawn is the negative integral.
proc sessions::edge_charge {times current start stop} {
    set tail   [expr {0.1 * ($stop - $start)}]
    set before [measure::mean $times $current [expr {$start - $tail}] $start]
    set after  [measure::mean $times $current [expr {$stop - $tail}] $stop]
    set steady [expr {0.5 * ($before + $after) * ($stop - $start)}]
    return [expr {-([measure::integral $times $current $start $stop] - $steady)}]
}

# Internal energy of an edge by the convention of specification section
# 7.5: the supply times the mean of the charge that the power pins draw and
# the charge that the ground pins return, each less its steady current.
# Gate charge that an input's swing pushes into one rail and draws from it
# again on the next edge counts half on each. The steady current is that
# of the stretch of a tenth of the window that ends at quiet, the edge's
# own start unless another is given.
proc sessions::edge_energy {time waves powers grounds vdd begin end {quiet ""}} {
    if {[dict size $powers] == 0 || [llength $grounds] == 0} {
        error "internal energy needs a power and a ground supply"
    }
    if {$quiet eq ""} {
        set quiet $begin
    }
    set drawn 0.0
    dict for {column voltage} $powers {
        set charge [supply_charge $time [dict get $waves $column] $begin $end $quiet]
        set drawn  [expr {$drawn + $voltage * $charge}]
    }
    set returned 0.0
    foreach column $grounds {
        set charge   [supply_charge $time [dict get $waves $column] $begin $end $quiet]
        set returned [expr {$returned - $vdd * $charge}]
    }
    return [expr {0.5 * ($drawn + $returned)}]
}

# Charge drawn from a supply over an edge's window, less the steady current
# of a quiet stretch of a tenth of the window that ends at quiet. The end
# of the window is no measure of leakage, as a slow output still takes its
# load's current there. The rising output of cu_inv_x1 into 0.3 pF at ss
# still drew 0.17 uA at the end of its window, which counted as leakage
# took 0.57 fJ of its 1.4 fJ.
proc sessions::supply_charge {times current start stop quiet} {
    set tail   [expr {0.1 * ($stop - $start)}]
    set steady [measure::mean $times $current [expr {$quiet - $tail}] $quiet]
    return [expr {-([measure::integral $times $current $start $stop] - $steady * ($stop - $start))}]
}

# Energy of each arc edge less the input's own energy at that edge, a row
# of the arc's table for each slew against one figure of the pin
proc sessions::less_pin {rows pin} {
    if {[llength $rows] != [llength $pin]} {
        error "[llength $rows] rows of arc energy against [llength $pin] figures of the pin"
    }
    set result {}
    foreach row $rows own $pin {
        check_number "pin energy" $own
        lappend result [lmap value $row {
            check_number "arc energy" $value
            expr {$value - $own}
        }]
    }
    return $result
}

# Every figure of an energy table, rows by slew and columns by load, or a
# row of a pin's own figures by slew, must be positive
proc sessions::check_energies {what rows} {
    set slew 0
    foreach row $rows {
        set load 0
        foreach value $row {
            check_number $what $value
            if {$value <= 0} {
                error "$what is $value J at slew $slew and load $load of the grid, not positive"
            }
            incr load
        }
        incr slew
    }
}

proc sessions::check_number {what value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$what '$value' is no number"
    }
}

proc sessions::result {session plan folder log} {
    measure::check_log $log
    set vdd  [dict get [plan::corner [dict get $session corner]] vdd]
    set name [plan::session_name $session]
    switch -- [dict get $session kind] {
        delay       { return [read_delay $session $plan $vdd $folder $name] }
        bits        { return [read_bits $session $plan $vdd $folder $name] }
        capacitance { return [read_capacitance $plan $vdd $folder $name] }
        clock       { return [read_clock $plan $vdd $folder $name] }
        leakage     { return [read_leakage $plan $vdd $log] }
        setup - hold - pulse { return [constraints::read $session $plan $log] }
    }
    error "unknown session kind [dict get $session kind]"
}

# Delay and transition of each arc's output edges at each load, and the
# internal energy of each edge in each transient. Either output edge moves
# the load's charge through one rail, so half of that charge times the
# supply is taken from the edge's energy for every output of the session.
# The charge is that of the output's swing inside the window, as the last
# percent of the swing into 0.3 pF is worth more than the cell's own
# energy. The result holds the tables of each arc by load under arcs and
# the energies by transient under energy.
proc sessions::read_delay {session plan vdd folder name} {
    variable tolerance
    set arcs    [dict get $session arcs]
    lassign [lindex $arcs 0] from to sense
    set outputs [lmap arc $arcs {lindex $arc 1}]
    set loads   [dict get $plan loads]
    set slew    [lindex [dict get $plan slews] [dict get $session slew]]
    set times   [timing $plan $slew]
    set start   [dict get $times start]
    set window  [dict get $times window]
    lassign [supply_currents $plan $vdd] powers grounds
    set columns [list v([net $from]) {*}[lmap output $outputs {format v(%s) [net $output]}] \
        {*}[dict keys $powers] {*}$grounds]

    # A clocked output rises at the second clock rise and falls at the
    # third, each in the window of that rising edge, which ends where the
    # clock falls. The stretch before each of them is quiet. Before an
    # unclocked output's second edge a large load still draws a little
    # current, which taken as leakage for the whole window would outweigh
    # it, so both edges take their steady current from the lead-in, in the
    # state that each leaves or enters.
    if {$sense eq "rising_edge"} {
        set times [clocked_times $plan $slew]
        set edges {rise rise rise fall}
        set windows [list [dict get $times rise] [dict get $times fall]]
        set quiets $windows
    } else {
        set edges [expr {$sense eq "negative_unate" ? {rise fall fall rise} : {rise rise fall fall}}]
        set windows [list $start [dict get $times second]]
        set quiets [list $start $start]
    }

    set tables [dict create]
    set energy [dict create]
    for {set transient 0} {$transient < [llength $loads]} {incr transient} {
        set path  [file join $folder $name.load$transient.txt]
        set waves [measure::read_waveforms $path $columns]
        set time  [dict get $waves time]
        set in    [dict get $waves v([net $from])]
        foreach {input_edge output_edge} $edges begin $windows quiet $quiets {
            set end  [expr {$begin + $window}]
            set rail [expr {$output_edge eq "rise" ? $vdd : 0.0}]
            set total [edge_energy $time $waves $powers $grounds $vdd $begin $end $quiet]
            set index 0
            foreach output $outputs {
                set out   [dict get $waves v([net $output])]
                set place [rotated $index $transient [llength $loads]]
                set load  [lindex $loads $place]
                if {[catch {
                    measure::settled $time $out $rail $end [expr {$tolerance * $vdd}]
                    set delay [measure::delay $time $in $out $vdd $input_edge $output_edge $begin $end]
                    set transition [measure::slew $time $out $vdd $output_edge $begin $end]
                } message]} {
                    error "$output in transient $transient: $message"
                }
                set swing [expr {abs([measure::value_at $time $out $end] - [measure::value_at $time $out $begin])}]
                set total [expr {$total - 0.5 * $load * 1e-12 * $swing * $vdd}]
                dict set tables $output cell_$output_edge $place $delay
                dict set tables $output ${output_edge}_transition $place $transition
                incr index
            }
            dict lappend energy ${output_edge}_energy $total
        }
    }

    set result [dict create]
    foreach output $outputs {
        dict for {kind places} [dict get $tables $output] {
            dict set result arcs "$from $output" $kind \
                [lmap place [lsort -integer [dict keys $places]] {dict get $places $place}]
        }
    }
    dict set result energy $energy
    return $result
}

# Energy of each bit's output edges at the reference point with that bit
# alone switching, by the rules of read_delay
proc sessions::read_bits {session plan vdd folder name} {
    variable tolerance
    set arcs   [dict get $session arcs]
    set from   [lindex $arcs 0 0]
    lassign [plan::reference $plan] slew_index load_index
    set load   [lindex [dict get $plan loads] $load_index]
    set times  [clocked_times $plan [lindex [dict get $plan slews] $slew_index]]
    set window [dict get $times window]
    lassign [supply_currents $plan $vdd] powers grounds

    set result [dict create]
    foreach arc $arcs {
        set output  [lindex $arc 1]
        set columns [list v([net $from]) v([net $output]) {*}[dict keys $powers] {*}$grounds]
        set waves   [measure::read_waveforms [file join $folder $name.[net $output].txt] $columns]
        set time    [dict get $waves time]
        set in      [dict get $waves v([net $from])]
        set out     [dict get $waves v([net $output])]
        foreach edge {rise fall} begin [list [dict get $times rise] [dict get $times fall]] {
            set end  [expr {$begin + $window}]
            set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
            if {[catch {
                measure::settled $time $out $rail $end [expr {$tolerance * $vdd}]
                measure::delay $time $in $out $vdd rise $edge $begin $end
            } message]} {
                error "$output alone: $message"
            }
            set swing  [expr {abs([measure::value_at $time $out $end] - [measure::value_at $time $out $begin])}]
            set energy [edge_energy $time $waves $powers $grounds $vdd $begin $end]
            dict set result $output ${edge}_energy [expr {$energy - 0.5 * $load * 1e-12 * $swing * $vdd}]
        }
    }
    return $result
}

# Energy of one output's edge at each load, from the energies of a
# session's transients, in each of which every output switched on its
# rotated load. The outputs share the supplies, so they are taken as equal,
# and each transient holds the clock edge's own energy once, held, which
# is given for the cell's stored levels before the edge. Each transient's
# energy less held is then the sum of the outputs' shares at their loads,
# and these sums are solved for the share at each load. held is 0 for a
# session of one output, whose energies are its own.
proc sessions::output_energies {energies outputs held} {
    set count [llength $energies]
    set matrix {}
    set values {}
    for {set transient 0} {$transient < $count} {incr transient} {
        set row [lrepeat $count 0.0]
        for {set output 0} {$output < $outputs} {incr output} {
            set place [rotated $output $transient $count]
            lset row $place [expr {[lindex $row $place] + 1.0}]
        }
        lappend matrix $row
        check_number "transient energy" [lindex $energies $transient]
        lappend values [expr {[lindex $energies $transient] - $held}]
    }
    if {[catch {measure::solve $matrix $values} shares]} {
        error "$outputs outputs on $count loads cannot be told apart: $shares"
    }
    return [lmap share $shares {expr {$held + $share}}]
}

# Energy tables by load of each arc of a session of several outputs. Each
# arc takes the mean share of its session's outputs, moved by the amount
# by which its bit alone differs from the mean share at the reference
# point. reference is the session of the reference slew, bits the result
# of the bits session, and held and held_reference the clock's rise with
# the data held low at both slews.
proc sessions::arc_energies {result reference bits held held_reference load_index} {
    set arcs    [dict keys [dict get $result arcs]]
    set outputs [llength $arcs]
    set tables  [dict create]
    foreach kind {rise_energy fall_energy} {
        set shares [output_energies [dict get $result energy $kind] $outputs $held]
        set mean   [lindex [output_energies [dict get $reference energy $kind] $outputs $held_reference] \
            $load_index]
        foreach arc $arcs {
            set output [lindex $arc 1]
            if {![dict exists $bits $output $kind]} {
                error "no $kind of $output switched alone"
            }
            set own [dict get $bits $output $kind]
            check_number "energy of $output alone" $own
            dict set tables $arc $kind [lmap share $shares {expr {$share + $own - $mean}}]
        }
    }
    return $tables
}

# Charge over swing of each input, rise and fall
proc sessions::read_capacitance {plan vdd folder name} {
    lassign [plan::reference $plan] slew_index
    set times  [timing $plan [lindex [dict get $plan slews] $slew_index]]
    set window [dict get $times window]
    set inputs [dict get $plan inputs]
    set columns {}
    foreach input $inputs {
        lappend columns v([net $input]) i(v[net $input])
    }
    set waves [measure::read_waveforms [file join $folder $name.txt] $columns]
    set time  [dict get $waves time]

    set slots [dict get [capacitance_slots $plan $times] slots]
    set result [dict create]
    foreach input $inputs {
        set current [dict get $waves i(v[net $input])]
        set rise [dict get $slots $input]
        set fall [expr {$rise + $window}]
        measure::crossing $time [dict get $waves v([net $input])] [expr {0.5 * $vdd}] rise $rise $fall
        set rising  [expr {[edge_charge $time $current $rise $fall] / $vdd}]
        set falling [expr {-[edge_charge $time $current $fall [expr {$fall + $window}]] / $vdd}]
        foreach {edge value} [list rise $rising fall $falling] {
            if {$value <= 0} {
                error "$edge capacitance of $input is $value F, not positive"
            }
        }
        dict set result $input [dict create rise $rising fall $falling]
    }
    return $result
}

# Internal energy of the clock's rise and fall at each slew, the mean of
# the data held low and held high, under low and high each level's own,
# and under low_rise the rise with the data held low, which the clocked
# arcs' sessions hold once. Every output
# must stay near the rail of the held data through each window and settle
# on it at the end.
proc sessions::read_clock {plan vdd folder name} {
    variable tolerance
    variable still
    set clock   [dict get $plan clock]
    set outputs [dict keys [dict get $plan outputs]]
    lassign [supply_currents $plan $vdd] powers grounds
    set columns [list v([net $clock]) {*}[lmap output $outputs {format v(%s) [net $output]}] \
        {*}[dict keys $powers] {*}$grounds]
    set waves [measure::read_waveforms [file join $folder $name.txt] $columns]
    set time  [dict get $waves time]

    set energies [dict create]
    foreach pulse [dict get [clock_pulses $plan] pulses] {
        if {![dict get $pulse measured]} {
            continue
        }
        set rise   [dict get $pulse rise]
        set window [dict get $pulse window]
        set level  [dict get $pulse level]
        foreach edge {rise fall} begin [list $rise [expr {$rise + $window}]] {
            set end [expr {$begin + $window}]
            measure::crossing $time [dict get $waves v([net $clock])] [expr {0.5 * $vdd}] \
                $edge $begin $end
            foreach output $outputs {
                set values [dict get $waves v([net $output])]
                if {[catch {
                    measure::within $time $values [expr {$level * $vdd}] $begin $end [expr {$still * $vdd}]
                    measure::settled $time $values [expr {$level * $vdd}] $end [expr {$tolerance * $vdd}]
                } message]} {
                    error "$output moved at a clock $edge with the data held at $level: $message"
                }
            }
            dict lappend energies "$level $edge" \
                [edge_energy $time $waves $powers $grounds $vdd $begin $end]
        }
    }

    set result {}
    foreach edge {rise fall} {
        dict set result $edge [lmap low [dict get $energies "0 $edge"] high [dict get $energies "1 $edge"] {
            expr {0.5 * ($low + $high)}
        }]
        dict set result low $edge [dict get $energies "0 $edge"]
        dict set result high $edge [dict get $energies "1 $edge"]
    }
    dict set result low_rise [dict get $energies "0 rise"]
    return $result
}

# Leakage power of each input state, from every source above ground
proc sessions::read_leakage {plan vdd log} {
    set states [plan::states $plan]
    set names  {}
    set index  0
    foreach state $states {
        foreach source [dict keys [sources $plan $vdd $state]] {
            lappend names state${index}_$source
        }
        incr index
    }
    set values [measure::read_prints $log $names]

    set result {}
    set index 0
    foreach state $states {
        set power 0.0
        dict for {source voltage} [sources $plan $vdd $state] {
            set current [dict get $values state${index}_$source]
            set power [expr {$power - $voltage * $current}]
        }
        if {$power <= 0} {
            error "leakage of state [plan::when $state] is $power W, not positive"
        }
        lappend result [dict create when [plan::when $state] power $power]
        incr index
    }
    return $result
}
