package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::sizing

# Three specifications besides the default, each swept on a few telescopic
# candidates around the telescopic best of its full sweep (doc/topology.md)
# and a few folded ones, with the region check in ngspice. Each run writes
# its own folder under build/tests.
namespace eval specs_test {
    variable near {
        eeg {
            telescopic {pair_gm_over_id 24 pair_length_um 20 load_gm_over_id 16 load_length_um 20
                pcascode_gm_over_id 14 cf_units 3 vref_v {0.90 0.95}}
            folded {pair_gm_over_id 20 sink_gm_over_id 23 cascode_units 16 cf_units 3 vref_v 0.85}
        }
        spike {
            telescopic {pair_gm_over_id 24 pair_length_um 8 load_gm_over_id 16 load_length_um 6 vref_v {0.90 0.95}}
            folded {pair_gm_over_id 20 sink_gm_over_id 23 cascode_units 16 vref_v 0.85}
        }
        unmeetable {
            telescopic {pair_gm_over_id 24 pair_length_um 10 load_gm_over_id 16 load_length_um 20 cf_units 3
                vref_v {0.90 0.95}}
            folded {pair_gm_over_id 20 sink_gm_over_id 23 cascode_units 16 cf_units 3 vref_v 0.85}
        }
    }
    variable runs [dict create]
}

# One sweep of a case, run once and kept for every test that reads it.
# Returns {status output folder}.
proc specs_test::sweep {name} {
    variable near
    variable runs
    if {![dict exists $runs $name]} {
        set out build/tests/sweep-$name
        file delete -force [file join $helpers::root $out]
        set status [catch {exec tclsh [file join $helpers::root bin sisamp] sweep tests/cases/spec_$name.spec \
            --out $out --jobs 2 --choice [dict get $near $name] 2>@1} output]
        dict set runs $name [list $status $output [file join $helpers::root $out]]
    }
    return [dict get $runs $name]
}

# The region check's misses and the sizing written.
proc specs_test::outcome {name} {
    lassign [sweep $name] status output folder
    set report [file join $folder report.md]
    set clean 0
    if {[file readable $report]} {
        set channel [open $report r]
        set clean [string match "*No point that the sizer called feasible misses a row in simulation.*" [read $channel]]
        close $channel
    }
    list $status [file exists [file join $folder sizing.tcl]] $clean
}

test specs-1 {an EEG channel of 1 Hz to 200 Hz at 3 uV and 2 uA is sized, and its region check meets every row} {
    specs_test::outcome eeg
} {0 1 1}

test specs-2 {the EEG sizing takes the telescopic OTA with a long pair and meets every binding row} {
    lassign [specs_test::sweep eeg] status output
    list [regexp {the winner is telescopic} $output] [regexp {sweep: short binding} $output]
} {1 0}

test specs-3 {a spike channel with a 200 Hz high-pass corner is sized, and its region check meets every row} {
    specs_test::outcome spike
} {0 1 1}

test specs-4 {the spike sizing holds f_L within 25 % of 200 Hz and the THD row at every corner} {
    lassign [specs_test::sweep spike] status output folder
    set sizing [sisamp::sizing::read [file join $folder sizing.tcl]]
    set found {}
    dict for {corner result} [dict get $sizing predicted] {
        set figures [dict get $result figures]
        set f_low [dict get $figures f_low_hz]
        lappend found [expr {$f_low >= 150 && $f_low <= 250 && [dict get $figures thd_pct] <= 1.0}]
    }
    set found
} {1 1 1 1}

test specs-5 {a specification that asks for an NEF under a lone pair's is refused with the nearest candidate and the bound that binds} {
    lassign [specs_test::sweep unmeetable] status output folder
    list $status [regexp {sweep: short binding +noise_uv } $output] \
        [regexp {no telescopic candidate meets every binding row} $output] \
        [regexp {bound nef: The noise and current rows ask for an NEF of 0\.3\d\d .*no OTA meets them} $output] \
        [file exists [file join $folder sizing.tcl]]
} {1 1 1 1 0}

