package require Tcl 8.6
package provide sisamp::amplifier 0.1
package require sisamp::lookup
package require sisamp::device
package require sisamp::models

namespace eval sisamp::amplifier {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1)}]

    # Allowances for wiring at the OTA inputs and at OUT, until
    # `sisamp size --parasitics` reads them from an extraction.
    variable input_wiring_f 0.3e-12
    variable output_wiring_f 0.3e-12

    # The pseudo-resistor window of the plan, and the input offset across
    # which the junctions on an OTA input are read as a conductance (the
    # input_dc row's bound).
    variable resistance_low 1e12
    variable resistance_high 1e13
    variable input_offset_v 0.005

    # drain voltage of a replica copy, where it is saturated
    variable replica_vsd_v 0.3
}

# Area capacitance and edge growth of cap_mim_m3_1 at a passive corner, read
# from the kit's parameter files.
proc sisamp::amplifier::mim_parameters {cap} {
    set name [dict get {typ nom high high low low} $cap]
    set path [file join [file dirname [sisamp::models::library]] continuous parameters_cap_$name.spice]
    if {[catch {open $path r} channel]} {
        error "amplifier: cannot read the MIM parameters in $path"
    }
    set text [read $channel]
    close $channel
    set found {}
    foreach {parameter key} {sw_cap_mim_ca area_f_per_um2 sw_cap_mim_dw growth_m} {
        if {![regexp "param $parameter = \\{(\[-+0-9.eE\]+)\\+corner_factor\\*(\[-+0-9.eE\]+)\\}" $text -> base shift]} {
            error "amplifier: no $parameter in $path"
        }
        dict set found $key [expr {$base + $shift}]
    }
    return $found
}

# The kit's subcircuit takes W and L in um, so the area capacitance is in
# F/um^2, and the growth, given in m, is added to each side in um.
proc sisamp::amplifier::unit_capacitance {mim cap} {
    set parameters [sisamp::device::cached sisamp::amplifier::mim_parameters $cap]
    set growth_um [expr {[dict get $parameters growth_m] * 1e6}]
    set w [expr {[dict get $mim unit_w_um] + $growth_um}]
    set l [expr {[dict get $mim unit_l_um] + $growth_um}]
    return [expr {[dict get $parameters area_f_per_um2] * $w * $l}]
}

# flicker and thermal noise of a device over the band, as drain current
# noise power in A^2
proc sisamp::amplifier::drain_noise {noise point width length low high} {
    set thermal [expr {[dict get $noise thermal_over_id_a_per_hz] * [dict get $point id_a] * ($high - $low)}]
    set exponent [dict get $noise flicker_exponent]
    set reference [dict get $noise flicker_hz]
    set coefficient [expr {[dict get $noise flicker_k_v2_um2] / ($width * $length) * pow($reference, $exponent - 1)}]
    if {abs($exponent - 1) < 1e-6} {
        set integral [expr {log($high / $low)}]
    } else {
        set integral [expr {(pow($high, 1 - $exponent) - pow($low, 1 - $exponent)) / (1 - $exponent)}]
    }
    set gm [dict get $point gm_s]
    return [dict create thermal_a2 $thermal flicker_a2 [expr {$gm * $gm * $coefficient * $integral}]]
}

# Figures of the closed loop from the OTA's small-signal figures and the
# capacitors of one corner.
proc sisamp::amplifier::loop {spec ota cin cf} {
    variable pi
    variable input_wiring_f
    variable output_wiring_f
    set cp [expr {[dict get $ota input_capacitance_f] + $input_wiring_f}]
    set beta [expr {$cf / ($cin + $cf + $cp)}]
    set load [expr {[dict get $spec load_pf] * 1e-12 + $cf * (1 - $beta) + $output_wiring_f \
        + [dict get $ota output_capacitance_f]}]
    set gm [dict get $ota gm_s]
    set open_loop [expr {$gm * [dict get $ota output_resistance_ohm]}]
    set ideal [expr {$cin / $cf}]
    set gain [expr {$ideal / (1 + 1 / ($open_loop * $beta))}]
    set f_high [expr {$gm * $beta / (2 * $pi * $load)}]
    set phase 90.0
    foreach pole [dict get $ota poles_hz] {
        set phase [expr {$phase - atan($f_high / $pole) * 180 / $pi}]
    }
    foreach zero [dict get $ota zeros_hz] {
        set phase [expr {$phase + atan($f_high / $zero) * 180 / $pi}]
    }
    return [dict create beta $beta cp_f $cp load_f $load open_loop_db [expr {20 * log10($open_loop)}] \
        gain_db [expr {20 * log10($gain)}] f_high_hz $f_high phase_margin_deg $phase \
        noise_gain [expr {($cin + $cf + $cp) / $cin}]]
}

# Input-referred noise over the band: the OTA's output current noise over
# gm1 squared, times the noise gain squared, and the current noise of both
# pseudo-resistors through Cin.
proc sisamp::amplifier::noise {spec ota loop cin resistance temp_c} {
    variable boltzmann
    variable pi
    lassign [dict get $spec band_hz] low high
    set gm [dict get $ota gm_s]
    set ota_v2 [expr {[dict get $ota output_noise_a2] / ($gm * $gm) * pow([dict get $loop noise_gain], 2)}]
    set kelvin [expr {$temp_c + 273.15}]
    set pseudo_v2 [expr {2 * 4 * $boltzmann * $kelvin / $resistance / (4 * $pi * $pi * $cin * $cin) \
        * (1.0 / $low - 1.0 / $high)}]
    return [dict create noise_uv [expr {sqrt($ota_v2 + $pseudo_v2) * 1e6}] \
        ota_uv [expr {sqrt($ota_v2) * 1e6}] pseudo_uv [expr {sqrt($pseudo_v2) * 1e6}]]
}

# Pseudo-resistors and their replica bias at one corner. The replica is a
# set of diode-connected copies of a pfet_01v8 of the pseudo-resistor's width
# and a shorter L, at the current of the bias chain. Its source-gate voltage
# is read from the pseudo-resistor table at a VSD of 0.3 V, where the
# copies are saturated. The shorter L gives each copy several times
# the channel current of a pseudo-resistor device for the same drain
# junction, which at 50 C would otherwise take a fair part of the current.
proc sisamp::amplifier::pseudo {tables network replica_current} {
    variable input_offset_v
    set table [dict get $tables pseudo]
    set width [dict get $network pseudo_w_um]
    set length [dict get $network pseudo_l_um]
    set replica_length [dict get $network replica_l_um]
    set units [dict get $network replica_units]
    set per_unit [expr {$replica_current / $units}]
    set vsd $sisamp::amplifier::replica_vsd_v
    set low 0.0
    set high [lindex [dict get [sisamp::lookup::section $table pseudo] vsg_v] end]
    if {[replica_current $table $width $replica_length $high $vsd] < $per_unit} {
        error [format "amplifier: the replica current %.3g A a finger is beyond the pseudo-resistor table" $per_unit]
    }
    set vsg [sisamp::device::root [list apply {{table width length vsd gate} {
        expr {log([sisamp::amplifier::replica_current $table $width $length $gate $vsd])}
    }} $table $width $replica_length $vsd] [expr {log($per_unit)}] $low $high 40]
    set device [sisamp::lookup::resistance $table $width $length $vsg]
    set junction [dict get [sisamp::lookup::pseudo $table $width $length $vsg $input_offset_v] i_well_a]
    return [dict create vsg_v $vsg resistance_ohm [expr {2 * $device}] device_ohm $device \
        junction_a [expr {abs($junction)}]]
}

# Current that one replica finger draws from VREF: its channel and its drain
# junction to the well, which at 50 C is a fair part of a current of 0.1 pA.
proc sisamp::amplifier::replica_current {table width length vsg vsd} {
    set point [sisamp::lookup::pseudo $table $width $length $vsg $vsd]
    return [expr {abs([dict get $point i_source_a]) + abs([dict get $point i_well_a])}]
}

# Reset switch on the non-inverting input: a pfet_01v8_lvt from the OTA input
# to VREF with its gate pulled to VSS, so its source-gate voltage is VREF.
# R_on is read at the table's least VDS, which overstates it a little.
proc sisamp::amplifier::switch_on {tables network vref} {
    set table [sisamp::device::table_for $tables pfet_01v8_lvt [dict get $network switch_w_um]]
    set vds [lindex [dict get [sisamp::lookup::section $table dc] vds_v] 0]
    set width [expr {[dict get $network switch_w_um] * [dict get $network switch_fingers] * [dict get $network switch_copies]}]
    set point [sisamp::device::at $table [dict get $network switch_l_um] $width $vref $vds 0]
    return [expr {$vds / [dict get $point id_a]}]
}

# Current through the junctions on one OTA input, every one of them with
# VREF on its far side, with the input held the input offset bound away from
# VREF: the diffusions of the pseudo-resistor and of the open switch. Divided
# by that offset it is the junction conductance Gj. The open switch's channel
# is left out, because its gate sits at VDD, above the tables' VSG range; the
# input_dc row covers it in simulation.
proc sisamp::amplifier::leakage {network pseudo} {
    set width [expr {[dict get $network switch_w_um] * [dict get $network switch_fingers] * [dict get $network switch_copies]}]
    set diffusion [expr {[dict get $pseudo junction_a] * $width / [dict get $network pseudo_w_um]}]
    return [expr {$diffusion + [dict get $pseudo junction_a]}]
}

# Direct current that the middle node of one series pseudo-resistor carries
# into the VREF well of its input-side device, averaged over a sine on the
# node. The node sits halfway between the OTA input at VREF and OUT, so its
# amplitude is half the output's. The drain junction conducts forward on the
# half-cycle above VREF, so the mean does not cancel.
proc sisamp::amplifier::rectified {tables network vsg amplitude {steps 64}} {
    set table [dict get $tables pseudo]
    set width [dict get $network pseudo_w_um]
    set length [dict get $network pseudo_l_um]
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set vsd [expr {-$amplitude * sin(2 * $pi * ($step + 0.5) / $steps)}]
        set sum [expr {$sum + [dict get [sisamp::lookup::pseudo $table $width $length $vsg $vsd] i_well_a]}]
    }
    return [expr {abs($sum / $steps)}]
}

# A pfet_01v8 of the pseudo-resistor's width read from the pseudo-resistor
# table. The device tables are drawn at W = 10 um, and the kit's narrow bins
# carry several times more current per um in weak inversion, so the chain's
# narrow mirror is read here, and VDSsat is taken as 4 UT.
proc sisamp::amplifier::narrow {tables network device vsg vsd ut} {
    set table [dict get $tables pseudo]
    set width [dict get $device finger_width_um]
    set length [dict get $device length_um]
    set drain $vsd
    set point [sisamp::lookup::pseudo $table $width $length $vsg $drain]
    set step 0.005
    set above [sisamp::lookup::pseudo $table $width $length [expr {$vsg + $step}] $drain]
    set below [sisamp::lookup::pseudo $table $width $length [expr {$vsg - $step}] $drain]
    set copies [expr {[dict get $device fingers] * [dict get $device m]}]
    set id [expr {$copies * [dict get $point i_source_a]}]
    set gm [expr {$copies * ([dict get $above i_source_a] - [dict get $below i_source_a]) / (2 * $step)}]
    return [dict create id_a $id vgs_v $vsg vds_v $vsd vsb_v 0 vdsat_v [expr {4 * $ut}] \
        gm_s $gm gds_s [expr {$copies * [dict get $point gds_s]}] gm_over_id_per_v [expr {$gm / $id}] cgg_f 0.0]
}
