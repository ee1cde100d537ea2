package require Tcl 8.6
package provide sisamp::ota 0.1
package require sisamp::lookup
package require sisamp::device
package require sisamp::amplifier
package require sisamp::grid
package require sisamp::highpass

# Parts that both OTA topologies share: the feedback network of biopot_amp,
# the rows, the ranking and the candidate around a topology's own geometry
# and operating point.
namespace eval sisamp::ota {
    namespace export round_finger wide narrow inversion gm_needed flicker_lengths vref_list cf_list fingers device width density_at drain_target unit_diode parts rows worst shortfall chain \
        drain_part figures area better combinations structure network_devices mirror_side \
        headroom mismatch offset_sigma mirror_sigma

    # Feedback network: MIM unit, pseudo-resistors with their replica and
    # bias chain, reset switches.
    variable network {
        unit_w_um        10
        unit_l_um        10
        pseudo_w_um      2
        pseudo_l_um      14
        replica_l_um     2
        replica_units    8
        chain_sink_w_um  0.5
        chain_length_um  10
        chain_mirror_length_um 20
        chain_mirror_copies 1
        chain_divide     2
        chain_w_um       0.5
        mirror_length_um 0.5
        mirror_fingers   4
        mirror_w_um      10
        switch_w_um      0.5
        switch_l_um      0.35
        switch_fingers   1
        switch_copies    2
        small_w_um       0.5
        small_l_um       0.35
        time_constant_ms 0.2
        rectified_share  0.1
        baseline_mv      20
    }

    variable phase_margin_deg 60

    # most fingers of one device
    variable most_fingers 256

    # The tail search: passes that size the devices again, then passes that
    # trim the bias alone, and the band over the f_H and noise rows that ends
    # it.
    variable tail_passes {5 3}
    variable tail_band 0.004

    # most candidates of one topology in a sweep
    variable most_candidates 600

    # The Cin count is set for the gain row's margin plus this band, because
    # the region check holds the predicted gain to ngspice only within it.
    variable gain_band_db 0.1

    # Every device in the signal path keeps VDS at or above the larger of
    # VDSsat and this margin over it, and 4 UT.
    variable saturation_margin_v 0.05

    # Threshold mismatch per root area of the kit's tt_mm models, the sigma of
    # one device in V um, read off 200-seed ngspice runs of two diodes side by
    # side (nfet_01v8 10/10 um at 49 nA, pfet_01v8_lvt 10/4 um at 2.3 uA).
    # pfet_01v8 takes the nfet_01v8 value, because none of its devices sets
    # an offset or a mirror here. tests/mismatch.test repeats the runs on 40
    # seeds.
    variable pelgrom_v_um {nfet_01v8 3.5e-3 pfet_01v8_lvt 10.2e-3 pfet_01v8 3.5e-3}
}

proc sisamp::ota::round_finger {width} {
    set finger [expr {round($width / 0.005) * 0.005}]
    return [format %.3f [expr {max($finger, 0.42)}]]
}

# The finger widths of the tables. Every device is drawn at one of them,
# because the kit's parameters are binned by width and a table holds for its
# own width only: the widest serves the signal path and the bias units, the
# narrowest the diodes, the chain and the switches.
proc sisamp::ota::wide {} {
    return [format %g [tcl::mathfunc::max {*}$sisamp::tables::widths_um]]
}

proc sisamp::ota::narrow {} {
    return [format %g [tcl::mathfunc::min {*}$sisamp::tables::widths_um]]
}

# A width as a whole number of fingers of one table width, the count a
# multiple of step and at least one step. Returns {count finger}.
proc sisamp::ota::fingers {width finger {step 1}} {
    variable most_fingers
    set count [expr {$step * max(1, round(double($width) / $finger / $step))}]
    if {$count > $most_fingers} {
        error [format "ota: a width of %.4g um needs %d fingers of %s um, more than %d" $width $count $finger $most_fingers]
    }
    return [list $count $finger]
}

proc sisamp::ota::device {cell role model finger length fingers nets {copies 1}} {
    sisamp::grid::check_device $finger $length
    return [dict create cell $cell role $role model $model finger_width_um $finger \
        length_um $length fingers $fingers m $copies nets $nets]
}

proc sisamp::ota::width {device} {
    return [expr {[dict get $device finger_width_um] * [dict get $device fingers] * [dict get $device m]}]
}

# Density of a device at a gm/ID on the strong-inversion side of its peak.
proc sisamp::ota::density_at {table length ratio vds vsb} {
    set point [sisamp::device::cached sisamp::lookup::at_gm_over_id $table $length $ratio $vds $vsb]
    return [dict get $point id_per_w_a_per_um]
}

# The VDS that a device at a gm/ID needs by the saturation rule at the
# table's temperature, with a guard for the other corners.
proc sisamp::ota::drain_target {table length ratio vsb guard} {
    variable saturation_margin_v
    set point [sisamp::device::cached sisamp::lookup::at_gm_over_id $table $length $ratio 0.3 $vsb]
    set temp [dict get [sisamp::lookup::section $table conditions] temp_c]
    set ut [sisamp::device::thermal_voltage $temp]
    return [expr {max([dict get $point vdsat_v] + $saturation_margin_v, 4 * $ut) + $guard}]
}

# A diode of copies of one narrow unit, read from the table at the unit's
# width, that stands at a gate voltage with a current. Of every L of the
# table and every count of copies, the one whose gate voltage is the least at
# or above the target. The gate voltage falls as copies are added, so each L
# is searched by bisection on the count.
proc sisamp::ota::unit_diode {table finger current target vsb most} {
    set best ""
    foreach length [dict get [sisamp::lookup::section $table dc] l_um] {
        set low 0
        set high [expr {$most + 1}]
        set found ""
        while {$high - $low > 1} {
            set count [expr {($low + $high) / 2}]
            if {[catch {sisamp::device::biased $table $length [expr {$finger * $count}] $current diode $vsb} point]} {
                set vgs [expr {[string match "*beyond*" $point] ? inf : -inf}]
            } else {
                set vgs [dict get $point vgs_v]
            }
            if {$vgs >= $target} {
                set low $count
                if {$vgs < inf} {
                    set found [list $vgs $length $count]
                }
            } else {
                set high $count
            }
        }
        if {$found ne "" && ($best eq "" || [lindex $found 0] < [lindex $best 0])} {
            set best $found
        }
    }
    if {$best eq ""} {
        error [format "ota: no diode of up to %d copies of %s um reaches %.3f V at %.3g A" $most $finger $target $current]
    }
    return [lrange $best 1 2]
}

# Devices of the feedback network in biopot_pres: the pseudo-resistors, the
# chain and replicas that bias them, and the reset switches.
proc sisamp::ota::network_devices {network} {
    set chain [dict get $network chain_length_um]
    set chain_w [dict get $network chain_w_um]
    set small_w [dict get $network small_w_um]
    set small_l [dict get $network small_l_um]
    set pw [dict get $network pseudo_w_um]
    set pl [dict get $network pseudo_l_um]
    set rl [dict get $network replica_l_um]
    set units [dict get $network replica_units]
    set sw [dict get $network switch_w_um]
    set sl [dict get $network switch_l_um]
    set sf [dict get $network switch_fingers]
    set sc [dict get $network switch_copies]
    set devices [dict create]
    foreach {name role model finger length count nets copies} [list \
        MQ1 "chain sink" nfet_01v8 [dict get $network chain_sink_w_um] $chain 1 {d Q1 g IBIAS s VSS b VSS} 1 \
        MQ2 "chain mirror diode" pfet_01v8 [dict get $network mirror_w_um] [dict get $network mirror_length_um] \
            [dict get $network mirror_fingers] {d Q1 g Q1 s VDD b VDD} 1 \
        MQ3 "chain mirror" pfet_01v8 $pw [dict get $network chain_mirror_length_um] 1 {d Q2 g Q1 s VDD b VDD} \
            [dict get $network chain_mirror_copies] \
        MQ4 "chain diode" nfet_01v8 $chain_w $chain 1 {d Q2 g Q2 s VSS b VSS} [dict get $network chain_divide] \
        MQ5 "replica sink" nfet_01v8 $chain_w $chain 1 {d GREF g Q2 s VSS b VSS} 1 \
        MQ6 "replica sink" nfet_01v8 $chain_w $chain 1 {d GOUT g Q2 s VSS b VSS} 1 \
        MRA "replica" pfet_01v8 $pw $rl 1 {d GREF g GREF s VREF b VREF} $units \
        MRB "replica" pfet_01v8 $pw $rl 1 {d GOUT g GOUT s OUT b OUT} $units \
        MPA "pseudo-resistor" pfet_01v8 $pw $pl 1 {d NMN g GREF s XN b VREF} 1 \
        MPB "pseudo-resistor" pfet_01v8 $pw $pl 1 {d NMN g GOUT s OUT b OUT} 1 \
        MPC "pseudo-resistor" pfet_01v8 $pw $pl 1 {d NMP g GREF s XP b VREF} 1 \
        MPD "pseudo-resistor" pfet_01v8 $pw $pl 1 {d NMP g GREF s VREF b VREF} 1 \
        MI1 "reset inverter" pfet_01v8 $sw $sl 1 {d RSTB g RST s VDD b VDD} $sc \
        MI2 "reset inverter" nfet_01v8 $small_w $small_l 1 {d RSTB g RST s VSS b VSS} 1 \
        MSA "reset switch" pfet_01v8_lvt $sw $sl $sf {d NSN g RSTB s XN b VREF} $sc \
        MSB "reset switch" nfet_01v8 $sw $sl $sf {d OUT g RST s NSN b VSS} $sc \
        MSC "reset hold" nfet_01v8 $small_w $small_l 1 {d VREF g RSTB s NSN b VSS} 1 \
        MSD "reset switch" pfet_01v8_lvt $sw $sl $sf {d VREF g RSTB s XP b VREF} $sc \
    ] {
        dict set devices $name [device biopot_pres $role $model $finger $length $count $nets $copies]
    }
    return $devices
}

# A device's table, length and width. The table is the one at the device's
# own finger width; a device at any other width is refused.
proc sisamp::ota::parts {tables devices name} {
    set device [dict get $devices $name]
    set model [dict get $device model]
    if {[catch {sisamp::device::table_for $tables $model [dict get $device finger_width_um]} handle]} {
        error "$name: $handle"
    }
    return [list $handle [dict get $device length_um] [width $device]]
}

# Rows that a candidate must meet at every corner, each with the spec's
# margin. Binding rows come from the specification and the plan's window for
# R; the own rows of the second review rank below them. The rectified row
# bounds the series pseudo-resistor, whose devices the plan fixes and no
# choice of the sweep moves, so it is reported and listed but ranks nothing.
proc sisamp::ota::rows {spec figures vref} {
    variable network
    variable phase_margin_deg
    set margins [dict get $spec margins]
    set tolerance [expr {[dict get $spec gain_tol_db] - [dict get $margins gain_db]}]
    set limits [list \
        binding gain_low_db gain_db min [expr {[dict get $spec gain_db] - $tolerance}] 1 \
        binding gain_high_db gain_db max [expr {[dict get $spec gain_db] + $tolerance}] 1 \
        binding f_high_khz f_high_khz min [expr {[lindex [dict get $spec band_hz] 1] / 1e3 * (1 + [dict get $margins f_high_pct] / 100.0)}] {} \
        binding f_low_hz f_low_hz max [lindex [dict get $spec band_hz] 0] {} \
        binding noise_uv noise_uv max [expr {[dict get $spec noise_max_uv] * (1 - [dict get $margins noise_pct] / 100.0)}] {} \
        binding current_ua current_ua max [expr {[dict get $spec current_max_ua] * (1 - [dict get $margins current_pct] / 100.0)}] {} \
        binding phase_margin_deg phase_margin_deg min $phase_margin_deg {} \
        binding headroom_v headroom_v min 0 0.1 \
        binding resistance_low_ohm resistance_ohm min $sisamp::amplifier::resistance_low {} \
        binding resistance_high_ohm resistance_ohm max $sisamp::amplifier::resistance_high {} \
        binding vref_low_v vref_low_v max $vref 0.1 \
        binding vref_high_v vref_high_v min $vref 0.1 \
        own swing_up_v swing_up_v min [dict get $spec swing_pk_v] {} \
        own swing_up_low_supply_v swing_up_low_supply_v min [dict get $spec swing_pk_v] {} \
        own swing_down_v swing_down_v min [dict get $spec swing_pk_v] {} \
        own switch_ms switch_ms max [dict get $network time_constant_ms] {} \
        own baseline_mv baseline_forecast_mv max [dict get $network baseline_mv] {} \
        network rectified_fa rectified_fa max rectified_limit_fa {} \
        own current_spread_ua current_spread_ua max [dict get $spec current_max_ua] {} \
    ]

    # A designed high-pass corner sets the resistance window of each corner
    # from its Cf, and adds the THD row at three times f_L.
    if {[dict exists $spec high_pass_hz]} {
        lappend limits binding thd_pct thd_pct max [dict get $spec row_limits thd max] {}
    }
    set rows {}
    dict for {corner values} $figures {
        foreach {rank name figure sense limit scale} $limits {
            set value [dict get $values $figure]
            if {$limit eq "rectified_limit_fa"} {
                set limit [dict get $values rectified_limit_fa]
            }
            if {$name in {resistance_low_ohm resistance_high_ohm} && [dict exists $spec high_pass_hz]} {
                lassign [resistance_window $spec [expr {[dict get $values cf_pf] * 1e-12}]] low high
                set limit [expr {$name eq "resistance_low_ohm" ? $low : $high}]
            }
            if {$scale eq ""} {
                set scale [expr {abs($limit)}]
            }
            set gap [expr {$sense eq "min" ? $limit - $value : $value - $limit}]
            lappend rows [dict create rank $rank row $name corner $corner value $value \
                sense $sense limit $limit shortfall [expr {max(0.0, $gap / $scale)}]]
        }
    }
    return $rows
}

# The pseudo-resistor window {low high} in ohm that puts f_L = 1/(2 pi R Cf)
# within the specification's tolerance of its designed high-pass corner.
proc sisamp::ota::resistance_window {spec cf} {
    set corner [dict get $spec high_pass_hz]
    set tolerance [expr {[dict get $spec high_pass_tol_pct] / 100.0}]
    set pi [expr {acos(-1)}]
    return [list [expr {1 / (2 * $pi * $corner * (1 + $tolerance) * $cf)}] \
        [expr {1 / (2 * $pi * $corner * (1 - $tolerance) * $cf)}]]
}

# Worst value of a figure over the corners, in the sense that a row reads it.
proc sisamp::ota::worst {figures figure sense} {
    set worst ""
    set where ""
    dict for {corner values} $figures {
        set value [dict get $values $figure]
        if {$worst eq "" || ($sense eq "max" ? $value > $worst : $value < $worst)} {
            set worst $value
            set where $corner
        }
    }
    return [list $worst $where]
}

proc sisamp::ota::shortfall {rows rank} {
    set sum 0.0
    foreach row $rows {
        if {[dict get $row rank] eq $rank} {
            set sum [expr {$sum + [dict get $row shortfall]}]
        }
    }
    return $sum
}

proc sisamp::ota::area {devices mim cf_units} {
    set area 0.0
    dict for {name device} $devices {
        set area [expr {$area + [width $device] * [dict get $device length_um]}]
    }
    set units [expr {2 * ($cf_units + [dict get $mim cin_units])}]
    return [expr {$area + $units * [dict get $mim unit_w_um] * [dict get $mim unit_l_um]}]
}

# Ranking: candidates that meet every row, then those that meet the binding
# rows and come nearest to the own rows; least supply current first, to
# 0.01 uA, then least area.
proc sisamp::ota::better {a b} {
    foreach key {binding own} {
        set x [expr {[dict get $a $key] > 0}]
        set y [expr {[dict get $b $key] > 0}]
        if {$x != $y} {
            return [expr {$x < $y}]
        }
    }
    if {[dict get $a binding] > 0} {
        return [expr {[dict get $a binding] < [dict get $b binding]}]
    }
    if {[dict get $a own] > 0 && [dict get $a own] != [dict get $b own]} {
        return [expr {[dict get $a own] < [dict get $b own]}]
    }
    set x [expr {round([dict get $a current_ua] * 100)}]
    set y [expr {round([dict get $b current_ua] * 100)}]
    if {$x != $y} {
        return [expr {$x < $y}]
    }
    return [expr {[dict get $a area_um2] < [dict get $b area_um2]}]
}

# Every combination of the lists, as choice dicts, in list order.
proc sisamp::ota::combinations {lists} {
    set found {{}}
    dict for {name values} $lists {
        set next {}
        foreach partial $found {
            foreach value $values {
                lappend next [dict merge $partial [dict create $name $value]]
            }
        }
        set found $next
    }
    return $found
}

# Sized devices of one candidate, from the tables of the topology's sizing
# corner, at the least cascode bias branch and then the least feed ratio of
# its lists at which its build succeeds. A small tail leaves the cascode
# gate diodes too little current to reach their gate voltages, so the
# branch grows by bias units until they do.
proc sisamp::ota::geometry {topology tables choice network} {
    set fixed [set ${topology}::fixed]
    set tables [dict get $tables [dict get $fixed sizing_corner]]
    foreach branch [dict get $fixed cascode_bias_units] {
        foreach ratio [dict get $fixed feed_ratios] {
            if {![catch {${topology}::build $tables $choice $branch $ratio $network} geometry]} {
                return $geometry
            }
        }
    }
    error $geometry
}

# Results and figures of a geometry at every corner of the specification.
proc sisamp::ota::corners {topology spec tables geometry vref mim} {
    set figures [dict create]
    set results [dict create]
    foreach corner [dict get $spec corners] {
        set result [${topology}::evaluate $spec [dict get $tables $corner] [dict get $spec corner_defs $corner] \
            $geometry $vref [dict get $mim cf_units] $mim]
        dict set results $corner $result
        dict set figures $corner [dict get $result figures]
    }
    return [list $results $figures]
}

# The least Cin count whose closed-loop gain holds the lower gain row with
# its margin and the prediction's band at every corner. The gain is Cin/Cf over 1 + 1/(A beta), with
# beta = Cf/(Cin + Cf + Cp), so Cin >= G (Cf A + Cf + Cp)/(A - G) for a
# gain G; neither A nor Cp depends on Cin.
proc sisamp::ota::cin_units {spec figures mim} {
    variable gain_band_db
    set margins [dict get $spec margins]
    set floor [expr {[dict get $spec gain_db] - [dict get $spec gain_tol_db] + [dict get $margins gain_db]
        + $gain_band_db}]
    set gain [expr {pow(10, $floor / 20.0)}]
    set least 1
    dict for {corner values} $figures {
        set open [expr {pow(10, [dict get $values open_loop_db] / 20.0)}]
        if {$open <= $gain} {
            error [format "open-loop gain %.1f dB at %s is under the gain row" [dict get $values open_loop_db] $corner]
        }
        set cf [dict get $values cf_pf]
        set cp [dict get $values cp_pf]
        set unit [expr {[dict get $values cin_pf] / [dict get $mim cin_units]}]
        set cin [expr {$gain * ($cf * $open + $cf + $cp) / ($open - $gain)}]
        set least [expr {max($least, int(ceil($cin / $unit - 1e-9)))}]
    }
    return $least
}

# The f_H row's limit in kHz, with the specification's margin.
proc sisamp::ota::f_high_limit {spec} {
    return [expr {[lindex [dict get $spec band_hz] 1] / 1e3 * (1 + [dict get $spec margins f_high_pct] / 100.0)}]
}

# A first tail current in uA from the f_H row by hand: gm1 = 2 pi f_H C_L /
# beta, with beta near Cf/(Cin + Cf) and C_L the load, Cf and the wiring,
# carried by two halves at the pair's gm/ID.
proc sisamp::ota::first_tail {spec choice mim} {
    variable network
    set cf [expr {[dict get $mim cf_units] * [sisamp::amplifier::unit_capacitance $mim typ]}]
    set gain [expr {pow(10, [dict get $spec gain_db] / 20.0)}]
    set load [expr {[dict get $spec load_pf] * 1e-12 + $cf + $sisamp::amplifier::output_wiring_f}]
    set gm [expr {2 * acos(-1) * [f_high_limit $spec] * 1e3 * $load * (1 + $gain)}]
    return [expr {2 * $gm / [dict get $choice pair_gm_over_id] * 1e6}]
}

# Geometry, results and figures of one choice at a tail current, with the
# Cin count set from the figures.
proc sisamp::ota::assess {topology spec tables choice network mim vref} {
    set geometry [geometry $topology $tables $choice $network]
    lassign [corners $topology $spec $tables $geometry $vref $mim] results figures
    set least [cin_units $spec $figures $mim]
    if {$least != [dict get $mim cin_units]} {
        dict set mim cin_units $least
        lassign [corners $topology $spec $tables $geometry $vref $mim] results figures
    }
    return [list $geometry $mim $results $figures]
}

# The noise row's limit in uV, with the specification's margin.
proc sisamp::ota::noise_limit {spec} {
    return [expr {[dict get $spec noise_max_uv] * (1 - [dict get $spec margins noise_pct] / 100.0)}]
}

# The factor by which the tail must grow for the f_H and noise rows at their
# worst corners: gm1 follows the tail, and so does the pair's width at its
# gm/ID, so f_H rises with the tail and the noise power falls with it.
proc sisamp::ota::tail_scale {spec figures} {
    variable tail_band
    set f_high [lindex [worst $figures f_high_khz min] 0]
    set noise [lindex [worst $figures noise_uv max] 0]
    set f_aim [expr {[f_high_limit $spec] * (1 + $tail_band / 2)}]
    set noise_aim [expr {[noise_limit $spec] * (1 - $tail_band / 4)}]
    set scale [expr {max($f_aim / $f_high, pow($noise / $noise_aim, 2))}]
    set met [expr {$f_high >= [f_high_limit $spec] && $noise <= [noise_limit $spec]}]
    return [list $scale $met [expr {$met && $scale >= 1 - $tail_band}]]
}

# The least tail current that meets the f_H and noise rows at their worst
# corners. The first passes size the devices again at each tail; the later
# ones keep them and trim the bias, because a finger count that is rounded
# again can step f_H by more than the band that the search aims for. The
# current row then judges the tail. A tail is held at twice the current
# budget, where the candidate is evaluated once and left to its rows.
proc sisamp::ota::solve_tail {topology spec tables choice network mim vref} {
    variable tail_passes
    set tail [first_tail $spec $choice $mim]
    set budget [dict get $spec current_max_ua]
    lassign $tail_passes rebuilt trimmed
    set kept ""
    for {set pass 0} {$pass < $rebuilt} {incr pass} {
        set capped [expr {$tail > 2 * $budget}]
        if {$capped} {
            set tail [expr {2 * $budget}]
        }
        dict set choice tail_ua [format %.6g $tail]
        set found [assess $topology $spec $tables $choice $network $mim $vref]
        lassign [tail_scale $spec [lindex $found 3]] scale met done
        if {$done || ($capped && $scale > 1)} {
            return $found
        }
        if {$met} {
            set kept [list $found $scale]
        }
        set tail [expr {$tail * $scale}]
    }

    # A finger count that steps between passes can leave the tail swinging
    # about a row, so the trim starts from the last sizing that met both
    # rows, where there is one.
    if {$kept ne ""} {
        lassign $kept found scale
    }
    lassign $found geometry mim results figures
    for {set pass 0} {$pass < $trimmed} {incr pass} {
        dict set geometry ibias_a [expr {[dict get $geometry ibias_a] * $scale}]
        lassign [corners $topology $spec $tables $geometry $vref $mim] next_results next_figures
        lassign [tail_scale $spec $next_figures] next_scale met done
        if {$kept ne "" && !$met} {
            break
        }
        set results $next_results
        set figures $next_figures
        set scale $next_scale
        if {$done} {
            break
        }
    }
    if {$kept ne "" && !$met} {
        dict set geometry ibias_a [expr {[dict get $geometry ibias_a] / $scale}]
    }
    return [list $geometry $mim $results $figures]
}

# Geometry, results and figures of a choice, at its own tail_ua or at the
# tail that the rows ask for.
proc sisamp::ota::sized {topology spec tables choice network mim vref} {
    if {[dict exists $choice tail_ua]} {
        return [assess $topology $spec $tables $choice $network $mim $vref]
    }
    return [solve_tail $topology $spec $tables $choice $network $mim $vref]
}

# The specification's designed high-pass corner, or else the middle of the
# plan's resistance window at the typical Cf with a tolerance that spans it,
# as the keys that sisamp::highpass::tune reads.
proc sisamp::ota::corner_target {spec mim} {
    if {[dict exists $spec high_pass_hz]} {
        return $spec
    }
    set pi [expr {acos(-1)}]
    set cf [expr {[dict get $mim cf_units] * [sisamp::amplifier::unit_capacitance $mim typ]}]
    set low [expr {1 / (2 * $pi * $sisamp::amplifier::resistance_high * $cf)}]
    set high [expr {1 / (2 * $pi * $sisamp::amplifier::resistance_low * $cf)}]
    dict set spec high_pass_hz [expr {($low + $high) / 2}]
    dict set spec high_pass_tol_pct [expr {90.0 * ($high - $low) / ($high + $low)}]
    return $spec
}

# A geometry whose bias chain is tuned to the corner target at its IBIAS.
# The chain's sink is tried at each table width, narrowest first, and the
# first setting whose replicas keep their least gate area is taken; a
# setting that does not stands in only when no width gives one that does.
proc sisamp::ota::tuned {spec tables geometry vref mim} {
    set target [corner_target $spec $mim]
    set network [dict get $geometry network]
    set ota [dict filter [dict get $geometry devices] script {name device} {
        expr {[dict get $device cell] eq "biopot_ota"}
    }]
    set fallback ""
    set failure ""
    foreach width [lsort -real $sisamp::tables::widths_um] {
        dict set network chain_sink_w_um [format %g $width]
        if {[catch {sisamp::highpass::tune $tables $target $network $ota [dict get $geometry ibias_a] $vref $mim} found]} {
            set failure $found
            continue
        }
        set area [expr {[dict get $found replica_units] * [dict get $found pseudo_w_um] * [dict get $found replica_l_um]}]
        if {$area >= $sisamp::highpass::replica_area_um2} {
            set fallback $found
            break
        }
        if {$fallback eq ""} {
            set fallback $found
        }
    }
    if {$fallback eq ""} {
        error $failure
    }
    dict set geometry network $fallback
    dict set geometry devices [dict merge $ota [network_devices $fallback]]
    return $geometry
}

# The network of a choice with its chain tuned at the tail that the f_H row
# asks for by hand, so that the tail search starts from a working chain.
proc sisamp::ota::chain_for {topology spec tables choice network mim vref} {
    if {![dict exists $choice tail_ua]} {
        dict set choice tail_ua [format %.6g [first_tail $spec $choice $mim]]
    }
    set geometry [geometry $topology $tables $choice $network]
    return [dict get [tuned $spec $tables $geometry $vref $mim] network]
}

# One candidate of a topology at every corner. A choice without tail_ua
# takes its tail current from the f_H and noise rows. Returns its rows and figures, or
# its error.
proc sisamp::ota::candidate {topology spec tables choice} {
    variable network
    set mim [dict create unit_w_um [dict get $network unit_w_um] unit_l_um [dict get $network unit_l_um]]
    set ratio [expr {round(pow(10, [dict get $spec gain_db] / 20.0))}]
    set cf_units [dict get $choice cf_units]
    dict set mim cf_units $cf_units
    dict set mim cin_units [expr {$ratio * $cf_units}]
    set vref [dict get $choice vref_v]
    set local $network
    if {[dict exists $choice replica_units]} {
        dict set local replica_units [dict get $choice replica_units]
    }
    if {[catch {
        if {[dict exists $spec high_pass_hz]} {
            set local [chain_for $topology $spec $tables $choice $local $mim $vref]
        }
        set tune [dict exists $spec high_pass_hz]
        if {[catch {sized $topology $spec $tables $choice $local $mim $vref} found]} {
            if {$tune} {
                error $found
            }
            # A small IBIAS can leave the plan's chain under the leakage of
            # its devices, so it is tuned into the plan's window instead.
            set local [chain_for $topology $spec $tables $choice $local $mim $vref]
            set found [sized $topology $spec $tables $choice $local $mim $vref]
            set tune 1
        }
        lassign $found geometry mim results figures
        if {$tune} {
            set geometry [tuned $spec $tables $geometry $vref $mim]
            lassign [corners $topology $spec $tables $geometry $vref $mim] results figures
        }
    } message]} {
        return [dict create choice $choice error $message]
    }
    set units [dict get [set ${topology}::fixed] tail_units]
    set rows [rows $spec $figures $vref]
    return [dict create choice $choice geometry $geometry mim $mim results $results figures $figures \
        tail_ua [expr {[dict get $geometry ibias_a] * $units * 1e6}] \
        rows $rows binding [shortfall $rows binding] own [shortfall $rows own] \
        current_ua [lindex [worst $figures current_ua max] 0] \
        area_um2 [area [dict get $geometry devices] $mim $cf_units]]
}

# Figures that the chosen point would have under each planted fault: the
# input pair's width halved, and the Cf count doubled with the Cin count
# kept. The planted fault halves the pair's finger width, which no table
# holds, so the forecast halves its finger count instead.
proc sisamp::ota::forecast {topology spec tables best} {
    set vref [dict get $best choice vref_v]
    set geometry [dict get $best geometry]
    set mim [dict get $best mim]
    set halved $geometry
    foreach name {M1 M2} {
        set count [expr {max(1, round([dict get $geometry devices $name fingers] / 2.0))}]
        dict set halved devices $name fingers $count
    }
    set doubled $mim
    dict set doubled cf_units [expr {2 * [dict get $mim cf_units]}]
    set forecasts [dict create]
    foreach {fault variant cf_mim} [list pair_w_halved $halved $mim cf_doubled $geometry $doubled] {
        set figures [dict create]
        foreach corner [dict get $spec corners] {
            set result [${topology}::evaluate $spec [dict get $tables $corner] [dict get $spec corner_defs $corner] \
                $variant $vref [dict get $cf_mim cf_units] $cf_mim]
            dict set figures $corner [dict get $result figures]
        }
        dict set forecasts $fault [dict create figures $figures rows [rows $spec $figures $vref]]
    }
    return $forecasts
}

# Cells, own instances and capacitors of biopot_amp around this OTA. The
# feedback network is a cell of its own beside the OTA, so that the loop bench
# can break the loop at OUT between them.
proc sisamp::ota::structure {mim} {
    set cells [dict create \
        biopot_ota {ports {INN INP OUT IBIAS VDD VSS}} \
        biopot_mim {ports {INN INP XN XP OUT VREF}} \
        biopot_pres {ports {XN XP OUT VREF IBIAS RST VDD VSS}} \
        biopot_amp {ports {VDD VSS INP INN OUT VREF IBIAS RST}}]
    set instances [dict create \
        XOTA {cell biopot_amp of biopot_ota nets {XN XP OUT IBIAS VDD VSS}} \
        XMIM {cell biopot_amp of biopot_mim nets {INN INP XN XP OUT VREF}} \
        XPRES {cell biopot_amp of biopot_pres nets {XN XP OUT VREF IBIAS RST VDD VSS}}]
    set cin [dict get $mim cin_units]
    set cf [dict get $mim cf_units]
    set capacitors [dict create \
        CINN [list cell biopot_mim role "input capacitor" top XN bottom INN units $cin] \
        CFN [list cell biopot_mim role "feedback capacitor" top XN bottom OUT units $cf] \
        CINP [list cell biopot_mim role "input capacitor" top XP bottom INP units $cin] \
        CFP [list cell biopot_mim role "feedback capacitor" top XP bottom VREF units $cf]]
    return [list $cells $instances $capacitors]
}

# Bias chain of the pseudo-resistor replicas, from the IBIAS diode's gate
# voltage. Sets MQ1 to MQ6 in the operating point and returns the replica
# current, the pseudo-resistor figures and the chain's nodes.
proc sisamp::ota::chain {tables network devices opName vbn vdd vref ut} {
    upvar 1 $opName op
    foreach name {MQ1 MQ2 MQ4 MQ5} {
        set $name [parts $tables $devices $name]
    }
    set q1 [expr {$vdd - 0.6}]
    set gref [expr {$vref - 0.4}]
    for {set step 0} {$step < 3} {incr step} {
        dict set op MQ1 [sisamp::device::at {*}$MQ1 $vbn $q1 0]
        dict set op MQ2 [sisamp::device::biased {*}$MQ2 [dict get $op MQ1 id_a] diode 0]
        set q1 [expr {$vdd - [dict get $op MQ2 vgs_v]}]
        set vsg_q [dict get $op MQ2 vgs_v]
        dict set op MQ3 [sisamp::amplifier::narrow $tables $network [dict get $devices MQ3] $vsg_q 0.9 $ut]
        dict set op MQ4 [sisamp::device::biased {*}$MQ4 [dict get $op MQ3 id_a] diode 0]
        dict set op MQ3 [sisamp::amplifier::narrow $tables $network [dict get $devices MQ3] $vsg_q \
            [expr {$vdd - [dict get $op MQ4 vgs_v]}] $ut]
        dict set op MQ5 [sisamp::device::at {*}$MQ5 [dict get $op MQ4 vgs_v] [expr {max($gref, 0.025)}] 0]
        set replica_current [dict get $op MQ5 id_a]
        set pseudo [sisamp::amplifier::pseudo $tables $network $replica_current]
        set gref [expr {$vref - [dict get $pseudo vsg_v]}]
    }
    dict set op MQ6 [dict get $op MQ5]
    return [dict create replica_current_a $replica_current pseudo $pseudo gref_v $gref q1_v $q1]
}

# Drain-current noise of one device over the band, from the noise table at
# its L and current density.
proc sisamp::ota::drain_part {tables devices op name low high} {
    lassign [parts $tables $devices $name] table length width
    set current [dict get $op $name id_a]
    set noise [sisamp::device::cached sisamp::lookup::noise $table $length [format %.4g [expr {$current / $width}]]]
    return [sisamp::amplifier::drain_noise $noise [dict get $op $name] $width $length $low $high]
}

# Figures of one corner from the OTA's small-signal figures, its supply
# current, output swing and VREF bounds, and the network around it.
proc sisamp::ota::figures {spec tables corner network mim cf_units vref ota chain current top bottom low_bounds high_bounds headroom} {
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set ut [sisamp::device::thermal_voltage $temp]
    set pi [expr {acos(-1)}]
    set unit [sisamp::amplifier::unit_capacitance $mim [dict get $corner cap]]
    set cf [expr {$cf_units * $unit}]
    set cin [expr {[dict get $mim cin_units] * $unit}]
    set loop [sisamp::amplifier::loop $spec $ota $cin $cf]
    set pseudo [dict get $chain pseudo]
    set resistance [dict get $pseudo resistance_ohm]
    set noise [sisamp::amplifier::noise $spec $ota $loop $cin $resistance $temp]
    set switch_ohm [sisamp::amplifier::switch_on $tables $network $vref]
    set conductance [expr {[sisamp::amplifier::leakage $network $pseudo] / $sisamp::amplifier::input_offset_v}]
    set offset_gain [expr {1 + $resistance * $conductance}]
    set rectified [sisamp::amplifier::rectified $tables $network [dict get $pseudo vsg_v] \
        [expr {[dict get $spec swing_pk_v] / 2}]]
    set found [dict create \
        gain_db [dict get $loop gain_db] \
        f_high_khz [expr {[dict get $loop f_high_hz] / 1e3}] \
        f_low_hz [expr {1 / (2 * $pi * $resistance * $cf)}] \
        noise_uv [dict get $noise noise_uv] \
        current_ua [expr {$current * 1e6}] \
        phase_margin_deg [dict get $loop phase_margin_deg] \
        open_loop_db [dict get $loop open_loop_db] \
        swing_up_v [expr {$top - $vref}] \
        swing_down_v [expr {$vref - $bottom}] \
        swing_up_low_supply_v [expr {$top - $vref - ($vdd - [dict get $spec vdd_min_v])}] \
        vref_low_v [tcl::mathfunc::max {*}$low_bounds] \
        vref_high_v [tcl::mathfunc::min {*}$high_bounds] \
        headroom_v [tcl::mathfunc::min {*}[dict values $headroom]] \
        resistance_ohm $resistance \
        switch_ms [expr {$switch_ohm * ($cin + $cf + [dict get $loop cp_f]) * 1e3}] \
        offset_gain $offset_gain \
        offset_sigma_mv [expr {[dict get $ota offset_sigma_v] * 1e3}] \
        baseline_forecast_mv [expr {3 * [dict get $ota offset_sigma_v] * $offset_gain * 1e3}] \
        rectified_fa [expr {$rectified * 1e15}] \
        rectified_limit_fa [expr {[dict get $network rectified_share] * 2 * $ut / $resistance * 1e15}] \
        current_sigma_ua [expr {[dict get $ota current_sigma_a] * 1e6}] \
        current_spread_ua [expr {($current + 3 * [dict get $ota current_sigma_a]) * 1e6}] \
        noise_ota_uv [dict get $noise ota_uv] \
        noise_pseudo_uv [dict get $noise pseudo_uv] \
        beta [dict get $loop beta] \
        cp_pf [expr {[dict get $loop cp_f] * 1e12}] \
        cin_pf [expr {$cin * 1e12}] \
        cf_pf [expr {$cf * 1e12}] \
        replica_current_a [dict get $chain replica_current_a] \
        replica_vsg_v [dict get $pseudo vsg_v]]
    if {[dict exists $spec high_pass_hz]} {
        dict set found thd_pct [sisamp::highpass::row_thd $tables $network $pseudo $cf $spec]
    }
    return $found
}

# The pfet_01v8_lvt cascode mirror M5 to M8 on a branch current, with OUT at
# VREF. Sets the four in the operating point and returns the mirror node and
# the cascodes' source node.
proc sisamp::ota::mirror_side {tables devices opName current vdd vcp vref load_vsd} {
    upvar 1 $opName op
    foreach name {M5 M6 M7} {
        set $name [parts $tables $devices $name]
    }
    for {set step 0} {$step < 4} {incr step} {
        dict set op M7 [sisamp::device::biased {*}$M7 $current [expr {max($load_vsd, 0.025)}] 0]
        set mirror [expr {$vdd - [dict get $op M7 vgs_v]}]
        dict set op M5 [sisamp::device::biased {*}$M5 $current 0.3 $load_vsd]
        set upper [expr {$vcp + [dict get $op M5 vgs_v]}]
        set load_vsd [expr {max($vdd - $upper, 0.0)}]
    }
    if {$load_vsd <= 0} {
        error "the pfet cascode leaves the loads no VSD"
    }
    dict set op M5 [sisamp::device::biased {*}$M5 $current [expr {max($upper - $vref, 0.025)}] $load_vsd]
    dict set op M6 [sisamp::device::biased {*}$M6 $current [expr {max($upper - $mirror, 0.025)}] $load_vsd]
    dict set op M8 [dict get $op M7]
    return [list $mirror $upper]
}

# Margin of each device over the VDS that it must keep: VDSsat for a bias
# device, and the larger of VDSsat plus the saturation margin and 4 UT for a
# device in the signal path.
proc sisamp::ota::headroom {op names signal ut} {
    variable saturation_margin_v
    set margins [dict create]
    foreach name $names {
        set vds [dict get $op $name vds_v]
        set vdsat [dict get $op $name vdsat_v]
        if {$name in $signal} {
            set needed [expr {max($vdsat + $saturation_margin_v, 4 * $ut)}]
        } else {
            set needed $vdsat
        }
        dict set margins $name [expr {$vds - $needed}]
    }
    return $margins
}

# Threshold mismatch sigma of one device of the sizing, in V.
proc sisamp::ota::mismatch {device} {
    variable pelgrom_v_um
    set area [expr {[width $device] * [dict get $device length_um]}]
    return [expr {[dict get $pelgrom_v_um [dict get $device model]] / sqrt($area)}]
}

# Input offset sigma of the OTA: each matched pair given by one of its
# devices, its threshold difference referred to the input by its gm over gm1.
proc sisamp::ota::offset_sigma {devices op names} {
    set gm1 [dict get $op M1 gm_s]
    set sum 0.0
    foreach name $names {
        set ratio [expr {[dict get $op $name gm_s] / $gm1}]
        set sum [expr {$sum + 2 * pow([mismatch [dict get $devices $name]] * $ratio, 2)}]
    }
    return [expr {sqrt($sum)}]
}

# Sigma of a mirrored current: the threshold difference between the
# reference devices and the copies that carry the current, times gm/ID of
# the reference. The copies of a large count average their own mismatch.
proc sisamp::ota::mirror_sigma {devices op reference copies current} {
    set unit [dict get $devices $reference]
    set sigma [mismatch $unit]
    set copy [mismatch [dict get $devices $copies]]
    set difference [expr {sqrt($sigma * $sigma + $copy * $copy)}]
    return [expr {$current * [dict get $op $reference gm_over_id_per_v] * $difference}]
}

# gm/ID of a table's device at levels of inversion, gm/ID n UT with n = 1.3
# as in sisamp::device::region, at the table's temperature, to 1/V.
proc sisamp::ota::inversion {table levels} {
    set temp [dict get [sisamp::lookup::section $table conditions] temp_c]
    set ut [sisamp::device::thermal_voltage $temp]
    return [lmap level $levels {expr {round($level / (1.3 * $ut))}}]
}

# The input pair's gm that puts f_H on its row, by the hand estimate of
# first_tail.
proc sisamp::ota::gm_needed {spec cf_units} {
    variable network
    set mim [dict create unit_w_um [dict get $network unit_w_um] unit_l_um [dict get $network unit_l_um] \
        cf_units $cf_units]
    return [expr {[first_tail $spec {pair_gm_over_id 1} $mim] / 2 * 1e-6}]
}

# Lengths of a table at which a matched pair of devices, at a gm/ID and
# carrying the current that gm1 asks of the pair at its own gm/ID, adds no
# more flicker noise at the input than a share of the noise row: count L of
# the table from one step under the least such L. The step under is kept
# because the hand gm1 leaves out Cp and so overstates the flicker. The
# pair's gm over gm1 refers its noise to the input.
proc sisamp::ota::flicker_lengths {spec table gm1 pair_ratio ratio share count vds vsb} {
    lassign [dict get $spec band_hz] low high
    set budget [expr {[dict get $spec noise_max_uv] * (1 - [dict get $spec margins noise_pct] / 100.0) * 1e-6}]
    set gain [expr {pow(10, [dict get $spec gain_db] / 20.0)}]
    set noise_gain [expr {1 + 1 / $gain}]
    set current [expr {$gm1 / $pair_ratio}]
    set grid [lsort -real [dict get [sisamp::lookup::section $table dc] l_um]]
    set found {}
    foreach length $grid {
        if {[catch {
            set point [sisamp::device::cached sisamp::lookup::at_gm_over_id $table $length $ratio $vds $vsb]
            set density [dict get $point id_per_w_a_per_um]
            set width [expr {$current / $density}]
            set noise [sisamp::device::cached sisamp::lookup::noise $table $length [format %.4g $density]]
            set part [sisamp::amplifier::drain_noise $noise [dict create id_a $current gm_s [expr {$ratio * $current}]] \
                $width $length $low $high]
        }]} {
            continue
        }
        set input [expr {2 * [dict get $part flicker_a2] / ($gm1 * $gm1) * $noise_gain * $noise_gain}]
        if {$input <= $share * $budget * $budget} {
            lappend found $length
        }
    }
    if {![llength $found]} {
        return [lrange $grid end-[expr {$count - 1}] end]
    }
    set first [expr {max(0, [lsearch -exact -real $grid [lindex $found 0]] - 1)}]
    return [lrange $grid $first [expr {$first + $count - 1}]]
}

# VREF candidates as fractions of the supply, to 50 mV.
proc sisamp::ota::vref_list {spec fractions} {
    return [lmap fraction $fractions {
        format %.2f [expr {round([dict get $spec vdd_v] * $fraction / 0.05) * 0.05}]
    }]
}

# Cf counts whose Cin count at the specification's gain stays within most.
proc sisamp::ota::cf_list {spec counts most} {
    set ratio [expr {round(pow(10, [dict get $spec gain_db] / 20.0))}]
    set kept [lmap count $counts {expr {$ratio * $count <= $most ? $count : [continue]}}]
    if {![llength $kept]} {
        error [format "ota: a gain of %s dB asks for %d Cin units to one Cf unit, more than the %d of the array" \
            [dict get $spec gain_db] $ratio $most]
    }
    return $kept
}

# Every choice of a set of lists, refused when their product passes the
# sweep's fixed bound.
proc sisamp::ota::bounded {lists} {
    variable most_candidates
    set count 1
    dict for {name values} $lists {
        set count [expr {$count * [llength $values]}]
    }
    if {$count > $most_candidates} {
        error "ota: the lists give $count candidates, more than the bound of $most_candidates"
    }
    return [combinations $lists]
}

# Every candidate of a topology's lists evaluated in order, the best by the
# shared ranking. Returns the best, or an error that gives the reason of
# each candidate that could not be evaluated.
proc sisamp::ota::search {topology spec tables lists {progress ""}} {
    set all [bounded $lists]
    set best ""
    set count 0
    set reasons [dict create]
    set name [namespace tail $topology]
    foreach trial $all {
        incr count
        if {$progress ne "" && ($count % 50 == 0 || $count == [llength $all])} {
            {*}$progress "$name $count/[llength $all]"
        }
        set result [candidate $topology $spec $tables $trial]
        if {[dict exists $result error]} {
            dict lappend reasons [dict get $result error] $count
            continue
        }
        if {$best eq "" || [better $result $best]} {
            set best $result
        }
    }
    if {$best eq ""} {
        set lines [lmap {reason numbers} $reasons {
            format "  %d candidates (first %d): %s" [llength $numbers] [lindex $numbers 0] $reason
        }]
        error "$name: no candidate could be evaluated\n[join $lines \n]"
    }
    dict set best evaluated $count
    dict set best unevaluated [tcl::mathop::+ 0 {*}[lmap numbers [dict values $reasons] {llength $numbers}]]
    dict set best status [expr {[dict get $best binding] > 0 ? "infeasible" : ([dict get $best own] > 0 ? "own rows short" : "feasible")}]
    return $best
}
