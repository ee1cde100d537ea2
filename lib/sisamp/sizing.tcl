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

# The input pair as the biopot_pair generators draw it: M1 and M2 of one
# size, with the row count that the sizer chose for the common centroid.
proc sisamp::sizing::pair {sizing} {
    foreach name {M1 M2} {
        if {![dict exists $sizing devices $name]} {
            error "sizing: no input pair device $name"
        }
    }
    set keys {model finger_width_um length_um fingers rows}
    set first [dict filter [dict get $sizing devices M1] key {*}$keys]
    set second [dict filter [dict get $sizing devices M2] key {*}$keys]
    foreach key $keys {
        if {![dict exists $first $key]} {
            error "sizing: the input pair has no $key"
        }
        if {[dict get $first $key] ne [dict get $second $key]} {
            error "sizing: M1 and M2 differ in $key"
        }
    }
    dict set first model sky130_fd_pr__[dict get $first model]
    return $first
}
