# ----------------------------------------------------------------------------
# liberty.tcl : Liberty library of one corner from characterised cells
# ----------------------------------------------------------------------------

namespace eval liberty {
    # Units of the library, as in the kit's Liberty files. Energy follows
    # from capacitance and voltage, in pJ.
    variable time_scale        1e9
    variable capacitance_scale 1e12
    variable energy_scale      1e12
    variable power_scale       1e12
}

# ============================================================================
# Formatting
# ============================================================================

proc liberty::number {value} {
    return [format %.6g $value]
}

proc liberty::index {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# A table of rows, one row for each input slew, scaled into library units
proc liberty::table {indent kind template slews loads rows scale} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{" \
        "$pad  index_1 ([index $slews]);" \
        "$pad  index_2 ([index $loads]);" \
        "$pad  values ( \\"]
    set count [llength $rows]
    set number 0
    foreach row $rows {
        incr number
        set text [index [lmap value $row {expr {$value * $scale}}]]
        set tail [expr {$number < $count ? "," : ""}]
        lappend lines "$pad    $text$tail \\"
    }
    lappend lines "$pad  );" "$pad\}"
    return $lines
}

# A table of one row by input slew, scaled into library units
proc liberty::vector {indent kind template slews values scale} {
    set pad [string repeat " " $indent]
    return [list "$pad$kind ($template) \{" \
        "$pad  index_1 ([index $slews]);" \
        "$pad  values ([index [lmap value $values {expr {$value * $scale}}]]);" \
        "$pad\}"]
}

# First power and first ground supply of a plan, which the signal pins
# are related to
proc liberty::rails {plan} {
    set power  ""
    set ground ""
    foreach {supply role} [dict get $plan supplies] {
        if {$role eq "power" && $power eq ""} {
            set power $supply
        }
        if {$role eq "ground" && $ground eq ""} {
            set ground $supply
        }
    }
    if {$power eq "" || $ground eq ""} {
        error "a cell needs a power and a ground supply"
    }
    return [list $power $ground]
}

proc liberty::template_name {kind slews loads} {
    return ${kind}_[llength $slews]x[llength $loads]
}

# ============================================================================
# Library
# ============================================================================

proc liberty::header {corner cells} {
    set settings [plan::corner $corner]
    set name [dict get $settings library]
    set vdd  [dict get $settings vdd]
    set temp [dict get $settings temp]
    set lines [list \
        "library ($name) \{" \
        "  comment : \"cutclock cells, characterised with ngspice on the netlists of signoff extract\";" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.006;" \
        "  default_input_pin_cap : 0.006;" \
        "  default_output_pin_cap : 0;" \
        "  default_max_transition : 2.5074;" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : [number $vdd];"]

    set supplies [dict create]
    dict for {cell entry} $cells {
        foreach {supply role} [dict get $entry plan supplies] {
            dict set supplies $supply [expr {$role eq "power" ? $vdd : 0}]
        }
    }
    dict for {supply voltage} $supplies {
        lappend lines "  voltage_map ($supply, [number $voltage]);"
    }

    lappend lines \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : [number $vdd];" \
        "  \}" \
        "  default_operating_conditions : $name;"

    set written {}
    dict for {cell entry} $cells {
        if {[dict exists $entry plan constraint_slews]} {
            set grid [dict get $entry plan constraint_slews]
            set template [template_name constraint $grid $grid]
            if {$template ni $written} {
                lappend written $template
                lappend lines \
                    "  lu_table_template ($template) \{" \
                    "    variable_1 : related_pin_transition;" \
                    "    variable_2 : constrained_pin_transition;" \
                    "    index_1 ([index $grid]);" \
                    "    index_2 ([index $grid]);" \
                    "  \}"
            }
        }

        # Tables only for cells with signal pins
        if {[plan::passive [dict get $entry plan]]} {
            continue
        }
        set slews [dict get $entry plan slews]
        set loads [dict get $entry plan loads]
        if {[dict exists $entry plan clock]} {
            set template pin_energy_[llength $slews]
            if {$template ni $written} {
                lappend written $template
                lappend lines \
                    "  power_lut_template ($template) \{" \
                    "    variable_1 : input_transition_time;" \
                    "    index_1 ([index $slews]);" \
                    "  \}"
            }
        }
        foreach {kind group variable} {
            delay  lu_table_template  input_net_transition
            energy power_lut_template input_transition_time
        } {
            set template [template_name $kind $slews $loads]
            if {$template in $written} {
                continue
            }
            lappend written $template
            lappend lines \
                "  $group ($template) \{" \
                "    variable_1 : $variable;" \
                "    variable_2 : total_output_net_capacitance;" \
                "    index_1 ([index $slews]);" \
                "    index_2 ([index $loads]);" \
                "  \}"
        }
    }
    return $lines
}

# ============================================================================
# Cells
# ============================================================================

proc liberty::cell {cell entry} {
    variable power_scale
    set plan   [dict get $entry plan]
    set result [dict get $entry result]

    set lines [list "  cell ($cell) \{" "    area : [number [dict get $entry area]];"]
    if {[dict exists $plan footprint]} {
        lappend lines "    cell_footprint : \"[dict get $plan footprint]\";"
    }
    foreach {supply role} [dict get $plan supplies] {
        set type [expr {$role eq "power" ? "primary_power" : "primary_ground"}]
        lappend lines "    pg_pin ($supply) \{" \
            "      pg_type : $type;" \
            "      voltage_name : $supply;" \
            "    \}"
    }

    # Worst state, so that a leakage budget built on it holds in every state
    set leakage [dict get $result leakage]
    set worst [measure::greatest [lmap state $leakage {dict get $state power}]]
    lappend lines "    cell_leakage_power : [number [expr {$worst * $power_scale}]];"
    foreach state $leakage {
        lappend lines "    leakage_power () \{" \
            "      value : [number [expr {[dict get $state power] * $power_scale}]];"
        if {[dict get $state when] ne ""} {
            lappend lines "      when : \"[dict get $state when]\";"
        }
        lappend lines "    \}"
    }

    lappend lines {*}[pins $plan $result] "  \}"
    return $lines
}

# Flip-flop groups and signal pins with their timing and power tables
proc liberty::pins {plan result} {
    variable time_scale
    variable capacitance_scale
    variable energy_scale
    if {[plan::passive $plan]} {
        return {}
    }
    set slews  [dict get $plan slews]
    set loads  [dict get $plan loads]
    set delay  [template_name delay $slews $loads]
    set energy [template_name energy $slews $loads]
    lassign [rails $plan] power ground

    # One flip-flop group for each register
    set lines {}
    set clock ""
    if {[dict exists $plan clock]} {
        set clock [dict get $plan clock]
        foreach {state data} [dict get $plan registers] {
            lappend lines "    ff ($state, ${state}N) \{" \
                "      clocked_on : \"$clock\";" \
                "      next_state : \"$data\";" \
                "    \}"
        }
    }

    foreach input [dict get $plan inputs] {
        set capacitance [dict get $result capacitance $input]
        set rise [dict get $capacitance rise]
        set fall [dict get $capacitance fall]
        lappend lines "    pin ($input) \{" \
            "      direction : input;" \
            "      related_power_pin : $power;" \
            "      related_ground_pin : $ground;" \
            "      capacitance : [number [expr {0.5 * ($rise + $fall) * $capacitance_scale}]];" \
            "      rise_capacitance : [number [expr {$rise * $capacitance_scale}]];" \
            "      fall_capacitance : [number [expr {$fall * $capacitance_scale}]];" \
            "      max_transition : [number [lindex $slews end]];"
        if {$input eq $clock} {
            set pulse [dict get $result pulse]
            lappend lines "      clock : true;" \
                "      min_pulse_width_high : [number [expr {[dict get $pulse high] * $time_scale}]];" \
                "      min_pulse_width_low : [number [expr {[dict get $pulse low] * $time_scale}]];"
            lappend lines {*}[clock_power $plan $result]
        } elseif {$clock ne "" && $input in [dict values [dict get $plan registers]]} {
            lappend lines {*}[constraint_timing $plan $result $input]
        }
        lappend lines "    \}"
    }

    dict for {output function} [dict get $plan outputs] {
        lappend lines "    pin ($output) \{" \
            "      direction : output;" \
            "      function : \"$function\";" \
            "      related_power_pin : $power;" \
            "      related_ground_pin : $ground;" \
            "      max_capacitance : [number [lindex $loads end]];"
        foreach arc [dict get $plan arcs] {
            lassign $arc from to sense side
            if {$to ne $output} {
                continue
            }
            set tables [dict get $result arcs "$from $to"]
            lappend lines "      timing () \{" "        related_pin : \"$from\";"
            if {[llength $side] > 0} {
                lappend lines "        when : \"[plan::when $side]\";"
            }
            if {$sense eq "rising_edge"} {
                lappend lines "        timing_sense : non_unate;" "        timing_type : rising_edge;"
            } else {
                lappend lines "        timing_sense : $sense;" "        timing_type : combinational;"
            }
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines {*}[table 8 $kind $delay $slews $loads \
                    [dict get $tables $kind] $time_scale]
            }
            lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$from\";"
            if {[llength $side] > 0} {
                lappend lines "        when : \"[plan::when $side]\";"
            }
            lappend lines {*}[table 8 rise_power $energy $slews $loads \
                [dict get $tables rise_energy] $energy_scale]
            lappend lines {*}[table 8 fall_power $energy $slews $loads \
                [dict get $tables fall_energy] $energy_scale]
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    return $lines
}

# Internal power of the clock pin, its energy at each edge with the data
# held, by clock slew. Every data input held high and every one held low
# each have a group. A cell of several bits adds a group for the states of
# mixed data with the mean of the two, the figure that the arcs' energies
# are reckoned against. The conditions share no state and cover them all,
# because OpenSTA weights every group by the chance of its condition and
# counts a group without a when in every state, on top of the others.
proc liberty::clock_power {plan result} {
    variable energy_scale
    set slews    [dict get $plan slews]
    set template pin_energy_[llength $slews]
    set energy   [dict get $result clock]
    set data     [lmap {state input} [dict get $plan registers] {set input}]
    set inverse  [lmap input $data {format !%s $input}]
    set groups   [list high [join $data &] low [join $inverse &]]
    if {[llength $data] > 1} {
        lappend groups mean "([join $data |])&([join $inverse |])"
    }
    set lines {}
    foreach {level when} $groups {
        lappend lines "      internal_power () \{" "        when : \"$when\";"
        foreach edge {rise fall} {
            set key [expr {$level eq "mean" ? $edge : "$level $edge"}]
            if {![dict exists $energy {*}$key]} {
                error "no clock $edge energy with the data held [expr {$level eq "mean" ? "at either level" : $level}]"
            }
            set values [dict get $energy {*}$key]
            if {[llength $values] != [llength $slews]} {
                error "the clock's $edge energy has [llength $values] figures for [llength $slews] slews"
            }
            lappend lines {*}[vector 8 ${edge}_power $template $slews $values $energy_scale]
        }
        lappend lines "      \}"
    }
    return $lines
}

# Setup and hold of a data input against the rising clock, rows by clock
# slew and columns by data slew
proc liberty::constraint_timing {plan result input} {
    variable time_scale
    set grid     [dict get $plan constraint_slews]
    set template [template_name constraint $grid $grid]
    set lines {}
    foreach kind {setup hold} {
        set tables [dict get $result $kind $input]
        lappend lines "      timing () \{" \
            "        related_pin : \"[dict get $plan clock]\";" \
            "        timing_type : ${kind}_rising;"
        foreach edge {rise fall} {
            lappend lines {*}[table 8 ${edge}_constraint $template $grid $grid \
                [dict get $tables $edge] $time_scale]
        }
        lappend lines "      \}"
    }
    return $lines
}

# ============================================================================
# File
# ============================================================================

# Writes every cell of cells, a dict of cell to plan, area and result
proc liberty::write {path corner cells script} {
    set lines [list \
        "/* ------------------------------------------------------------------------" \
        "   [file tail $path] : Liberty written by $script, do not edit" \
        "   ------------------------------------------------------------------------ */" \
        ""]
    lappend lines {*}[header $corner $cells]
    dict for {cell entry} $cells {
        lappend lines {*}[cell $cell $entry]
    }
    lappend lines "\}"
    measure::write_text $path [join $lines "\n"]\n
}
