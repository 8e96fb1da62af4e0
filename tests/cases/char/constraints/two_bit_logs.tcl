# ----------------------------------------------------------------------------
# two_bit_logs.tcl : bisection logs of a two-bit cell for test_constraints
# ----------------------------------------------------------------------------

# Run from the project root. The logs hold what a setup or hold session of
# the plan two_bits prints, every pass on its four grid points. A bound is
# 100 + 20 grid + 2 step + bit steps of 5.86 ps above -0.5 ns, where step
# is the pass in the setup log and 7 less the pass in the hold log, so that
# the largest pass wins in one and the smallest in the other.

source char/measure.tcl
source char/constraints.tcl

set folder tests/cases/char/constraints
set lattice 5.859375e-12

proc log_lines {kind order defect} {
    set lines [list "* written by $::folder/two_bit_logs.tcl" "Circuit: * cu_test at tt, $kind"]
    foreach {tag seed reference} [constraints::bisections $kind 2] {
        regexp {^g(\d)p(\d+)$} $tag -> point pass
        set edges [constraints::pass_edges 2 $pass]
        set step  [expr {$order eq "up" ? $pass : 7 - $pass}]
        if {$reference} {
            lappend lines "top_$tag = 1"
        }
        if {$seed eq ""} {
            lappend lines "bottom_$tag = [expr {"bottom_$tag" eq $defect}]"
        }
        foreach parameter [constraints::moving $edges] {
            set bit [string range $parameter 4 end]
            if {$seed ne ""} {
                lappend lines "open_${tag}_$parameter = [expr {"open_${tag}_$parameter" eq $defect}]"
            }
            set steps [expr {100 + 20 * $point + 2 * $step + $bit}]
            lappend lines "${kind}_${tag}_$parameter = [format %.6E [expr {-0.5e-9 + $steps * $::lattice}]]"
        }
    }
    lappend lines "ngspice-45 done"
    return [join $lines "\n"]\n
}

foreach {name kind order defect} {
    setup_two_bits          setup up   {}
    hold_two_bits           hold  down {}
    setup_low_end_captures  setup up   bottom_g0p1
    setup_seed_open         setup up   open_g3p0_time1
} {
    measure::write_text [file join $folder $name.out] [log_lines $kind $order $defect]
}
