# ----------------------------------------------------------------------------
# kpex.tcl : klayout-pex extraction of one drawn cell
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. char measure.tcl]

set usage "usage: tclsh extract/kpex.tcl ?-venv DIR? CELL"

# ============================================================================
# Netlist
# ============================================================================

# The netlist counts only when it holds the whole subcircuit of the cell,
# from its .SUBCKT line to its .ENDS, with at least one device in it
proc check_netlist {path cell} {
    if {![file exists $path]} {
        error "klayout-pex wrote no netlist $path"
    }
    set lines  [split [measure::read_text $path] "\n"]
    set start  -1
    set finish -1
    set index  0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            if {$start >= 0} {
                error "$path holds subcircuit $cell twice"
            }
            set start $index
        } elseif {$start >= 0 && $finish < 0 && [regexp -nocase {^\.ends\M} $line]} {
            set finish $index
        }
        incr index
    }
    if {$start < 0} {
        error "$path has no subcircuit $cell"
    }
    if {$finish < 0} {
        error "subcircuit $cell in $path has no .ENDS line"
    }
    set devices 0
    foreach line [lrange $lines $start $finish] {
        if {[string match -nocase X* $line]} {
            incr devices
        }
    }
    if {$devices == 0} {
        error "subcircuit $cell in $path holds no device"
    }
    return $devices
}

# ============================================================================
# Run
# ============================================================================

proc run_kpex {cell venv folder} {
    set kpex [file join $venv bin kpex]
    if {![file isdirectory $venv]} {
        error "no klayout-pex environment $venv"
    }
    if {![file executable $kpex]} {
        error "no kpex in $venv"
    }
    set klayout [expr {[info exists ::env(KPEX_KLAYOUT_EXE)] ? $::env(KPEX_KLAYOUT_EXE) : "klayout"}]
    if {[auto_execok $klayout] eq ""} {
        error "no KLayout executable $klayout, which klayout-pex runs for its LVS"
    }
    set gds build/gds/$cell.gds
    set cdl cells/$cell.cdl
    foreach path [list $gds $cdl] {
        if {![file exists $path]} {
            error "no file $path"
        }
    }

    file delete -force $folder
    file mkdir $folder

    # Keep the console output out of kpex.log, which kpex writes into the
    # same folder and moves away. kpex runs its LVS with fingers unmerged and
    # extracts from the layout whatever that LVS says, so its verdict is not
    # read here.
    set console [file join $folder console.log]
    set command [list $kpex extract --pdk ihp-sg13g2 --2.5D --mode CC --threads 1 \
        --gds [file normalize $gds] --schematic [file normalize $cdl] --cell $cell \
        --out-dir [file normalize $folder]]
    if {[catch {exec {*}$command > $console 2>@1} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "kpex did not run: $message"
        }
        set tail [lrange [split [string trim [measure::read_text $console]] "\n"] end-9 end]
        error "kpex stopped with exit code $code, see $console\n[join $tail \n]"
    }
    return [file join $folder ${cell}__$cell ${cell}_k25d_pex_netlist.spice]
}

# ============================================================================
# Main
# ============================================================================

set venv    build/venv-kpex
set cells   {}
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -- $word {
        -venv    { set argv [lassign $argv venv] }
        default  {
            if {[string match -* $word]} {
                puts stderr $usage
                exit 2
            }
            lappend cells $word
        }
    }
}
if {[llength $cells] != 1 || $venv eq ""} {
    puts stderr $usage
    exit 2
}
set cell [lindex $cells 0]

# Remove the last netlist first, so that a failed run leaves none behind
set target build/kpex/$cell.spice
file delete -force $target

set start [clock milliseconds]
if {[catch {
    set netlist [run_kpex $cell $venv build/kpex/run/$cell]
    set devices [check_netlist $netlist $cell]
} message]} {
    puts stderr "kpex $cell: $message"
    exit 1
}

# Copy under a temporary name and rename, so that the target is whole or absent
file copy -force $netlist $target.part
file rename -force $target.part $target
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts "kpex $cell: $devices devices in $target after [format %.1f $seconds] s"
