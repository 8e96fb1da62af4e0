# ----------------------------------------------------------------------------
# test_extraction_sim.tcl : benches on klayout-pex netlists against Magic's
# ----------------------------------------------------------------------------

foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}

# ============================================================================
# Agreement
# ============================================================================

# Largest difference from the figure on the Magic netlists, as a share of it
set delay_share  0.10
set charge_share 0.15

# klayout-pex names the substrate so when its LVS finds no net under the taps
set kpex_substrate {VSUBS sub!}

# ============================================================================
# Netlists
# ============================================================================

proc subcircuit_ports {path cell} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    regsub -all {\n\+} [measure::read_text $path] " " text
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$path has no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# The benches connect a cell by port order, which klayout-pex does not keep.
# Its subcircuit is renamed and wrapped in one of the cell's own name with
# the ports in the order of the Magic netlist, each joined by name.
proc wrapped_kpex {cell folder} {
    set magic_ports [subcircuit_ports build/extracted/$cell.spice $cell]
    set kpex_path   build/kpex/$cell.spice
    set kpex_ports  [subcircuit_ports $kpex_path $cell]

    set joined {}
    foreach port $kpex_ports {
        set net [expr {$port in $::kpex_substrate ? "VSS" : $port}]
        if {$net ni $magic_ports} {
            error "port $port of $cell in $kpex_path is no port of the Magic netlist"
        }
        lappend joined $net
    }
    foreach port $magic_ports {
        if {$port ni $joined} {
            error "port $port of $cell in the Magic netlist is missing from $kpex_path"
        }
    }

    set text [measure::read_text $kpex_path]
    set inner ${cell}_kpex
    if {[regsub -all -nocase -line "^(\\.subckt\\s+)${cell}(\\s)" $text "\\1$inner\\2" text] != 1
        || [regsub -all -nocase -line "^(\\.ends)\\s+$cell\\s*$" $text "\\1 $inner" text] != 1} {
        error "$kpex_path does not hold one .SUBCKT and one .ENDS of $cell"
    }
    append text "\n.subckt $cell $magic_ports\nxkpex $joined $inner\n.ends $cell\n"
    set path [file join $folder $cell.spice]
    measure::write_text $path $text
    return $path
}

# ============================================================================
# Benches on both extractions
# ============================================================================

# The inverter bench holds the kit's inverter beside cu_inv_x1, which takes
# the kit's schematic netlist in both runs
set kit_cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Each row: bench, cells, other netlists, figures, unit, share
set sim_benches [list \
    inverter      {cu_inv_x1} \
                  [list $kit_cells] \
                  {fall_ps rise_ps} \
                  ps  $delay_share \
    group_charge  {cu_clkdrv_x4 cu_dff4_mb} \
                  {} \
                  {charge_rise_fc charge_fall_fc} \
                  fC  $charge_share]

set wrapper_folder [file join $scratch extraction_sim]
foreach {bench cells others figures unit share} $sim_benches {
    set deck [split [measure::read_text benches/$bench.sp] "\n"]
    foreach corner {tt ss} {
        if {[catch {
            set magic_netlists [concat [lmap cell $cells {list build/extracted/$cell.spice}] $others]
            set kpex_netlists  [concat [lmap cell $cells {wrapped_kpex $cell $wrapper_folder}] $others]
            set magic [run_bench extraction_sim/${bench}_${corner}_magic $deck $corner $magic_netlists $figures]
            set kpex  [run_bench extraction_sim/${bench}_${corner}_kpex  $deck $corner $kpex_netlists  $figures]
        } message]} {
            foreach figure $figures {
                puts "FAIL  extraction_sim/${bench}_${corner}_$figure: $message"
                incr failed
            }
            continue
        }
        foreach figure $figures {
            set reference [dict get $magic $figure]
            set value     [dict get $kpex $figure]
            puts "      $corner $figure Magic [format %.2f $reference] $unit,\
                klayout-pex [format %.2f $value] $unit"
            expect_near extraction_sim/${bench}_${corner}_$figure $value $reference $share
        }
    }
}
