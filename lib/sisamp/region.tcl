package require Tcl 8.6
package require sisamp::models
package require sisamp::runs
package require sisamp::check
package require sisamp::values
package provide sisamp::region 0.1

namespace eval sisamp::region {
    variable gmin_max 1e-18
    variable labels {idd_ua gain_db f_high_khz noise_uv}

    # A supply current, a band edge or a noise of zero or less is a broken
    # bench, not a figure: a floating output gives a noise of 0, and a sign
    # slip gives a negative current.
    variable positive {idd_ua f_high_khz noise_uv}

    # ngspice keeps going after these, so its status alone does not tell.
    # A malformed element line is only warned of and then dropped.
    variable alarms {^\s*(error|fatal)\M|simulation interrupted|aborted|singular matrix|not a valid .* line|can't find model|no simulations run}
}

proc sisamp::region::value {entry key where} {
    if {![dict exists $entry $key]} {
        error "region: $where has no $key"
    }
    set value [dict get $entry $key]
    if {![sisamp::values::number $value]} {
        error "region: $where has $key '$value', not a number"
    }
    return $value
}

# The gmin of an options line. The pseudo-resistors conduct about 3e-13 S,
# so the default gmin of 1e-12 S would set the input bias and the low band
# edge in their place.
proc sisamp::region::gmin {options} {
    variable gmin_max
    if {![regexp -nocase {(?:^|\s)gmin\s*=\s*(\S+)} $options -> setting]} {
        error "region: the spice options '$options' set no gmin; the bench needs $gmin_max or lower"
    }
    if {![sisamp::values::number $setting] || $setting > $gmin_max} {
        error "region: the spice options set gmin $setting; the bench needs a plain number of $gmin_max or lower"
    }
    return $setting
}

# deck

# The analyses and the figures that they echo as "label = value", the same
# for any circuit that has a supply Vdd, an input source Vin and an output
# node OUT. The band edge is looked for only above the frequency of the
# peak, so that a low band edge inside the sweep is not taken for it. The
# noise is integrated over exactly BAND, as check-op integrates it.
proc sisamp::region::measures {band} {
    return [join [list \
        .control \
        op \
        "let idd_ua = -1e6 * i(Vdd)" \
        "echo idd_ua = \$&idd_ua" \
        "ac dec 20 1 1e6" \
        "meas ac peak_db max vdb(OUT)" \
        "meas ac peak_hz max_at vdb(OUT)" \
        "let edge_db = peak_db - 3" \
        "meas ac edge_hz when vdb(OUT)=\$&edge_db fall=1 from=\$&peak_hz" \
        "let gain_db = peak_db" \
        "echo gain_db = \$&gain_db" \
        "let f_high_khz = edge_hz / 1000" \
        "echo f_high_khz = \$&f_high_khz" \
        [sisamp::check::noise_analysis $band] \
        "let noise_uv = 1e6 * inoise_total" \
        "echo noise_uv = \$&noise_uv" \
        .endc \
        .end] \n]\n
}

# The bench of a sized block at one corner {process temp vdd res cap}, with
# the noise band and the load of the specification that the sizing names.
proc sisamp::region::deck {root sizing netlist corner options} {
    set vdd [value $corner vdd corner]
    set temp [value $corner temp corner]
    gmin $options
    if {![file readable $netlist]} {
        error "region: no netlist $netlist"
    }
    if {[catch {sisamp::check::specification $root $sizing} specification]} {
        error "region: $specification"
    }
    if {[catch {sisamp::check::bench $sizing $vdd [dict get $specification load_pf]} bench]} {
        error "region: $bench"
    }

    set lines [list "* sisamp region [dict get $corner process] $temp C $vdd V"]
    lappend lines {*}[sisamp::models::cards $corner]
    lappend lines ".temp $temp" ".option $options" ".include [file normalize $netlist]"
    lappend lines {*}$bench
    return [join $lines \n]\n[measures [dict get $specification band_hz]]
}

# output

# The values of the labels in the output, and what is wrong with them.
proc sisamp::region::read_labels {text labels} {
    set found [dict create]
    set problems {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+?)\s*=\s*(.*?)\s*$} $line -> label value] || $label ni $labels} {
            continue
        }
        if {[dict exists $found $label] && [dict get $found $label] ne $value} {
            set problem "$label is given twice, as '[dict get $found $label]' and '$value'"
            if {$problem ni $problems} {
                lappend problems $problem
            }
        }
        dict set found $label $value
    }
    set values [dict create]
    foreach label $labels {
        if {![dict exists $found $label]} {
            lappend problems "no $label in the output"
        } elseif {![sisamp::values::number [dict get $found $label]]} {
            lappend problems "$label is '[dict get $found $label]', not a number"
        } else {
            dict set values $label [dict get $found $label]
        }
    }
    return [list $values $problems]
}

# A dict from label to value of lines "label = value". A missing label, a
# label given twice with different values or a value that is not a plain
# finite number is an error.
proc sisamp::region::parse {text labels} {
    lassign [read_labels $text $labels] values problems
    if {[llength $problems]} {
        error "region: [join $problems {; }]"
    }
    return $values
}

# The figures of one run, or an error that names the point and its run
# folder.
proc sisamp::region::collect {name folder status} {
    variable labels
    variable positive
    variable alarms
    lassign [sisamp::check::output $folder $status] text problems

    # ngspice's own complaints, the first three of them
    set said {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase $alarms $line] && $line ni $said} {
            lappend said $line
        }
    }
    foreach line [lrange $said 0 2] {
        lappend problems "ngspice says '$line'"
    }
    if {[llength $said] > 3} {
        lappend problems "[expr {[llength $said] - 3}] other error lines"
    }

    lassign [read_labels $text $labels] figures wrong
    lappend problems {*}$wrong
    foreach label $positive {
        if {[dict exists $figures $label] && [dict get $figures $label] <= 0} {
            lappend problems "$label is [dict get $figures $label], not above zero"
        }
    }
    if {[llength $problems]} {
        error "region: point $name failed in $folder: [join $problems {; }]"
    }
    return $figures
}

# running

# Runs decks, a dict from name to deck text, one ngspice process each in
# build/runs/RUNS/NAME, at most jobs at once. Returns a dict from name to
# figures; every failed run is named in the error.
proc sisamp::region::simulate {root jobs decks {runs region}} {
    set work {}
    dict for {name text} $decks {
        if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $name]} {
            error "region: point name '$name' is not a plain file name"
        }
        set folder [sisamp::runs::folder $root $runs/$name [sisamp::models::spiceinit]]
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel $text
        close $channel
        lappend work [dict create name $name folder $folder command {ngspice -b deck.sp}]
    }

    set status [sisamp::runs::pool $work $jobs {apply {{name line} {}}}]

    set found [dict create]
    set failures {}
    foreach job $work {
        set name [dict get $job name]
        if {[catch {collect $name [dict get $job folder] [dict get $status $name]} figures]} {
            lappend failures $figures
        } else {
            dict set found $name $figures
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $found
}

# Simulates points, each a dict {name sizing netlist corner_name corner
# options} with netlist the path of the block's netlist. Returns a dict from
# point name to {idd_ua .. gain_db .. f_high_khz .. noise_uv ..}.
proc sisamp::region::run {root jobs points {runs region}} {
    set decks [dict create]
    foreach point $points {
        foreach key {name sizing netlist corner_name corner options} {
            if {![dict exists $point $key]} {
                error "region: a point has no $key"
            }
        }
        set name [dict get $point name]
        if {[dict exists $decks $name]} {
            error "region: point $name is given twice"
        }
        try {
            dict set decks $name [deck $root [dict get $point sizing] [dict get $point netlist] \
                [dict get $point corner] [dict get $point options]]
        } on error message {
            error "region: point $name at corner [dict get $point corner_name]: [regsub {^region: } $message {}]"
        }
    }
    if {![dict size $decks]} {
        error "region: no point to simulate"
    }
    return [simulate $root $jobs $decks $runs]
}

# comparison

# The rows that the simulated figures miss, each {row value limit}. A figure
# exactly at its limit passes; the limit is widened by a part in 1e9 so that
# a limit such as 40 - 0.3, which floating point may place a hair off, does
# too.
proc sisamp::region::misses {spec simulated} {
    foreach key {gain_db gain_tol_db noise_max_uv current_max_ua} {
        value $spec $key "the specification"
    }
    if {![dict exists $spec band_hz]} {
        error "region: the specification has no band_hz"
    }
    set band [dict get $spec band_hz]
    if {[llength $band] != 2 || ![sisamp::values::number [lindex $band 0]]
            || ![sisamp::values::number [lindex $band 1]]} {
        error "region: the specification has band_hz '$band', not two numbers"
    }
    foreach label {gain_db f_high_khz noise_uv idd_ua} {
        set $label [value $simulated $label "the simulation"]
    }

    set low [expr {double([dict get $spec gain_db] - [dict get $spec gain_tol_db])}]
    set high [expr {double([dict get $spec gain_db] + [dict get $spec gain_tol_db])}]
    set edge [expr {[lindex $band 1] / 1000.0}]
    set noise [expr {double([dict get $spec noise_max_uv])}]
    set current [expr {double([dict get $spec current_max_ua])}]

    set rows {}
    if {[below $gain_db $low]} {
        lappend rows [list gain_low_db $gain_db $low]
    }
    if {[below $high $gain_db]} {
        lappend rows [list gain_high_db $gain_db $high]
    }
    if {[below $f_high_khz $edge]} {
        lappend rows [list f_high_khz $f_high_khz $edge]
    }
    if {[below $noise $noise_uv]} {
        lappend rows [list noise_uv $noise_uv $noise]
    }
    if {[below $current $idd_ua]} {
        lappend rows [list current_ua $idd_ua $current]
    }
    return $rows
}

proc sisamp::region::below {value limit} {
    expr {$value < $limit - 1e-9 * max(abs($value), abs($limit))}
}
