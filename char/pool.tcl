# ----------------------------------------------------------------------------
# pool.tcl : ngspice runs on a fixed number of workers
# ----------------------------------------------------------------------------

namespace eval pool {
    variable osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}
    variable queue    {}
    variable running  0
    variable done     0
    variable total    0
    variable results  {}
    variable seconds  {}
    variable started  {}
    variable failures {}
    variable buffers
    variable free     {}
}

# ============================================================================
# Worker folders
# ============================================================================

# The kit's own .spiceinit finds its models through $PDK, so each worker
# gets one with full paths and a single thread instead.
proc pool::prepare {folder} {
    variable osdi
    file mkdir $folder
    set lines [list "set num_threads=1"]
    foreach model $osdi {
        set path $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model
        if {![file exists $path]} {
            error "no compiled model $path"
        }
        lappend lines "osdi $path"
    }
    measure::write_text [file join $folder .spiceinit] [join $lines "\n"]\n
}

# ============================================================================
# Runs
# ============================================================================

# Runs each job, a dict of name, deck and reader, on one of workers folders
# under root. The reader is called with the worker folder and the ngspice
# output and returns the job's result. The seconds of each run are kept in
# pool::seconds.
proc pool::run {jobs workers root} {
    variable queue    $jobs
    variable running  0
    variable done     0
    variable total    [llength $jobs]
    variable results  [dict create]
    variable seconds  [dict create]
    variable started  [dict create]
    variable failures {}
    variable free     {}
    if {![string is integer -strict $workers] || $workers < 1} {
        error "the number of workers must be a whole number of at least 1, not '$workers'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    for {set worker 1} {$worker <= $workers} {incr worker} {
        set folder [file join $root worker$worker]
        file delete -force $folder
        prepare $folder
        lappend free $folder
    }

    fill
    while {$running > 0} {
        vwait pool::running
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] of $total runs failed:\n[join $failures \n]"
    }
    return $results
}

proc pool::fill {} {
    variable queue
    variable free
    variable failures
    while {[llength $queue] > 0 && [llength $free] > 0 && [llength $failures] == 0} {
        set queue [lassign $queue job]
        set free  [lassign $free folder]
        start $job $folder
    }
}

proc pool::start {job folder} {
    variable running
    variable buffers
    variable started
    set name [dict get $job name]
    measure::write_text [file join $folder $name.sp] [dict get $job deck]
    dict set started $name [clock milliseconds]

    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -b $name.sp 2>@1] r} channel]
    cd $here
    if {$failed} {
        finish $job $folder "" "ngspice did not start: $channel"
        return
    }
    incr running
    set buffers($channel) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list pool::collect $channel $job $folder]
}

proc pool::collect {channel job folder} {
    variable running
    variable buffers
    append buffers($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    set output $buffers($channel)
    unset buffers($channel)
    fconfigure $channel -blocking 1
    set problem ""
    if {[catch {close $channel} message]} {
        set problem "ngspice failed: $message"
    }
    measure::write_text [file join $folder [dict get $job name].log] $output
    incr running -1
    finish $job $folder $output $problem
}

proc pool::finish {job folder output problem} {
    variable done
    variable total
    variable results
    variable seconds
    variable started
    variable failures
    variable free
    set name [dict get $job name]
    dict set seconds $name [expr {([clock milliseconds] - [dict get $started $name]) / 1000.0}]
    if {$problem eq "" && [catch {{*}[dict get $job reader] $folder $output} result]} {
        set problem $result
    }
    incr done
    if {$problem eq ""} {
        dict set results $name $result
        puts "char: $done of $total runs done, $name"
    } else {
        lappend failures "$name: $problem"
        puts "char: $done of $total runs done, $name FAILED: $problem"
    }
    flush stdout
    lappend free $folder
    fill
}
