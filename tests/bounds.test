package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::spec
package require sisamp::bounds

namespace eval bounds_test {
    variable config signoff/biopot_amp.toml
}

# Specs are read inside the tests, so that a reader that fails fails a
# test and not the loading of the suite.
proc bounds_test::spec {path} {
    variable config
    return [sisamp::spec::read $helpers::root $path $config]
}

proc bounds_test::default {} {
    return [spec specs/biopot_amp.spec]
}

proc bounds_test::within {figure reference tolerance} {
    expr {abs($figure / $reference - 1) <= $tolerance}
}

proc bounds_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# hand calculations on the default spec, at ff_hot (50 C, 323.15 K)

test bounds-1 {default spec: the NEF asked agrees with a hand calculation within 0.5 %} {
    set found [sisamp::bounds::nef [bounds_test::default]]

    # 6 uV less 10 %, 5 uA less 2 %, 7000 Hz less 10 Hz
    set kt [expr {1.380649e-23 * 323.15}]
    set ut [expr {$kt / 1.602176634e-19}]
    set hand [expr {5.4e-6 * sqrt(2 * 4.9e-6 / (3.14159265 * $ut * 4 * $kt * 6990))}]
    list [format %.3f $hand] [bounds_test::within [dict get $found nef] $hand 0.005] \
        [dict get $found bandwidth_hz] [dict get $found temp_c]
} {5.117 1 6990 50}

test bounds-2 {default spec: gm, C, the least tail current and its share of the budget agree with a hand calculation within 0.5 %} {
    set found [sisamp::bounds::gm_over_c [bounds_test::default]]

    # 7000 Hz plus 2 %, a gain of 100, 10 pF and the Cf share of 0.412 pF
    set capacitance [expr {10e-12 + 0.412e-12 * 100 / 101.0}]
    set gm [expr {2 * 3.14159265 * 7140 * 101 * $capacitance}]
    set ratio [expr {1 / (1.3 * 1.380649e-23 * 323.15 / 1.602176634e-19)}]
    set tail [expr {2 * $gm / $ratio}]
    set share [expr {$tail / 4.9e-6}]
    list [format %.4g $gm] [format %.4g $capacitance] [format %.4g $tail] [format %.3f $share] \
        {*}[lmap {key hand} [list gm_s $gm c_f $capacitance tail_a $tail budget_share $share \
            gm_over_c_per_s [expr {2 * 3.14159265 * 7140 * 101}]] {
            bounds_test::within [dict get $found $key] $hand 0.005
        }]
} {4.716e-05 1.041e-11 3.414e-06 0.697 1 1 1 1 1}

test bounds-3 {the floor of a lone weak-inversion pair is 2 n / sqrt(pi) with n = 1.3} {
    format %.3f [sisamp::bounds::floor_nef]
} 1.467

test bounds-4 {the hottest corner sets the temperature: without ff_hot the NEF rises and the tail falls by 323.15 / 310.15} {
    set spec [bounds_test::default]
    dict unset spec corner_defs ff_hot
    set hot [bounds_test::default]
    set nef [expr {[dict get [sisamp::bounds::nef $spec] nef] / [dict get [sisamp::bounds::nef $hot] nef]}]
    set tail [expr {[dict get [sisamp::bounds::gm_over_c $spec] tail_a] / [dict get [sisamp::bounds::gm_over_c $hot] tail_a]}]
    list [dict get [sisamp::bounds::nef $spec] temp_c] [format %.5f $nef] [format %.5f $tail] \
        [format %.5f [expr {323.15 / 310.15}]] [format %.5f [expr {310.15 / 323.15}]]
} {37 1.04192 0.95977 1.04192 0.95977}

# the verdict just either side of each bound; the NEF asked follows the
# noise row and the budget the current row

proc bounds_test::with {spec key value} {
    dict set spec $key $value
    return $spec
}

test bounds-5 {an NEF asked just under the reachable 4.853 is refused, just over it is taken} {
    set spec [bounds_test::default]
    set scale [expr {6 / [dict get [sisamp::bounds::nef $spec] nef]}]
    lmap factor {0.999 1.001} {
        dict get [sisamp::bounds::verdict [bounds_test::with $spec noise_max_uv \
            [format %.9f [expr {4.853 * $factor * $scale}]]]] nef
    }
} {{The noise and current rows ask for an NEF of 4.848 at 50 C, under the 4.853 that the telescopic OTA reaches; loosen the noise or the current row.} {The noise and current rows ask for an NEF of 4.858 at 50 C, at or above the 4.853 that the telescopic OTA reaches.}}

test bounds-6 {an NEF asked just under the floor of a lone pair is called out of reach of any OTA, just over it only of the tool's} {
    set spec [bounds_test::default]
    set scale [expr {6 / [dict get [sisamp::bounds::nef $spec] nef]}]
    set floor [sisamp::bounds::floor_nef]
    lmap factor {0.999 1.001} {
        dict get [sisamp::bounds::verdict [bounds_test::with $spec noise_max_uv \
            [format %.9f [expr {$floor * $factor * $scale}]]]] nef
    }
} {{The noise and current rows ask for an NEF of 1.465 at 50 C, under the 1.467 of a lone weak-inversion pair; no OTA meets them.} {The noise and current rows ask for an NEF of 1.468 at 50 C, under the 4.853 that the telescopic OTA reaches; loosen the noise or the current row.}}

test bounds-7 {a budget just under the least tail current is refused, just over it is taken} {
    set spec [bounds_test::default]
    set tail [dict get [sisamp::bounds::gm_over_c $spec] tail_a]
    lmap factor {0.999 1.001} {
        dict get [sisamp::bounds::verdict [bounds_test::with $spec current_max_ua \
            [format %.9f [expr {$tail * $factor / 0.98 * 1e6}]]]] current
    }
} {{The f_H row asks for gm1 of 47.16 uS and a tail of at least 3.414 uA at gm/ID 27.6, over the 3.411 uA budget.} {The f_H row asks for gm1 of 47.16 uS and a tail of at least 3.414 uA at gm/ID 27.6, 99.9 % of the 3.418 uA budget.}}

# missing and garbled keys

test bounds-8 {a missing or garbled key stops each bound with the key named} {
    set spec [bounds_test::default]
    set without [dict remove $spec noise_max_uv]
    set margins [dict remove [dict get $spec margins] f_high_pct]
    set hot [dict get $spec corner_defs ff_hot]
    dict set hot temp hot
    list \
        [bounds_test::failure {sisamp::bounds::nef $without}] \
        [bounds_test::failure {sisamp::bounds::verdict $without}] \
        [bounds_test::failure {sisamp::bounds::nef [bounds_test::with $spec noise_max_uv {6 uV}]}] \
        [bounds_test::failure {sisamp::bounds::nef [bounds_test::with $spec current_max_ua 010]}] \
        [bounds_test::failure {sisamp::bounds::gm_over_c [bounds_test::with $spec load_pf 0]}] \
        [bounds_test::failure {sisamp::bounds::gm_over_c [bounds_test::with $spec margins $margins]}] \
        [bounds_test::failure {sisamp::bounds::nef [bounds_test::with $spec margins {noise_pct 100 current_pct 2}]}] \
        [bounds_test::failure {sisamp::bounds::gm_over_c [bounds_test::with $spec band_hz 7000]}] \
        [bounds_test::failure {sisamp::bounds::nef [dict remove $spec corner_defs]}] \
        [bounds_test::failure {sisamp::bounds::nef [bounds_test::with $spec corner_defs [dict create ff_hot $hot]]}]
} {{bounds: spec has no noise_max_uv} {bounds: spec has no noise_max_uv} {bounds: noise_max_uv '6 uV' is not a number} {bounds: current_max_ua '010' is not a number} {bounds: load_pf 0 is not above 0} {bounds: margins has no f_high_pct} {bounds: margins noise_pct 100 is not from 0 up to 100} {bounds: band_hz '7000' is not two numbers} {bounds: spec has no corner_defs; read it with sisamp::spec::read} {bounds: corner_defs gives no temp for ff_hot}}

# the channels of tests/cases

proc bounds_test::figures {path} {
    set spec [spec $path]
    set nef [sisamp::bounds::nef $spec]
    set band [sisamp::bounds::gm_over_c $spec]
    return [list [format %.3f [dict get $nef nef]] [format %.3g [expr {[dict get $band tail_a] * 1e6}]] \
        [format %.3f [dict get $band budget_share]]]
}

test bounds-9 {the EEG channel asks for an NEF over the reachable one and a tail of a tenth of its budget} {
    set spec [bounds_test::spec tests/cases/spec_eeg.spec]
    list {*}[bounds_test::figures tests/cases/spec_eeg.spec] \
        [expr {[dict get [sisamp::bounds::nef $spec] nef] > $sisamp::bounds::reachable_nef}] \
        [expr {[dict get [sisamp::bounds::gm_over_c $spec] budget_share] < 0.5}]
} {9.591 0.191 0.098 1 1}

test bounds-10 {the spike channel asks for an NEF over the reachable one and a tail of under a quarter of its budget} {
    set spec [bounds_test::spec tests/cases/spec_spike.spec]
    list {*}[bounds_test::figures tests/cases/spec_spike.spec] \
        [expr {[dict get [sisamp::bounds::nef $spec] nef] > $sisamp::bounds::reachable_nef}] \
        [expr {[dict get [sisamp::bounds::gm_over_c $spec] budget_share] < 0.5}] \
        [dict get $spec high_pass_hz] [dict get $spec high_pass_tol_pct]
} {5.154 1.57 0.229 1 1 200 25}

test bounds-11 {the unmeetable channel asks for an NEF under the floor of a lone pair and a tail over its budget} {
    set spec [bounds_test::spec tests/cases/spec_unmeetable.spec]
    list {*}[bounds_test::figures tests/cases/spec_unmeetable.spec] \
        [expr {[dict get [sisamp::bounds::nef $spec] nef] < [sisamp::bounds::floor_nef] / 2}] \
        [expr {[dict get [sisamp::bounds::gm_over_c $spec] budget_share] > 1}] \
        {*}[dict values [sisamp::bounds::verdict $spec]]
} {0.381 3.41 3.484 1 1 {The noise and current rows ask for an NEF of 0.381 at 50 C, under the 1.467 of a lone weak-inversion pair; no OTA meets them.} {The f_H row asks for gm1 of 47.16 uS and a tail of at least 3.414 uA at gm/ID 27.6, over the 0.980 uA budget.}}

test bounds-12 {the default spec passes both bounds} {
    dict values [sisamp::bounds::verdict [bounds_test::default]]
} {{The noise and current rows ask for an NEF of 5.117 at 50 C, at or above the 4.853 that the telescopic OTA reaches.} {The f_H row asks for gm1 of 47.16 uS and a tail of at least 3.414 uA at gm/ID 27.6, 69.7 % of the 4.900 uA budget.}}
