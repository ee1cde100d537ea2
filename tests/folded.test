package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::spec
package require sisamp::config
package require sisamp::device
package require sisamp::folded

namespace eval folded_test {
    variable spec [sisamp::spec::read $helpers::root specs/biopot_amp.spec]
    variable config [sisamp::config::read $helpers::root signoff/biopot_amp.toml]

    # A table that cannot be read fails each test that needs the tables,
    # rather than the whole suite.
    variable loaded
    variable failed [catch {sisamp::device::tables [file join $helpers::root build tables] [dict get $spec corners]} \
        loaded]

    # Candidate 133 of build/sweep/folded.csv from `make sweep`, at a tail
    # current fixed at 4.6 uA, for the structure tests.
    variable frugal {
        pair_gm_over_id 20 pair_length_um 0.7 sink_gm_over_id 23 sink_length_um 10 cascode_units 16
        load_gm_over_id 10 load_length_um 4 ncascode_gm_over_id 23 ncascode_length_um 1
        pcascode_gm_over_id 19 pcascode_length_um 2 tail_ua 4.6 cf_units 2 vref_v 0.75 replica_units 8
    }

    # the folded cascode's best candidate in the sweep, candidate 133, with
    # its tail solved from the rows
    variable best {
        pair_gm_over_id 20 pair_length_um 0.7 sink_gm_over_id 23 sink_length_um 10 cascode_units 16
        load_gm_over_id 10 load_length_um 4 ncascode_gm_over_id 23 ncascode_length_um 1
        pcascode_gm_over_id 19 pcascode_length_um 2 cf_units 2 vref_v 0.75 replica_units 8
    }

    # lists around the least-current candidate, so that the size command
    # runs in seconds
    variable near {pair_gm_over_id 20 pair_length_um 0.7 sink_gm_over_id 23 cascode_units 16
        cf_units {2 3} vref_v {0.75 0.85}}
}

proc folded_test::tables {} {
    variable failed
    variable loaded
    if {$failed} {
        error "the tables could not be read: $loaded"
    }
    return $loaded
}

proc folded_test::size {case} {
    variable near
    set out build/tests/size-$case
    file delete -force [file join $helpers::root $out]
    set status [catch {exec tclsh [file join $helpers::root bin sisamp] size tests/cases/spec_$case.spec \
        --topology folded --config signoff/biopot_amp.toml --out $out --choice $near 2>@1} output]
    return [list $status $output [file exists [file join $helpers::root $out folded.tcl]]]
}

# rounding and structure
test folded-1 {the sinks are whole copies of their diode, and the tail of the pfet bias unit} {
    set result [sisamp::ota::candidate sisamp::folded $folded_test::spec [folded_test::tables] $folded_test::frugal]
    set devices [dict get $result geometry devices]
    list [dict get $devices M9 m] [dict get $devices M9 finger_width_um] [dict get $devices MB5 finger_width_um] \
        [dict get $devices M0 m] [dict get $devices M0 model] [dict get $devices M1 nets]
} {8 10 10 96 pfet_01v8_lvt {d FN g INN s TAIL b TAIL}}

test folded-2 {a sink current that is no whole number of diode copies is refused} {
    set result [sisamp::ota::candidate sisamp::folded $folded_test::spec [folded_test::tables] \
        [dict merge $folded_test::frugal {cascode_units 10}]]
    dict get $result error
} {folded: 58 bias units of sink current are not a whole number of copies of 8}

# The best candidate at tt, and its input pair and one MIM unit in ngspice
# at the pair's predicted operating point. A candidate that cannot be
# evaluated or a failed run fails each test that reads it.
namespace eval folded_test {
    variable pi [expr {acos(-1)}]
    variable state ""
}

proc folded_test::candidate {} {
    variable state
    if {$state eq ""} {
        set state [list [catch evaluate found] $found]
    }
    lassign $state failed found
    if {$failed} {
        error $found
    }
    return $found
}

proc folded_test::evaluate {} {
    variable spec
    variable config
    variable best
    set result [sisamp::ota::candidate sisamp::folded $spec [tables] $best]
    if {[dict exists $result error]} {
        error "the best candidate cannot be evaluated: [dict get $result error]"
    }
    set tt [dict get $result results tt]
    set devices [dict get $result geometry devices]
    set point [helpers::device_point folded-pair $config tt [dict get $devices M1] \
        [dict get $tt op M1] [dict get $result mim]]
    return [dict create figures [dict get $tt figures] op [dict get $tt op] devices $devices \
        mim [dict get $result mim] point $point]
}

# Capacitances that ngspice reads from the kit: Cin and Cf as the
# candidate's unit counts times one unit, and the Cgg of M1 at its predicted
# operating point, with the sizer's wiring allowances added to Cp and to the
# load.
proc folded_test::capacitances {} {
    variable spec
    set best [candidate]
    set unit [dict get $best point unit_f]
    return [dict create \
        cin [expr {[dict get $best mim cin_units] * $unit}] \
        cf [expr {[dict get $best mim cf_units] * $unit}] \
        cgg [dict get $best point cgg] input_f $sisamp::amplifier::input_wiring_f \
        load [expr {[dict get $spec load_pf] * 1e-12 + $sisamp::amplifier::output_wiring_f}]]
}

proc folded_test::edge_khz {gm cin cf cp load} {
    variable pi
    set beta [expr {$cf / ($cin + $cf + $cp)}]
    expr {$gm * $beta / (2 * $pi * ($load + $cf * (1 - $beta))) / 1e3}
}

# The sizer's gm1 is taken as it stands. The drain capacitances at OUT are
# left out on both sides, being small beside the load. The short pair's Cp
# moves f_H by about 1 %, so the band is 0.5 %.
test folded-3 {f_H agrees within 0.5 % with gm1 beta / (2 pi C_Leff) on the kit's capacitances, and not without Cp, Cf (1 - beta) or the wiring, nor with twice Cp} {
    set parts [folded_test::capacitances]
    dict with parts {}
    set best [folded_test::candidate]
    set gm [dict get $best op M1 gm_s]
    set predicted [dict get $best figures f_high_khz]
    set cp [expr {$cgg + $input_f}]
    set beta [expr {$cf / ($cin + $cf + $cp)}]
    set variants [list [folded_test::edge_khz $gm $cin $cf $cp $load] \
        [folded_test::edge_khz $gm $cin $cf $input_f $load] \
        [folded_test::edge_khz $gm $cin $cf $cp [expr {$load - $cf * (1 - $beta)}]] \
        [folded_test::edge_khz $gm $cin $cf $cgg [dict get $folded_test::spec load_pf]e-12] \
        [folded_test::edge_khz $gm $cin $cf [expr {2 * $cgg + $input_f}] $load]]
    puts [format "folded-3 f_H predicted %.4f kHz, hand %.4f, without Cp %.4f, without Cf (1 - beta) %.4f, without wiring %.4f, twice Cp %.4f" \
        $predicted {*}$variants]
    lmap figure $variants {helpers::agrees $predicted $figure 0.005}
} {1 0 0 0 0}

test folded-4 {the supply current is both sinks and the bias branches, within 1 %} {
    set op [dict get [folded_test::candidate] op]
    set sinks [expr {2 * [dict get $op M9 id_a]}]
    set bias [expr {[dict get $op MB2 id_a] + [dict get $op MB4 id_a] + [dict get $op MB6 id_a] \
        + [dict get $op MB8 id_a] + [dict get $op MB1 id_a] + [dict get $op MQ1 id_a] + [dict get $op MQ3 id_a]}]
    helpers::agrees [dict get [folded_test::candidate] figures current_ua] [expr {($sinks + $bias) * 1e6}] 0.01
} 1

# The pair, the folding sinks and the mirror loads from the tt tables, over
# the specification's band, times the noise gain on the kit's capacitances.
proc folded_test::noise_uv {names {thermal 1}} {
    variable spec
    set parts [capacitances]
    dict with parts {}
    set gain [expr {($cin + $cf + $cgg + $input_f) / $cin}]
    set best [candidate]
    helpers::input_noise_uv [dict get [tables] tt] [dict get $best devices] [dict get $best op] $names \
        [dict get $spec band_hz] $gain $thermal
}

test folded-5 {the noise agrees within 5 % with the tables' noise of the pair, sinks and loads, and not without the sinks or with half the thermal noise} {
    set predicted [dict get [folded_test::candidate] figures noise_ota_uv]
    set variants [list [folded_test::noise_uv {M1 M9 M7}] [folded_test::noise_uv {M1 M7}] \
        [folded_test::noise_uv {M1 M9 M7} 0.5]]
    puts [format "folded-5 noise predicted %.4f uV, hand %.4f, without the sinks %.4f, half the thermal noise %.4f" \
        $predicted {*}$variants]
    lmap figure $variants {helpers::agrees $predicted $figure 0.05}
} {1 0 0}

# The least feasible supply current of the folded cascode is 7.50986 uA, at
# candidate 133 of the sweep. Its row, less the 2 % margin, lies just under
# it at a budget of 7.6631 uA and just over it at 7.6632 uA.
test folded-6 {a current budget just under the least feasible current has no candidate} {
    lassign [folded_test::size folded_current_under] status output written
    list $status [regexp {size: short binding +current_ua } $output] \
        [regexp {no folded candidate meets every binding row} $output] $written
} {1 1 1 0}

test folded-7 {a current budget just over the least feasible current sizes} {
    lassign [folded_test::size folded_current_over] status output written
    list $status [regexp {size: short binding} $output] [regexp {current 7.510 uA} $output] $written
} {0 0 1 1}
