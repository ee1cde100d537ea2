package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::spec
package require sisamp::ota
package require sisamp::device

set default_spec [sisamp::spec::read $helpers::root specs/biopot_amp.spec]
set tables [sisamp::device::tables [file join $helpers::root build tables] [dict get $default_spec corners]]

proc shortfall_of {rows name corner} {
    foreach row $rows {
        if {[dict get $row row] eq $name && [dict get $row corner] eq $corner} {
            return [dict get $row shortfall]
        }
    }
    error "no row $name at $corner"
}

proc figures_with {changes} {
    set figures [dict create gain_db 40 f_high_khz 8 f_low_hz 0.1 noise_uv 5 current_ua 4.5 \
        phase_margin_deg 85 headroom_v 0.05 resistance_ohm 3e12 vref_low_v 0.7 vref_high_v 1.2 \
        swing_up_v 0.5 swing_up_low_supply_v 0.4 swing_down_v 0.35 switch_ms 0.001 \
        baseline_forecast_mv 5 rectified_fa 0.1 rectified_limit_fa 1 current_spread_ua 4.6]
    return [dict create tt [dict merge $figures $changes]]
}

proc rows_with {changes} {
    sisamp::ota::rows $::default_spec [figures_with $changes] 0.9
}

# saturation rule
test rows-1 {a signal-path device needs VDSsat plus 50 mV where that exceeds 4 UT} {
    set op {M1 {vds_v 0.250 vdsat_v 0.190} M7 {vds_v 0.2499 vdsat_v 0.200}}
    set margins [sisamp::ota::headroom $op {M1 M7} {M1 M7} 0.0267]
    list [format %.4f [dict get $margins M1]] [expr {[dict get $margins M7] < 0}]
} {0.0100 1}

test rows-2 {a signal-path device needs 4 UT where that exceeds VDSsat plus 50 mV} {
    set ut 0.0278
    set op [dict create M1 [dict create vds_v [expr {4 * $ut - 0.001}] vdsat_v 0.045] \
        M2 [dict create vds_v [expr {4 * $ut + 0.001}] vdsat_v 0.045]]
    set margins [sisamp::ota::headroom $op {M1 M2} {M1 M2} $ut]
    list [expr {[dict get $margins M1] < 0}] [expr {[dict get $margins M2] > 0}]
} {1 1}

test rows-3 {a bias device needs VDSsat alone} {
    set op {MB2 {vds_v 0.101 vdsat_v 0.100} MB4 {vds_v 0.099 vdsat_v 0.100}}
    set margins [sisamp::ota::headroom $op {MB2 MB4} {M1} 0.0267]
    list [expr {[dict get $margins MB2] > 0}] [expr {[dict get $margins MB4] < 0}]
} {1 1}

# own rows of the third review
test rows-4 {a baseline forecast just under 20 mV passes and just over fails} {
    list [shortfall_of [rows_with {baseline_forecast_mv 19.99}] baseline_mv tt] \
        [expr {[shortfall_of [rows_with {baseline_forecast_mv 20.01}] baseline_mv tt] > 0}]
} {0.0 1}

test rows-5 {a rectified current just under its limit passes and just over fails} {
    list [shortfall_of [rows_with {rectified_fa 0.999 rectified_limit_fa 1}] rectified_fa tt] \
        [expr {[shortfall_of [rows_with {rectified_fa 1.001 rectified_limit_fa 1}] rectified_fa tt] > 0}]
} {0.0 1}

test rows-6 {a current spread just under 5 uA passes and just over fails} {
    list [shortfall_of [rows_with {current_spread_ua 4.999}] current_spread_ua tt] \
        [expr {[shortfall_of [rows_with {current_spread_ua 5.001}] current_spread_ua tt] > 0}]
} {0.0 1}

test rows-7 {the own rows rank below the binding rows} {
    set rows [rows_with {baseline_forecast_mv 30 rectified_fa 5 current_spread_ua 5.2}]
    list [sisamp::ota::shortfall $rows binding] [expr {[sisamp::ota::shortfall $rows own] > 0}]
} {0.0 1}

test rows-7a {the rectified row is listed but adds to neither shortfall the ranking reads} {
    set rows [rows_with {rectified_fa 5}]
    list [sisamp::ota::shortfall $rows binding] [sisamp::ota::shortfall $rows own] \
        [expr {[shortfall_of $rows rectified_fa tt] > 0}]
} {0.0 0.0 1}

# Cin count
proc gain_figures {open_db} {
    dict create open_loop_db $open_db cf_pf 0.6 cp_pf 4.5 cin_pf 60.0
}

test rows-8 {the least Cin count holds 39.4 dB, the row's 39.3 dB and the prediction's 0.1 dB band, and one unit fewer does not} {
    set mim {cf_units 3 cin_units 300}
    set figures [dict create tt [gain_figures 66]]
    set least [sisamp::ota::cin_units $default_spec $figures $mim]

    # closed-loop gain by hand at that count and one fewer, 0.2 pF a unit
    set gains {}
    foreach count [list $least [expr {$least - 1}]] {
        set cin [expr {$count * 0.2}]
        set loop [expr {pow(10, 66 / 20.0) * 0.6 / ($cin + 0.6 + 4.5)}]
        lappend gains [expr {20 * log10($cin / 0.6 / (1 + 1 / $loop)) >= 39.4}]
    }
    list $least $gains
} {295 {1 0}}

test rows-9 {the worst corner sets the Cin count, whichever order the corners come in} {
    set mim {cf_units 3 cin_units 300}
    set a [sisamp::ota::cin_units $default_spec [dict create tt [gain_figures 66] ff_hot [gain_figures 60]] $mim]
    set b [sisamp::ota::cin_units $default_spec [dict create ff_hot [gain_figures 60] tt [gain_figures 66]] $mim]
    set low [sisamp::ota::cin_units $default_spec [dict create ff_hot [gain_figures 60]] $mim]
    list [expr {$a == $b}] [expr {$a == $low}]
} {1 1}

test rows-10 {an open-loop gain under the gain row is refused} {
    list [catch {sisamp::ota::cin_units $default_spec [dict create tt [gain_figures 39]] {cf_units 3 cin_units 300}} message] \
        [string match "*under the gain row*" $message]
} {1 1}

# mismatch sigmas
test rows-11 {a mirrored current spreads by gm/ID times the threshold difference} {
    set devices {
        MB1 {model nfet_01v8 finger_width_um 10 fingers 1 m 1 length_um 10}
        M0 {model nfet_01v8 finger_width_um 10 fingers 1 m 96 length_um 10}
    }
    set op {MB1 {gm_over_id_per_v 25}}
    set sigma [sisamp::ota::mirror_sigma $devices $op MB1 M0 4.8e-6]

    # 3.5 mV um over 10 um, and over 98 um for the 96 copies
    set hand [expr {4.8e-6 * 25 * sqrt(pow(3.5e-3 / 10, 2) + pow(3.5e-3 / sqrt(9600), 2))}]
    helpers::agrees $sigma $hand 1e-9
} 1

test rows-12 {the input offset adds each matched pair referred by its gm} {
    set devices {
        M1 {model nfet_01v8 finger_width_um 10 fingers 24 m 1 length_um 4}
        M7 {model pfet_01v8_lvt finger_width_um 10 fingers 1 m 1 length_um 4}
    }
    set op {M1 {gm_s 5e-5} M7 {gm_s 2e-5}}
    set sigma [sisamp::ota::offset_sigma $devices $op {M1 M7}]
    set pair [expr {sqrt(2) * 3.5e-3 / sqrt(960)}]
    set load [expr {sqrt(2) * 10.2e-3 / sqrt(40) * 0.4}]
    list [helpers::agrees $sigma [expr {hypot($pair, $load)}] 1e-9] [helpers::agrees $sigma $pair 0.5]
} {1 0}

# cascode gate diodes
test rows-13 {the unit diode stands at the least gate voltage at or above its target} {
    set table [sisamp::device::table_for [dict get $tables tt] pfet_01v8_lvt 0.5]
    lassign [sisamp::ota::unit_diode $table 0.5 1.1e-7 0.70 0 16] length count
    set at [dict get [sisamp::device::biased $table $length [expr {0.5 * $count}] 1.1e-7 diode 0] vgs_v]
    set more [dict get [sisamp::device::biased $table $length [expr {0.5 * ($count + 1)}] 1.1e-7 diode 0] vgs_v]
    list [expr {$at >= 0.70}] [expr {$count == 16 || $more < 0.70}]
} {1 1}

test rows-14 {a gate voltage that no diode of the unit reaches is refused} {
    set table [sisamp::device::table_for [dict get $tables tt] pfet_01v8_lvt 0.5]
    list [catch {sisamp::ota::unit_diode $table 0.5 1e-12 1.7 0 16} message] [string match "*no diode*" $message]
} {1 1}

# Second simulation of the rectified current: the input-side device of one
# series pseudo-resistor at ff_hot, its source and well at VREF, its gate at
# the replica's VSG below, and its drain, the middle node, driven by a 10 Hz
# sine of half the output swing. The mean current into the well over one
# period is the rectified current.
proc rectified_run {corner vsg amplitude} {
    set network $sisamp::ota::network
    set geometry [sisamp::models::geometry [dict get $network pseudo_w_um] 1]
    set deck [join [list "* rectified current of the input-side pseudo-resistor" \
        {*}[sisamp::models::cards $corner] ".temp [dict get $corner temp]" ".option gmin=1e-18" \
        "xa drain gate 0 well sky130_fd_pr__pfet_01v8 L=[dict get $network pseudo_l_um] $geometry" \
        "vw well 0 0" "vg gate 0 -$vsg" "vd drain 0 sin(0 $amplitude 10)" \
        .control "set num_threads=1" "tran 0.1m 0.2" "meas tran well_a avg i(vw) from=0.1 to=0.2" \
        "echo well_a = \$&well_a" .endc .end] \n]
    dict get [helpers::ngspice rectified $deck well_a] well_a
}

test rows-15 {the rectified current at ff_hot agrees with ngspice within 20 %, and fails its row} {
    set corner [dict get $default_spec corner_defs ff_hot]
    set amplitude [expr {[dict get $default_spec swing_pk_v] / 2}]
    set predicted [sisamp::amplifier::rectified [dict get $tables ff_hot] $sisamp::ota::network 0.34 $amplitude]
    set simulated [expr {abs([rectified_run $corner 0.34 $amplitude])}]
    set limit [expr {0.1 * 2 * [sisamp::device::thermal_voltage 50] / 3e12}]
    list [helpers::agrees $predicted $simulated 0.2] [expr {$predicted > $limit}]
} {1 1}
