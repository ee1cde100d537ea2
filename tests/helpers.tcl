namespace eval helpers {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# A fresh run folder under build/tests/runs, outside tcltest's own scratch
# folder, whose left-behind files it would list.
proc helpers::run_folder {name} {
    variable root
    set run [file join $root build tests runs $name]
    file delete -force $run
    file mkdir $run
    return $run
}

# Runs a Magic script in batch from a scratch folder with the given
# environment. Returns {status output}.
proc helpers::magic {script run environment} {
    variable root
    file delete -force $run
    file mkdir $run
    set saved [dict create]
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set status [catch {
        exec [file join $root tools magic.sh] $run $script 2>@1
    } output options]
    # Unsetting the whole env array would cut it loose from the process
    # environment, so each name is put back on its own.
    foreach {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 1
        }
        return [list $code $output]
    }
    return [list 0 $output]
}

proc helpers::lines {output prefix} {
    set kept {}
    foreach line [split $output \n] {
        if {[string match "$prefix*" $line]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# Whether a figure agrees with a reference within a relative tolerance; a
# figure of the other sign never agrees.
proc helpers::agrees {figure reference tolerance} {
    if {$reference == 0 || ($figure > 0) != ($reference > 0)} {
        return 0
    }
    expr {abs($figure / $reference - 1) <= $tolerance}
}

# Runs an ngspice deck in a fresh run folder with the tool's start-up file,
# and returns the figures that it echoes as "name = value". A missing figure
# or a failed run is an error.
proc helpers::ngspice {name deck figures} {
    variable root
    lappend ::auto_path [file join $root lib sisamp]
    package require sisamp::runs
    package require sisamp::models
    set folder [sisamp::runs::folder $root tests/$name [sisamp::models::spiceinit]]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set status [dict get [sisamp::runs::pool [list [dict create name $name folder $folder \
        command {ngspice -b deck.sp}]] 1 {apply {{job line} {}}}] $name]
    set channel [open [file join $folder output.txt] r]
    set output [read $channel]
    close $channel
    if {$status} {
        error "ngspice ended with status $status:\n$output"
    }
    set found [dict create]
    foreach figure $figures {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "no $figure in the ngspice output of $name:\n$output"
        }
        dict set found $figure $value
    }
    return $found
}

# Instances of one capacitor of the sizing in the emitted netlist, as
# {count path}: the number of MIM units that the netlist draws for it, each
# times its m, and the ngspice path of the kit's capacitor inside the first
# unit. Every unit must carry the same parameters, so that one unit's
# capacitance stands for all.
proc helpers::mim_units {sizing netlist name} {
    set cell [dict get $sizing capacitors $name cell]
    set prefix [join [sisamp::check::hierarchy $sizing $cell] .]
    set channel [open $netlist r]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    set stem [string tolower x$name]
    set found {}
    set kinds {}
    set inside 0
    foreach line [split [string tolower $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp "^${stem}(_\[0-9\]+)?\$" [lindex $words 0]]} {
            lappend found [lindex $words 0]
            lappend kinds [lrange $words 3 end]
        }
    }
    if {![llength $found]} {
        error "$netlist draws no unit of $name in $cell"
    }
    if {[llength [lsort -unique $kinds]] != 1} {
        error "the units of $name in $netlist differ: [lsort -unique $kinds]"
    }
    set copies 1
    regexp {(?:^|\s)m=(\S+)} [lindex $kinds 0] -> copies
    set first [lindex [lsort -dictionary $found] 0]
    return [list [expr {[llength $found] * $copies}] $prefix.$first.c1]
}

# The committed block at one corner of the sign-off configuration in
# ngspice: the emitted netlist on a bench of ideal sources, with the
# specification's load on OUT and the given wiring capacitances on OUT and on
# both OTA inputs. Returns the supply current, the pair's source node, gm, ID
# and Cgg of M1 and M2, the capacitance of one Cin and one Cf unit and the
# unit counts, the midband gain and the upper band edge.
proc helpers::amplifier {name sizing netlist config spec corner_name {wiring {0 0}}} {
    variable root
    lappend ::auto_path [file join $root lib sisamp]
    package require sisamp::check
    package require sisamp::models
    lassign $wiring input_f output_f
    set corner [dict get $config corners $corner_name]
    set elements [sisamp::check::elements $netlist]

    set lines [list "* committed block at $corner_name"]
    lappend lines {*}[sisamp::models::cards $corner] ".temp [dict get $corner temp]" \
        ".option [dict get $config options]" ".include [file normalize $netlist]"

    # VDD, VREF and RST from ideal sources, IBIAS drawn from VDD, INN at VREF
    # and 1 V ac on INP
    set pins [lmap port [dict get $sizing cells biopot_amp ports] {expr {$port eq "VSS" ? 0 : $port}}]
    lappend lines "X1 [join $pins] biopot_amp" "Vdd VDD 0 dc [dict get $corner vdd]" \
        "Vref VREF 0 dc [dict get $sizing vref_v]" "Ibias VDD IBIAS dc [dict get $sizing ibias_ua]u" \
        "Vrst RST 0 dc 0" "Vinn INN VREF dc 0" "Vin INP INN dc 0 ac 1" \
        "Cload OUT 0 [expr {[dict get $spec load_pf] * 1e-12 + $output_f}]"

    # The OTA's input nets are reached by their flattened names, which
    # ngspice joins to the nets inside the subcircuit.
    foreach entry [dict values [dict get $sizing instances]] {
        if {[dict get $entry of] ne "biopot_ota"} continue
        set outer [join [sisamp::check::hierarchy $sizing [dict get $entry cell]] .]
        foreach port [dict get $sizing cells biopot_ota ports] net [dict get $entry nets] {
            if {$port in {INN INP} && $input_f > 0} {
                lappend lines "Cwire$port $outer.[string tolower $net] 0 $input_f"
            }
        }
    }

    lappend lines .control op "let idd_ua = -1e6 * i(Vdd)" "echo idd_ua = \$&idd_ua"
    set tail [dict get $sizing devices M1 nets s]
    set ota [join [sisamp::check::hierarchy $sizing [dict get $sizing devices M1 cell]] .]
    lappend lines "let tail_v = v($ota.[string tolower $tail])" "echo tail_v = \$&tail_v"
    foreach device {M1 M2} {
        set found [sisamp::check::device $sizing $elements $netlist $device]
        foreach quantity {gm id cgg} {
            set label [string tolower $device]_$quantity
            lappend lines "let $label = [sisamp::check::expression $found $quantity]" "echo $label = \$&$label"
        }
    }
    set counts [dict create]
    foreach {capacitor label} {CINN cin CFN cf} {
        lassign [mim_units $sizing $netlist $capacitor] count path
        dict set counts ${label}_units $count
        lappend lines "let ${label}_unit_f = @c.$path\[capacitance\]" "echo ${label}_unit_f = \$&${label}_unit_f"
    }
    lappend lines "ac dec 20 1 1e6" "meas ac peak_db max vdb(OUT)" "meas ac peak_hz max_at vdb(OUT)" \
        "let edge_db = peak_db - 3" "meas ac edge_hz when vdb(OUT)=\$&edge_db fall=1 from=\$&peak_hz" \
        "let gain_db = peak_db" "echo gain_db = \$&gain_db" \
        "let f_high_khz = edge_hz / 1000" "echo f_high_khz = \$&f_high_khz" .endc .end
    set figures [ngspice $name [join $lines \n]\n {idd_ua tail_v m1_gm m1_id m1_cgg m2_gm m2_id m2_cgg
        cin_unit_f cf_unit_f gain_db f_high_khz}]
    return [dict merge $figures $counts]
}

# Input-referred noise in uVrms over a band of an OTA whose named devices
# each come in two, M1 being the input pair: each device's thermal noise over
# ID, flicker constant and flicker slope read from TABLES (one corner's) at
# its own L and current density, over gm1 squared, times the noise gain.
# THERMAL scales the thermal part, so that a test can show what a wrong
# thermal term would give.
proc helpers::input_noise_uv {tables devices points names band gain {thermal 1}} {
    variable root
    lappend ::auto_path [file join $root lib sisamp]
    package require sisamp::ota
    lassign $band low high
    set sum 0.0
    foreach name $names {
        lassign [sisamp::ota::parts $tables $devices $name] table length width
        set id [dict get $points $name id_a]
        set gm [dict get $points $name gm_s]
        set noise [sisamp::lookup::noise $table $length [format %.4g [expr {$id / $width}]]]
        set slope [dict get $noise flicker_exponent]
        set reference [dict get $noise flicker_hz]
        if {abs($slope - 1) < 1e-6} {
            set span [expr {$reference * log($high / $low)}]
        } else {
            set span [expr {pow($reference, $slope) * (pow($high, 1 - $slope) - pow($low, 1 - $slope)) / (1 - $slope)}]
        }
        set part [expr {$thermal * [dict get $noise thermal_over_id_a_per_hz] * $id * ($high - $low) \
            + $gm * $gm * [dict get $noise flicker_k_v2_um2] / ($width * $length * $reference) * $span}]
        set sum [expr {$sum + 2 * $part}]
    }
    set gm1 [dict get $points M1 gm_s]
    expr {sqrt($sum) / $gm1 * $gain * 1e6}
}

# One sized device at its operating point and one MIM unit, in ngspice at a
# corner of the sign-off configuration. The device is drawn as the kit's
# symbol draws it, with its nodes at the predicted VGS, VDS and VSB from a
# source at the corner's supply for a pfet and at 0 V for an nfet. Returns
# the device's ID, gm and Cgg and the unit's capacitance.
proc helpers::device_point {name config corner_name device point mim} {
    variable root
    lappend ::auto_path [file join $root lib sisamp]
    package require sisamp::models
    set corner [dict get $config corners $corner_name]
    set model sky130_fd_pr__[dict get $device model]
    set fingers [dict get $device fingers]
    set width [expr {[dict get $device finger_width_um] * $fingers}]
    set sign [expr {[string match *pfet* $model] ? -1 : 1}]
    set source [expr {$sign < 0 ? [dict get $corner vdd] : 0.0}]
    set lines [list "* $name"]
    lappend lines {*}[sisamp::models::cards $corner] ".temp [dict get $corner temp]" \
        ".option [dict get $config options]" \
        "XD d g s b $model L=[dict get $device length_um] [sisamp::models::geometry $width $fingers] m=[dict get $device m]" \
        "Vs s 0 dc $source" \
        "Vg g 0 dc [expr {$source + $sign * [dict get $point vgs_v]}]" \
        "Vd d 0 dc [expr {$source + $sign * [dict get $point vds_v]}]" \
        "Vb b 0 dc [expr {$source - $sign * [dict get $point vsb_v]}]" \
        "XU top 0 sky130_fd_pr__cap_mim_m3_1 W=[dict get $mim unit_w_um] L=[dict get $mim unit_l_um] MF=1 m=1" \
        "Vu top 0 dc 0" \
        .control op
    foreach quantity {id gm cgg} {
        lappend lines "let $quantity = abs(@m.xd.m$model\[$quantity\])" "echo $quantity = \$&$quantity"
    }
    lappend lines "let unit_f = @c.xu.c1\[capacitance\]" "echo unit_f = \$&unit_f" .endc .end
    ngspice $name [join $lines \n]\n {id gm cgg unit_f}
}
