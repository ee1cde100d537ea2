# Test input for the guard check. The biopot_pair layout is drawn, the right
# side of its guard ring is erased on every layer, and the result is written
# to CASE_GDS.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[catch {
    foreach file {grid.tcl sizing.tcl} {
        source [file join $root lib sisamp $file]
    }
    foreach file {draw.tcl guard.tcl pair.tcl} {
        source [file join $root layout $file]
    }
    set pair [sisamp::sizing::pair [sisamp::sizing::read $env(CASE_SIZING)]]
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
