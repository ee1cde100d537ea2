package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::config
package require sisamp::sizing
package require sisamp::spec

# The input pair in the committed block at tt: ngspice on the emitted
# netlist, where the tail mirror carries the current that IBIAS sets and the
# inputs settle at VREF through the pseudo-resistors, against the sizer's
# figures of M1 and M2. Nothing on the bench forces the pair's current or its
# source voltage. A failed run fails each test.
namespace eval pair_gm_test {
    variable sizing [sisamp::sizing::read [file join $helpers::root design biopot_amp sizing.tcl]]
    variable config [sisamp::config::read $helpers::root signoff/biopot_amp.toml]
    variable spec [sisamp::spec::read $helpers::root specs/biopot_amp.spec]
    variable netlist [file join $helpers::root design biopot_amp biopot_amp.spice]
    variable simulated
    variable failed [catch {helpers::amplifier pair-gm $sizing $netlist $config $spec tt} simulated]
    variable predicted [dict get $sizing predicted tt devices]
}

proc pair_gm_test::simulated {} {
    variable failed
    variable simulated
    if {$failed} {
        error "the ngspice run of the committed block failed: $simulated"
    }
    return $simulated
}

# Twice the current needs ln 2 / (gm/ID) more gate voltage in weak
# inversion and more above it, so the tail would sit at least that much lower.
test pair-gm-1 {the simulated tail node lies within 10 mV of VREF - VGS1, and not where twice the current would put it} {
    set run [pair_gm_test::simulated]
    set m1 [dict get $pair_gm_test::predicted M1]
    set tail [expr {[dict get $pair_gm_test::sizing vref_v] - [dict get $m1 vgs_v]}]
    set doubled [expr {$tail - log(2) / [dict get $m1 gm_over_id_per_v]}]
    puts [format "pair-gm-1 tail ngspice %.4f V, predicted %.4f, at twice the current %.4f" \
        [dict get $run tail_v] $tail $doubled]
    lmap figure [list $tail $doubled] {expr {abs([dict get $run tail_v] - $figure) <= 0.010}}
} {1 0}

test pair-gm-2 {simulated gm of M1 and M2 lies within 10 % of the sizer's prediction, and not of half of it} {
    set run [pair_gm_test::simulated]
    set found {}
    foreach name {M1 M2} {
        set gm [dict get $pair_gm_test::predicted $name gm_s]
        set simulated [dict get $run [string tolower $name]_gm]
        puts [format "pair-gm-2 %s gm ngspice %.5g S, predicted %.5g" $name $simulated $gm]
        lappend found [helpers::agrees $simulated $gm 0.1] [helpers::agrees $simulated [expr {$gm / 2}] 0.1]
    }
    set found
} {1 0 1 0}

test pair-gm-3 {each side carries the sized current within 5 % from IBIAS through the tail mirror, and not half of it} {
    set run [pair_gm_test::simulated]
    set found {}
    foreach name {M1 M2} {
        set current [dict get $pair_gm_test::predicted $name id_a]
        set simulated [dict get $run [string tolower $name]_id]
        puts [format "pair-gm-3 %s ID ngspice %.5g A, predicted %.5g" $name $simulated $current]
        lappend found [helpers::agrees $simulated $current 0.05] [helpers::agrees $simulated [expr {$current / 2}] 0.05]
    }
    set found
} {1 0 1 0}
