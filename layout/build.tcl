# Magic hands a script no arguments, so LAYOUT_CELL, LAYOUT_SIZING and
# LAYOUT_GDS come in the environment.
set here [file dirname [file normalize [info script]]]
if {[catch {
    foreach file {grid.tcl sizing.tcl} {
        source [file join $here .. lib sisamp $file]
    }
    foreach file {draw.tcl guard.tcl pair.tcl} {
        source [file join $here $file]
    }
    set sizing [sisamp::sizing::read $env(LAYOUT_SIZING)]

    set cell $env(LAYOUT_CELL)
    switch -- $cell {
        biopot_pair {
            set pair [sisamp::sizing::pair $sizing]
            pair::draw $cell [dict get $pair finger_width_um] [dict get $pair length_um] \
                [dict get $pair fingers] [dict get $pair rows]
        }
        default {error "no generator for cell $cell"}
    }

    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "layout: $cell drawn, Magic DRC count $errors"
    if {$errors != 0} {
        puts [drc listall why]
    }
    gds write $env(LAYOUT_GDS)
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
