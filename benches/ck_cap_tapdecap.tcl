# ----------------------------------------------------------------------------
# ck_cap_tapdecap.tcl : CK capacitance per um of cu_tapdecap_slice
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. char measure.tcl]

namespace eval tapdecap {
    variable cell cu_tapdecap_slice

    # Level of each port in the deck
    variable levels {CK ck VDD vdd VDDC vddc VSS vss}
}

# ============================================================================
# CK wire
# ============================================================================

# CK crosses the slice as a plain Metal3 wire without a label, so Magic's
# netlist names it after its place and gives it no port. It is the one net
# that is neither a port nor a device terminal. A slice that gains a CK
# port is read by that port.
proc tapdecap::ck_wire {netlist} {
    set ports [dict get $netlist ports]
    if {"CK" in $ports} {
        return CK
    }
    set terminals {}
    foreach device [dict get $netlist devices] {
        lappend terminals {*}[lrange $device 1 end]
    }
    set wires {}
    foreach capacitor [dict get $netlist capacitors] {
        foreach net [lrange $capacitor 0 1] {
            if {$net ni $ports && $net ni $terminals && $net ni $wires} {
                lappend wires $net
            }
        }
    }
    if {[llength $wires] != 1} {
        error "the slice has [llength $wires] nets that touch no device and no port\
            ([join $wires {, }]), so its CK wire is not known"
    }
    return [lindex $wires 0]
}

# Copy of the netlist whose subcircuit has the wire as its first port, and
# the instance line that holds every port at its level
proc tapdecap::expose {text ports wire} {
    variable cell
    variable levels
    set nodes {}
    if {$wire ni $ports} {
        set header "^(\\s*\\.subckt\\s+$cell)(\\s)"
        if {[regsub -nocase -line $header $text "\\1 $wire\\2" text] != 1} {
            error "the netlist has no one .subckt line of $cell"
        }
        lappend nodes ck
    }
    foreach port $ports {
        if {![dict exists $levels $port]} {
            error "port $port of $cell has no level in this bench"
        }
        lappend nodes [dict get $levels $port]
    }
    return [list $text "x1 [join $nodes] $cell"]
}

# ============================================================================
# Deck
# ============================================================================

# The stimulus and measures of benches/ck_cap.sp, for one slice
proc tapdecap::deck {header cells instance width} {
    return [join [list \
        "* CK capacitance of cu_tapdecap_slice, written by benches/ck_cap_tapdecap.tcl" \
        ".include $header" \
        ".include $cells" \
        "vdd   vdd  0 {vdd}" \
        "vddc  vddc 0 {vdd}" \
        "vss   vss  0 0" \
        ".param width = $width" \
        ".param ramp = 0.1n / 0.6" \
        "vck   ck   0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)" \
        $instance \
        ".tran 1p 5n 0 1p" \
        ".meas tran tapdecap_rise integ i(vck) from=0.9n to=2.9n" \
        ".meas tran tapdecap_fall integ i(vck) from=2.9n to=4.9n" \
        ".meas tran tapdecap_ff_per_um      param='-tapdecap_rise / vdd * 1e15 / width'" \
        ".meas tran tapdecap_fall_ff_per_um param='tapdecap_fall / vdd * 1e15 / width'" \
        ".control" "run" "quit" ".endc" ".end"] "\n"]\n
}

proc tapdecap::main {} {
    variable cell
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set; signoff sim runs this bench"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set width [lindex [measure::lef_size [file join lef $cell.lef] $cell] 0]

    set netlist [measure::read_netlist $::env(SIGNOFF_NETLIST) $cell {}]
    set wire    [ck_wire $netlist]
    lassign [expose [measure::read_text $::env(SIGNOFF_NETLIST)] [dict get $netlist ports] $wire] \
        text instance
    set cells [file join $folder ck_cap_cells.spice]
    set path  [file join $folder ck_cap.sp]
    measure::write_text $cells $text
    measure::write_text $path [deck $::env(SIGNOFF_HEADER) $cells $instance $width]

    # ngspice exits 0 on many failures, so its log is read for them. The
    # control block ends the run with the closing line that the check
    # looks for.
    catch {exec ngspice -b $path 2>@1} output
    measure::write_text [file join $folder ck_cap.log] $output
    measure::check_log $output
    set figures [measure::read_prints $output {tapdecap_ff_per_um tapdecap_fall_ff_per_um}]
    puts "ck_wire: $wire"
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tapdecap::main} message]} {
        puts stderr "ck_cap_tapdecap: $message"
        exit 1
    }
}
