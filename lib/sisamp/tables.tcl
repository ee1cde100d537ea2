package require Tcl 8.6
package require sisamp::models
package provide sisamp::tables 0.1

namespace eval sisamp::tables {
    variable devices {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
    variable prefix {nfet_01v8 n pfet_01v8 p pfet_01v8_lvt l}
    # The first finger width keeps the plain file name, which the rest of the
    # tool reads; each other width gets a file of its own.
    variable widths_um {10 0.5}
    variable lengths_um {0.35 0.5 0.7 1 1.5 2 3 4 6 8 10 14 20}
    variable vsb_v {0 0.2 0.4 0.6 0.8}
    variable vds_fine_v {0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3}
    variable vds_coarse_v {0.4 0.6 0.9 1.2 1.5 1.8}
    variable vgs_step_v 0.01
    variable vgs_max_v 1.8

    # noise grid, biased at one drain and body voltage
    variable densities_a_per_um {1e-10 1e-9 1e-8 1e-7 1e-6}
    variable noise_vds_v 0.6
    variable flicker_hz 100

    # pseudo-resistor grid, pfet_01v8 with its well on its own source
    variable pseudo_widths_um {1 2}
    variable pseudo_lengths_um {2 3 4 6 8 10 14 20}
    variable vsg_max_v 0.8
    variable vsd_v {-0.3 -0.25 -0.2 -0.15 -0.1 -0.05 -0.025 -0.01 -0.005 0
        0.005 0.01 0.025 0.05 0.1 0.15 0.2 0.25 0.3 0.6 0.9 1.2 1.5 1.8}
    variable vsd_step_v 0.005
}

proc sisamp::tables::vds_grid {} {
    variable vds_fine_v
    variable vds_coarse_v
    return [concat $vds_fine_v $vds_coarse_v]
}

proc sisamp::tables::steps {count step} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [format %.6g [expr {$index * $step}]]
    }
    return $values
}

proc sisamp::tables::vgs_grid {} {
    variable vgs_step_v
    variable vgs_max_v
    return [steps [expr {round($vgs_max_v / $vgs_step_v) + 1}] $vgs_step_v]
}

proc sisamp::tables::vsg_grid {} {
    variable vgs_step_v
    variable vsg_max_v
    return [steps [expr {round($vsg_max_v / $vgs_step_v) + 1}] $vgs_step_v]
}

# table file name of a device at a finger width, without the extension
proc sisamp::tables::file_name {device width} {
    variable widths_um
    if {$width == [lindex $widths_um 0]} {
        return $device
    }
    return ${device}_w[format %g $width]
}

# Lengths of one finger width, each with the index of its instance. The
# widths follow one another, so the first width keeps indices 0 and up.
proc sisamp::tables::slots {width} {
    variable widths_um
    variable lengths_um
    set position [lsearch -exact $widths_um $width]
    if {$position < 0} {
        error "tables: no finger width $width um in the list $widths_um"
    }
    set index [expr {$position * [llength $lengths_um]}]
    set slots {}
    foreach length $lengths_um {
        lappend slots $length $index
        incr index
    }
    return $slots
}

proc sisamp::tables::instance {device index} {
    variable prefix
    return x[dict get $prefix $device]$index
}

proc sisamp::tables::parameter {device index name} {
    return "@m.[instance $device $index].msky130_fd_pr__$device\[$name\]"
}

proc sisamp::tables::drain_source {device index} {
    variable prefix
    return vd[dict get $prefix $device]$index
}

# One deck holds every device of a corner, so that the models load once.
# NMOS devices sit at +VGS, +VDS and -VSB, PMOS devices at the negatives, so
# that one swept gate and drain source serve all of them. Each drain current
# is read through a source of its own, signed to be positive for both kinds,
# and a current-controlled source turns it into a voltage for .noise.
proc sisamp::tables::deck {corner options} {
    variable devices
    variable widths_um
    variable vsb_v
    variable vds_coarse_v
    variable vds_fine_v
    variable vgs_step_v
    variable vgs_max_v
    variable densities_a_per_um
    variable noise_vds_v
    variable pseudo_widths_um
    variable pseudo_lengths_um
    variable vsg_max_v

    set lines [list "* sisamp tables [dict get $corner name]"]
    lappend lines {*}[sisamp::models::cards $corner]
    lappend lines ".temp [dict get $corner temp]"
    if {$options ne ""} {
        lappend lines ".option $options"
    }

    # bias sources
    lappend lines "vg g 0 dc 0 ac 1" "vd d 0 dc 0" "vsb vsb 0 dc 0" \
        "egp gp 0 g 0 -1" "edp dp 0 d 0 -1" "ebn bn 0 vsb 0 -1"

    # devices under test, every length at every finger width
    set saved {v(g)}
    foreach device $devices {
        set pmos [string match pfet* $device]
        foreach width $widths_um {
            set geometry [sisamp::models::geometry $width 1]
            foreach {length index} [slots $width] {
                set name [instance $device $index]
                set source [drain_source $device $index]
                if {$pmos} {
                    lappend lines "$name ${name}_d gp 0 vsb sky130_fd_pr__$device L=$length $geometry" \
                        "$source ${name}_d dp 0"
                } else {
                    lappend lines "$name ${name}_d g 0 bn sky130_fd_pr__$device L=$length $geometry" \
                        "$source d ${name}_d 0"
                }
                lappend lines "h$name ${name}_n 0 $source 1"
                lappend saved "i($source)"
                foreach quantity {gm gds cgg vdsat} {
                    lappend saved [parameter $device $index $quantity]
                }
            }
        }
    }

    # pseudo-resistor devices, each with its source and well read apart
    lappend lines "vsg sg 0 dc 0" "vsd sd 0 dc 0" "egr gr 0 sg 0 -1" "edr dr 0 sd 0 -1"
    set pseudo_saved {}
    set index 0
    foreach width $pseudo_widths_um {
        set geometry [sisamp::models::geometry $width 1]
        foreach length $pseudo_lengths_um {
            set name xr$index
            lappend lines "$name dr gr ${name}_s ${name}_w sky130_fd_pr__pfet_01v8 L=$length $geometry" \
                "vs$name 0 ${name}_s 0" "vw$name 0 ${name}_w 0"
            lappend pseudo_saved "i(vs$name)" "i(vw$name)" "@m.$name.msky130_fd_pr__pfet_01v8\[gds\]"
            incr index
        }
    }

    lappend lines .control "save $saved" "set wr_singlescale" "set wr_vecnames"
    set steps [expr {[llength $vsb_v] + 2}]
    set step 0
    set sweep "vg 0 $vgs_max_v $vgs_step_v"

    # dc grid, fine drain steps in one nested sweep
    foreach vsb $vsb_v body [lsearch -all $vsb_v *] {
        lappend lines "alter vsb dc=$vsb" \
            "dc $sweep vd [lindex $vds_fine_v 0] [lindex $vds_fine_v end] [expr {[lindex $vds_fine_v 1] - [lindex $vds_fine_v 0]}]" \
            "wrdata dc_${body}_fine.txt $saved" "destroy all"
        foreach vds $vds_coarse_v drain [lsearch -all $vds_coarse_v *] {
            lappend lines "alter vd dc=$vds" "dc $sweep" "wrdata dc_${body}_$drain.txt $saved" "destroy all"
        }
        lappend lines "echo sisamp-progress [incr step]/$steps dc vsb $vsb"
    }

    # noise grid, biased at each density by a measure on a gate sweep. The
    # sweep starts below 0 V, because ngspice's measure misses a crossing in
    # the first step. A density that it does not reach leaves the gate at
    # -1 V, and the collector drops it.
    lappend lines "alter vsb dc=0" "alter vd dc=$noise_vds_v" "dc vg -0.3 $vgs_max_v $vgs_step_v"
    set points {}
    foreach device $devices {
        foreach width $widths_um {
            foreach {length index} [slots $width] {
                foreach density $densities_a_per_um point [lsearch -all $densities_a_per_um *] {
                    set label [instance $device $index]_$point
                    set target [format %.6g [expr {$density * $width}]]
                    lappend lines "let gate_$label = -1" \
                        "meas dc gate_$label when i([drain_source $device $index])=$target" \
                        "set gate_$label = \"\$&gate_$label\""
                    lappend points $device $index $label
                }
            }
        }
    }
    # A save list stops .noise from writing its spectrum, so it is dropped
    # here, and the operating points are read from the devices directly.
    lappend lines "destroy all" "delete all"
    foreach {device index label} $points {
        set name [instance $device $index]
        set quantities [list v(g) i([drain_source $device $index]) \
            [parameter $device $index gm] [parameter $device $index gds]]
        lappend lines "alter vg dc=\$gate_$label" "op" "wrdata op_$label.txt $quantities" \
            "noise v(${name}_n) vg dec 1 10 1e6" "setplot noise1" \
            "wrdata noise_$label.txt onoise_spectrum" "destroy all"
    }
    lappend lines "echo sisamp-progress [incr step]/$steps noise"

    # pseudo-resistor grid
    set vsd_min [lindex [lsort -real [set sisamp::tables::vsd_v]] 0]
    set vsd_max [lindex [lsort -real [set sisamp::tables::vsd_v]] end]
    lappend lines "alter vg dc=0" "save $pseudo_saved" \
        "dc vsg 0 $vsg_max_v $vgs_step_v vsd $vsd_min $vsd_max $sisamp::tables::vsd_step_v" \
        "wrdata pseudo.txt $pseudo_saved" "destroy all" \
        "echo sisamp-progress [incr step]/$steps pseudo-resistor" ".endc" ".end"
    return [join $lines \n]\n
}

# Reads a file that wrdata wrote with one scale column and named vectors.
# Returns a dict from vector name to its list of values, and the scale under
# the name scale.
proc sisamp::tables::read_columns {path} {
    if {![file readable $path]} {
        error "tables: ngspice wrote no $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "tables: $path holds no data"
    }
    set names [lreplace [regexp -all -inline {\S+} [lindex $lines 0]] 0 0 scale]
    set count [llength $names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values $line
        if {![string is list $line]} {
            set values [regexp -all -inline {\S+} $line]
        }
        if {[llength $values] != $count} {
            error "tables: $path line $number has [llength $values] values, not $count"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "tables: $path line $number holds '$value', not a number"
            }
        }
        lappend rows $values
    }

    # rows turned into columns, one pass for each
    set found [dict create]
    foreach name $names column [lsearch -all $names *] {
        dict set found $name [lmap row $rows {lindex $row $column}]
    }
    return $found
}

proc sisamp::tables::column {data name path} {
    if {![dict exists $data $name]} {
        error "tables: $path has no vector $name"
    }
    return [dict get $data $name]
}

# Checks the scale of a sweep against the grid that it should hold.
proc sisamp::tables::check_scale {scale grid path} {
    foreach value $scale expected $grid {
        if {$value eq "" || $expected eq "" || abs($value - $expected) > 1e-6} {
            error "tables: $path sweeps [llength $scale] points that do not match the grid of [llength $grid]"
        }
    }
}

proc sisamp::tables::number {value} {
    return [format %.6g $value]
}

proc sisamp::tables::header {channel device corner} {
    puts $channel "sisamp-table 1"
    puts $channel "generator sisamp tables"
    puts $channel "device $device"
    puts $channel "corner [dict get $corner name]"
    puts $channel "conditions process [dict get $corner process] temp_c [dict get $corner temp] res [dict get $corner res] cap [dict get $corner cap]"
}

# Writes the dc and noise sections of each device at each finger width, and
# the pseudo-resistor table, from the files of one corner's run. Returns the
# lines that name the noise densities which a device does not reach.
proc sisamp::tables::collect {folder corner out} {
    variable devices
    variable widths_um
    variable vsb_v
    variable vds_fine_v
    variable vds_coarse_v
    variable pseudo_widths_um
    variable pseudo_lengths_um
    variable vsd_v

    set output [file join $folder output.txt]
    set channel [open $output r]
    set log [read $channel]
    close $channel
    set failed_measures {}
    foreach line [split $log \n] {
        if {[regexp {meas dc gate_(\S+) when .* failed!} $line -> label]} {
            lappend failed_measures $label
        } elseif {[regexp {^Error: (measure  gate_|&gate_)} $line]} {
            continue
        } elseif {[regexp -nocase {^error|fatal|abort|failed} $line]} {
            error "tables: ngspice says '$line' in $output"
        }
    }

    set vgs [vgs_grid]
    file mkdir $out

    # dc sweeps of every body bias
    set dc [dict create]
    foreach vsb $vsb_v body [lsearch -all $vsb_v *] {
        set path [file join $folder dc_${body}_fine.txt]
        set data [read_columns $path]
        set scale [column $data scale $path]
        check_scale $scale [concat {*}[lrepeat [llength $vds_fine_v] $vgs]] $path
        dict set dc $body fine $data
        foreach vds $vds_coarse_v drain [lsearch -all $vds_coarse_v *] {
            set path [file join $folder dc_${body}_$drain.txt]
            set data [read_columns $path]
            check_scale [column $data scale $path] $vgs $path
            dict set dc $body $drain $data
        }
    }

    # dc and noise sections
    set dropped {}
    foreach device $devices {
        foreach width $widths_um {
            lappend dropped {*}[device_table $folder $corner $out $dc $device $width $failed_measures]
        }
    }

    # pseudo-resistor currents
    set path [file join $folder pseudo.txt]
    set data [read_columns $path]
    set vsg [vsg_grid]
    set lowest [lindex $vsd_v 0]
    set step $sisamp::tables::vsd_step_v
    set sweep_vsd [steps [expr {round(([lindex $vsd_v end] - $lowest) / $step) + 1}] $step]
    set scale [column $data scale $path]
    check_scale $scale [concat {*}[lrepeat [llength $sweep_vsd] $vsg]] $path
    set file [file join $out pfet_01v8_pseudo.tbl]
    set channel [open $file.part w]
    header $channel pfet_01v8 $corner
    puts $channel "section pseudo"
    puts $channel "well source"
    puts $channel "grid w_um $pseudo_widths_um"
    puts $channel "grid l_um $pseudo_lengths_um"
    puts $channel "grid vsd_v [join $vsd_v " "]"
    puts $channel "grid vsg_v $vsg"
    puts $channel "columns vsg_v i_source_a i_well_a gds_s"
    set index 0
    foreach width $pseudo_widths_um {
        foreach length $pseudo_lengths_um {
            set name xr$index
            set source [column $data i(vs$name) $path]
            set well [column $data i(vw$name) $path]
            set gds [column $data "@m.$name.msky130_fd_pr__pfet_01v8\[gds\]" $path]
            foreach vsd $vsd_v {
                set first [expr {round(($vsd - $lowest) / $step) * [llength $vsg]}]
                puts $channel "block $width $length $vsd"
                foreach gate $vsg \
                        is [lrange $source $first [expr {$first + [llength $vsg] - 1}]] \
                        iw [lrange $well $first [expr {$first + [llength $vsg] - 1}]] \
                        g [lrange $gds $first [expr {$first + [llength $vsg] - 1}]] {
                    puts $channel [list $gate [number $is] [number $iw] [number $g]]
                }
            }
            incr index
        }
    }
    puts $channel "end pseudo"
    close $channel
    file rename -force $file.part $file
    return $dropped
}

# Writes the dc and noise sections of one device at one finger width.
# Returns one line for each length whose noise grid holds densities that the
# device does not reach.
proc sisamp::tables::device_table {folder corner out dc device width failed_measures} {
    variable lengths_um
    variable vsb_v
    variable vds_fine_v
    variable vds_coarse_v
    variable densities_a_per_um
    variable noise_vds_v
    variable flicker_hz

    set vgs [vgs_grid]
    set vgs_max [lindex $vgs end]
    set count [llength $vgs]
    set file [file join $out [file_name $device $width].tbl]
    set channel [open $file.part w]
    header $channel $device $corner
    puts $channel "section dc"
    puts $channel "width_um $width"
    puts $channel "grid l_um $lengths_um"
    puts $channel "grid vsb_v $vsb_v"
    puts $channel "grid vds_v [vds_grid]"
    puts $channel "grid vgs_v $vgs"
    puts $channel "columns vgs_v id_per_w_a_per_um gm_over_id_per_v gm_over_gds ft_hz cgg_per_w_f_per_um vdsat_v"
    foreach {length index} [slots $width] {
        set names [list i([drain_source $device $index])]
        foreach quantity {gm gds cgg vdsat} {
            lappend names [parameter $device $index $quantity]
        }
        foreach vsb $vsb_v body [lsearch -all $vsb_v *] {
            set blocks {}
            foreach vds $vds_fine_v drain [lsearch -all $vds_fine_v *] {
                lappend blocks $vds fine [expr {$drain * $count}]
            }
            foreach vds $vds_coarse_v drain [lsearch -all $vds_coarse_v *] {
                lappend blocks $vds $drain 0
            }
            foreach {vds part first} $blocks {
                set data [dict get $dc $body $part]
                set vectors [lmap name $names {
                    lrange [column $data $name "dc sweep $body $part"] $first [expr {$first + $count - 1}]
                }]
                set text "block $length $vsb $vds\n"
                foreach gate $vgs id [lindex $vectors 0] gm [lindex $vectors 1] \
                        gds [lindex $vectors 2] cgg [lindex $vectors 3] vdsat [lindex $vectors 4] {
                    append text [format "%s %.6g %.6g %.6g %.6g %.6g %.6g\n" $gate \
                        [expr {$id / $width}] [expr {$gm / $id}] [expr {$gm / $gds}] \
                        [expr {$gm / (2 * acos(-1) * $cgg)}] [expr {$cgg / $width}] [expr {abs($vdsat)}]]
                }
                puts -nonewline $channel $text
            }
        }
    }
    puts $channel "end dc"

    # noise points, fitted as thermal plus a power law in frequency
    puts $channel "section noise"
    puts $channel "width_um $width"
    puts $channel "bias vds_v $noise_vds_v vsb_v 0"
    puts $channel "flicker_hz $flicker_hz"
    puts $channel "grid l_um $lengths_um"
    puts $channel "grid density_a_per_um $densities_a_per_um"
    puts $channel "columns density_a_per_um vgs_v gm_over_id_per_v thermal_over_id_a_per_hz flicker_k_v2_um2 flicker_exponent"
    set drain [lsearch [set vds_coarse_v] $noise_vds_v]
    set sweep [dict get $dc 0 $drain]
    set dropped {}
    foreach {length index} [slots $width] {
        puts $channel "block $length"
        set currents [column $sweep i([drain_source $device $index]) "noise bias sweep"]
        lassign [unreached $currents $width $densities_a_per_um] under beyond
        foreach density $densities_a_per_um point [lsearch -all $densities_a_per_um *] {
            if {$density in $under || $density in $beyond} {
                puts $channel [list $density - - - - -]
                continue
            }
            set label [instance $device $index]_$point
            if {$label in $failed_measures} {
                error "tables: the bias measure of $label failed inside the swept current range"
            }
            set target [expr {$density * $width}]
            puts $channel [list $density {*}[noise_point $folder $device $index $label $target $length $width]]
        }
        if {[llength $under]} {
            lappend dropped "$device W $width um L $length um has no noise point at [join $under {, }] A/um, under its current at VGS 0"
        }
        if {[llength $beyond]} {
            lappend dropped "$device W $width um L $length um has no noise point at [join $beyond {, }] A/um, beyond its current at VGS $vgs_max V"
        }
    }
    puts $channel "end noise"
    close $channel
    file rename -force $file.part $file
    return $dropped
}

# The current densities of the noise grid that a device of a finger width
# does not reach on its gate sweep, as {under beyond}: under the current at
# the first gate voltage, or beyond the current at the last.
proc sisamp::tables::unreached {currents width densities} {
    set under {}
    set beyond {}
    foreach density $densities {
        set target [expr {$density * $width}]
        if {$target < [lindex $currents 0]} {
            lappend under $density
        } elseif {$target > [lindex $currents end]} {
            lappend beyond $density
        }
    }
    return [list $under $beyond]
}

# Splits one noise point into its thermal floor and a flicker power law. The
# floor is read at 1 MHz less the flicker that the power law leaves there;
# above that the model's spectrum rises again by a few percent.
proc sisamp::tables::noise_point {folder device index label target length width} {
    variable flicker_hz
    set path [file join $folder op_$label.txt]
    set op [read_columns $path]
    set gate [lindex [column $op v(g) $path] 0]
    set id [lindex [column $op i([drain_source $device $index]) $path] 0]
    set gm [lindex [column $op [parameter $device $index gm] $path] 0]
    if {abs($id / $target - 1) > 0.1} {
        error "tables: $path holds $id A, more than 10 % from the bias of $target A"
    }
    set path [file join $folder noise_$label.txt]
    set noise [read_columns $path]
    set frequencies [column $noise scale $path]
    set spectrum [column $noise onoise_spectrum $path]
    set density [dict create]
    foreach frequency $frequencies value $spectrum {
        dict set density [format %.0f $frequency] [expr {$value * $value}]
    }
    foreach frequency {10 100 1000000} {
        if {![dict exists $density $frequency]} {
            error "tables: $path has no point at $frequency Hz"
        }
    }
    set low [dict get $density 10]
    set middle [dict get $density 100]
    set high [dict get $density 1000000]
    set thermal $high
    set exponent 1
    for {set pass 0} {$pass < 8} {incr pass} {
        set flicker_low [expr {$low - $thermal}]
        set flicker [expr {$middle - $thermal}]
        if {$flicker <= 0 || $flicker_low <= $flicker} {
            error "tables: $path shows no flicker noise at 10 and 100 Hz"
        }
        set exponent [expr {log10($flicker_low / $flicker)}]
        set thermal [expr {$high - $flicker * pow(100 / 1e6, $exponent)}]
    }
    if {$thermal <= 0} {
        error "tables: $path leaves no thermal floor"
    }
    set constant [expr {$flicker / ($gm * $gm) * $flicker_hz * $width * $length}]
    return [list [number $gate] [number [expr {$gm / $id}]] [number [expr {$thermal / $id}]] \
        [number $constant] [number $exponent]]
}

# Builds the tables of one corner in this process: one ngspice run, then the
# collection of its files. Progress lines go to the callback.
proc sisamp::tables::corner {root config name out callback} {
    package require sisamp::runs
    if {![dict exists $config corners $name]} {
        error "tables: corner $name is not in [dict get $config limits]"
    }
    set corner [dict merge [dict get $config corners $name] [dict create name $name]]
    set folder [sisamp::runs::folder $root [file tail $out]/$name/ngspice [sisamp::models::spiceinit]]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [deck $corner [dict get $config options]]
    close $channel

    set steps [expr {[llength [set [namespace current]::vsb_v]] + 3}]
    set report [list apply {{callback name steps job line} {
        if {[regexp {^sisamp-progress (\d+)/\d+ (.*)$} $line -> step label]} {
            {*}$callback "tables $name $step/$steps steps ($label)"
        }
    }} $callback $name $steps]
    set status [dict get [sisamp::runs::pool [list [dict create name $name folder $folder \
        command {ngspice -b deck.sp}]] 1 $report] $name]
    if {$status} {
        error "tables: ngspice ended with status $status at corner $name; its output is [file join $folder output.txt]"
    }
    foreach line [collect $folder $corner [file join $out $name]] {
        {*}$callback "tables $name: $line"
    }
    {*}$callback "tables $name $steps/$steps steps (written to [file join $out $name])"
}

# Builds the tables of several corners, each in a process of its own, at most
# jobs at a time.
proc sisamp::tables::build {root config names out jobs script callback} {
    package require sisamp::runs
    foreach name $names {
        if {![dict exists $config corners $name]} {
            error "tables: corner $name is not in [dict get $config limits]"
        }
    }
    set list {}
    foreach name $names {
        set folder [file join $root build runs [file tail $out] $name]
        file delete -force $folder
        file mkdir $folder
        lappend list [dict create name $name folder $folder command [list [info nameofexecutable] \
            $script tables --one $name --config [dict get $config config] --out $out]]
    }
    set forward [list apply {{callback job line} {
        {*}$callback $line
    }} $callback]
    set failed {}
    dict for {name status} [sisamp::runs::pool $list $jobs $forward] {
        if {$status} {
            lappend failed $name
        }
    }
    if {[llength $failed]} {
        error "tables: corners [join $failed {, }] failed; see build/runs/[file tail $out]/CORNER/output.txt"
    }
}
