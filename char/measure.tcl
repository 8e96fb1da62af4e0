# ----------------------------------------------------------------------------
# measure.tcl : waveform and ngspice output readers, timing and charge measures
# ----------------------------------------------------------------------------

namespace eval measure {}

# ============================================================================
# Files
# ============================================================================

proc measure::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes text as it is, making the folder first
proc measure::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Statements of a SPICE file with the line each starts on, continuation
# lines joined and comments left out
proc measure::statements {path} {
    set result {}
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "$path line $number continues no statement"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# Width and height in um of a cell's abstract, from the one SIZE statement
# inside its MACRO
proc measure::lef_size {path cell} {
    if {![file exists $path]} {
        error "no LEF $path"
    }
    set state before
    set sizes {}
    foreach line [split [read_text $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {$state eq "before" && $words eq [list MACRO $cell]} {
            set state inside
        } elseif {$state eq "inside" && $words eq [list END $cell]} {
            set state after
        } elseif {$state eq "inside" && [lindex $words 0] eq "SIZE"} {
            lappend sizes [string trim $line]
        }
    }
    if {$state eq "before"} {
        error "LEF $path has no macro $cell"
    }
    if {$state eq "inside"} {
        error "macro $cell in LEF $path has no END line"
    }
    if {[llength $sizes] != 1} {
        error "LEF $path gives macro $cell [llength $sizes] SIZE statements, not 1"
    }
    set size [lindex $sizes 0]
    set number {[0-9]+(?:\.[0-9]+)?}
    if {![regexp "^SIZE\\s+($number)\\s+BY\\s+($number)\\s*;\$" $size -> width height]
        || $width <= 0 || $height <= 0} {
        error "LEF $path gives macro $cell '$size', which is no width BY height"
    }
    return [list [expr {double($width)}] [expr {double($height)}]]
}

# Placement area of a cell in um2, width times height of its LEF SIZE
proc measure::lef_area {folder cell} {
    lassign [lef_size [file join $folder $cell.lef] $cell] width height
    return [expr {$width * $height}]
}

# ============================================================================
# Extracted netlists
# ============================================================================

# SPICE number with an optional scale letter, in SI units
proc measure::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set number {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$}
    if {![regexp -nocase $number $text -> mantissa unit]} {
        error "'$text' is no number"
    }
    set value [expr {double($mantissa)}]
    if {$unit ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $unit]]}]
    }
    return $value
}

# klayout-pex escapes the $ of its unlabelled nets with a backslash
proc measure::net_name {word renames} {
    regsub -all {\\(.)} $word {\1} name
    if {[dict exists $renames $name]} {
        return [dict get $renames $name]
    }
    return $name
}

# Ports, devices and capacitors of the subcircuit of a cell. Every statement
# must be read, so a line of an unknown kind stops the reading. A device is
# its model, W and L in nm, then drain, gate, source and bulk; a capacitor
# is its two nets and its value in fF. The drain and source areas in um2,
# where the netlist gives them, follow in areas in the order of the devices.
proc measure::read_netlist {path cell renames} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set ports      {}
    set devices    {}
    set areas      {}
    set capacitors {}
    set state      before
    foreach statement [measure::statements $path] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set where "$path line $number"
        set first [string tolower [lindex $words 0]]
        switch -glob -- $state,$first {
            before,.subckt {
                if {[lindex $words 1] ne $cell} {
                    error "$where opens subcircuit [lindex $words 1], not $cell"
                }
                set ports [lmap word [lrange $words 2 end] {net_name $word $renames}]
                set state inside
            }
            inside,x* {
                set nodes [lrange $words 1 4]
                set model [lindex $words 5]
                if {[llength $words] < 6 || [string match *=* "$nodes $model"]} {
                    error "$where is a device without four terminals and a model"
                }
                set sizes {}
                foreach word [lrange $words 6 end] {
                    if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                        error "$where has a parameter '$word' that is no name=value"
                    }
                    dict set sizes [string tolower $key] $value
                }
                foreach key {w l} {
                    if {![dict exists $sizes $key]} {
                        error "$where gives the device no $key"
                    }
                    if {[catch {spice_number [dict get $sizes $key]} size]} {
                        error "$where gives $key '[dict get $sizes $key]', which is no number"
                    }
                    dict set sizes $key [format %.1f [expr {$size * 1e9}]]
                }
                set area {}
                foreach key {ad as} {
                    if {![dict exists $sizes $key]} {
                        continue
                    }
                    if {[catch {spice_number [dict get $sizes $key]} value]} {
                        error "$where gives $key '[dict get $sizes $key]', which is no number"
                    }
                    dict set area $key [expr {$value * 1e12}]
                }
                lappend areas $area
                lappend devices [list [list $model [dict get $sizes w] [dict get $sizes l]] \
                    {*}[lmap word $nodes {net_name $word $renames}]]
            }
            inside,c* {
                if {[llength $words] != 4} {
                    error "$where is a capacitor with [llength $words] fields, not 4"
                }
                if {[catch {spice_number [lindex $words 3]} value]} {
                    error "$where gives capacitance '[lindex $words 3]', which is no number"
                }
                lappend capacitors [list [net_name [lindex $words 1] $renames] \
                    [net_name [lindex $words 2] $renames] [expr {$value * 1e15}]]
            }
            inside,r* {
                # Magic ties a net that touches nothing to ground through
                # 1e15 ohm, for the simulator's sake. Such a tie carries no
                # capacitance, and any lower resistor has no place here.
                if {[llength $words] != 4 || [catch {spice_number [lindex $words 3]} value]
                    || $value < 1e12} {
                    error "$where is a resistor, which a capacitance extraction should not hold"
                }
            }
            inside,.ends {
                set state after
            }
            after,.end {
            }
            default {
                error "$where is not read: $line"
            }
        }
    }
    if {$state eq "before"} {
        error "$path has no subcircuit $cell"
    }
    if {$state eq "inside"} {
        error "subcircuit $cell in $path has no .ends line"
    }
    if {[llength $devices] == 0} {
        error "subcircuit $cell in $path holds no device"
    }
    return [dict create ports $ports devices $devices areas $areas capacitors $capacitors]
}

# Capacitance of each net to every other net in fF. Every port and device
# terminal is a net, with or without capacitance.
proc measure::net_totals {netlist} {
    set totals {}
    foreach net [dict get $netlist ports] {
        dict set totals $net 0.0
    }
    foreach device [dict get $netlist devices] {
        foreach net [lrange $device 1 end] {
            dict set totals $net 0.0
        }
    }
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor first second value
        foreach net [list $first $second] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
        }
        # A capacitor from VSS to the substrate joins a net to itself
        if {$first ne $second} {
            dict set totals $first  [expr {[dict get $totals $first]  + $value}]
            dict set totals $second [expr {[dict get $totals $second] + $value}]
        }
    }
    return $totals
}

# ============================================================================
# ngspice output
# ============================================================================

# Reads a wrdata file written with wr_singlescale and wr_vecnames. Every
# column named in columns must be present, every field a finite number and
# time must increase, so that a cut or damaged file fails here.
proc measure::read_waveforms {path columns} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set lines [split [string trim [read_text $path]] "\n"]
    if {[llength $lines] < 3} {
        error "waveform file $path holds [llength $lines] lines, too few for a transient"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        error "waveform file $path has no header line starting with time"
    }
    set indices {}
    foreach column $columns {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            error "waveform file $path has no column $column"
        }
        lappend indices $index
    }

    set times  {}
    set values [lrepeat [llength $columns] {}]
    set number 1
    set last   -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "waveform file $path line $number has [llength $fields] fields, not [llength $header]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                || [string match -nocase *inf* $field]} {
                error "waveform file $path line $number holds '$field', which is no number"
            }
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "waveform file $path line $number goes back in time"
        }
        set last $time
        lappend times $time
        set column 0
        foreach index $indices {
            lset values $column end+1 [lindex $fields $index]
            incr column
        }
    }

    set waveforms [dict create time $times]
    foreach column $columns list $values {
        dict set waveforms $column $list
    }
    return $waveforms
}

# Reads the "name = value" lines that ngspice's print and measure commands
# write. Each expected name must appear exactly once with a finite number.
# A measure pads its name to 20 characters, so a longer name meets the
# equals sign without a space.
proc measure::read_prints {text names} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ngspice printed no value for $name"
        }
        set values [dict get $found $name]
        if {[llength $values] != 1} {
            error "ngspice printed $name [llength $values] times"
        }
        set value [lindex $values 0]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "ngspice printed '$value' for $name, which is no number"
        }
        dict set result $name $value
    }
    return $result
}

# A run is void when ngspice reports an error, a failed measure or a source
# whose points go back in time, even if it exits with status 0, which it
# does for many of them.
proc measure::check_log {text} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]
            || [regexp -nocase {^\s*meas\S*\s.*\sfailed!?\s*$} $line]
            || [string match "*Simulation interrupted*" $line]
            || [string match "*no simulations run*" $line]
            || [string match "*Unknown model type*" $line]
            || [string match "*could not find a valid modelname*" $line]
            || [string match "*Timestep too small*" $line]
            || [string match "*non-increasing PWL time points*" $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    if {![string match "*ngspice*done*" $text]} {
        error "ngspice output does not end normally"
    }
}

# ============================================================================
# Waveform measures
# ============================================================================

# Time at which values cross level in direction rise or fall, by linear
# interpolation, first crossing within the window from start to stop
proc measure::crossing {times values level direction start stop} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $start} {
            continue
        }
        set t0 [lindex $times [expr {$i - 1}]]
        if {$t0 > $stop} {
            break
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$crossed} {
            continue
        }
        set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        if {$time >= $start && $time <= $stop} {
            return $time
        }
    }
    error "no $direction crossing of $level between $start and $stop"
}

# Value at a time, by linear interpolation
proc measure::value_at {times values time} {
    set count [llength $times]
    if {$count == 0 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values 0]
}

# Trapezoidal integral of values from start to stop, with the end points
# interpolated
proc measure::integral {times values start stop} {
    if {$stop <= $start} {
        error "integral window from $start to $stop is empty"
    }
    set first [value_at $times $values $start]
    set last  [value_at $times $values $stop]
    set sum   0.0
    set time  $start
    set value $first
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set sum [expr {$sum + 0.5 * ($value + $v) * ($t - $time)}]
        set time  $t
        set value $v
    }
    return [expr {$sum + 0.5 * ($value + $last) * ($stop - $time)}]
}

# Mean of values over a window
proc measure::mean {times values start stop} {
    return [expr {[integral $times $values $start $stop] / ($stop - $start)}]
}

# Delay between a 50% crossing of the input and of the output within a window
proc measure::delay {times input output vdd input_edge output_edge start stop} {
    set level [expr {0.5 * $vdd}]
    set from  [crossing $times $input  $level $input_edge  $start $stop]
    set to    [crossing $times $output $level $output_edge $start $stop]
    return [expr {$to - $from}]
}

# 20% to 80% transition time of an edge within a window
proc measure::slew {times values vdd edge start stop} {
    set low  [crossing $times $values [expr {0.2 * $vdd}] $edge $start $stop]
    set high [crossing $times $values [expr {0.8 * $vdd}] $edge $start $stop]
    return [expr {abs($high - $low)}]
}

# The output must be within tolerance of the rail it was driven to at the
# end of a window, or the energy of that window is not the whole edge.
proc measure::settled {times values rail stop tolerance} {
    set value [value_at $times $values $stop]
    if {abs($value - $rail) > $tolerance} {
        error "output is at $value V, not within $tolerance V of $rail V, at $stop s"
    }
    return $value
}

# Every sample from start to stop within tolerance of a rail
proc measure::within {times values rail start stop tolerance} {
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$time > $stop} {
            break
        }
        if {abs($value - $rail) > $tolerance} {
            error "output is at $value V, not within $tolerance V of $rail V, at $time s"
        }
    }
    return $rail
}

# ============================================================================
# Picks
# ============================================================================

# Greatest of a list of numbers, used where a worst case is reported
proc measure::greatest {values} {
    if {[llength $values] == 0} {
        error "no values to pick the greatest from"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is no number"
        }
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# ============================================================================
# Linear equations
# ============================================================================

# Solution of a square system, given as a list of rows and a list of
# right-hand values, by elimination with partial pivoting. A pivot below
# 1e-9 of the largest coefficient counts as none.
proc measure::solve {rows values} {
    set count [llength $rows]
    if {$count == 0 || [llength $values] != $count} {
        error "a system needs as many values as rows, not [llength $values] for $count"
    }
    set largest 0.0
    foreach row $rows {
        if {[llength $row] != $count} {
            error "a row of $count unknowns holds [llength $row] coefficients"
        }
        foreach value $row {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) <= 1e-9 * $largest} {
            error "the system is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $rows $pivot]
            lset rows $pivot [lindex $rows $column]
            lset rows $column $swap
            set swap [lindex $values $pivot]
            lset values $pivot [lindex $values $column]
            lset values $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            set factor [expr {[lindex $rows $row $column] / double([lindex $rows $column $column])}]
            for {set index $column} {$index < $count} {incr index} {
                lset rows $row $index [expr {[lindex $rows $row $index] - $factor * [lindex $rows $column $index]}]
            }
            lset values $row [expr {[lindex $values $row] - $factor * [lindex $values $column]}]
        }
    }
    set result [lrepeat $count 0.0]
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $values $row]
        for {set index [expr {$row + 1}]} {$index < $count} {incr index} {
            set sum [expr {$sum - [lindex $rows $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / double([lindex $rows $row $row])}]
    }
    return $result
}
