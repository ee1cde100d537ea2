package require Tcl 8.6
package provide sisamp::sizing 0.1
source [file join [file dirname [file normalize [info script]]] values.tcl]

namespace eval sisamp::sizing {}

# A sizing file is a Tcl script that sets the variable sizing, read as
# values alone.
proc sisamp::sizing::read {path} {
    if {![file readable $path]} {
        error "sizing: no file $path"
    }
    try {
        set sizing [sisamp::values::source $path sizing]
    } trap {SISAMP UNSET} {} {
        error "sizing: $path does not set sizing"
    }
    if {[catch {dict size $sizing}]} {
        error "sizing: the sizing in $path is not a dict"
    }
    return $sizing
}
