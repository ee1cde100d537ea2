package require Tcl 8.6
package provide sisamp::grid 0.1

namespace eval sisamp::grid {
    variable step_um 0.005
    variable min_finger_um 0.42
    variable min_length_um 0.35
}

proc sisamp::grid::on_grid {um} {
    variable step_um
    set steps [expr {$um / $step_um}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Refuses a finger width or channel length that the kit's 1.8 V devices and
# this project's rules do not allow. The message names the quantity.
proc sisamp::grid::check_device {finger_width length} {
    variable min_finger_um
    variable min_length_um
    foreach {name value} [list "finger width" $finger_width L $length] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    if {$finger_width < $min_finger_um} {
        error "finger width $finger_width um is under $min_finger_um um"
    }
    if {$length < $min_length_um} {
        error "L $length um is under $min_length_um um"
    }
    if {![sisamp::grid::on_grid $finger_width]} {
        error "finger width $finger_width um is off the 5 nm grid"
    }
    if {![sisamp::grid::on_grid $length]} {
        error "L $length um is off the 5 nm grid"
    }
}
