package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::spec
package require sisamp::device
package require sisamp::sweep
package require sisamp::plot

namespace eval sweep_test {
    variable corners {tt ss_cold ff_hot ss_1v62}
    variable tables [sisamp::device::tables [file join $helpers::root build tables] $corners]

    # A few candidates of each topology around its best, so that a sweep runs
    # in a minute. Each takes its tail current from the f_H and noise rows.
    variable near {
        telescopic {pair_gm_over_id 24 pair_length_um 4 load_gm_over_id {13 16} load_length_um 4 cf_units 3
            vref_v {0.90 0.95}}
        folded {pair_gm_over_id 20 sink_gm_over_id 23 cascode_units 16 cf_units 3 vref_v {0.75 0.85}}
    }
}

# A row as the CSV reader gives it, with the figures that the ranking reads.
proc sweep_test::row {candidate status current area {noise 5} {binding 0} {own 0}} {
    return [dict create candidate $candidate status $status current_ua $current area_um2 $area noise_uv $noise \
        binding_shortfall $binding own_shortfall $own]
}

# The sweep's own steps in this process: one part, merged, read back, and
# the best of each topology and the winner picked.
proc sweep_test::sweep {path {choices ""}} {
    variable tables
    variable near
    if {$choices eq ""} {
        set choices $near
    }
    set spec [sisamp::spec::read $helpers::root $path signoff/biopot_amp.toml]
    set folder [helpers::run_folder sweep-[file rootname [file tail $path]]]
    set part [file join $folder 0.csv]
    set channel [open $part w]
    sisamp::sweep::work $spec $tables $choices 0 1 $channel
    close $channel
    set bests [dict create]
    dict for {topology path} [sisamp::sweep::merge $spec $tables [list $part] $choices $folder] {
        dict set bests $topology [sisamp::sweep::best [dict get [sisamp::plot::read_csv $path] rows]]
    }
    set winner [sisamp::sweep::winner $bests]
    return [list $winner [dict map {topology best} $bests {dict get $best status}]]
}

# ranking
test sweep-1 {the topology whose best row draws less current wins, in either order} {
    set low [sweep_test::row 3 feasible 4.80 9000]
    set high [sweep_test::row 7 feasible 4.85 5000]
    list [sisamp::sweep::winner [dict create telescopic $low folded $high]] \
        [sisamp::sweep::winner [dict create folded $high telescopic $low]]
} {telescopic telescopic}

test sweep-2 {equal current is broken by area, in either order} {
    set small [sweep_test::row 3 feasible 4.80 5000]
    set large [sweep_test::row 7 feasible 4.80 9000]
    list [sisamp::sweep::winner [dict create telescopic $large folded $small]] \
        [sisamp::sweep::winner [dict create folded $small telescopic $large]]
} {folded folded}

test sweep-3 {a best row that meets every binding row wins over one that does not, whatever its current} {
    set feasible [sweep_test::row 3 own_short 8.7 9000 5 0 0.2]
    set short [sweep_test::row 7 infeasible 4.8 5000 5 0.01 0]
    list [sisamp::sweep::winner [dict create telescopic $short folded $feasible]] \
        [sisamp::sweep::winner [dict create folded $feasible telescopic $short]]
} {folded folded}

test sweep-4 {the best row of a topology is the same in either order, and error rows are passed over} {
    set rows [list [sweep_test::row 1 feasible 4.9 100] [sweep_test::row 2 feasible 4.8 100] \
        [dict create candidate 3 status error]]
    list [dict get [sisamp::sweep::best $rows] candidate] [dict get [sisamp::sweep::best [lreverse $rows]] candidate]
} {2 2}

test sweep-5 {the ends of the feasible edge are found in either order, infeasible rows left out} {
    set rows [list [sweep_test::row 1 feasible 4.9 100 5.1] [sweep_test::row 2 own_short 4.7 100 5.6] \
        [sweep_test::row 3 infeasible 4.0 100 4.0 0.3] [sweep_test::row 4 feasible 4.8 100 5.3]]
    set forward [sisamp::sweep::edges $rows]
    set backward [sisamp::sweep::edges [lreverse $rows]]
    lmap edges [list $forward $backward] {
        list [dict get $edges least_noise candidate] [dict get $edges least_current candidate]
    }
} {{1 2} {1 2}}

# CSV lines and parts
test sweep-6 {an error candidate has empty figures and its note without commas} {
    set line [sisamp::sweep::line folded 12 [dict create choice {cf_units 2 vref_v 0.75} error "table tt, L 1: beyond"]]
    list [llength [split $line ,]] [lindex [split $line ,] end] [lindex [split $line ,] 4] [lindex [split $line ,] 5]
} {19 {table tt; L 1: beyond} {} error}

test sweep-7 {a worker part without its count line fails the merge} {
    set folder [helpers::run_folder sweep-cut]
    set part [file join $folder 0.csv]
    set channel [open $part w]
    puts $channel "telescopic,1,24,4,8,4,22,1,17,2,2,0.85,8,,error,,,,,,,,,,,,,cut"
    close $channel
    set choices {telescopic {pair_gm_over_id 24 pair_length_um 4 load_gm_over_id 8 load_length_um 4
        pcascode_gm_over_id 17 cf_units 2 vref_v 0.85} folded {pair_gm_over_id 20 pair_length_um 1 sink_gm_over_id 24 cascode_units 16
        cf_units 2 vref_v 0.75}}
    set spec [sisamp::spec::read $helpers::root specs/biopot_amp.spec]
    list [catch {sisamp::sweep::merge $spec $sweep_test::tables [list $part] $choices $folder} message] $message
} {1 {sweep: the workers returned 1 lines and counted 0 of 1 telescopic candidates}}

test sweep-8 {a missing worker part fails the merge} {
    set folder [helpers::run_folder sweep-missing]
    set spec [sisamp::spec::read $helpers::root specs/biopot_amp.spec]
    list [catch {sisamp::sweep::merge $spec $sweep_test::tables [list [file join $folder 3.csv]] {} $folder} message] \
        [string match "sweep: no worker part *3.csv" $message]
} {1 1}

# The winner picker on two specifications: the default one, which only the
# telescopic OTA meets, and a swing of 0.5 V each way with 9 uA, which the
# telescopic OTA cannot swing and the folded cascode can.
test sweep-9 {the telescopic OTA wins the default specification} {
    sweep_test::sweep specs/biopot_amp.spec
} {telescopic {telescopic feasible folded infeasible}}

# The folded candidates around the best of the swing case's full sweep
# (doc/topology.md). Every folded candidate that meets the binding rows
# there misses the baseline row, and the telescopic OTA misses the swing.
test sweep-10 {the folded cascode wins a 1 Vpp swing with 9 uA} {
    sweep_test::sweep tests/cases/spec_swing_one_volt.spec [dict replace $sweep_test::near folded \
        {pair_gm_over_id 20 pair_length_um 0.7 sink_gm_over_id 23 cascode_units 16 cf_units 2 vref_v {0.75 0.85}}]
} {folded {telescopic own_short folded own_short}}
