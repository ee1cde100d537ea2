package require Tcl 8.6
package provide sisamp::sizing 0.1

namespace eval sisamp::sizing {}

# A sizing file is a Tcl script that sets the variable sizing. It is read in a
# safe interpreter that keeps set alone, so that it can neither reach the
# machine nor loop.
proc sisamp::sizing::read {path} {
    if {![file readable $path]} {
        error "sizing: no file $path"
    }
    set reader [interp create -safe]
    try {
        foreach command [$reader eval {info commands}] {
            if {$command ne "set"} {
                $reader hide $command
            }
        }
        $reader invokehidden source $path
        if {![$reader invokehidden info exists sizing]} {
            error "sizing: $path does not set sizing"
        }
        set sizing [$reader eval {set sizing}]
    } finally {
        interp delete $reader
    }
    if {[catch {dict size $sizing}]} {
        error "sizing: the sizing in $path is not a dict"
    }
    return $sizing
}
