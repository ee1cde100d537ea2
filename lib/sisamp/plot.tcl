package require Tcl 8.6
package require sisamp::spec 0.1
package require sisamp::values 0.1
package provide sisamp::plot 0.1

namespace eval sisamp::plot {
    variable trailing {
        status noise_uv current_ua f_high_khz f_high_corner gain_db swing_v worst_corner
        binding_shortfall own_shortfall area_um2 binding_misses own_misses note
    }
    variable figures {noise_uv current_ua f_high_khz gain_db swing_v binding_shortfall own_shortfall area_um2}
    variable corners {f_high_corner worst_corner}
    variable statuses {feasible own_short infeasible error}
    variable binding_rows {
        gain_low_db gain_high_db f_high_khz f_low_hz noise_uv current_ua phase_margin_deg headroom_v
        resistance_low_ohm resistance_high_ohm vref_low_v vref_high_v
    }
    variable own_rows {swing_up_v swing_up_low_supply_v swing_down_v switch_ms baseline_mv rectified_fa current_spread_ua}
    variable class_names {feasible current_only noise_only current_noise other}

    # One colour a topology, in the order of the paths given to draw. The
    # classes that miss one row take a lighter shade of it, and those that
    # miss both current and noise a paler one still, so that a region with no
    # feasible point still shows how far it lies from the box.
    variable colours {#1f5fa8 #c4501b #2e8540 #6a3d9a}
    variable drawn {
        feasible     {type 7 shade 0 title feasible}
        current_only {type 5 shade 0.55 title {misses current only}}
        noise_only   {type 9 shade 0.55 title {misses noise only}}
        current_noise {type 1 shade 0.75 title {misses current and noise}}
    }
    variable outputs {feasible_regions.png feasible_regions.svg f_high_current.png f_high_current.svg}
    variable script [file join [file dirname [file normalize [info script]]] feasible.gp]
}

proc sisamp::plot::fail {path number message} {
    error "$path line $number: $message"
}

proc sisamp::plot::word {value} {
    regexp {^[A-Za-z0-9_]+$} $value
}

proc sisamp::plot::check_header {path header} {
    variable trailing
    foreach column [list topology candidate {*}$trailing] {
        if {$column ni $header} {
            fail $path 1 "the header has no column $column"
        }
    }
    set position 0
    foreach column $header {
        incr position
        if {$column eq ""} {
            fail $path 1 "header column $position is empty"
        }
        if {[incr seen($column)] > 1} {
            fail $path 1 "the header names $column twice"
        }
    }
    if {[lrange $header 0 1] ne {topology candidate}
            || [lrange $header end-[expr {[llength $trailing] - 1}] end] ne [lrange $trailing 0 end]} {
        fail $path 1 "the header is out of order: topology and candidate come first, the choice keys next\
            and status to note last"
    }
}

proc sisamp::plot::check_misses {path number row column known} {
    set misses [dict get $row $column]
    if {$misses eq ""} {
        return
    }
    if {![regexp {^[a-z0-9_]+( [a-z0-9_]+)*$} $misses]} {
        fail $path $number "$column '$misses' is not row names separated by single spaces"
    }
    foreach name $misses {
        if {$name ni $known} {
            fail $path $number "$column names $name, which is not one of [join $known {, }]"
        }
        if {[incr seen($name)] > 1} {
            fail $path $number "$column names $name twice"
        }
    }
}

proc sisamp::plot::check_row {path number row expected} {
    variable statuses
    variable figures
    variable corners
    variable binding_rows
    variable own_rows
    set candidate [dict get $row candidate]
    if {$candidate ne $expected} {
        fail $path $number "candidate '$candidate', not $expected"
    }
    set status [dict get $row status]
    if {$status ni $statuses} {
        fail $path $number "status '$status' is not one of [join $statuses {, }]"
    }

    # figures
    set note [dict get $row note]
    if {$status eq "error"} {
        foreach column [concat $figures $corners] {
            if {[dict get $row $column] ne ""} {
                fail $path $number "status error, but $column is '[dict get $row $column]', not empty"
            }
        }
        if {$note eq ""} {
            fail $path $number "status error, but the note is empty"
        }
    } else {
        foreach column $figures {
            if {![sisamp::spec::number [dict get $row $column]]} {
                fail $path $number "$column '[dict get $row $column]' is not a number"
            }
        }
        foreach column $corners {
            if {![word [dict get $row $column]]} {
                fail $path $number "$column '[dict get $row $column]' is not a corner name"
            }
        }
        if {$note ne ""} {
            fail $path $number "status $status, but the note is '$note', not empty"
        }
    }

    # misses against the status
    check_misses $path $number $row binding_misses $binding_rows
    check_misses $path $number $row own_misses $own_rows
    set binding [expr {[dict get $row binding_misses] ne ""}]
    set own [expr {[dict get $row own_misses] ne ""}]
    switch -- $status {
        feasible {
            set agrees [expr {!$binding && !$own}]
        }
        own_short {
            set agrees [expr {!$binding && $own}]
        }
        infeasible {
            set agrees $binding
        }
        default {
            set agrees 1
        }
    }
    if {!$agrees} {
        fail $path $number "status $status does not agree with binding_misses\
            '[dict get $row binding_misses]' and own_misses '[dict get $row own_misses]'"
    }
}

proc sisamp::plot::read_csv {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not a readable file"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![llength $lines]} {
        fail $path 1 "no header, the file is empty"
    }

    set header [split [lindex $lines 0] ,]
    check_header $path $header
    set width [llength $header]

    set rows {}
    set number 1
    set closed 0
    foreach line [lrange $lines 1 end] {
        incr number
        if {$closed} {
            fail $path $number "a line after the '# N candidates' trailer"
        }

        # trailer
        if {[string index $line 0] eq "#"} {
            if {![regexp {^# (0|[1-9][0-9]*) candidates$} $line -> count]} {
                fail $path $number "'$line' is not a '# N candidates' trailer"
            }
            if {$count != [llength $rows]} {
                fail $path $number "the trailer counts $count candidates, not the [llength $rows] above it;\
                    the file was cut short or garbled"
            }
            set closed 1
            continue
        }

        # candidate line
        set fields [split $line ,]
        if {[llength $fields] != $width} {
            fail $path $number "[llength $fields] [expr {[llength $fields] == 1 ? "field" : "fields"}], not $width"
        }
        set row [dict create]
        foreach column $header value $fields {
            dict set row $column $value
        }
        set topology [dict get $row topology]
        if {![word $topology]} {
            fail $path $number "topology '$topology' is not a name"
        }
        if {[llength $rows] && $topology ne [dict get [lindex $rows 0] topology]} {
            fail $path $number "topology $topology, not [dict get [lindex $rows 0] topology] as on line 2"
        }
        check_row $path $number $row [expr {[llength $rows] + 1}]
        lappend rows $row
    }
    if {!$closed} {
        fail $path $number "the file ends without its '# N candidates' trailer, so it was cut short"
    }
    return [dict create header $header rows $rows]
}

proc sisamp::plot::class {row} {
    switch -- [dict get $row binding_misses] {
        "" {
            return feasible
        }
        current_ua {
            return current_only
        }
        noise_uv {
            return noise_only
        }
        "current_ua noise_uv" {
            return current_noise
        }
        default {
            return other
        }
    }
}

# Rows grouped by class in file order; error rows are in no class.
proc sisamp::plot::classes {rows} {
    variable class_names
    set grouped [dict create]
    foreach name $class_names {
        dict set grouped $name {}
    }
    foreach row $rows {
        if {[dict get $row status] ne "error"} {
            dict lappend grouped [class $row] $row
        }
    }
    return $grouped
}

proc sisamp::plot::check_spec {spec} {
    foreach key {noise_max_uv current_max_ua band_hz} {
        if {[catch {dict exists $spec $key} found] || !$found} {
            error "plot: the specification has no $key"
        }
    }
    foreach key {noise_max_uv current_max_ua} {
        set value [dict get $spec $key]
        if {![sisamp::spec::number $value] || $value <= 0} {
            error "plot: $key '$value' is not a number above 0"
        }
    }
    set band [dict get $spec band_hz]
    if {[catch {llength $band} count] || $count != 2
            || ![sisamp::spec::number [lindex $band 0]] || ![sisamp::spec::number [lindex $band 1]]
            || [lindex $band 0] <= 0 || [lindex $band 0] >= [lindex $band 1]} {
        error "plot: band_hz '$band' is not a lower and a higher edge above 0"
    }
}

# The summary of a sweep, which must name the specification that is drawn.
# PATH is relative to ROOT, and SPEC is the path of the specification as
# given. Both specification paths are compared as files, so that a relative
# and an absolute path of one file agree.
proc sisamp::plot::summary {root path spec} {
    set file [file join $root $path]
    if {![file readable $file]} {
        error "plot: no $path; run 'sisamp sweep' first"
    }
    set summary [sisamp::values::source $file summary]
    if {[catch {dict exists $summary spec} named] || !$named} {
        error "plot: $path names no spec, as the summary of an older sweep does; run 'sisamp sweep $spec' again"
    }
    set swept [dict get $summary spec]
    if {[file normalize [file join $root $swept]] ne [file normalize [file join $root $spec]]} {
        error "plot: $path is the sweep of $swept, not of $spec; run 'sisamp sweep $spec' or plot $swept"
    }
    return $summary
}

proc sisamp::plot::shade {colour part} {
    scan $colour #%2x%2x%2x red green blue
    set mixed {}
    foreach value [list $red $green $blue] {
        append mixed [format %02x [expr {round($value + (255 - $value) * $part)}]]
    }
    return #$mixed
}

proc sisamp::plot::quoted {text} {
    return '[string map {' ''} $text]'
}

proc sisamp::plot::write_file {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

proc sisamp::plot::point {row} {
    join [lmap column {noise_uv current_ua f_high_khz candidate} {dict get $row $column}]
}

# An axis range that holds every value with a margin of 8 % of the span
# each side.
proc sisamp::plot::range {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set span [expr {$high - $low}]
    if {$span == 0} {
        set span [expr {abs($high) > 0 ? abs($high) : 1}]
    }
    set pad [expr {0.08 * $span}]
    return [list [format %.6g [expr {$low - $pad}]] [format %.6g [expr {$high + $pad}]]]
}

# The data files and the script go to SCRATCH, by default a folder gnuplot
# in the out folder.
proc sisamp::plot::draw {csv_paths out_folder spec winner {scratch ""}} {
    variable colours
    variable drawn
    variable outputs
    variable script
    check_spec $spec
    if {[catch {dict size $csv_paths} size] || $size == 0} {
        error "plot: no CSV file to draw"
    }
    if {$size > [llength $colours]} {
        error "plot: [dict size $csv_paths] topologies, but colours for [llength $colours] only"
    }
    if {[catch {dict get $winner topology} winner_topology] || [catch {dict get $winner candidate} winner_candidate]} {
        error "plot: winner '$winner' does not give topology and candidate"
    }
    if {![dict exists $csv_paths $winner_topology]} {
        error "plot: the winner's topology $winner_topology has no CSV file"
    }

    # every file read and checked before anything is drawn
    set grouped [dict create]
    set winner_row {}
    dict for {topology path} $csv_paths {
        if {![word $topology]} {
            error "plot: topology '$topology' is not a name"
        }
        set rows [dict get [read_csv $path] rows]
        if {[llength $rows] && [dict get [lindex $rows 0] topology] ne $topology} {
            fail $path 2 "topology [dict get [lindex $rows 0] topology], not $topology"
        }
        dict set grouped $topology [classes $rows]
        if {$topology eq $winner_topology} {
            foreach row $rows {
                if {[dict get $row candidate] eq $winner_candidate} {
                    set winner_row $row
                }
            }
        }
    }
    if {$winner_row eq ""} {
        error "plot: $winner_topology has no candidate '$winner_candidate'"
    }
    if {[dict get $winner_row status] eq "error"} {
        error "plot: the winner, $winner_topology candidate $winner_candidate, is an error line"
    }

    # Delete the figures of an earlier run first, so that a failed run leaves
    # none to be taken for its own.
    file mkdir $out_folder
    set out_folder [file normalize $out_folder]
    foreach name $outputs {
        file delete [file join $out_folder $name]
    }
    if {$scratch eq ""} {
        set scratch [file join $out_folder gnuplot]
    }
    set scratch [file normalize $scratch]
    file mkdir $scratch

    # one data file a topology and class
    set counts [dict create]
    set layers {}
    set noise [list [dict get $spec noise_max_uv] [dict get $winner_row noise_uv]]
    set current [list [dict get $spec current_max_ua] [dict get $winner_row current_ua]]
    set edge_khz [format %.6g [expr {[lindex [dict get $spec band_hz] 1] / 1e3}]]
    set f_high [list $edge_khz [dict get $winner_row f_high_khz]]
    set colour_index 0
    dict for {topology grouping} $grouped {
        set colour [lindex $colours $colour_index]
        incr colour_index
        dict for {class style} $drawn {
            set rows [dict get $grouping $class]
            dict set counts $topology $class [llength $rows]
            if {![llength $rows]} {
                continue
            }
            set lines {}
            foreach row $rows {
                lappend lines [point $row]
                lappend noise [dict get $row noise_uv]
                lappend current [dict get $row current_ua]
                lappend f_high [dict get $row f_high_khz]
            }
            set data [file join $scratch ${topology}_$class.dat]
            write_file $data [join $lines \n]\n
            lappend layers [dict create file $data type [dict get $style type] size 1.3 width 1 \
                colour [shade $colour [dict get $style shade]] title "$topology, [dict get $style title]"]
        }
    }
    set data [file join $scratch winner.dat]
    write_file $data [point $winner_row]\n
    lappend layers [dict create file $data type 6 size 4 width 2.5 colour #000000 title winner]

    # settings, then the fixed script
    set noise_max [dict get $spec noise_max_uv]
    set current_max [dict get $spec current_max_ua]
    set lines {}
    foreach {name value} [list \
            noise_max $noise_max current_max $current_max f_high_edge $edge_khz \
            winner_noise [dict get $winner_row noise_uv] winner_current [dict get $winner_row current_ua] \
            winner_f_high [dict get $winner_row f_high_khz]] {
        lappend lines "$name = $value"
    }
    foreach {name values} [list noise $noise current $current f_high $f_high] {
        lassign [range $values] low high
        lappend lines "${name}_low = $low" "${name}_high = $high"
    }
    foreach {name text} [list \
            winner_title "winner: $winner_topology $winner_candidate" \
            noise_label "noise $noise_max uVrms" \
            current_label "current $current_max uA" \
            f_high_label "f_H $edge_khz kHz"] {
        lappend lines "$name = [quoted $text]"
    }
    foreach name $outputs {
        lappend lines "[string map {. _} $name] = [quoted [file join $out_folder $name]]"
    }
    foreach key {file type size width colour title} {
        lappend lines "array layer_$key\[[llength $layers]\]"
        set index 0
        foreach layer $layers {
            set value [dict get $layer $key]
            if {$key in {file colour title}} {
                set value [quoted $value]
            }
            lappend lines "layer_$key\[[incr index]\] = $value"
        }
    }
    lappend lines "load [quoted $script]"
    set settings [file join $scratch draw.gp]
    write_file $settings [join $lines \n]\n

    # gnuplot -d reads no ~/.gnuplot, which would restyle the figures. A
    # warning on stderr fails the draw as an error does.
    if {[catch {exec gnuplot -d $settings </dev/null} message]} {
        error "plot: gnuplot failed on $settings: $message"
    }
    foreach name $outputs {
        set file [file join $out_folder $name]
        if {![file exists $file] || [file size $file] == 0} {
            error "plot: gnuplot wrote no $name in $out_folder"
        }
    }
    return $counts
}
