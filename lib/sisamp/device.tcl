package require Tcl 8.6
package provide sisamp::device 0.1
package require sisamp::lookup
package require sisamp::tables

namespace eval sisamp::device {
    variable memo [dict create]
    variable thermal_voltage_per_k [expr {1.380649e-23 / 1.602176634e-19}]
}

proc sisamp::device::thermal_voltage {temp_c} {
    variable thermal_voltage_per_k
    return [expr {$thermal_voltage_per_k * ($temp_c + 273.15)}]
}

# Results are kept by their arguments, because the search asks for the same
# operating points many times.
proc sisamp::device::cached {args} {
    variable memo
    if {[dict exists $memo $args]} {
        return [dict get $memo $args]
    }
    set value [{*}$args]
    dict set memo $args $value
    return $value
}

proc sisamp::device::forget {} {
    variable memo
    set memo [dict create]
}

# Voltages are rounded to 1 mV before a table is read, so that nearby
# requests share one cached answer.
proc sisamp::device::round_mv {volts} {
    return [expr {round($volts * 1000.0) / 1000.0}]
}

# drain current density at one bias
proc sisamp::device::density {handle length vgs vds vsb} {
    set dc [sisamp::lookup::section $handle dc]
    set corners [sisamp::lookup::dc_corners $handle $length $vsb $vds $vgs]
    lassign [sisamp::lookup::gather [dict get $dc id_per_w] $corners] values local
    return [sisamp::lookup::blend $handle $local $values 1 ID]
}

# Gate voltage for a current density at a fixed VDS. The corners in L, VSB
# and VDS are weighed once, and the logarithm of ID is then linear along VGS
# inside a grid cell, so the cell is found on the grid and closed exactly.
proc sisamp::device::fixed_drain {handle length target vds vsb} {
    set dc [sisamp::lookup::section $handle dc]
    set grid [dict get $dc vgs_v]
    set ids [dict get $dc id_per_w]
    set sizes [lmap name {l_um vsb_v vds_v vgs_v} {llength [dict get $dc $name]}]
    set strides [sisamp::lookup::strides $sizes]
    set brackets [list \
        [sisamp::lookup::bracket $handle [dict get $dc l_um] $length L um 1] \
        [sisamp::lookup::bracket $handle [dict get $dc vsb_v] $vsb VSB V] \
        [sisamp::lookup::bracket $handle [dict get $dc vds_v] $vds VDS V]]
    set corners [sisamp::lookup::corners $brackets [lrange $strides 0 2]]
    set goal [expr {log($target)}]
    set first 0
    set last [expr {[llength $grid] - 1}]
    set below [level $handle $ids $corners $first]
    set above [level $handle $ids $corners $last]
    if {$goal > $above} {
        error [format "table %s: a current density of %.4g A/um is beyond the device at L %s um" \
            [sisamp::lookup::path $handle] $target $length]
    }
    if {$goal < $below} {
        error [format "table %s: a current density of %.4g A/um is under the leakage of the device at L %s um" \
            [sisamp::lookup::path $handle] $target $length]
    }
    while {$last - $first > 1} {
        set middle [expr {($first + $last) / 2}]
        set value [level $handle $ids $corners $middle]
        if {$value > $goal} {
            set last $middle
            set above $value
        } else {
            set first $middle
            set below $value
        }
    }
    set low [lindex $grid $first]
    set high [lindex $grid $last]
    if {$above <= $below} {
        return [expr {double($low)}]
    }
    return [expr {$low + ($goal - $below) / ($above - $below) * ($high - $low)}]
}

# logarithm of ID at one index of the VGS grid, from weighed corners
proc sisamp::device::level {handle ids corners index} {
    set sum 0.0
    foreach corner $corners {
        lassign $corner offset weight
        set value [sisamp::lookup::value $ids [expr {$offset + $index}]]
        if {$value <= 0} {
            error "table [sisamp::lookup::path $handle]: ID is zero or negative inside the grid cell, so it cannot be interpolated on a logarithm"
        }
        set sum [expr {$sum + $weight * log($value)}]
    }
    return $sum
}

# Gate voltage at which a device carries a current density. With diode set,
# VDS follows VGS, and the table's least VDS stands in below it.
proc sisamp::device::gate {handle length target vds vsb {diode 0}} {
    set dc [sisamp::lookup::section $handle dc]
    if {!$diode} {
        return [fixed_drain $handle $length $target $vds $vsb]
    }
    set least_vds [lindex [dict get $dc vds_v] 0]
    set low 0.0
    set high [lindex [dict get $dc vgs_v] end]
    if {[density $handle $length $high [expr {max($high, $least_vds)}] $vsb] < $target} {
        error [format "table %s: a current density of %.4g A/um is beyond the device at L %s um" \
            [sisamp::lookup::path $handle] $target $length]
    }
    if {[density $handle $length 0.0 $least_vds $vsb] > $target} {
        error [format "table %s: a current density of %.4g A/um is under the leakage of the device at L %s um" \
            [sisamp::lookup::path $handle] $target $length]
    }

    set grid [dict get $dc vgs_v]

    # grid cell first, by bisection on the grid's indices
    set first 0
    set last [expr {[llength $grid] - 1}]
    while {$last - $first > 1} {
        set middle [expr {($first + $last) / 2}]
        set vgs [lindex $grid $middle]
        if {[density $handle $length $vgs [expr {max($vgs, $least_vds)}] $vsb] > $target} {
            set last $middle
        } else {
            set first $middle
        }
    }
    set low [expr {double([lindex $grid $first])}]
    set high [expr {double([lindex $grid $last])}]

    # A diode's VDS moves with its gate, so the cell is closed by a search.
    return [root [list apply {{handle length least_vds vsb gate} {
        expr {log([sisamp::device::density $handle $length $gate [expr {max($gate, $least_vds)}] $vsb])}
    }} $handle $length $least_vds $vsb] [expr {log($target)}] $low $high]
}

# The value between low and high at which an increasing function reaches a
# goal, by false position with the Illinois step, which keeps the root
# bracketed and converges in a few steps on a near-linear function.
proc sisamp::device::root {function goal low high {steps 16}} {
    set below [expr {[{*}$function $low] - $goal}]
    set above [expr {[{*}$function $high] - $goal}]
    set middle [expr {$below >= 0 ? $low : $high}]
    set side 0
    for {set step 0} {$step < $steps && $below < 0 && $above > 0} {incr step} {
        set middle [expr {$low + ($high - $low) * (-$below) / ($above - $below)}]
        set value [expr {[{*}$function $middle] - $goal}]
        if {abs($value) < 1e-9 || $high - $low < 1e-7} {
            break
        }
        if {$value > 0} {
            set high $middle
            set above $value
            if {$side == 1} {
                set below [expr {$below / 2}]
            }
            set side 1
        } else {
            set low $middle
            set below $value
            if {$side == -1} {
                set above [expr {$above / 2}]
            }
            set side -1
        }
    }
    return $middle
}

# Operating point of a device of total width W, in absolute units.
proc sisamp::device::point {handle length width vgs vds vsb} {
    set point [sisamp::lookup::point $handle $length $vgs $vds $vsb]
    set id [expr {$width * [dict get $point id_per_w_a_per_um]}]
    set gm [expr {$width * [dict get $point gm_per_w_s_per_um]}]
    set gds [expr {$width * [dict get $point gds_per_w_s_per_um]}]
    return [dict create id_a $id vgs_v $vgs vds_v $vds vsb_v $vsb \
        vdsat_v [dict get $point vdsat_v] gm_s $gm gds_s $gds \
        gm_over_id_per_v [expr {$gm / $id}] cgg_f [expr {$width * [dict get $point cgg_per_w_f_per_um]}]]
}

# A device carrying a current at a VDS, or as a diode when vds is "diode".
proc sisamp::device::biased {handle length width current vds vsb} {
    set diode [expr {$vds eq "diode"}]
    set drain [expr {$diode ? 0 : [round_mv $vds]}]
    set vsb [round_mv $vsb]
    set density [expr {$current / $width}]
    set key [format %.5g $density]
    set vgs [cached sisamp::device::gate $handle $length $key $drain $vsb $diode]
    set least [lindex [dict get [sisamp::lookup::section $handle dc] vds_v] 0]
    set drain [expr {$diode ? max($vgs, $least) : $drain}]
    return [point $handle $length $width $vgs $drain $vsb]
}

# A device at a given gate and drain bias. The gate is rounded to 10 uV
# only, because a mirror copies its current through it and 1 mV is 3 % of
# the current in weak inversion.
proc sisamp::device::at {handle length width vgs vds vsb} {
    set gate [expr {round($vgs * 1e5) / 1e5}]
    return [point $handle $length $width $gate [round_mv $vds] [round_mv $vsb]]
}

# Region by gm/ID against the weak-inversion limit 1/(n UT), with n = 1.3,
# and linear when VDS falls short of VDSsat.
proc sisamp::device::region {point temp_c} {
    if {[dict get $point vds_v] < [dict get $point vdsat_v]} {
        return linear
    }
    set level [expr {[dict get $point gm_over_id_per_v] * 1.3 * [thermal_voltage $temp_c]}]
    if {$level >= 0.75} {
        return weak
    } elseif {$level >= 0.35} {
        return moderate
    }
    return strong
}

# The tables of the given corners, as a dict from corner to model to handle.
# The table at the first finger width of sisamp::tables is kept under the
# model's name, and each other width under MODEL@WIDTH, as nfet_01v8@0.5.
proc sisamp::device::tables {folder corners} {
    set widths $sisamp::tables::widths_um
    set tables [dict create]
    foreach corner $corners {
        foreach model $sisamp::tables::devices {
            foreach width $widths {
                set key [expr {$width == [lindex $widths 0] ? $model : "$model@[format %g $width]"}]
                set path [file join $folder $corner [sisamp::tables::file_name $model $width].tbl]
                dict set tables $corner $key [table $path $width]
            }
        }
        dict set tables $corner pseudo [table [file join $folder $corner pfet_01v8_pseudo.tbl] {}]
    }
    return $tables
}

# A table file loaded, after a check that its dc section is at the finger
# width that its name stands for.
proc sisamp::device::table {path width} {
    if {![file readable $path]} {
        error "no table $path; run 'sisamp tables' first"
    }
    set handle [sisamp::lookup::load $path]
    if {$width ne ""} {
        set found [dict get [sisamp::lookup::section $handle dc] width_um]
        if {[nanometres $found] != [nanometres $width]} {
            error "table $path: width_um $found, not the $width um that its name stands for"
        }
    }
    return $handle
}

proc sisamp::device::nanometres {width_um} {
    return [expr {round($width_um * 1000.0)}]
}

# The handle of a model's table at exactly one finger width, from the tables
# of one corner. Widths are compared after rounding to 1 nm, because the kit's
# parameters are binned by width and no table stands in for another width.
proc sisamp::device::table_for {tables model finger_um} {
    if {![string is double -strict $finger_um] || $finger_um <= 0} {
        error "device: finger width '$finger_um' of $model is not a positive number of um"
    }
    set handle [table_at $tables $model $finger_um]
    if {$handle ne ""} {
        return $handle
    }
    set widths [lmap key [model_keys $tables $model] {
        dict get [sisamp::lookup::section [dict get $tables $key] dc] width_um
    }]
    if {![llength $widths]} {
        error "device: no table of $model at a finger width of $finger_um um; there is no table of $model at all"
    }
    error "device: no table of $model at a finger width of $finger_um um; its tables are at [join [lsort -real -decreasing $widths] {, }] um"
}

# The handle of a model's table at a finger width, or an empty string when
# the model has no table at that width.
proc sisamp::device::table_at {tables model finger_um} {
    foreach key [model_keys $tables $model] {
        set handle [dict get $tables $key]
        if {[nanometres [dict get [sisamp::lookup::section $handle dc] width_um]] == [nanometres $finger_um]} {
            return $handle
        }
    }
    return ""
}

proc sisamp::device::model_keys {tables model} {
    lmap key [dict keys $tables] {
        expr {$key eq $model || [string match $model@* $key] ? $key : [continue]}
    }
}
