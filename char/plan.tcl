# ----------------------------------------------------------------------------
# plan.tcl : corners, cell plans and the ngspice session plan
# ----------------------------------------------------------------------------

namespace eval plan {
    # Sessions allowed for the whole library at both corners
    variable budget 1000

    # Characterisation budget of the whole library at both corners, in
    # seconds of one worker: 12 minutes on two workers
    variable budget_seconds 1440

    # Recorded milliseconds of one transient of each step kind, and of one
    # operating point of a leakage session, on one worker of a run held to
    # two cores. Each is the largest mean of one cell at either corner in
    # the run of specification section 10.2. The combinational transient
    # grew by 1.54 when its second edge moved a window later, as two runs
    # side by side measured, and its time is scaled by that.
    variable transient_ms {
        combinational       1274
        clock_to_output     2617
        capacitance        22200
        constraint           362
        operating_point      160
    }

    # corner  models  VDD (V)  temperature (C)  Liberty library
    variable corners {
        tt  {models mos_tt  vdd 1.20  temp  25  library cutclock_typ_1p20V_25C}
        ss  {models mos_ss  vdd 1.08  temp 125  library cutclock_slow_1p08V_125C}
    }

    variable required {supplies}
    variable signal   {inputs outputs arcs slews loads verilog}
    variable optional {description footprint settle_ns clock registers constraint_slews holds}
    variable clocked  {clock registers constraint_slews holds}
    variable plans    {}
}

# ============================================================================
# Corners
# ============================================================================

proc plan::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "no corner $name; the corners are [dict keys $corners]"
    }
    return [dict get $corners $name]
}

# ============================================================================
# Cell plans
# ============================================================================

# Each plan file calls plan NAME BODY. The files are evaluated in a safe
# interpreter, so a plan can compute a list but can touch no file.
proc plan::load {folder} {
    variable plans
    set plans {}
    set files [lsort [glob -nocomplain -directory $folder *.tcl]]
    if {[llength $files] == 0} {
        error "no cell plans in $folder"
    }
    foreach path $files {
        set reader [interp create -safe]
        $reader alias plan plan::define $path
        if {[catch {$reader eval [measure::read_text $path]} message]} {
            interp delete $reader
            error "plan $path: $message"
        }
        interp delete $reader
    }
    return $plans
}

# A plan that gives none of the signal keys is a cell of supplies alone,
# such as a decoupling slice. It is kept with empty lists of inputs, outputs
# and arcs, so that the loops over them pass it by.
proc plan::define {path cell body} {
    variable plans
    variable required
    variable signal
    variable optional
    if {[file rootname [file tail $path]] ne $cell} {
        error "plan of $cell is in a file of another name"
    }
    if {[dict exists $plans $cell]} {
        error "$cell is planned twice"
    }
    if {[catch {dict size $body}]} {
        error "the body is not a list of keys and values"
    }
    foreach key [dict keys $body] {
        if {$key ni $required && $key ni $signal && $key ni $optional} {
            error "unknown key $key"
        }
    }
    foreach key $required {
        if {![dict exists $body $key]} {
            error "no $key"
        }
    }

    set given [lmap key $signal {expr {[dict exists $body $key] ? $key : [continue]}}]
    if {[llength $given] == 0} {
        check_passive $body
        dict set plans $cell [dict merge $body {inputs {} outputs {} arcs {}}]
        return
    }
    foreach key $signal {
        if {![dict exists $body $key]} {
            error "no $key"
        }
    }
    if {![dict exists $body settle_ns]} {
        dict set body settle_ns 8.0
    }
    check $cell $body
    dict set plans $cell $body
}

# Supply names with their roles checked
proc plan::check_supplies {body} {
    set pins {}
    foreach {supply role} [dict get $body supplies] {
        if {$role ni {power ground}} {
            error "supply $supply has role $role, not power or ground"
        }
        lappend pins $supply
    }
    return $pins
}

# A cell without signal pins is simulated for leakage only, so it takes no
# clock and no settling time
proc plan::check_passive {body} {
    variable clocked
    foreach key [list {*}$clocked settle_ns] {
        if {[dict exists $body $key]} {
            error "a cell without signal pins takes no $key"
        }
    }
    set pins  [check_supplies $body]
    set roles [dict values [dict get $body supplies]]
    if {"power" ni $roles || "ground" ni $roles} {
        error "a cell without signal pins needs a power and a ground supply"
    }
    if {[llength [lsort -unique $pins]] != [llength $pins]} {
        error "a pin is named twice"
    }
}

proc plan::passive {plan} {
    return [expr {[llength [dict get $plan inputs]] == 0}]
}

proc plan::check {cell body} {
    set pins [check_supplies $body]
    set inputs [dict get $body inputs]
    if {[llength $inputs] == 0} {
        error "no inputs"
    }
    lappend pins {*}$inputs
    foreach {output function} [dict get $body outputs] {
        lappend pins $output
    }
    if {[llength [lsort -unique $pins]] != [llength $pins]} {
        error "a pin is named twice"
    }

    set pairs {}
    foreach arc [dict get $body arcs] {
        lassign $arc from to sense side
        if {"$from $to" in $pairs} {
            error "arc $from to $to is planned twice"
        }
        lappend pairs "$from $to"
        if {$from ni $inputs} {
            error "arc from $from, which is no input"
        }
        if {![dict exists [dict get $body outputs] $to]} {
            error "arc to $to, which is no output"
        }
        if {$sense eq "rising_edge"} {
            if {![dict exists $body clock] || $from ne [dict get $body clock]} {
                error "arc $from to $to is clocked, but $from is not the clock"
            }
        } elseif {$sense ni {positive_unate negative_unate}} {
            error "arc $from to $to has sense $sense"
        }
        foreach {pin value} $side {
            if {$pin ni $inputs || $pin eq $from || $value ni {0 1}} {
                error "arc $from to $to has side state $pin=$value"
            }
        }
    }

    foreach axis {slews loads} {
        set values [dict get $body $axis]
        if {[llength $values] < 1} {
            error "no $axis"
        }
        set last 0
        foreach value $values {
            if {![string is double -strict $value] || $value <= $last} {
                error "$axis must be positive and increasing, at $value"
            }
            set last $value
        }
    }
    check_clocked $body

    set settle [dict get $body settle_ns]
    if {![string is double -strict $settle] || $settle <= 0} {
        error "settle_ns must be a positive number"
    }
}

# A clocked cell names its clock, pairs each state of its outputs' functions
# with a data input, gives the two slews of its 2 by 2 constraint grid, and
# names the prefixes of the nets that hold each bit, with the level of the
# bit's data (D) or its inverse (!D) that each holds
proc plan::check_clocked {body} {
    variable clocked
    set given [lmap key $clocked {expr {[dict exists $body $key] ? $key : [continue]}}]
    if {[llength $given] == 0} {
        return
    }
    if {[llength $given] != [llength $clocked]} {
        error "a clocked cell needs all of $clocked"
    }
    set inputs [dict get $body inputs]
    if {[dict get $body clock] ni $inputs} {
        error "the clock [dict get $body clock] is no input"
    }
    set registers [dict get $body registers]
    if {[llength $registers] == 0 || [llength $registers] % 2} {
        error "registers must pair each state with a data input"
    }
    set functions [dict values [dict get $body outputs]]
    foreach {state data} $registers {
        if {$data ni $inputs || $data eq [dict get $body clock]} {
            error "register $state takes $data, which is no data input"
        }
        if {$state ni $functions} {
            error "register $state drives no output"
        }
    }
    foreach {prefix sense} [dict get $body holds] {
        if {$sense ni {D !D}} {
            error "hold $prefix follows $sense, not D or !D"
        }
    }
    set slews [dict get $body constraint_slews]
    if {[llength $slews] != 2} {
        error "constraint_slews must hold two slews"
    }
    lassign $slews first second
    foreach value $slews {
        if {![string is double -strict $value] || $value <= 0} {
            error "constraint_slews must be positive, at $value"
        }
    }
    if {$second <= $first} {
        error "constraint_slews must increase"
    }
}

# Grid point of the pin capacitance, the Verilog delays and the datasheet,
# the second slew and load of the grid
proc plan::reference {plan} {
    set slew [expr {min(1, [llength [dict get $plan slews]] - 1)}]
    set load [expr {min(1, [llength [dict get $plan loads]] - 1)}]
    return [list $slew $load]
}

# Input states for leakage, every combination of the inputs, first input
# most significant
proc plan::states {plan} {
    set inputs [dict get $plan inputs]
    set count  [llength $inputs]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set bit 0} {$bit < $count} {incr bit} {
            set value [expr {($code >> ($count - 1 - $bit)) & 1}]
            dict set state [lindex $inputs $bit] $value
        }
        lappend states $state
    }
    return $states
}

# Liberty condition of a state, as in "A&!B"
proc plan::when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# ============================================================================
# Session plan
# ============================================================================

# One session per arc and input slew with the loads swept inside it, one
# for the input capacitances and one for leakage, per cell and corner. The
# clocked arcs of a cell share one session per slew, in which every bit
# switches, and a cell of several bits adds one session that switches each
# bit alone at the reference point. A clocked cell adds one session each
# for the clock pin's energy, setup, hold and pulse width, and a cell
# without signal pins has the leakage session alone.
proc plan::sessions {plans corners} {
    set sessions {}
    foreach cell [lsort [dict keys $plans]] {
        set body [dict get $plans $cell]
        set groups {}
        set clocked {}
        foreach arc [dict get $body arcs] {
            if {[lindex $arc 2] eq "rising_edge"} {
                lappend clocked $arc
            } else {
                lappend groups [list $arc]
            }
        }
        if {[llength $clocked] > 0} {
            lappend groups $clocked
        }
        foreach corner $corners {
            plan::corner $corner
            if {[passive $body]} {
                lappend sessions [dict create cell $cell corner $corner kind leakage]
                continue
            }
            foreach arcs $groups {
                set slews [dict get $body slews]
                for {set index 0} {$index < [llength $slews]} {incr index} {
                    lappend sessions [dict create cell $cell corner $corner \
                        kind delay arcs $arcs slew $index]
                }
            }
            if {[llength $clocked] > 1} {
                lappend sessions [dict create cell $cell corner $corner kind bits arcs $clocked]
            }
            lappend sessions [dict create cell $cell corner $corner kind capacitance]
            lappend sessions [dict create cell $cell corner $corner kind leakage]
            if {[dict exists $body clock]} {
                foreach kind {clock setup hold pulse} {
                    lappend sessions [dict create cell $cell corner $corner kind $kind]
                }
            }
        }
    }
    return $sessions
}

proc plan::check_budget {count} {
    variable budget
    if {$count > $budget} {
        error "$count ngspice sessions planned, over the budget of $budget"
    }
}

# Milliseconds of one worker that counts of transients by kind take at the
# recorded time of each. Times are kept in whole milliseconds, so that a
# count just over the budget is told from one at it.
proc plan::planned_ms {counts} {
    variable transient_ms
    set total 0
    dict for {kind count} $counts {
        if {![dict exists $transient_ms $kind]} {
            error "no recorded time of a transient of kind $kind"
        }
        incr total [expr {$count * [dict get $transient_ms $kind]}]
    }
    return $total
}

proc plan::check_transients {counts} {
    variable budget_seconds
    set planned [planned_ms $counts]
    if {$planned > $budget_seconds * 1000} {
        error "[tcl::mathop::+ 0 {*}[dict values $counts]] transients and operating points planned\
            take [format %.1f [expr {$planned / 1000.0}]] s of one worker at the recorded times,\
            over the budget of $budget_seconds s"
    }
    return $planned
}

proc plan::session_name {session} {
    set name "[dict get $session cell].[dict get $session corner].[dict get $session kind]"
    if {[dict get $session kind] eq "delay"} {
        set arcs [dict get $session arcs]
        lassign [lindex $arcs 0] from to
        if {[llength $arcs] == 1} {
            append name ".${from}_$to"
        } else {
            append name ".$from"
        }
        append name ".slew[dict get $session slew]"
    }
    return $name
}
