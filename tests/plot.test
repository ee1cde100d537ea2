package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::plot
package require sisamp::values

set plot_cases [file join $helpers::root tests cases]
set plot_good [dict create \
    telescopic [file join $plot_cases sweep_telescopic.csv] \
    folded [file join $plot_cases sweep_folded.csv]]
set plot_draw [sisamp::values::source [file join $plot_cases sweep_draw.tcl] draw]
set plot_figures {feasible_regions.png feasible_regions.svg f_high_current.png f_high_current.svg}

# The message that stops the reader on a case, with the case's full path
# cut to its name; a message that does not name the file keeps its full
# path and so matches no expected result.
proc plot_failure {name} {
    set path [file join $::plot_cases $name]
    if {![catch {sisamp::plot::read_csv $path} message]} {
        return "read without error"
    }
    if {[string first "$path " $message] != 0 && [string first "$path:" $message] != 0} {
        return "message names no file: $message"
    }
    return $name[string range $message [string length $path] end]
}

proc plot_candidates {rows} {
    lmap row $rows {dict get $row candidate}
}

proc plot_row {binding_misses} {
    dict create status infeasible binding_misses $binding_misses
}

# good files
test plot-1 {the telescopic case reads with its header and every candidate in order} {
    set table [sisamp::plot::read_csv [dict get $plot_good telescopic]]
    set rows [dict get $table rows]
    list [llength [dict get $table header]] [lrange [dict get $table header] 0 2] \
        [plot_candidates $rows] [lmap row $rows {dict get $row status}]
} {28 {topology candidate pair_gm_over_id} {1 2 3 4 5 6 7 8 9} {infeasible feasible infeasible error own_short feasible infeasible infeasible infeasible}}

test plot-2 {the folded case reads its own choice keys, figures and error note} {
    set rows [dict get [sisamp::plot::read_csv [dict get $plot_good folded]] rows]
    set error_row [lindex $rows 2]
    list [llength $rows] [dict get [lindex $rows 0] sink_gm_over_id] [dict get [lindex $rows 1] noise_uv] \
        [dict get [lindex $rows 1] f_high_corner] [dict get $error_row noise_uv] [dict get $error_row note] \
        [dict get [lindex $rows 4] binding_misses]
} {7 8 5.61 ss_cold {} {table ss_cold holds no point at gm/id 20 and L 1 um} {gain_low_db current_ua}}

test plot-3 {the telescopic case classes, the error line in no class} {
    set classes [sisamp::plot::classes [dict get [sisamp::plot::read_csv [dict get $plot_good telescopic]] rows]]
    dict map {class rows} $classes {plot_candidates $rows}
} {feasible {2 5 6} current_only {3 9} noise_only 1 current_noise 7 other 8}

test plot-4 {the folded case classes, the own_short line as feasible} {
    set classes [sisamp::plot::classes [dict get [sisamp::plot::read_csv [dict get $plot_good folded]] rows]]
    dict map {class rows} $classes {plot_candidates $rows}
} {feasible {2 6} current_only 1 noise_only {4 7} current_noise {} other 5}

# classes from binding_misses alone
test plot-5 {current_ua alone is current_only, noise_uv alone noise_only, both current_noise, none feasible} {
    lmap misses {current_ua noise_uv {current_ua noise_uv} {}} {sisamp::plot::class [plot_row $misses]}
} {current_only noise_only current_noise feasible}

test plot-6 {classes groups rows in their order and leaves error rows out} {
    set rows [list [plot_row {current_ua noise_uv}] [plot_row current_ua] [plot_row {}] \
        [dict create status error binding_misses {}] [plot_row noise_uv] [plot_row current_ua]]
    dict map {class grouped} [sisamp::plot::classes $rows] {llength $grouped}
} {feasible 1 current_only 2 noise_only 1 current_noise 1 other 0}

# files cut short
test plot-7 {a file without its trailer was cut short} {
    plot_failure sweep_cut_short.csv
} {sweep_cut_short.csv line 4: the file ends without its '# N candidates' trailer, so it was cut short}

test plot-8 {a trailer with another count fails} {
    plot_failure sweep_wrong_count.csv
} {sweep_wrong_count.csv line 5: the trailer counts 4 candidates, not the 3 above it; the file was cut short or garbled}

test plot-9 {a line after the trailer fails} {
    plot_failure sweep_after_trailer.csv
} {sweep_after_trailer.csv line 5: a line after the '# N candidates' trailer}

# garbled lines
test plot-10 {a line of too few fields fails} {
    plot_failure sweep_short_row.csv
} {sweep_short_row.csv line 4: 11 fields, not 28}

test plot-11 {a noise figure that is not a number fails} {
    plot_failure sweep_bad_noise.csv
} {sweep_bad_noise.csv line 3: noise_uv '5.7l' is not a number}

test plot-12 {an unknown status fails} {
    plot_failure sweep_bad_status.csv
} {sweep_bad_status.csv line 3: status 'passed' is not one of feasible, own_short, infeasible, error}

test plot-13 {a candidate out of sequence fails} {
    plot_failure sweep_out_of_sequence.csv
} {sweep_out_of_sequence.csv line 4: candidate '4', not 3}

test plot-14 {an error line with a figure fails} {
    plot_failure sweep_error_figure.csv
} {sweep_error_figure.csv line 4: status error, but noise_uv is '5.9', not empty}

test plot-15 {a feasible line with a binding miss fails} {
    plot_failure sweep_status_misses.csv
} {sweep_status_misses.csv line 3: status feasible does not agree with binding_misses 'current_ua' and own_misses ''}

# headers and files
test plot-16 {an empty file fails} {
    plot_failure sweep_empty.csv
} {sweep_empty.csv line 1: no header, the file is empty}

test plot-17 {a file that starts with a candidate line has no header} {
    plot_failure sweep_no_header.csv
} {sweep_no_header.csv line 1: the header has no column topology}

test plot-18 {a header without the note column fails} {
    plot_failure sweep_header_no_note.csv
} {sweep_header_no_note.csv line 1: the header has no column note}

test plot-19 {a missing file fails and names it} {
    plot_failure sweep_missing.csv
} {sweep_missing.csv: no such file}

# figures
test plot-20 {draw writes the four figures, names both topologies and counts the points} {
    set out [helpers::run_folder plot-draw]
    set counts [sisamp::plot::draw $plot_good $out [dict get $plot_draw spec] [dict get $plot_draw winner]]
    set sizes [lmap name $plot_figures {expr {[file exists [file join $out $name]] && [file size [file join $out $name]] > 0}}]
    set channel [open [file join $out feasible_regions.svg] r]
    set svg [read $channel]
    close $channel
    list $counts $sizes [regexp {telescopic, feasible} $svg] [regexp {folded, misses noise only} $svg] \
        [regexp {winner: telescopic 6} $svg]
} {{telescopic {feasible 3 current_only 2 noise_only 1 current_noise 1} folded {feasible 2 current_only 1 noise_only 2 current_noise 0}} {1 1 1 1} 1 1 1}

test plot-21 {two draws into other folders give the same bytes, so no path or date is drawn} {
    set first [helpers::run_folder plot-same-1]
    set second [helpers::run_folder plot-same-2]
    foreach out [list $first $second] {
        sisamp::plot::draw $plot_good $out [dict get $plot_draw spec] [dict get $plot_draw winner]
    }
    lmap name $plot_figures {
        set contents {}
        foreach out [list $first $second] {
            set channel [open [file join $out $name] rb]
            lappend contents [read $channel]
            close $channel
        }
        expr {[lindex $contents 0] eq [lindex $contents 1] && [string length [lindex $contents 0]] > 0}
    }
} {1 1 1 1}

test plot-22 {without gnuplot on PATH draw fails and leaves no figure of the run before} {
    set out [helpers::run_folder plot-no-gnuplot]
    sisamp::plot::draw $plot_good $out [dict get $plot_draw spec] [dict get $plot_draw winner]
    set empty [helpers::run_folder plot-empty-path]
    set saved $::env(PATH)
    set ::env(PATH) $empty
    try {
        set status [catch {sisamp::plot::draw $plot_good $out [dict get $plot_draw spec] [dict get $plot_draw winner]} message]
    } finally {
        set ::env(PATH) $saved
    }
    list $status [regexp {^plot: gnuplot failed} $message] [lmap name $plot_figures {file exists [file join $out $name]}]
} {1 1 {0 0 0 0}}

# A gnuplot stand-in in a fresh folder, and the message of a draw with that
# folder alone on PATH.
proc plot_stub_failure {name body} {
    set folder [helpers::run_folder $name-bin]
    set stub [file join $folder gnuplot]
    set channel [open $stub w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $stub -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $folder
    try {
        set status [catch {sisamp::plot::draw $::plot_good [helpers::run_folder $name] \
            [dict get $::plot_draw spec] [dict get $::plot_draw winner]} message]
    } finally {
        set ::env(PATH) $saved
    }
    return [list $status [regsub -all {/\S+/} $message {}]]
}

test plot-23 {a gnuplot that warns on stderr fails the draw, though it exits with 0} {
    plot_stub_failure plot-stub-warns {echo "warning: Skipping data file with no valid points" >&2}
} {1 {plot: gnuplot failed on draw.gp: warning: Skipping data file with no valid points}}

test plot-24 {a gnuplot that exits with 3 and says nothing fails the draw} {
    lindex [plot_stub_failure plot-stub-exits {exit 3}] 0
} 1

test plot-25 {a gnuplot that writes no figure fails the draw} {
    plot_stub_failure plot-stub-silent {exit 0}
} {1 {plot: gnuplot wrote no feasible_regions.png in plot-stub-silent}}

test plot-26 {a winner on an error line fails} -body {
    sisamp::plot::draw $plot_good [helpers::run_folder plot-error-winner] [dict get $plot_draw spec] \
        {topology folded candidate 3}
} -returnCodes error -result {plot: the winner, folded candidate 3, is an error line}

test plot-27 {a file of another topology fails} -body {
    set path [dict get $plot_good folded]
    list [catch {sisamp::plot::draw [dict create telescopic $path] [helpers::run_folder plot-swapped] \
        [dict get $plot_draw spec] {topology telescopic candidate 2}} message] [string map [list $path sweep_folded.csv] $message]
} -result {1 {sweep_folded.csv line 2: topology folded, not telescopic}}

# summary of the sweep
test plot-28 {a summary of the spec that is drawn is taken, by a relative or an absolute path} {
    set summary_path tests/cases/sweep_summary.tcl
    list [dict get [sisamp::plot::summary $helpers::root $summary_path specs/biopot_amp.spec] winner] \
        [dict get [sisamp::plot::summary $helpers::root $summary_path \
            [file join $helpers::root specs biopot_amp.spec]] spec]
} {telescopic specs/biopot_amp.spec}

test plot-29 {a summary of another spec fails, naming both} -body {
    sisamp::plot::summary $helpers::root tests/cases/sweep_summary_other.tcl specs/biopot_amp.spec
} -returnCodes error -result {plot: tests/cases/sweep_summary_other.tcl is the sweep of tests/cases/spec_no_config.spec, not of specs/biopot_amp.spec; run 'sisamp sweep specs/biopot_amp.spec' or plot tests/cases/spec_no_config.spec}

test plot-30 {a summary that names no spec fails} -body {
    sisamp::plot::summary $helpers::root tests/cases/sweep_summary_no_spec.tcl specs/biopot_amp.spec
} -returnCodes error -result {plot: tests/cases/sweep_summary_no_spec.tcl names no spec, as the summary of an older sweep does; run 'sisamp sweep specs/biopot_amp.spec' again}

# sisamp plot on a sweep folder that holds a case summary and the good CSV
# files; returns its status, its first line that begins with sisamp: and
# whether it drew
proc plot_command {name summary} {
    set sweep build/tests/runs/$name
    set folder [helpers::run_folder $name]
    file copy [file join $::plot_cases $summary] [file join $folder summary.tcl]
    dict for {topology path} $::plot_good {
        file copy $path [file join $folder $topology.csv]
    }
    set status [catch {exec [info nameofexecutable] [file join $helpers::root bin sisamp] plot \
        specs/biopot_amp.spec --sweep $sweep --out $sweep/figures 2>@1} output]
    set stopped [lsearch -inline [split $output \n] sisamp:*]
    list $status $stopped [file exists [file join $folder figures feasible_regions.png]]
}

test plot-31 {sisamp plot stops on the sweep of another spec before it draws} {
    plot_command plot-other-spec sweep_summary_other.tcl
} {1 {sisamp: plot: build/tests/runs/plot-other-spec/summary.tcl is the sweep of tests/cases/spec_no_config.spec, not of specs/biopot_amp.spec; run 'sisamp sweep specs/biopot_amp.spec' or plot tests/cases/spec_no_config.spec} 0}

test plot-32 {sisamp plot stops on a summary that names no spec before it draws} {
    plot_command plot-no-spec sweep_summary_no_spec.tcl
} {1 {sisamp: plot: build/tests/runs/plot-no-spec/summary.tcl names no spec, as the summary of an older sweep does; run 'sisamp sweep specs/biopot_amp.spec' again} 0}

test plot-33 {sisamp plot draws the sweep of its own spec} {
    plot_command plot-own-spec sweep_summary.tcl
} {0 {} 1}
