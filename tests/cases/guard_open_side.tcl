# Test input for the guard check: the biopot_pair layout with the right side
# of its guard ring erased on every layer. Run by Magic in batch with
# CASE_SIZING and CASE_GDS in the environment.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[catch {
    source [file join $root lib sisamp grid.tcl]
    foreach file {draw.tcl guard.tcl pair.tcl} {
        source [file join $root layout $file]
    }
    set reader [interp create -safe]
    $reader invokehidden source $env(CASE_SIZING)
    set pair [dict get [$reader eval {set sizing}] pair]
    interp delete $reader
    set outline [pair::draw biopot_pair [dict get $pair finger_width_um] \
        [dict get $pair length_um] [dict get $pair fingers] [dict get $pair rows]]
    lassign $outline x1 y1 x2 y2
    box values [expr {$x2 - 82}] $y1 $x2 $y2
    erase
    gds write $env(CASE_GDS)
} message]} {
    puts stderr "case: $message"
    exit 1
}
quit -noprompt
