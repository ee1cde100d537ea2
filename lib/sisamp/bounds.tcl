package require Tcl 8.6
package provide sisamp::bounds 0.1
package require sisamp::spec
package require sisamp::device
package require sisamp::amplifier

namespace eval sisamp::bounds {
    variable pi [expr {acos(-1)}]

    # slope factor of the weak-inversion limit, as in sisamp::device::region
    variable slope 1.3

    # The least Cf that the sizer builds, two MIM units of 10 x 10 um at
    # 0.206 pF each at typ. A larger Cf only raises the gm asked.
    variable feedback_f 0.412e-12

    # The least NEF that the tool's OTAs are known to reach. The sign-off
    # run on commit 8266070 of the telescopic sizing of that time, candidate
    # 1228 of its sweep, gave 4.853 at ff_hot (50 C) to 5.115 at ss_cold.
    # The present sizing gives 4.869 to 5.137.
    variable reachable_nef 4.853
}

# checked reads

proc sisamp::bounds::scalar {spec key} {
    if {![dict exists $spec $key]} {
        error "bounds: spec has no $key"
    }
    set value [dict get $spec $key]
    if {![sisamp::spec::number $value]} {
        error "bounds: $key '$value' is not a number"
    }
    return $value
}

proc sisamp::bounds::positive {spec key} {
    set value [scalar $spec $key]
    if {$value <= 0} {
        error "bounds: $key $value is not above 0"
    }
    return $value
}

# A margin in percent, which must leave part of its figure.
proc sisamp::bounds::margin {spec key} {
    if {![dict exists $spec margins] || [catch {dict size [dict get $spec margins]}]} {
        error "bounds: spec has no margins dict"
    }
    set margins [dict get $spec margins]
    if {![dict exists $margins $key]} {
        error "bounds: margins has no $key"
    }
    set value [dict get $margins $key]
    if {![sisamp::spec::number $value]} {
        error "bounds: margins $key '$value' is not a number"
    }
    if {$value < 0 || $value >= 100} {
        error "bounds: margins $key $value is not from 0 up to 100"
    }
    return $value
}

proc sisamp::bounds::band {spec} {
    if {![dict exists $spec band_hz]} {
        error "bounds: spec has no band_hz"
    }
    set band [dict get $spec band_hz]
    if {[catch {llength $band} count] || $count != 2
            || ![sisamp::spec::number [lindex $band 0]] || ![sisamp::spec::number [lindex $band 1]]} {
        error "bounds: band_hz '$band' is not two numbers"
    }
    lassign $band low high
    if {$low <= 0 || $low >= $high} {
        error "bounds: band_hz '$band' is not a band above 0 Hz"
    }
    return $band
}

# Temperature of the spec's hottest corner in C. Both bounds bind there:
# the NEF asked is the least and 1/(n UT) is the least.
proc sisamp::bounds::hottest {spec} {
    if {![dict exists $spec corner_defs] || [catch {dict size [dict get $spec corner_defs]} count]} {
        error "bounds: spec has no corner_defs; read it with sisamp::spec::read"
    }
    if {$count == 0} {
        error "bounds: corner_defs is empty"
    }
    set hottest ""
    dict for {corner definition} [dict get $spec corner_defs] {
        if {[catch {dict get $definition temp} temp] || ![sisamp::spec::number $temp]} {
            error "bounds: corner_defs gives no temp for $corner"
        }
        if {$hottest eq "" || $temp > $hottest} {
            set hottest $temp
        }
    }
    return $hottest
}

# supply current budget in A, less its margin
proc sisamp::bounds::budget {spec} {
    return [expr {[positive $spec current_max_ua] * (1 - [margin $spec current_pct] / 100.0) * 1e-6}]
}

# bounds

# The NEF of Steyaert and Sansen that the noise and current rows ask for,
# NEF = Vn sqrt(2 Itot / (pi UT 4kT BW)). The noise row is integrated over
# exactly the band, so BW is the band's width and no pi/2 factor is added,
# as in the nef of the noise bench, whose figures the reachable NEF comes
# from.
proc sisamp::bounds::nef {spec} {
    variable pi
    set boltzmann $sisamp::amplifier::boltzmann
    set noise [expr {[positive $spec noise_max_uv] * (1 - [margin $spec noise_pct] / 100.0) * 1e-6}]
    set current [budget $spec]
    lassign [band $spec] low high
    set width [expr {$high - $low}]
    set temp [hottest $spec]
    set kelvin [expr {$temp + 273.15}]
    set ut [sisamp::device::thermal_voltage $temp]
    set figure [expr {$noise * sqrt(2 * $current / ($pi * $ut * 4 * $boltzmann * $kelvin * $width))}]
    return [dict create nef $figure noise_v $noise current_a $current bandwidth_hz $width \
        temp_c $temp ut_v $ut]
}

# The NEF of the input pair alone, in weak inversion with 2qI of drain
# noise and the whole current, 2 n / sqrt(pi) in the convention of nef. It
# bounds every OTA whose input is one differential pair. With the pi/2
# factor it would read n sqrt(2), the 1.8 to 2 often quoted.
proc sisamp::bounds::floor_nef {} {
    variable slope
    variable pi
    return [expr {2 * $slope / sqrt($pi)}]
}

# The gm over C that the band asks for, gm1 / C_L >= 2 pi f_H (1 + Cin/Cf),
# and the tail current that buys that gm at the weak-inversion limit. C_L is
# the load and Cf (1 - beta) with beta = 1 / (1 + G). The pair's Cgg and the
# wiring only lower beta and raise C_L, so the figures are least ones.
proc sisamp::bounds::gm_over_c {spec} {
    variable pi
    variable slope
    variable feedback_f
    lassign [band $spec] low high
    set f_high [expr {$high * (1 + [margin $spec f_high_pct] / 100.0)}]
    set gain [expr {pow(10, [scalar $spec gain_db] / 20.0)}]
    set capacitance [expr {[positive $spec load_pf] * 1e-12 + $feedback_f * $gain / (1 + $gain)}]
    set ratio [expr {2 * $pi * $f_high * (1 + $gain)}]
    set gm [expr {$ratio * $capacitance}]

    # pair current at the hottest corner
    set temp [hottest $spec]
    set gm_over_id [expr {1 / ($slope * [sisamp::device::thermal_voltage $temp])}]
    set tail [expr {2 * $gm / $gm_over_id}]
    set budget [budget $spec]
    return [dict create gm_over_c_per_s $ratio gm_s $gm c_f $capacitance feedback_f $feedback_f \
        f_high_hz $f_high gain $gain temp_c $temp gm_over_id_per_v $gm_over_id \
        tail_a $tail budget_a $budget budget_share [expr {$tail / $budget}]]
}

# One sentence for each bound, as a dict from nef and current to it.
proc sisamp::bounds::verdict {spec} {
    variable reachable_nef
    set noise [nef $spec]
    set asked [dict get $noise nef]
    set opening [format "The noise and current rows ask for an NEF of %.3f at %g C" \
        $asked [dict get $noise temp_c]]
    if {$asked < [floor_nef]} {
        set nef_line [format "%s, under the %.3f of a lone weak-inversion pair; no OTA meets them." \
            $opening [floor_nef]]
    } elseif {$asked < $reachable_nef} {
        set nef_line [format "%s, under the %.3f that the telescopic OTA reaches; loosen the noise or the current row." \
            $opening $reachable_nef]
    } else {
        set nef_line [format "%s, at or above the %.3f that the telescopic OTA reaches." \
            $opening $reachable_nef]
    }

    set band [gm_over_c $spec]
    set tail_ua [expr {[dict get $band tail_a] * 1e6}]
    set budget_ua [expr {[dict get $band budget_a] * 1e6}]
    set opening [format "The f_H row asks for gm1 of %.2f uS and a tail of at least %.3f uA at gm/ID %.1f" \
        [expr {[dict get $band gm_s] * 1e6}] $tail_ua [dict get $band gm_over_id_per_v]]
    if {$tail_ua > $budget_ua} {
        set current_line [format "%s, over the %.3f uA budget." $opening $budget_ua]
    } else {
        set current_line [format "%s, %.1f %% of the %.3f uA budget." $opening \
            [expr {100 * [dict get $band budget_share]}] $budget_ua]
    }
    return [dict create nef $nef_line current $current_line]
}
