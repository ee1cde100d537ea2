package require Tcl 8.6
package provide sisamp::device 0.1
package require sisamp::lookup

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
    return [sisamp::lookup::blend $handle $corners [dict get $dc id_per_w] 1 ID]
}

# Gate voltage at which a device carries a current density. With diode set,
# VDS follows VGS; the table's least VDS stands in below it.
proc sisamp::device::gate {handle length target vds vsb {diode 0}} {
    set dc [sisamp::lookup::section $handle dc]
    set least_vds [lindex [dict get $dc vds_v] 0]
    set low 0.0
    set high [lindex [dict get $dc vgs_v] end]
    set drain [expr {$diode ? max($high, $least_vds) : $vds}]
    if {[density $handle $length $high $drain $vsb] < $target} {
        error [format "table %s: a current density of %.4g A/um is beyond the device at L %s um" \
            [sisamp::lookup::path $handle] $target $length]
    }
    set drain [expr {$diode ? $least_vds : $vds}]
    if {[density $handle $length 0.0 $drain $vsb] > $target} {
        error [format "table %s: a current density of %.4g A/um is under the leakage of the device at L %s um" \
            [sisamp::lookup::path $handle] $target $length]
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set drain [expr {$diode ? max($middle, $least_vds) : $vds}]
        if {[density $handle $length $middle $drain $vsb] > $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2}]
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

# A device at a given gate and drain bias.
proc sisamp::device::at {handle length width vgs vds vsb} {
    return [point $handle $length $width [round_mv $vgs] [round_mv $vds] [round_mv $vsb]]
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
proc sisamp::device::tables {folder corners} {
    set tables [dict create]
    foreach corner $corners {
        foreach {model file} {nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt
            pseudo pfet_01v8_pseudo} {
            set path [file join $folder $corner $file.tbl]
            if {![file readable $path]} {
                error "no table $path; run 'sisamp tables' first"
            }
            dict set tables $corner $model [sisamp::lookup::load $path]
        }
    }
    return $tables
}
