# ----------------------------------------------------------------------------
# report.tcl : reads the report.json of a signoff run
# ----------------------------------------------------------------------------

package require json

source [file join [file dirname [file normalize [info script]]] .. char measure.tcl]

namespace eval report {}

# The whole report as a dict, which a missing or garbled file refuses
proc report::read {path} {
    if {![file exists $path]} {
        error "no signoff report $path"
    }
    if {[catch {json::json2dict [measure::read_text $path]} data]} {
        error "signoff report $path is not JSON: $data"
    }
    return $data
}
