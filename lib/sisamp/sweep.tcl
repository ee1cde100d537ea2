package require Tcl 8.6
package provide sisamp::sweep 0.1
package require sisamp::ota
package require sisamp::telescopic
package require sisamp::folded

namespace eval sisamp::sweep {
    variable topologies {telescopic folded}
    variable figures {tail_ua status noise_uv current_ua f_high_khz f_high_corner gain_db swing_v worst_corner \
        binding_shortfall own_shortfall area_um2 binding_misses own_misses note}
}

# The candidate lists of a topology for a specification, a list given in
# CHOICE replacing its own.
proc sisamp::sweep::lists {topology spec tables choice} {
    return [sisamp::${topology}::lists $spec $tables $choice]
}

proc sisamp::sweep::candidates {topology spec tables choice} {
    return [sisamp::ota::bounded [lists $topology $spec $tables $choice]]
}

proc sisamp::sweep::header {topology spec tables choice} {
    variable figures
    return [concat topology candidate [dict keys [lists $topology $spec $tables $choice]] $figures]
}

proc sisamp::sweep::status {result} {
    if {[dict get $result binding] > 0} {
        return infeasible
    }
    return [expr {[dict get $result own] > 0 ? "own_short" : "feasible"}]
}

# One CSV line of an evaluated candidate. The worst corner is the one with
# the largest shortfall, or, where every row holds, the corner of least f_H.
proc sisamp::sweep::line {topology index result} {
    set fields [list $topology $index {*}[dict values [dict get $result choice]]]
    if {[dict exists $result error]} {
        set note [string map {, ; \n " "} [dict get $result error]]
        return [join [concat $fields [list "" error] [lrepeat 12 ""] [list $note]] ,]
    }
    set all [dict get $result figures]
    lassign [sisamp::ota::worst $all noise_uv max] noise
    lassign [sisamp::ota::worst $all current_ua max] current
    lassign [sisamp::ota::worst $all f_high_khz min] f_high binding_corner
    lassign [sisamp::ota::worst $all gain_db min] gain
    set swing inf
    dict for {corner values} $all {
        foreach key {swing_up_v swing_down_v swing_up_low_supply_v} {
            set swing [expr {min($swing, [dict get $values $key])}]
        }
    }
    set short [dict create]
    set misses [dict create binding {} own {}]
    foreach row [dict get $result rows] {
        if {[dict get $row shortfall] > 0} {
            set corner [dict get $row corner]
            set sum [expr {[dict exists $short $corner] ? [dict get $short $corner] : 0.0}]
            dict set short $corner [expr {$sum + [dict get $row shortfall]}]
            dict lappend misses [dict get $row rank] [dict get $row row]
        }
    }
    set worst $binding_corner
    set most 0.0
    dict for {corner sum} $short {
        if {$sum > $most} {
            set most $sum
            set worst $corner
        }
    }
    lappend fields [format %.6g [dict get $result tail_ua]] [status $result] [format %.6g $noise] [format %.6g $current] [format %.6g $f_high] $binding_corner \
        [format %.6g $gain] [format %.6g $swing] $worst [format %.6g [dict get $result binding]] \
        [format %.6g [dict get $result own]] [format %.6g [dict get $result area_um2]] \
        [join [lsort -unique [dict get $misses binding]]] [join [lsort -unique [dict get $misses own]]] ""
    return [join $fields ,]
}

# A worker's share: every candidate whose number, counted from 0, leaves
# PART over PARTS. Lines go to the channel as they are made, and a count line
# closes each topology, so that a part cut short is seen.
proc sisamp::sweep::work {spec tables choices part parts channel {progress ""}} {
    variable topologies
    foreach topology $topologies {
        set choice [expr {[dict exists $choices $topology] ? [dict get $choices $topology] : {}}]
        set all [candidates $topology $spec $tables $choice]
        set done 0
        for {set index $part} {$index < [llength $all]} {incr index $parts} {
            set result [sisamp::ota::candidate sisamp::$topology $spec $tables [lindex $all $index]]
            puts $channel [line $topology [expr {$index + 1}] $result]
            incr done
            if {$progress ne "" && $done % 20 == 0} {
                {*}$progress "evaluated $topology 20"
            }
        }
        puts $channel "# $topology $done"
        flush $channel
        if {$progress ne "" && $done % 20} {
            {*}$progress "evaluated $topology [expr {$done % 20}]"
        }
    }
}

# The workers' parts put back in candidate order, one CSV a topology.
# Returns a dict from topology to its CSV path.
proc sisamp::sweep::merge {spec tables parts choices out} {
    variable topologies
    set lines [dict create]
    set counted [dict create]
    foreach path $parts {
        if {[catch {open $path r} channel]} {
            error "sweep: no worker part $path"
        }
        set number 0
        foreach text [split [read $channel] \n] {
            incr number
            if {$text eq ""} {
                continue
            }
            if {[regexp {^# (\S+) (\d+)$} $text -> topology count]} {
                dict incr counted $topology $count
                continue
            }
            set fields [split $text ,]
            lassign $fields topology index
            if {$topology ni $topologies || ![string is integer -strict $index]} {
                close $channel
                error "sweep: $path line $number is not a candidate line"
            }
            dict set lines $topology $index $text
        }
        close $channel
    }
    set written [dict create]
    foreach topology $topologies {
        set choice [expr {[dict exists $choices $topology] ? [dict get $choices $topology] : {}}]
        set total [llength [candidates $topology $spec $tables $choice]]
        set found [expr {[dict exists $lines $topology] ? [dict size [dict get $lines $topology]] : 0}]
        set count [expr {[dict exists $counted $topology] ? [dict get $counted $topology] : 0}]
        if {$found != $total || $count != $total} {
            error "sweep: the workers returned $found lines and counted $count of $total $topology candidates"
        }
        set path [file join $out $topology.csv]
        set channel [open $path w]
        fconfigure $channel -translation lf
        puts $channel [join [header $topology $spec $tables $choice] ,]
        for {set index 1} {$index <= $total} {incr index} {
            puts $channel [dict get $lines $topology $index]
        }
        puts $channel "# $total candidates"
        close $channel
        dict set written $topology $path
    }
    return $written
}

# A CSV row as the ranking reads it.
proc sisamp::sweep::ranked {row} {
    return [dict create binding [dict get $row binding_shortfall] own [dict get $row own_shortfall] \
        current_ua [dict get $row current_ua] area_um2 [dict get $row area_um2]]
}

# Best row of a topology by the sizer's ranking; the lower candidate number
# breaks a full tie.
proc sisamp::sweep::best {rows} {
    set best ""
    foreach row $rows {
        if {[dict get $row status] eq "error"} {
            continue
        }
        if {$best eq "" || [sisamp::ota::better [ranked $row] [ranked $best]]} {
            set best $row
        }
    }
    return $best
}

# Ends of the feasible edge: among the rows that meet every binding row, the
# least noise and the least current, each with the other figure breaking a
# tie.
proc sisamp::sweep::edges {rows} {
    set quiet ""
    set frugal ""
    foreach row $rows {
        if {[dict get $row status] ni {feasible own_short}} {
            continue
        }
        set noise [dict get $row noise_uv]
        set current [dict get $row current_ua]
        if {$quiet eq "" || $noise < [dict get $quiet noise_uv]
                || ($noise == [dict get $quiet noise_uv] && $current < [dict get $quiet current_ua])} {
            set quiet $row
        }
        if {$frugal eq "" || $current < [dict get $frugal current_ua]
                || ($current == [dict get $frugal current_ua] && $noise < [dict get $frugal noise_uv])} {
            set frugal $row
        }
    }
    return [dict create least_noise $quiet least_current $frugal]
}

# The winner: the topology whose best row ranks first. Returns the topology.
proc sisamp::sweep::winner {bests} {
    set found ""
    dict for {topology row} $bests {
        if {$row eq ""} {
            continue
        }
        if {$found eq "" || [sisamp::ota::better [ranked $row] [ranked [dict get $bests $found]]]} {
            set found $topology
        }
    }
    if {$found eq ""} {
        error "sweep: no topology has a candidate that could be evaluated"
    }
    return $found
}

# The choice dict of a CSV row.
proc sisamp::sweep::choice_of {topology spec tables row choices} {
    set choice [expr {[dict exists $choices $topology] ? [dict get $choices $topology] : {}}]
    set found [dict create]
    foreach key [dict keys [lists $topology $spec $tables $choice]] {
        dict set found $key [dict get $row $key]
    }
    return $found
}

proc sisamp::sweep::cell {value} {
    if {[string is double -strict $value]} {
        return [format %.4g $value]
    }
    return $value
}

# The sweep's report in Markdown: the best candidate of each topology side
# by side at every corner, the ends of each feasible edge, and the region
# check.
proc sisamp::sweep::report {spec path totals points evaluated winner region} {
    set topologies [dict keys $evaluated]
    set lines [list "# Sweep of biopot_amp" ""]
    lappend lines "Written by `sisamp sweep $path`, which evaluates every candidate of each topology at the corners [join [dict get $spec corners] {, }]." ""
    lappend lines "| topology | candidates | best | status |" "| --- | --- | --- | --- |"
    foreach topology $topologies {
        lappend lines "| $topology | [dict get $totals $topology] | [dict get $points $topology best candidate] | [dict get $points $topology best status] |"
    }
    lappend lines "" "The winner is the $winner OTA, candidate [dict get $points $winner best candidate]." ""

    lappend lines "## Choices of the best candidates" ""
    foreach topology $topologies {
        lappend lines "| $topology | value |" "| --- | --- |"
        dict for {key value} [dict get $evaluated $topology best choice] {
            lappend lines "| $key | $value |"
        }
        lappend lines ""
    }

    lappend lines "## Figures of the best candidates" ""
    lappend lines "| figure | corner | [join $topologies { | }] |"
    lappend lines "| --- | --- |[string repeat { --- |} [llength $topologies]]"
    foreach figure {noise_uv current_ua f_high_khz gain_db phase_margin_deg swing_up_v swing_down_v swing_up_low_supply_v \
            switch_ms offset_gain baseline_forecast_mv rectified_fa rectified_limit_fa current_spread_ua resistance_ohm} {
        foreach corner [dict get $spec corners] {
            set cells {}
            foreach topology $topologies {
                lappend cells [cell [dict get $evaluated $topology best figures $corner $figure]]
            }
            lappend lines "| $figure | $corner | [join $cells { | }] |"
        }
    }
    lappend lines ""

    lappend lines "## OTA devices of the best candidates" ""
    foreach topology $topologies {
        set result [dict get $evaluated $topology best]
        lappend lines "| $topology | role | model | finger W | fingers | L | copies | ID at tt |"
        lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- |"
        dict for {name device} [dict get $result geometry devices] {
            if {[dict get $device cell] ne "biopot_ota"} {
                continue
            }
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %.4g uA |" $name [dict get $device role] \
                [dict get $device model] [dict get $device finger_width_um] [dict get $device fingers] \
                [dict get $device length_um] [dict get $device m] \
                [expr {[dict get $result results tt op $name id_a] * 1e6}]]
        }
        lappend lines ""
    }

    lappend lines "## Ends of the feasible edges" ""
    lappend lines "| topology | point | candidate | status | noise_uv | current_ua | f_high_khz | binding corner |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- |"
    dict for {topology ends} $points {
        dict for {end row} $ends {
            lappend lines "| $topology | $end | [dict get $row candidate] | [dict get $row status] | [cell [dict get $row noise_uv]] |\
                [cell [dict get $row current_ua]] | [cell [dict get $row f_high_khz]] | [dict get $row f_high_corner] |"
        }
    }
    lappend lines ""

    lappend lines "## Region check" ""
    if {$region eq ""} {
        lappend lines "Not run (--simulate 0)." ""
    } else {
        lappend lines "Predicted against simulated figures of each point, one ngspice run a point and corner,\
            with [dict get $spec load_pf] pF on OUT."
        lappend lines ""
        lappend lines "| topology | point | corner | gain_db | f_high_khz | noise_uv | current_ua |"
        lappend lines "| --- | --- | --- | --- | --- | --- | --- |"
        foreach row [dict get $region rows] {
            set predicted [dict get $row predicted]
            set found [dict get $row simulated]
            set cells {}
            foreach {mine theirs} {gain_db gain_db f_high_khz f_high_khz noise_uv noise_uv current_ua idd_ua} {
                lappend cells "[cell [dict get $predicted $mine]] / [cell [dict get $found $theirs]]"
            }
            lappend lines "| [dict get $row topology] | [dict get $row point] | [dict get $row corner] | [join $cells { | }] |"
        }
        lappend lines "" "Each cell is predicted / simulated."
        if {[llength [dict get $region misses]]} {
            lappend lines "" "| miss | corner | simulated | limit |" "| --- | --- | --- | --- |"
            foreach miss [dict get $region misses] {
                lappend lines "| [dict get $miss key] | [dict get $miss corner] | [cell [dict get $miss value]] | [cell [dict get $miss limit]] |"
            }
        } else {
            lappend lines "" "No point that the sizer called feasible misses a row in simulation."
        }
        lappend lines ""
    }
    return [join $lines \n]
}
