package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
source [file join $here .. lib sisamp grid.tcl]
source [file join $here .. layout pair.tcl]

test pair-1 {the committed sizes pass the generator's checks} {
    source [file join $here .. lib sisamp sizing.tcl]
    set pair [sisamp::sizing::pair [sisamp::sizing::read [file join $here .. design biopot_amp sizing.tcl]]]
    pair::check [dict get $pair finger_width_um] [dict get $pair length_um] [dict get $pair fingers] [dict get $pair rows]
} {}

test pair-2 {a finger width of 1.6 um leaves room for the tracks} {
    pair::check 1.6 4 16 2
} {}

test pair-3 {a finger width of 1.595 um is refused for want of track room} {
    list [catch {pair::check 1.595 4 16 2} message] $message
} {1 {pair: finger width 1.595 um leaves no room for the three drain and source tracks}}

test pair-4 {the grid minimum reaches the generator} {
    list [catch {pair::check 0.415 4 16 2} message] $message
} {1 {pair: finger width 0.415 um is under 0.42 um}}

test pair-5 {an L of 0.345 um is refused by the generator} {
    list [catch {pair::check 12.5 0.345 16 2} message] $message
} {1 {pair: L 0.345 um is under 0.35 um}}

test pair-6 {an odd row count is refused} {
    list [catch {pair::check 12.5 4 15 3} message] $message
} {1 {pair: rows must be an even count, not 3}}

test pair-7 {fingers that do not divide into the rows are refused} {
    list [catch {pair::check 12.5 4 15 2} message] $message
} {1 {pair: 15 fingers a device do not divide into 2 rows}}

# end to end through Magic: the layout build stops on a bad sizing file
foreach {name case message} {
    pair-8 sizing_off_grid.tcl {layout: pair: finger width 12.502 um is off the 5 nm grid}
    pair-9 sizing_no_width.tcl {layout: sizing: the input pair has no finger_width_um}
} {
    test $name "the layout build refuses $case" {
        set run [helpers::run_folder $name]
        lassign [helpers::magic [file join $helpers::root layout build.tcl] $run [list \
            LAYOUT_CELL biopot_pair \
            LAYOUT_SIZING [file join $here cases $case] \
            LAYOUT_GDS [file join $run out.gds]]] status output
        list $status [helpers::lines $output layout:] [file exists [file join $run out.gds]]
    } [list 1 $message 0]
}
