# ----------------------------------------------------------------------------
# run.tcl : project tests, ending in a count of passes and failures
# ----------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests]
set passed  0
set failed  0
set missed  0

# Runs a command from the project root and returns its exit code and output
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list -1 $output]
}

source [file join $root tests verdicts.tcl]

# Gate oxide capacitance in F of the devices of a CDL whose gate is a pin.
# The thicknesses are the typical TGOXPW over the PWell for NMOS and TGOXNW
# in the NWell for PMOS, from SG13G2 Process Specification section 2.16
# Layer Thickness Values.
proc oxide_capacitance {cdl pin} {
    set oxide        {sg13_lv_nmos 2.65e-9 sg13_lv_pmos 2.45e-9}
    set permittivity [expr {3.9 * 8.854e-12}]
    set pattern      {^M\S+\s+\S+\s+PIN\s+\S+\s+\S+\s+(\S+)\s+w=([0-9.]+)u\s+l=([0-9.]+)u}
    set pattern      [string map [list PIN $pin] $pattern]

    set channel [open $cdl r]
    set text    [read $channel]
    close $channel

    set total 0.0
    foreach line [split $text "\n"] {
        if {[regexp $pattern $line -> model width length]} {
            set total [expr {$total + $permittivity / [dict get $oxide $model] * $width * $length * 1e-12}]
        }
    }
    if {$total == 0.0} {
        error "$cdl has no gate on $pin"
    }
    return $total
}

proc spice_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set unit [string index $text end]
    if {[dict exists $scale $unit]} {
        return [expr {[string range $text 0 end-1] * [dict get $scale $unit]}]
    }
    return [expr {double($text)}]
}

# Coupling capacitors and devices of extracted netlists, with each net
# renamed as given
proc read_netlist {path names} {
    set capacitors {}
    set devices {}
    foreach line [split [measure::read_text $path] "\n"] {
        set words [lmap word [regexp -all -inline {\S+} $line] {
            expr {[dict exists $names $word] ? [dict get $names $word] : $word}
        }]
        if {[string match C* [lindex $words 0]]} {
            lappend capacitors [lrange $words 1 3]
        } elseif {[string match X* [lindex $words 0]]} {
            lassign $words name drain gate source body model
            set sizes {}
            foreach word [lrange $words 6 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set sizes $key [spice_value $value]
                }
            }
            lappend devices [list $drain $gate $source $model $sizes]
        }
    }
    return [list $capacitors $devices]
}

# Widths of the slices of a deck, its width_NAME parameters, each held to
# the SIZE width of the slice's LEF in folder. slices gives the cell of each
# NAME. A NAME in loose may stand without a LEF, and any other is refused.
proc deck_widths {deck folder slices {loose {}}} {
    set widths {}
    foreach statement [measure::statements $deck] {
        lassign $statement number line
        if {![regexp -nocase {^\.param\s+width_(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            continue
        }
        if {![dict exists $slices $name] && $name ni $loose} {
            error "$deck line $number gives the width of $name, which is no slice of the bench"
        }
        if {[catch {measure::spice_number $value} width]} {
            error "$deck line $number gives width_$name '$value', which is no number"
        }
        dict set widths $name $width
    }
    set result {}
    dict for {name cell} $slices {
        if {![dict exists $widths $name]} {
            error "$deck gives no width_$name for $cell"
        }
        set width [dict get $widths $name]
        set size  [lindex [measure::lef_size [file join $folder $cell.lef] $cell] 0]
        if {abs($width - $size) > 1e-6} {
            error "$deck gives width_$name $width um, and the LEF of $cell a width of $size um"
        }
        lappend result $cell $size
    }
    return $result
}

# Models, temperature and supply of a corner, as signoff puts them in
# front of a bench
proc corner_lines {corner} {
    set settings [plan::corner $corner]
    return [list ".lib [sessions::models] [dict get $settings models]" \
        ".temp [dict get $settings temp]" \
        ".param vdd = [dict get $settings vdd]"]
}

# Lines of a bench as signoff runs them, with the models, supply and
# netlists of a corner in front
proc bench_deck {bench corner netlists} {
    set deck [list [lindex $bench 0] {*}[corner_lines $corner]]
    foreach netlist $netlists {
        lappend deck ".include [file normalize $netlist]"
    }
    lappend deck ".option $sessions::options" {*}[lrange $bench 1 end]

    # A control block ends the run with ngspice's closing line, which
    # measure::check_log looks for. A bench with its own ends with quit.
    set end [lsearch -exact $deck ".end"]
    if {$end < 0} {
        error "the bench has no .end line"
    }
    if {[lsearch -exact $deck ".control"] < 0} {
        set deck [linsert $deck $end .control run quit .endc]
    }
    return $deck
}

# Runs a bench at a corner and returns the named figures it prints
proc run_bench {name bench corner netlists figures} {
    set folder [file join $::scratch $name]
    pool::prepare $folder
    set deck [bench_deck $bench $corner $netlists]
    measure::write_text [file join $folder bench.sp] [join $deck "\n"]\n

    lassign [run sh -c "cd $folder && ngspice -b bench.sp"] code output
    measure::write_text [file join $folder bench.log] $output
    measure::check_log $output
    return [measure::read_prints $output $figures]
}

# Every test file, or those named on the command line
set suites [lsort [glob -directory [file join $root tests] test_*.tcl]]
if {$argc > 0} {
    set suites [lmap name $argv {file join $root tests [file tail $name]}]
}

cd $root
set listed_misses_of_tests [listed_misses [file join $root signoff pending]]
set reported_cases {}
file delete -force $scratch
file mkdir $scratch
foreach suite $suites {
    if {[catch {source $suite} message]} {
        puts "FAIL  [file tail $suite] stopped: $message"
        incr failed
    }
}

# A row of a listed miss must name a case that ran, when every file runs
if {$argc == 0} {
    foreach name [unseen_misses] {
        puts "FAIL  $name: listed as a miss in signoff/pending, but no case of that name ran"
        incr failed
    }
}

puts "$passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
