package require Tcl 8.6
package provide sisamp::values 0.1

namespace eval sisamp::values {}

# Sources a Tcl script in a safe interpreter that keeps set alone, so that it
# can neither reach the machine nor loop, and returns one variable. A script
# that fails raises its own error, and one that leaves the variable unset
# raises the error code SISAMP UNSET.
proc sisamp::values::source {file name} {
    set reader [interp create -safe]
    try {
        foreach command [$reader eval {info commands}] {
            if {$command ne "set"} {
                $reader hide $command
            }
        }
        $reader invokehidden source $file
        if {![$reader invokehidden info exists $name]
                || [catch {$reader eval [list set $name]} value]} {
            return -code error -errorcode {SISAMP UNSET} "the script does not set $name"
        }
        return $value
    } finally {
        interp delete $reader
    }
}

# Whether a text is a plain finite decimal. string is double also passes
# nan, inf, hex and integers with a leading zero, which expr reads as octal
# (040 is 32), and 1e999 reads as Inf.
proc sisamp::values::number {text} {
    expr {[regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && abs(double($text)) < Inf}
}
