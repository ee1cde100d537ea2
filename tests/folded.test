package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::spec
package require sisamp::device
package require sisamp::folded

namespace eval folded_test {
    variable spec [sisamp::spec::read $helpers::root specs/biopot_amp.spec]
    variable tables [sisamp::device::tables [file join $helpers::root build tables] [dict get $spec corners]]

    # The folded cascode's least supply current among the candidates of the
    # sweep that meet every binding row but the current, candidate 1521 of
    # build/sweep/folded.csv from `make sweep`.
    variable frugal {
        pair_gm_over_id 20 pair_length_um 1 sink_gm_over_id 24 sink_length_um 10 cascode_units 16
        load_gm_over_id 10 load_length_um 4 ncascode_gm_over_id 24 ncascode_length_um 1
        pcascode_gm_over_id 20 pcascode_length_um 2 tail_ua 4.6 cf_units 2 vref_v 0.95 replica_units 8
    }

    # the folded cascode's best candidate in the sweep, candidate 1513
    variable best {
        pair_gm_over_id 20 pair_length_um 1 sink_gm_over_id 24 sink_length_um 10 cascode_units 16
        load_gm_over_id 10 load_length_um 4 ncascode_gm_over_id 24 ncascode_length_um 1
        pcascode_gm_over_id 20 pcascode_length_um 2 tail_ua 4.4 cf_units 2 vref_v 0.75 replica_units 8
    }

    # lists around the least-current candidate, so that the size command
    # runs in seconds
    variable near {pair_gm_over_id 20 pair_length_um 1 sink_gm_over_id {20 24} cascode_units {16 24}
        tail_ua {4.4 4.6 4.8} cf_units {2 3} vref_v {0.75 0.85 0.95}}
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
    set result [sisamp::ota::candidate sisamp::folded $folded_test::spec $folded_test::tables $folded_test::frugal]
    set devices [dict get $result geometry devices]
    list [dict get $devices M9 m] [dict get $devices M9 finger_width_um] [dict get $devices MB5 finger_width_um] \
        [dict get $devices M0 m] [dict get $devices M0 model] [dict get $devices M1 nets]
} {8 8.355 8.355 96 pfet_01v8_lvt {d FN g INN s TAIL b TAIL}}

test folded-2 {a sink current that is no whole number of diode copies is refused} {
    set result [sisamp::ota::candidate sisamp::folded $folded_test::spec $folded_test::tables \
        [dict merge $folded_test::frugal {cascode_units 10}]]
    dict get $result error
} {folded: 58 bias units of sink current are not a whole number of copies of 8}

# Hand calculations at tt of the best candidate, from the plan's relations
# and the sized values:
# f_H = gm1 beta / (2 pi C_Leff); the supply current counts the tail, both
# cascode branches, which the sinks carry on top of the pair, and the bias
# branches; the noise takes 2 q ID of thermal noise for each of the pair, the
# sinks and the loads, and the plan's flicker constants over ln(700).
namespace eval folded_test {
    variable result [sisamp::ota::candidate sisamp::folded $spec $tables $best]
    variable tt [dict get $result results tt]
    variable figures [dict get $tt figures]
    variable op [dict get $tt op]
    variable devices [dict get $result geometry devices]
}

proc folded_test::area {name} {
    variable devices
    set device [dict get $devices $name]
    return [expr {[dict get $device finger_width_um] * [dict get $device fingers] * [dict get $device m] \
        * [dict get $device length_um]}]
}

test folded-3 {f_H agrees with gm1 beta / (2 pi C_Leff) within 1 %} {
    set cin [expr {[dict get $folded_test::figures cin_pf] * 1e-12}]
    set cf [expr {[dict get $folded_test::figures cf_pf] * 1e-12}]
    set cp [expr {[dict get $folded_test::figures cp_pf] * 1e-12}]
    set beta [expr {$cf / ($cin + $cf + $cp)}]
    set load [expr {10e-12 + $cf * (1 - $beta) + 0.3e-12}]
    set hand [expr {[dict get $folded_test::op M1 gm_s] * $beta / (2 * acos(-1) * $load) / 1e3}]
    helpers::agrees [dict get $folded_test::figures f_high_khz] $hand 0.01
} 1

test folded-4 {the supply current is both sinks and the bias branches, within 1 %} {
    set op $folded_test::op
    set sinks [expr {2 * [dict get $op M9 id_a]}]
    set bias [expr {[dict get $op MB2 id_a] + [dict get $op MB4 id_a] + [dict get $op MB6 id_a] \
        + [dict get $op MB8 id_a] + [dict get $op MB1 id_a] + [dict get $op MQ1 id_a] + [dict get $op MQ3 id_a]}]
    helpers::agrees [dict get $folded_test::figures current_ua] [expr {($sinks + $bias) * 1e6}] 0.01
} 1

test folded-5 {the noise agrees with the plan's relations within 20 %, and not without the sinks} {
    set q 1.602176634e-19
    set op $folded_test::op
    set figures $folded_test::figures
    set cin [expr {[dict get $figures cin_pf] * 1e-12}]
    set cf [expr {[dict get $figures cf_pf] * 1e-12}]
    set cp [expr {[dict get $figures cp_pf] * 1e-12}]
    set gain [expr {($cin + $cf + $cp) / $cin}]
    set gm1 [dict get $op M1 gm_s]
    set parts [dict create]
    foreach {name constant} {M1 7.9e-11 M9 4.9e-10 M7 7.9e-11} {
        set ratio [expr {[dict get $op $name gm_s] / $gm1}]
        set thermal [expr {2 * 2 * $q * [dict get $op $name id_a] / ($gm1 * $gm1) * 6990}]
        set flicker [expr {2 * log(700) * $constant / [folded_test::area $name] * $ratio * $ratio}]
        dict set parts $name [expr {($thermal + $flicker) * $gain * $gain}]
    }
    set hand [expr {sqrt([tcl::mathop::+ {*}[dict values $parts]]) * 1e6}]
    set without [expr {sqrt([dict get $parts M1] + [dict get $parts M7]) * 1e6}]
    list [helpers::agrees [dict get $figures noise_ota_uv] $hand 0.2] \
        [helpers::agrees [dict get $figures noise_ota_uv] $without 0.2]
} {1 0}

# The least feasible supply current of the folded cascode is 8.7221 uA; its
# row, less the 2 % margin, lies just under it at a budget of 8.9 uA and just
# over it at 8.91 uA.
test folded-6 {a current budget just under the least feasible current has no candidate} {
    lassign [folded_test::size folded_current_under] status output written
    list $status [regexp {size: short binding +current_ua } $output] \
        [regexp {no folded candidate meets every binding row} $output] $written
} {1 1 1 0}

test folded-7 {a current budget just over the least feasible current sizes} {
    lassign [folded_test::size folded_current_over] status output written
    list $status [regexp {size: short binding} $output] [regexp {current 8.722 uA} $output] $written
} {0 0 1 1}
