package require Tcl 8.6
package require sisamp::models
package require sisamp::runs
package require sisamp::spec
package require sisamp::values
package provide sisamp::check 0.1

namespace eval sisamp::check {
    variable top biopot_amp
    variable bound 0.15
    variable bound_v 0.020
    variable floor_a 1e-9

    # saturation rule: VDS at least VDSsat plus this, and at least 4 UT
    variable saturation_v 0.050
    variable thermal_ut 4
    variable volt_per_kelvin 8.617333262e-5

    # noise grid: steps within the lower band edge, and bounds on their count
    variable steps_per_edge 4
    variable intervals_least 100
    variable intervals_most 10000

    # bench net of each port of the block
    variable nets {VDD VDD VSS 0 INP INP INN INN OUT OUT VREF VREF IBIAS IBIAS RST RST}
    variable units {gm S gds S resistance ohm noise uV vds V headroom V}

    # quantities summed over the m instances of a device
    variable summed {id gm gds}
}

proc sisamp::check::value {entry key where} {
    if {![dict exists $entry $key]} {
        error "check-op: $where has no $key"
    }
    set value [dict get $entry $key]
    if {![sisamp::values::number $value]} {
        error "check-op: $where has $key '$value', not a number"
    }
    return $value
}

proc sisamp::check::part {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return {}
}

# paths

# Instance names from X1 down to a cell, lower case as ngspice writes them.
proc sisamp::check::hierarchy {sizing cell {depth 0}} {
    variable top
    if {$cell eq $top} {
        return x1
    }
    set instances [part $sizing instances]
    if {$depth > [dict size $instances]} {
        error "check-op: the sizing's instances form a loop at cell $cell"
    }
    set found {}
    dict for {name instance} $instances {
        if {[part $instance of] eq $cell} {
            lappend found $name
        }
    }
    if {![llength $found]} {
        error "check-op: cell $cell is not instantiated under $top in the sizing"
    }
    if {[llength $found] > 1} {
        error "check-op: cell $cell is instantiated more than once ([join $found {, }]), so its devices have no single path"
    }
    set name [lindex $found 0]
    set parent [part [dict get $instances $name] cell]
    return [list {*}[hierarchy $sizing $parent [incr depth]] [string tolower $name]]
}

# Element names of each subcircuit of a netlist file, lower case.
proc sisamp::check::elements {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\+} $text " "]
    set found [dict create]
    set cell ""
    foreach line [split [string tolower $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            "" - "\\**" {}
            .subckt {
                set cell [lindex $words 1]
                dict set found $cell {}
            }
            .ends {
                set cell ""
            }
            .* {}
            default {
                if {$cell ne ""} {
                    dict lappend found $cell [lindex $words 0]
                }
            }
        }
    }
    return $found
}

# The model and the instance paths of a device of the sizing. The netlist
# decides between XNAME and XNAME_1 .. XNAME_m, and must hold exactly the m
# instances that the sizing gives.
proc sisamp::check::device {sizing elements netlist name} {
    if {![dict exists $sizing devices $name]} {
        error "check-op: device $name is not among the sizing's devices"
    }
    set entry [dict get $sizing devices $name]
    foreach key {cell model} {
        if {![dict exists $entry $key]} {
            error "check-op: device $name has no $key in the sizing"
        }
    }
    set cell [dict get $entry cell]
    set count 1
    if {[dict exists $entry m]} {
        set count [dict get $entry m]
    }
    if {![regexp {^[1-9][0-9]*$} $count]} {
        error "check-op: device $name has m '$count', not a count"
    }
    if {![dict exists $elements [string tolower $cell]]} {
        error "check-op: $netlist has no subcircuit $cell"
    }
    set stem x[string tolower $name]
    set found {}
    foreach element [dict get $elements [string tolower $cell]] {
        set index [string range $element [string length $stem]+1 end]
        if {$element eq $stem || ([string match ${stem}_* $element] && [string is digit -strict $index])} {
            lappend found $element
        }
    }
    set found [lsort -dictionary $found]
    set repeated {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend repeated ${stem}_$index
    }
    if {$found ne $repeated && !($count == 1 && $found eq [list $stem])} {
        error "check-op: $netlist holds [expr {[llength $found] ? [join $found {, }] : {no instance}}] for device $name of $cell, where the sizing has m $count"
    }
    set prefix [join [hierarchy $sizing $cell] .]
    return [dict create model [dict get $entry model] \
        paths [lmap element $found {string cat $prefix . $element}]]
}

# An ngspice expression for a quantity of a device. Currents and
# conductances are summed over the m instances; a voltage is read off the
# first, because the instances sit in parallel.
proc sisamp::check::expression {device quantity} {
    variable summed
    set model [dict get $device model]
    set paths [dict get $device paths]
    if {$quantity ni $summed} {
        set paths [lrange $paths 0 0]
    }
    set terms [lmap path $paths {
        string cat @m. $path .msky130_fd_pr__ $model \[ $quantity \]
    }]
    return [join $terms " + "]
}

# sizing parts

# A part of one corner's prediction that must be there and hold entries.
# Without it the corner would be held on its noise alone.
proc sisamp::check::section {predicted key corner} {
    if {![dict exists $predicted $key]} {
        error "check-op: the prediction at $corner has no $key"
    }
    set entries [dict get $predicted $key]
    if {[catch {dict size $entries} count] || $count == 0} {
        error "check-op: the prediction at $corner has $key '$entries', not a dict of entries"
    }
    return $entries
}

# The devices that the saturation rule holds.
proc sisamp::check::signal_path {sizing} {
    if {![dict exists $sizing signal_path] || ![llength [dict get $sizing signal_path]]} {
        error "check-op: the sizing has no signal_path, so the saturation rule has no device to hold"
    }
    set names [dict get $sizing signal_path]
    foreach name $names {
        if {![dict exists $sizing devices $name]} {
            error "check-op: signal_path names $name, which is not among the sizing's devices"
        }
    }
    return $names
}

# The noise band and the load of the specification that the sizing names,
# checked by the specification reader. Its corners are not looked up in a
# limits file, because both benches take theirs from the sign-off
# configuration.
proc sisamp::check::specification {root sizing} {
    if {![dict exists $sizing spec]} {
        error "the sizing names no spec, so the noise band and the load are unknown"
    }
    set path [dict get $sizing spec]
    set spec [sisamp::spec::script $root $path]
    sisamp::spec::check_dict $path spec $spec
    sisamp::spec::check_keys $path spec $spec $sisamp::spec::keys
    sisamp::spec::check_scalars $path $spec
    sisamp::spec::check_band $path [dict get $spec band_hz]
    return [dict create band_hz [list {*}[dict get $spec band_hz]] load_pf [dict get $spec load_pf]]
}

# deck

# The bench of the block: X1 on the bench nets, VDD, VREF and RST from ideal
# sources, IBIAS drawn from VDD, a differential input of 1 V ac with INN at
# VREF, and the specification's load on OUT.
proc sisamp::check::bench {sizing vdd load_pf} {
    variable top
    variable nets
    set vref [value $sizing vref_v sizing]
    set ibias [value $sizing ibias_ua sizing]
    if {![dict exists $sizing cells $top ports]} {
        error "the sizing gives no ports of $top"
    }
    set pins {}
    foreach port [dict get $sizing cells $top ports] {
        if {![dict exists $nets $port]} {
            error "port $port of $top has no source in the bench"
        }
        lappend pins [dict get $nets $port]
    }
    return [list "X1 [join $pins] $top" \
        "Vdd VDD 0 dc $vdd" \
        "Vref VREF 0 dc $vref" \
        "Ibias VDD IBIAS dc [format %.6g [expr {$ibias * 1e-6}]]" \
        "Vrst RST 0 dc 0" \
        "Vinn INN VREF dc 0" \
        "Vin INP INN dc 0 ac 1" \
        "Cload OUT 0 ${load_pf}p"]
}

# The noise analysis from exactly the lower to exactly the upper band edge.
# A dec grid misses the upper edge (dec 50 from 10 Hz stops at 6918 Hz), so
# the grid is linear. ngspice fits the output noise between two points with
# a power law, which follows the flicker part, but refers each interval to
# the input with the gain at its upper point, so a gain that falls inside
# the band reads high by about half its change over one step. A step of a
# quarter of the lower edge keeps that near 0.02 % where the input-referred
# noise rises as f^2.
proc sisamp::check::noise_analysis {band} {
    return "noise v(OUT) Vin [noise_grid $band]"
}

proc sisamp::check::noise_grid {band} {
    variable steps_per_edge
    variable intervals_least
    variable intervals_most
    lassign $band lower upper
    set intervals [expr {int(ceil($steps_per_edge * ($upper - $lower) / double($lower)))}]
    set intervals [expr {min($intervals_most, max($intervals_least, $intervals))}]
    return "lin [expr {$intervals + 1}] $lower $upper"
}

# The bench of one corner. SPECIFICATION gives the noise band and the load.
# Returns a dict of the deck text and the labels that it echoes as
# "label = value".
proc sisamp::check::deck {sizing name corner options netlist elements specification} {
    variable top
    set predicted [dict get $sizing predicted $name]

    set lines [list "* sisamp check-op $name"]
    lappend lines {*}[sisamp::models::cards $corner]
    lappend lines ".temp [dict get $corner temp]"
    if {$options ne ""} {
        lappend lines ".option $options"
    }
    lappend lines ".include [file normalize $netlist]"

    if {[catch {bench $sizing [dict get $corner vdd] [dict get $specification load_pf]} bench]} {
        error "check-op: $bench"
    }
    lappend lines {*}$bench

    # operating point of the predicted, signal-path and pseudo-resistor devices
    set wanted [dict create]
    foreach device [dict keys [section $predicted devices $name]] {
        want wanted $device {id gm gds vds vdsat}
    }
    foreach device [signal_path $sizing] {
        want wanted $device {vds vdsat}
    }
    dict for {entry pseudo} [section $predicted pseudo $name] {
        if {![dict exists $pseudo devices] || ![llength [dict get $pseudo devices]]} {
            error "check-op: pseudo-resistor $entry at $name has no devices"
        }
        foreach device [dict get $pseudo devices] {
            want wanted $device gds
        }
    }
    lappend lines .control op
    set labels {}
    set index 0
    dict for {device quantities} $wanted {
        set found [device $sizing $elements $netlist $device]
        foreach quantity $quantities {
            set vector d${index}_$quantity
            lappend lines "let $vector = [expression $found $quantity]" "echo $device.$quantity = \$&$vector"
            lappend labels $device.$quantity
        }
        incr index
    }

    # noise, read from the integral plot that the analysis leaves current
    lappend lines [noise_analysis [dict get $specification band_hz]] "let noise_uv = 1e6 * inoise_total" \
        "echo noise_uv = \$&noise_uv" .endc .end
    lappend labels noise_uv
    return [dict create text [join $lines \n]\n labels $labels]
}

proc sisamp::check::want {wanted_name device quantities} {
    upvar 1 $wanted_name wanted
    set have [part $wanted $device]
    foreach quantity $quantities {
        if {$quantity ni $have} {
            lappend have $quantity
        }
    }
    dict set wanted $device $have
}

# output

# The text of one run's output.txt and the problems of its exit status and
# of a missing file.
proc sisamp::check::output {folder status} {
    set problems {}
    if {$status != 0} {
        lappend problems "ngspice ended with status $status"
    }
    set path [file join $folder output.txt]
    set text ""
    if {[file readable $path]} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } else {
        lappend problems "no output.txt"
    }
    return [list $text $problems]
}

# The figures of one run, or an error that names the corner and the run
# folder when the run failed, ngspice wrote an error or a figure is missing.
# A singular matrix is taken as an error too. ngspice only warns of it, and
# then finds an operating point by a transient that the floating node makes
# meaningless.
proc sisamp::check::collect {name folder status labels} {
    lassign [output $folder $status] text problems
    set values [dict create]
    set said {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation interrupted|aborted|singular matrix} $line]} {
            set line [string trim $line]
            if {$line ni $said && [llength [lappend said $line]] <= 3} {
                lappend problems "ngspice says '$line'"
            }
        } elseif {[regexp {^(\S+) =\s*(\S*)\s*$} $line -> label value]} {
            dict set values $label $value
        }
    }
    if {[llength $said] > 3} {
        lappend problems "[expr {[llength $said] - 3}] other error lines"
    }
    set figures [dict create]
    set missing {}
    foreach label $labels {
        if {![dict exists $values $label]} {
            lappend missing $label
        } elseif {![sisamp::values::number [dict get $values $label]]} {
            lappend problems "$label is '[dict get $values $label]', not a number"
        } else {
            dict set figures $label [dict get $values $label]
        }
    }
    if {[llength $missing]} {
        lappend problems "no [join $missing {, }] in the output"
    }
    if {[llength $problems]} {
        error "check-op: corner $name failed in $folder: [join $problems {; }]"
    }
    return $figures
}

# Regroups echoed figures as {devices {NAME {id .. gm .. gds .. vds ..
# vdsat ..}} noise_uv ..}.
proc sisamp::check::simulated {figures} {
    set found [dict create devices {}]
    dict for {label value} $figures {
        if {$label eq "noise_uv"} {
            dict set found noise_uv $value
        } elseif {[regexp {^(.+)\.(id|gm|gds|vds|vdsat)$} $label -> device quantity]} {
            dict set found devices $device $quantity $value
        }
    }
    return $found
}

# running

# Runs one ngspice process for each corner of the sizing's predictions, at
# most jobs at once, and returns a dict from corner to its simulated figures.
proc sisamp::check::simulate {root sizing config netlist jobs {runs check}} {
    set predicted [part $sizing predicted]
    if {![dict size $predicted]} {
        error "check-op: the sizing holds no predicted corner"
    }
    if {![file readable $netlist]} {
        error "check-op: no netlist $netlist"
    }
    signal_path $sizing
    if {[catch {specification $root $sizing} specification]} {
        error "check-op: $specification"
    }
    set elements [elements $netlist]

    # one deck a corner
    set work {}
    set labels [dict create]
    foreach name [dict keys $predicted] {
        if {![dict exists $config corners $name]} {
            error "check-op: predicted corner $name is not a corner of [dict get $config limits]"
        }
        set bench [deck $sizing $name [dict get $config corners $name] [dict get $config options] \
            $netlist $elements $specification]
        set folder [sisamp::runs::folder $root $runs/$name [sisamp::models::spiceinit]]
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [dict get $bench text]
        close $channel
        lappend work [dict create name $name folder $folder command {ngspice -b deck.sp}]
        dict set labels $name [dict get $bench labels]
    }

    set status [sisamp::runs::pool $work $jobs {apply {{name line} {}}}]

    # figures, with every failed corner named
    set found [dict create]
    set failures {}
    foreach job $work {
        set name [dict get $job name]
        if {[catch {collect $name [dict get $job folder] [dict get $status $name] \
                [dict get $labels $name]} figures]} {
            lappend failures $figures
        } else {
            dict set found $name [simulated $figures]
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $found
}

# comparison

proc sisamp::check::key {corner device quantity} {
    return sisamp:predict:$corner:$device.$quantity
}

# A row held by its relative error. A figure that the bench reads as 0 gives
# an infinite error, which misses. The bound is widened by a part in 1e9 so
# that an error of exactly 15 %, which floating point may place a hair above
# 0.15, is not a miss.
proc sisamp::check::row {corner device quantity predicted simulated} {
    variable bound
    if {$simulated == 0} {
        set error Inf
    } else {
        set error [expr {double($predicted) / $simulated - 1}]
    }
    return [dict create corner $corner device $device quantity $quantity kind relative \
        predicted $predicted simulated $simulated error $error \
        miss [expr {abs($error) > $bound * (1 + 1e-9)}] key [key $corner $device $quantity]]
}

# A row held by its difference in volts, predicted less simulated. The bound
# is widened by a nanovolt so that a difference of exactly 20 mV passes.
proc sisamp::check::row_v {corner device quantity predicted simulated} {
    variable bound_v
    set error [expr {double($predicted) - $simulated}]
    return [dict create corner $corner device $device quantity $quantity kind absolute \
        predicted $predicted simulated $simulated error $error \
        miss [expr {abs($error) > $bound_v + 1e-9}] key [key $corner $device $quantity]]
}

# Compares the predictions of one corner with its simulated figures, both
# plain dicts as the sizing and simulated give them. Returns a dict of rows
# and left_out, the devices under 1 nA. Simulated voltages are taken as
# magnitudes, so that a pfet counts alike whichever sign the model gives it.
proc sisamp::check::compare {corner predicted simulated} {
    variable floor_a
    set rows {}
    set left_out {}
    set devices [part $simulated devices]

    # gm, gds, VDS and headroom of each device that carries 1 nA or more
    dict for {name figures} [section $predicted devices $corner] {
        set where "the prediction of $name at $corner"
        set found [part $devices $name]
        set from "the simulation of $name at $corner"
        set current [value $found id $from]
        if {abs($current) < $floor_a} {
            lappend left_out [dict create corner $corner device $name id_a $current]
            continue
        }
        foreach {quantity key} {gm gm_s gds gds_s} {
            lappend rows [row $corner $name $quantity [value $figures $key $where] \
                [value $found $quantity $from]]
        }
        set vds [value $figures vds_v $where]
        set vdsat [value $figures vdsat_v $where]
        set simulated_vds [expr {abs([value $found vds $from])}]
        set simulated_vdsat [expr {abs([value $found vdsat $from])}]
        lappend rows [row_v $corner $name vds $vds $simulated_vds] \
            [row_v $corner $name headroom [expr {$vds - $vdsat}] [expr {$simulated_vds - $simulated_vdsat}]]
    }

    # pseudo-resistors, each the series of its devices
    dict for {name entry} [section $predicted pseudo $corner] {
        set resistance 0.0
        foreach device [part $entry devices] {
            set gds [value [part $devices $device] gds "the simulation of $device at $corner"]
            if {$gds == 0} {
                set resistance Inf
                break
            }
            set resistance [expr {$resistance + 1.0 / $gds}]
        }
        lappend rows [row $corner $name resistance \
            [value $entry resistance_ohm "the prediction of $name at $corner"] $resistance]
    }

    lappend rows [row $corner block noise \
        [value [part $predicted figures] noise_uv "the predicted figures at $corner"] \
        [value $simulated noise_uv "the simulation at $corner"]]
    return [dict create rows $rows left_out $left_out]
}

# The saturation rule on the simulated operating point of one corner at
# TEMPERATURE in C: each device of NAMES keeps VDS at or above the larger of
# VDSsat + 50 mV and 4 UT. Returns one row a device. A margin of exactly 0,
# which floating point may place a hair below, passes.
proc sisamp::check::saturation {corner temperature names simulated} {
    variable saturation_v
    variable thermal_ut
    variable volt_per_kelvin
    set thermal [expr {$thermal_ut * $volt_per_kelvin * ($temperature + 273.15)}]
    set devices [part $simulated devices]
    set rows {}
    foreach name $names {
        set from "the simulation of $name at $corner"
        set vds [expr {abs([value [part $devices $name] vds $from])}]
        set vdsat [expr {abs([value [part $devices $name] vdsat $from])}]
        set required [expr {max($vdsat + $saturation_v, $thermal)}]
        set margin [expr {$vds - $required}]
        lappend rows [dict create corner $corner device $name vds $vds vdsat $vdsat \
            required $required margin $margin fail [expr {$margin < -1e-9}] \
            key sisamp:saturation:$corner:$name]
    }
    return $rows
}

# pending list

# Reads a pending file into a dict from key to reason.
proc sisamp::check::pending {path} {
    if {![file readable $path]} {
        error "check-op: no pending file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found [dict create]
    foreach line $lines {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        regexp {^\s*(\S+)\s*(.*)$} $line -> key reason
        dict set found $key [string trim $reason]
    }
    return $found
}

# Holds the misses against the pending list. Returns a dict of unlisted, the
# misses that the list lacks, and stale, the listed rows of this check that
# no longer miss. The check owns the keys that match a pattern of OWNED and
# none of FOREIGN, which another check holds.
proc sisamp::check::verdict {misses pending
        {owned {sisamp:predict:* sisamp:saturation:*}} {foreign {sisamp:predict:*:schematic.*}}} {
    set unlisted [lmap key $misses {expr {[dict exists $pending $key] ? [continue] : $key}}]
    set stale {}
    foreach key [dict keys $pending] {
        if {[matches $key $owned] && ![matches $key $foreign] && $key ni $misses} {
            lappend stale $key
        }
    }
    return [dict create unlisted $unlisted stale $stale]
}

proc sisamp::check::matches {key patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $key]} {
            return 1
        }
    }
    return 0
}

# printing

proc sisamp::check::figure {value} {
    return [format %.4g $value]
}

proc sisamp::check::error_text {kind error} {
    if {$kind eq "absolute"} {
        return [format "%+.1f mV" [expr {1000 * $error}]]
    }
    return [format "%+.2f %%" [expr {100 * $error}]]
}

proc sisamp::check::table {rows} {
    variable units
    set layout "%-9s %-8s %-10s %-4s %11s %11s %10s  %s"
    set lines [list [string trimright \
        [format $layout corner device quantity unit predicted simulated error ""]]]
    foreach row $rows {
        dict with row {
            lappend lines [string trimright [format $layout $corner $device $quantity \
                [dict get $units $quantity] [figure $predicted] [figure $simulated] \
                [error_text $kind $error] [expr {$miss ? "miss" : ""}]]]
        }
    }
    return $lines
}

proc sisamp::check::saturation_table {rows} {
    set layout "%-9s %-8s %9s %9s %9s %10s  %s"
    set lines [list [string trimright [format $layout corner device "VDS V" "VDSsat V" "needed V" margin ""]]]
    foreach row $rows {
        dict with row {
            lappend lines [string trimright [format $layout $corner $device [format %.4f $vds] \
                [format %.4f $vdsat] [format %.4f $required] [format "%+.1f mV" [expr {1000 * $margin}]] \
                [expr {$fail ? "fails" : ""}]]]
        }
    }
    return $lines
}

proc sisamp::check::left_out {entries} {
    set lines {}
    foreach entry $entries {
        dict with entry {
            lappend lines [format "  %-9s %-8s id %s A" $corner $device [figure $id_a]]
        }
    }
    return $lines
}

# One pending line for each miss of the prediction rows, with its figures as
# the reason.
proc sisamp::check::pending_rows {rows} {
    variable units
    set lines {}
    foreach row $rows {
        if {![dict get $row miss]} {
            continue
        }
        dict with row {
            set unit [dict get $units $quantity]
            lappend lines [format "%-34s predicted %s %s, simulated %s %s, error %s" $key \
                [figure $predicted] $unit [figure $simulated] $unit [error_text $kind $error]]
        }
    }
    return $lines
}

# One pending line for each device out of saturation.
proc sisamp::check::saturation_pending {rows} {
    set lines {}
    foreach row $rows {
        if {![dict get $row fail]} {
            continue
        }
        dict with row {
            lappend lines [format "%-34s VDS %.4f V against %.4f V needed, VDSsat %.4f V, margin %+.1f mV" \
                $key $vds $required $vdsat [expr {1000 * $margin}]]
        }
    }
    return $lines
}

# holding

# Holds every corner's simulated figures against its predictions and the
# signal path against the saturation rule, at the corner's temperature in
# the sign-off configuration. Returns a dict of rows, left_out and
# saturation.
proc sisamp::check::hold {sizing config simulated} {
    set names [signal_path $sizing]
    set rows {}
    set left_out {}
    set saturation {}
    dict for {corner figures} $simulated {
        set compared [compare $corner [dict get $sizing predicted $corner] $figures]
        lappend rows {*}[dict get $compared rows]
        lappend left_out {*}[dict get $compared left_out]
        lappend saturation {*}[saturation $corner [dict get $config corners $corner temp] $names $figures]
    }
    return [dict create rows $rows left_out $left_out saturation $saturation]
}
