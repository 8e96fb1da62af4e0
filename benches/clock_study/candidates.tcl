# ----------------------------------------------------------------------------
# candidates.tcl : clock networks of the study and their track plans
# ----------------------------------------------------------------------------

namespace eval candidates {
    # Lengths in um of the drawn group, read from cu_clkdrv_first.mag and
    # cu_dff4_first.mag in first_drawing/. Each phase runs as two Metal1
    # lines, and the lines of LCK_P have LCK_N 0.30 um beside them over
    # their whole length.
    variable drawn {
        driver      2.40
        cell       32.64
        lck_n      64.24
        lck_p      56.16
    }

    # Pitches in um of the drawn bit's diffusion strip: its two ends, a gate,
    # the gap between gates with a contact, the gap inside a series stack,
    # the break in the strip before the output inverter, and the clearance
    # to the next bit
    variable pitches {
        ends       0.68
        gate       0.13
        contacted  0.38
        series     0.22
        break      0.53
        clearance  0.63
        track      0.48
    }

    # Metal3 tracks of the new plan, counted from y = 0 at 0.42 um. CK takes
    # track 1 with tracks 2 and 3 empty, VDDC is 0.44 um wide on track 8 and
    # so closes track 7, and the phases take tracks 4 and 6 with track 5
    # empty between them. LCK shares track 4 from the driver to the shared
    # inverters only.
    variable tracks {
        ck      1
        lck     4
        open    4
        shut    6
        vddc    8
    }

    # Wiring of each clocked gate and of each finger of a clock inverter's
    # output in the drawn copy, besides the lines. In cu_dff2_mb as first
    # drawn, whose bits cu_dff4_first holds, the phase nets hold 1.483 fF
    # (LCK_N) and 2.892 fF (LCK_P) beyond their Metal1 lines and the
    # couplings local to the clock inverters, each with 8 gates, and LCK_N
    # with the drains of one finger (MNA, MPA) and LCK_P of three (MNB, MPB).
    # That gives 0.705 fF a finger and 0.097 fF a gate.
    variable stub  0.097
    variable drain 0.705

    # Metal3 of the phases in the redrawn layout/cu_dff2_mb.mag, in um. LCK
    # runs on track 4 from x = 0 to 10.86, and LCK_N on track 6 from 0.62 to
    # 10.58, beside LCK over its whole length.
    variable redrawn {
        lck    10.86
        lck_n   9.96
    }

    # Wiring of each clocked gate of the new plan, from the redrawn
    # cu_dff2_mb by candidates::gate_wiring. LCK and LCK_N hold 0.588 fF a
    # gate beyond their tracks, against the 0.283 fF of a gate and a 0.55 um
    # Metal2 stub that the study took before the cell was drawn. The master
    # pair's stubs cross the other phase's track and run beside each other,
    # so 0.074 fF for each clocked gate of either phase couples the phases,
    # which swing apart, and is kept as a coupling. The other 0.439 fF goes
    # to ground and carries also what the m3_phase_apart line lacks beside
    # the tracks, CK under LCK and VDDC over LCK_N.
    variable gate_stub     0.439
    variable gate_coupling 0.074

    # Neighbour of each test line that is a clock net of the copies
    variable neighbours {
        m1_phase_today  OPPOSITE
        m1_phase_apart  OPPOSITE
        m3_between      UPPER
        m3_one_side     UPPER
        m3_phase_apart  OPPOSITE
        ck_edge         INWARD
        m2_phase        ""
    }
}

# Figures of the test lines with the coupling to the clock-net neighbour
# named as such
proc candidates::figures {table} {
    variable neighbours
    set figures {}
    dict for {structure neighbour} $neighbours {
        if {![dict exists $table $structure]} {
            error "the wiring table has no structure $structure"
        }
        set row [dict get $table $structure]
        set coupling 0.0
        if {$neighbour ne ""} {
            set coupling [dict get $row $neighbour]
        }
        dict set figures $structure [dict create total [dict get $row total] coupling $coupling]
    }
    return $figures
}

# ============================================================================
# Sizes
# ============================================================================

# Width in Metal2 tracks of a diffusion strip of gates, of which series sit
# inside stacks, with its breaks and the extra length of long gates
proc candidates::strip_tracks {gates series breaks extra} {
    variable pitches
    set width [expr {[dict get $pitches ends] + $gates * [dict get $pitches gate]
        + $series * [dict get $pitches series]
        + ($gates - 1 - $series) * [dict get $pitches contacted]
        + $breaks * [dict get $pitches break]
        + [dict get $pitches clearance] + $extra}]
    return [expr {int(ceil($width / [dict get $pitches track] - 1e-9))}]
}

# Gates of the shared inverters, each as many fingers as the tallest
# diffusion of the slice needs, 0.66 um for NMOS and 1.24 um for PMOS
proc candidates::fingers {shared} {
    set count 0
    foreach {name input output widths} $shared {
        lassign $widths n p
        incr count [expr {max(int(ceil($n / 0.66 - 1e-9)), int(ceil($p / 1.24 - 1e-9)))}]
    }
    return $count
}

# Strip of the shared inverters. Two single-finger inverters share their
# VSS and VDDC contacts, and each further pair starts a new strip.
proc candidates::shared_columns {shared} {
    set gates [fingers $shared]
    set inverters [expr {[llength $shared] / 4}]
    set breaks 0
    if {$gates == $inverters} {
        set breaks [expr {($inverters + 1) / 2 - 1}]
    }
    return [list $gates 0 $breaks 0.0]
}

# Tracks of one bit, of the shared inverters and of the 4-bit cell with them
proc candidates::tracks {candidate} {
    set bit [strip_tracks {*}[dict get $candidate columns bit]]
    set shared [strip_tracks {*}[dict get $candidate columns shared]]
    set sets [dict get $candidate columns sets]
    return [list $bit $shared [expr {4 * $bit + $sets * $shared}]]
}

proc candidates::ck_per_um {candidate figures} {
    return [dict get [group::figure $figures [dict get $candidate ck]] total]
}

# ============================================================================
# Candidates
# ============================================================================

proc candidates::all {figures} {
    variable drawn
    set cell   [dict get $drawn cell]
    set driver [dict get $drawn driver]
    set list {}

    # The drawn group, the copy that is calibrated against the extracted
    # group: two sets of three inverters, phase lines on Metal1, LCK on
    # Metal3 0.22 um from CK across the driver and the cell. No test line
    # has LCK's wide VDDC neighbour 0.52 um away or the local nets of the
    # inverters, so those are read from the extracted cu_dff4_first.
    lappend list [dict create \
        name      drawn \
        label     "drawn group, two sets of three inverters, Metal1 phase lines" \
        style     tg \
        open      lck_n \
        shut      lck_p \
        driver    {first {0.30 0.45} output {0.64 1.00}} \
        shared    {na lck lck_n {0.64 1.00}  nd lck lck_d {0.64 1.00}  nb lck_d lck_p {1.35 2.10}
                   naf lck lck_n {0.64 1.00} ndf lck lck_df {0.64 1.00} nbf lck_df lck_p {1.35 2.10}} \
        bit       {clocked {0.30 0.30} feedback {0.30 0.30} latch {0.30 0.30} output {1.00 1.50}} \
        ck        m3_one_side \
        runs      [list \
            [list lck   m3_one_side [expr {$driver + $cell}] 1] \
            [list lck_p m1_phase_today [dict get $drawn lck_p] 1] \
            [list lck_n m1_phase_today [dict get $drawn lck_p] 1] \
            [list lck_n m1_phase_apart [expr {[dict get $drawn lck_n] - [dict get $drawn lck_p]}] 0]] \
        couplings [list \
            [list lck   ck    m3_one_side    [expr {$driver + $cell}]] \
            [list lck_p lck_n m1_phase_today [dict get $drawn lck_p]]] \
        stub      $candidates::stub \
        stub_coupling 0.0 \
        drain     $candidates::drain \
        fixed     {{lck vss 2.68} {lck_d vss 2.04} {lck_df vss 2.04}} \
        columns   {bit {10 2 1 0.0} shared {5 0 0 0.0} sets 2}]

    # Bit sizes of each latch style. A keeper is a long inverter that is
    # always on. Its latch inverters and the slave gate's PMOS are wider, so
    # that the slave is written high through its keeper: with 0.50/0.80
    # inverters and a 0.30 um PMOS the slave node of candidate e stopped at
    # 0.42 V at fs and -40 C. The wider PMOS costs charge at the rising CK
    # edge too, as its channel fills from VDD when its gate falls. A keeper
    # of 0.40 um leaves the bit's strip 0.21 um inside 12 tracks.
    set bits {
        tg      {clocked {0.30 0.30} feedback {0.30 0.30} latch {0.30 0.30} output {1.00 1.50}}
        c2mos   {clocked {0.30 0.30} feedback {0.30 0.30} latch {0.30 0.30} output {1.00 1.50}}
        keeper  {clocked {0.30 0.30} slave {0.30 0.90} feedback {0.15 0.15} latch {0.50 1.00}
                 output {1.00 1.50} keeper_length 0.40}
    }

    # One set of shared inverters beside the driver. LCK ends there, and
    # the phases run over the bits on quiet Metal3 tracks. The driver and
    # the shared inverters of each were chosen from charge runs at ss over
    # a few sizings, for the least charge with a phase slew within 150 ps
    # and, where the scheme can reach it, a skew within 50 ps.
    foreach {name label style open shut shared output bit} {
        a "three inverters in one set, transmission-gate latches"
          tg lck_n lck_p
          {na lck lck_n {0.50 0.80} nd lck lck_d {0.30 0.45} nb lck_d lck_p {0.64 1.00}}
          {0.64 1.00} {10 2 0 0.0}
        b "two-inverter chain, clocked-CMOS latches"
          c2mos lck_n lck_p
          {na lck lck_n {0.64 1.00} nb lck_n lck_p {0.64 1.00}}
          {0.64 1.00} {12 4 0 0.0}
        c "LCK as one phase, one inverter, clocked-CMOS latches"
          c2mos lck_n lck
          {na lck lck_n {0.64 1.00}}
          {0.64 1.00} {12 4 0 0.0}
        d "LCK as one phase, one inverter, latches with keepers"
          keeper lck_n lck
          {na lck lck_n {0.64 1.00}}
          {0.64 1.00} {8 0 0 0.54}
        e "three inverters in one set, latches with keepers"
          keeper lck_n lck_p
          {na lck lck_n {0.40 0.60} nd lck lck_d {0.30 0.45} nb lck_d lck_p {0.50 0.80}}
          {0.50 0.80} {8 0 0 0.54}
    } {
        set candidate [dict create name $name label $label style $style open $open shut $shut \
            driver [list first {0.30 0.45} output $output] shared $shared \
            bit [dict get $bits $style] \
            ck ck_edge drain $candidates::drain fixed {} \
            columns [list bit $bit shared [shared_columns $shared] sets 1]]
        lappend list [plan $candidate $figures]
    }
    return $list
}

# Runs of the new track plan: LCK from the driver to the shared inverters,
# and each phase over the four bits from the shared inverters on, where the
# other phase lies two tracks away. A phase that is LCK itself takes both.
proc candidates::plan {candidate figures} {
    variable pitches
    variable drawn
    variable gate_stub
    variable gate_coupling
    lassign [tracks $candidate] bit shared
    set track  [dict get $pitches track]
    set driver [dict get $drawn driver]
    set inverters [expr {$shared * $track}]
    set bits [expr {4 * $bit * $track}]
    set open [dict get $candidate open]
    set shut [dict get $candidate shut]
    dict set candidate runs [list \
        [list lck   ck_edge        [expr {$driver + $inverters}] 0] \
        [list $shut m3_phase_apart $bits 1] \
        [list $open m3_phase_apart $bits 1]]
    dict set candidate couplings [list [list $shut $open m3_phase_apart $bits]]
    dict set candidate stub $gate_stub
    dict set candidate stub_coupling $gate_coupling
    return $candidate
}

# ============================================================================
# Gate wiring
# ============================================================================

# Capacitance in fF of each pair of nets of the extracted cu_dff2_mb, and
# its devices as drain, gate, source and model, with every name in lower
# case. measure::read_netlist reads the netlist.
proc candidates::read_extracted {path} {
    if {![file exists $path]} {
        error "no extracted netlist $path"
    }
    set netlist [measure::read_netlist $path cu_dff2_mb {}]
    set pairs {}
    foreach capacitor [dict get $netlist capacitors] {
        lassign [string tolower $capacitor] one two value
        set pair [lsort [list $one $two]]
        dict set pairs $pair [expr {[wiring::share $pairs $pair] + $value}]
    }
    set devices {}
    foreach device [dict get $netlist devices] {
        lassign [string tolower $device] sizes drain gate source
        lappend devices [list $drain $gate $source [lindex $sizes 0]]
    }
    return [list $pairs $devices]
}

# Wiring in fF of each clocked gate of a redrawn cell: LCK and LCK_N less
# their Metal3 tracks at the figures of the test lines, and LCK_N less the
# drains that the copies give the fingers of its inverter, over the clocked
# gates of both. The coupling of the phases beyond the tracks is also given
# per gate, and the stub is what stays on a gate without it.
proc candidates::gate_wiring {path figures} {
    variable redrawn
    variable drain
    lassign [read_extracted $path] pairs devices

    # Clocked gates, and the fingers of the inverter from LCK to LCK_N
    set gates   {lck 0 lck_n 0}
    set fingers 0
    foreach device $devices {
        lassign $device drain_net gate source model
        if {$gate eq "lck" && "lck_n" in [list $drain_net $source]} {
            if {[string match *nmos $model]} {
                incr fingers
            }
        } elseif {[dict exists $gates $gate]} {
            dict incr gates $gate
        }
    }
    dict for {net count} $gates {
        if {$count == 0} {
            error "$path has no clocked gate on [string toupper $net]"
        }
    }
    if {$fingers == 0} {
        error "$path has no inverter from LCK to LCK_N"
    }

    # Wiring of each phase and between them
    set nets {lck 0.0 lck_n 0.0}
    dict for {pair value} $pairs {
        foreach net $pair {
            if {[dict exists $nets $net]} {
                dict set nets $net [expr {[dict get $nets $net] + $value}]
            }
        }
    }
    dict for {net value} $nets {
        if {$value == 0.0} {
            error "$path holds no capacitance of [string toupper $net]"
        }
    }
    set between [wiring::share $pairs {lck lck_n}]

    # Tracks at the figures of the test lines. LCK beyond LCK_N is a line
    # alone, as ck_edge is.
    set apart  [group::figure $figures m3_phase_apart]
    set alone  [dict get [group::figure $figures ck_edge] total]
    set beside [dict get $redrawn lck_n]
    set tracks [dict create \
        lck   [expr {$beside * [dict get $apart total] + ([dict get $redrawn lck] - $beside) * $alone}] \
        lck_n [expr {$beside * [dict get $apart total]}]]

    # Beyond the tracks, over the clocked gates
    set beyond [dict create \
        lck   [expr {[dict get $nets lck] - [dict get $tracks lck]}] \
        lck_n [expr {[dict get $nets lck_n] - [dict get $tracks lck_n] - $drain * $fingers}]]
    set count [expr {[dict get $gates lck] + [dict get $gates lck_n]}]
    set gate [expr {([dict get $beyond lck] + [dict get $beyond lck_n]) / $count}]
    set coupling [expr {($between - $beside * [dict get $apart coupling]) / $count}]
    return [dict create nets $nets between $between tracks $tracks beyond $beyond \
        gates $gates fingers $fingers gate $gate coupling $coupling \
        stub [expr {$gate - 2 * $coupling}]]
}
