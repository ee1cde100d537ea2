package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
source [file join $here .. lib sisamp sizing.tcl]
source [file join $here .. lib sisamp grid.tcl]

proc sizing_case {name text} {
    set path [file join [helpers::run_folder $name] sizing.tcl]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test sizing-1 {the committed sizing names the pair's finger width, on the grid} {
    set pair [sisamp::sizing::pair [sisamp::sizing::read [file join $helpers::root design biopot_amp sizing.tcl]]]
    sisamp::grid::on_grid [dict get $pair finger_width_um]
} 1

test sizing-2 {a missing sizing file fails} {
    set path [file join $helpers::root build nothing.tcl]
    list [catch {sisamp::sizing::read $path} message] $message
} [list 1 "sizing: no file [file join $helpers::root build nothing.tcl]"]

test sizing-3 {a file that sets no sizing fails} {
    set path [sizing_case sizing-3 {set size {pair {}}}]
    list [catch {sisamp::sizing::read $path} message] [string match "*does not set sizing" $message]
} {1 1}

test sizing-4 {a sizing that is not a dict fails} {
    set path [sizing_case sizing-4 {set sizing {pair}}]
    list [catch {sisamp::sizing::read $path} message] [string match "*is not a dict" $message]
} {1 1}

test sizing-5 {a sizing file cannot run a program} {
    set path [sizing_case sizing-5 {exec touch ran; set sizing {}}]
    catch {sisamp::sizing::read $path} message
    set message
} {invalid command name "exec"}

test sizing-6 {a sizing file cannot loop} {
    set path [sizing_case sizing-6 {while 1 {}; set sizing {}}]
    catch {sisamp::sizing::read $path} message
    set message
} {invalid command name "while"}
