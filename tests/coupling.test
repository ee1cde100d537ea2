package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]

# tools/coupling.sh against the extracted netlist that the sign-off's pex
# check writes: the same pair of nets, and its mirror, in the same places.
namespace eval coupling_test {
    variable pex [file join $helpers::root build signoff biopot_amp netlists biopot_pair.spice]
}

proc coupling_test::pex_femtofarads {first second} {
    variable pex
    set channel [open $pex r]
    set text [read $channel]
    close $channel
    set total 0.0
    foreach {line a b value} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $text] {
        if {[lsort [list $a $b]] eq [lsort [list $first $second]]} {
            set total [expr {$total + $value * 1e15}]
        }
    }
    return $total
}

test coupling-1 {each pair and its mirror agree with the pex netlist within 1 %} {
    set output [exec [file join $helpers::root tools coupling.sh] \
        [file join $helpers::root build gds biopot_pair.gds] biopot_pair INN:INP DN:DP]
    if {![regexp -line {^DN-INN\s+(\S+)\s+DP-INP\s+(\S+)} $output -> own mirror]} {
        error "no DN-INN row in:\n$output"
    }
    list [helpers::agrees $own [coupling_test::pex_femtofarads DN INN] 0.01] \
        [helpers::agrees $mirror [coupling_test::pex_femtofarads DP INP] 0.01] \
        [helpers::agrees $mirror [coupling_test::pex_femtofarads DP INN] 0.01]
} {1 1 0}

test coupling-2 {a missing layout fails} {
    catch {exec [file join $helpers::root tools coupling.sh] \
        [file join $helpers::root build gds nokit.gds] nokit INN:INP 2>@1} output
    list [string match *coupling:* $output] [expr {[lindex $::errorCode 0] eq "CHILDSTATUS"}]
} {1 1}
