package require Tcl 8.6
package provide sisamp::telescopic 0.1
package require sisamp::lookup
package require sisamp::device
package require sisamp::amplifier
package require sisamp::grid

namespace eval sisamp::telescopic {
    variable choices {
        pair_gm_over_id    {22 23 24}
        pair_length_um     {2 4 6}
        load_gm_over_id    {8 11 14}
        load_length_um     {2 4}
        ncascode_gm_over_id {23}
        ncascode_length_um {1 2}
        pcascode_gm_over_id {15}
        pcascode_length_um {1 2}
        tail_ua            {4.0 4.1 4.2 4.3 4.4 4.5 4.6 4.7 4.8}
        cf_units           {1 2 3}
        vref_v             {0.65 0.7 0.75 0.8 0.85 0.9 0.95}
        replica_units      {6 7 8 10 12 14}
    }

    # Choices that the search does not vary. The bias unit is one instance of
    # the tail, so IBIAS is the tail current over tail_units, and its width is
    # the tables' 10 um, because the kit's continuous model gives a narrow
    # device several times the current per um in weak inversion. Every mirror
    # ratio is a count of identical instances, because ngspice selects a
    # model bin by a device's total width, so that a device of many fingers
    # does not carry the current of as many single fingers.
    variable fixed {
        sizing_corner       tt
        bias_length_um      2
        bias_finger_um      10
        tail_units          96
        cascode_bias_units  2
        feed_ratios         {1 2 3 4}
        pair_vds_v          0.09
        load_vsd_v          0.2
        finger_max_um       10
        pair_finger_max_um  12
        pair_rows           2
        phase_margin_deg    60
    }

    # Feedback network shared with the folded cascode: MIM unit, pseudo-
    # resistors with their replica and bias chain, reset switches.
    variable network {
        unit_w_um        10
        unit_l_um        10
        pseudo_w_um      2
        pseudo_l_um      14
        replica_l_um     2
        chain_length_um  10
        chain_mirror_length_um 20
        chain_divide     2
        chain_w_um       0.42
        mirror_length_um 0.5
        mirror_fingers   40
        mirror_w_um      10
        switch_w_um      1
        switch_l_um      0.35
        switch_fingers   1
        small_w_um       0.42
        small_l_um       0.35
        time_constant_ms 0.2
        leakage_share    0.1
    }
}

proc sisamp::telescopic::round_finger {width} {
    set finger [expr {round($width / 0.005) * 0.005}]
    return [format %.3f [expr {max($finger, 0.42)}]]
}

# Splits a width into fingers: the count first, from a fixed list, then the
# finger width rounded to the 5 nm grid and held at 0.42 um or more.
proc sisamp::telescopic::fingers {width most {counts {1 2 4 6 8 12 16 24 32 48 64}} {least 0.42}} {
    set width [expr {double($width)}]
    foreach count $counts {
        if {$width / $count <= $most} {
            set finger [round_finger [expr {$width / $count}]]
            if {$finger < $least} {
                set finger [round_finger $least]
            }
            return [list $count $finger]
        }
    }
    error "telescopic: a width of $width um needs more than [lindex $counts end] fingers"
}

proc sisamp::telescopic::device {cell role model finger length fingers nets {copies 1}} {
    sisamp::grid::check_device $finger $length
    return [dict create cell $cell role $role model $model finger_width_um $finger \
        length_um $length fingers $fingers m $copies nets $nets]
}

proc sisamp::telescopic::width {device} {
    return [expr {[dict get $device finger_width_um] * [dict get $device fingers] * [dict get $device m]}]
}

# Density of a device at a gm/ID on the strong-inversion side of its peak.
proc sisamp::telescopic::density_at {table length ratio vds vsb} {
    set point [sisamp::device::cached sisamp::lookup::at_gm_over_id $table $length $ratio $vds $vsb]
    return [dict get $point id_per_w_a_per_um]
}

# A diode that stands at a gate voltage with a current: the shortest L of
# the table, no shorter than the given one, at which the width comes to one
# finger of 0.42 um or more.
proc sisamp::telescopic::diode {table current target vsb shortest most} {
    foreach length [dict get [sisamp::lookup::section $table dc] l_um] {
        if {$length < $shortest} {
            continue
        }
        set density [sisamp::device::density $table $length $target $target $vsb]
        set width [expr {$current / $density}]
        if {$width >= 0.42} {
            return [list $length {*}[fingers $width $most]]
        }
    }
    error "telescopic: no L of the table gives a diode of [format %.3g $current] A at [format %.3f $target] V"
}

# Sized devices of one candidate, from the tables of the sizing corner. The
# feed of the nfet cascode's gate diode is the least multiple of the pfet
# cascode bias branch at which that diode can be drawn.
proc sisamp::telescopic::geometry {tables choice} {
    variable fixed
    foreach ratio [dict get $fixed feed_ratios] {
        if {![catch {build $tables $choice $ratio} geometry]} {
            return $geometry
        }
    }
    error $geometry
}

proc sisamp::telescopic::build {tables choice ratio} {
    variable fixed
    set n [dict get $tables nfet_01v8]
    set p [dict get $tables pfet_01v8_lvt]
    set tail [expr {[dict get $choice tail_ua] * 1e-6}]
    set ibias [expr {$tail / [dict get $fixed tail_units]}]
    set feed [expr {[dict get $fixed cascode_bias_units] * $ratio * $ibias}]
    set half [expr {($tail - $feed) / 2}]
    set vref [dict get $choice vref_v]
    set bias_length [dict get $fixed bias_length_um]
    set most [dict get $fixed finger_max_um]

    # input pair, at the source voltage of a typical VGS
    set pair_length [dict get $choice pair_length_um]
    set vds [dict get $fixed pair_vds_v]
    set density [density_at $n $pair_length [dict get $choice pair_gm_over_id] $vds 0.3]
    lassign [fingers [expr {$half / $density}] [dict get $fixed pair_finger_max_um] {4 8 12 16 24 32 48 64} 1.6] \
        count finger
    set rows [dict get $fixed pair_rows]
    set devices [dict create]
    dict set devices M1 [device biopot_ota "input pair" nfet_01v8 $finger $pair_length $count {d DN g INN s TAIL b VSS}]
    dict set devices M2 [device biopot_ota "input pair" nfet_01v8 $finger $pair_length $count {d DP g INP s TAIL b VSS}]
    dict set devices M1 rows $rows
    dict set devices M2 rows $rows

    # nfet cascodes
    set length [dict get $choice ncascode_length_um]
    set density [density_at $n $length [dict get $choice ncascode_gm_over_id] 0.3 0.4]
    lassign [fingers [expr {$half / $density}] $most] count finger
    dict set devices M3 [device biopot_ota "nfet cascode" nfet_01v8 $finger $length $count {d OUT g VCN s DN b VSS}]
    dict set devices M4 [device biopot_ota "nfet cascode" nfet_01v8 $finger $length $count {d MIR g VCN s DP b VSS}]

    # pfet cascodes
    set length [dict get $choice pcascode_length_um]
    set density [density_at $p $length [dict get $choice pcascode_gm_over_id] 0.3 [dict get $fixed load_vsd_v]]
    lassign [fingers [expr {$half / $density}] $most] count finger
    dict set devices M5 [device biopot_ota "pfet cascode" pfet_01v8_lvt $finger $length $count {d OUT g VCP s SP5 b VDD}]
    dict set devices M6 [device biopot_ota "pfet cascode" pfet_01v8_lvt $finger $length $count {d MIR g VCP s SP6 b VDD}]

    # mirror loads
    set length [dict get $choice load_length_um]
    set density [density_at $p $length [dict get $choice load_gm_over_id] [dict get $fixed load_vsd_v] 0]
    lassign [fingers [expr {$half / $density}] $most] count finger
    dict set devices M7 [device biopot_ota "mirror load" pfet_01v8_lvt $finger $length $count {d SP5 g MIR s VDD b VDD}]
    dict set devices M8 [device biopot_ota "mirror load" pfet_01v8_lvt $finger $length $count {d SP6 g MIR s VDD b VDD}]

    # tail and bias unit
    set unit [round_finger [dict get $fixed bias_finger_um]]
    dict set devices M0 [device biopot_ota tail nfet_01v8 $unit $bias_length 1 {d TAIL g IBIAS s VSS b VSS} \
        [dict get $fixed tail_units]]
    dict set devices MB1 [device biopot_ota "bias diode" nfet_01v8 $unit $bias_length 1 {d IBIAS g IBIAS s VSS b VSS}]
    set branch [dict get $fixed cascode_bias_units]
    dict set devices MB2 [device biopot_ota "cascode bias sink" nfet_01v8 $unit $bias_length 1 {d VCP g IBIAS s VSS b VSS} $branch]

    # Cascode gate diodes: MB3 stands a load VSD above the pfet cascode's
    # VSG, and MB5, whose source is the tail node, a pair VDS above the nfet
    # cascode's VGS.
    set m5 [dict get $devices M5]
    set cascode [sisamp::device::biased $p [dict get $m5 length_um] [width $m5] $half 0.3 [dict get $fixed load_vsd_v]]
    set target [expr {[dict get $cascode vgs_v] + [dict get $fixed load_vsd_v]}]
    lassign [diode $p [expr {$branch * $ibias}] $target 0 [dict get $m5 length_um] $most] length count finger
    dict set devices MB3 [device biopot_ota "cascode bias diode" pfet_01v8_lvt $finger $length $count {d VCP g VCP s VDD b VDD}]
    dict set devices MB4 [device biopot_ota "cascode bias source" pfet_01v8_lvt $finger $length \
        $count {d VCN g VCP s VDD b VDD} $ratio]

    set m1 [dict get $devices M1]
    set pair [sisamp::device::biased $n $pair_length [width $m1] $half $vds 0.3]
    set source [expr {$vref - [dict get $pair vgs_v]}]
    set m3 [dict get $devices M3]
    set cascode [sisamp::device::biased $n [dict get $m3 length_um] [width $m3] $half 0.3 [expr {$source + $vds}]]
    set target [expr {[dict get $cascode vgs_v] + $vds}]
    lassign [diode $n $feed $target [expr {max(0, $source)}] [dict get $m3 length_um] $most] length count finger
    dict set devices MB5 [device biopot_ota "cascode bias diode" nfet_01v8 $finger $length $count {d VCN g VCN s TAIL b VSS}]

    set devices [dict merge $devices [network_devices]]
    return [dict create devices $devices ibias_a $ibias]
}

# Devices of the feedback network in biopot_amp.
proc sisamp::telescopic::network_devices {} {
    variable network
    variable fixed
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
    set devices [dict create]
    foreach {name role model finger length count nets copies} [list \
        MQ1 "chain sink" nfet_01v8 [dict get $fixed bias_finger_um] $chain 1 {d Q1 g IBIAS s VSS b VSS} 1 \
        MQ2 "chain mirror diode" pfet_01v8 [dict get $network mirror_w_um] [dict get $network mirror_length_um] \
            [dict get $network mirror_fingers] {d Q1 g Q1 s VDD b VDD} 1 \
        MQ3 "chain mirror" pfet_01v8 $pw [dict get $network chain_mirror_length_um] 1 {d Q2 g Q1 s VDD b VDD} 1 \
        MQ4 "chain diode" nfet_01v8 $chain_w $chain 1 {d Q2 g Q2 s VSS b VSS} [dict get $network chain_divide] \
        MQ5 "replica sink" nfet_01v8 $chain_w $chain 1 {d GREF g Q2 s VSS b VSS} 1 \
        MQ6 "replica sink" nfet_01v8 $chain_w $chain 1 {d GOUT g Q2 s VSS b VSS} 1 \
        MRA "replica" pfet_01v8 $pw $rl 1 {d GREF g GREF s VREF b VREF} $units \
        MRB "replica" pfet_01v8 $pw $rl 1 {d GOUT g GOUT s OUT b OUT} $units \
        MPA "pseudo-resistor" pfet_01v8 $pw $pl 1 {d NMN g GREF s XN b VREF} 1 \
        MPB "pseudo-resistor" pfet_01v8 $pw $pl 1 {d NMN g GOUT s OUT b OUT} 1 \
        MPC "pseudo-resistor" pfet_01v8 $pw $pl 1 {d NMP g GREF s XP b VREF} 1 \
        MPD "pseudo-resistor" pfet_01v8 $pw $pl 1 {d NMP g GREF s VREF b VREF} 1 \
        MI1 "reset inverter" pfet_01v8 $sw $sl 1 {d RSTB g RST s VDD b VDD} 1 \
        MI2 "reset inverter" nfet_01v8 $small_w $small_l 1 {d RSTB g RST s VSS b VSS} 1 \
        MSA "reset switch" pfet_01v8_lvt $sw $sl $sf {d NSN g RSTB s XN b VREF} 1 \
        MSB "reset switch" nfet_01v8 $sw $sl $sf {d OUT g RST s NSN b VSS} 1 \
        MSC "reset hold" nfet_01v8 $small_w $small_l 1 {d VREF g RSTB s NSN b VSS} 1 \
        MSD "reset switch" pfet_01v8_lvt $sw $sl $sf {d VREF g RSTB s XP b VREF} 1 \
    ] {
        dict set devices $name [device biopot_amp $role $model $finger $length $count $nets $copies]
    }
    return $devices
}

# A device's table, length and width.
proc sisamp::telescopic::parts {tables devices name} {
    set device [dict get $devices $name]
    return [list [dict get $tables [dict get $device model]] [dict get $device length_um] [width $device]]
}

# Operating point of every device and the figures of one corner. The loops
# settle the node voltages that depend on each other, a fixed number of
# times.
proc sisamp::telescopic::evaluate {spec tables corner geometry vref cf_units mim} {
    variable fixed
    variable network
    set devices [dict get $geometry devices]
    set ibias [dict get $geometry ibias_a]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set ut [sisamp::device::thermal_voltage $temp]
    foreach name [dict keys $devices] {
        set $name [parts $tables $devices $name]
    }
    set op [dict create]

    # bias diode and the pfet cascode gate
    dict set op MB1 [sisamp::device::biased {*}$MB1 $ibias diode 0]
    set vbn [dict get $op MB1 vgs_v]
    set vcp [expr {$vdd - 0.4}]
    for {set step 0} {$step < 3} {incr step} {
        dict set op MB2 [sisamp::device::at {*}$MB2 $vbn $vcp 0]
        dict set op MB3 [sisamp::device::biased {*}$MB3 [dict get $op MB2 id_a] diode 0]
        set vcp [expr {$vdd - [dict get $op MB3 vgs_v]}]
    }
    set vsg_cp [dict get $op MB3 vgs_v]

    # tail, pair and nfet cascodes
    set source 0.3
    set vcn [expr {$vref + 0.1}]
    set pair_vds [dict get $fixed pair_vds_v]
    for {set step 0} {$step < 5} {incr step} {
        dict set op MB4 [sisamp::device::at {*}$MB4 $vsg_cp [expr {$vdd - $vcn}] 0]
        set feed [dict get $op MB4 id_a]
        dict set op M0 [sisamp::device::at {*}$M0 $vbn [expr {max($source, 0.025)}] 0]
        set half [expr {([dict get $op M0 id_a] - $feed) / 2}]
        dict set op M1 [sisamp::device::biased {*}$M1 $half [expr {max($pair_vds, 0.025)}] $source]
        set source [expr {$vref - [dict get $op M1 vgs_v]}]
        if {$source <= 0} {
            error "VREF $vref V is under the pair's VGS"
        }
        dict set op MB5 [sisamp::device::biased {*}$MB5 $feed diode $source]
        set vcn [expr {$source + [dict get $op MB5 vgs_v]}]
        dict set op M3 [sisamp::device::biased {*}$M3 $half [expr {max($vref - $source - $pair_vds, 0.025)}] [expr {$source + $pair_vds}]]
        set pair_vds [expr {$vcn - [dict get $op M3 vgs_v] - $source}]
    }
    set drain [expr {$source + $pair_vds}]
    dict set op M1 [sisamp::device::biased {*}$M1 $half [expr {max($pair_vds, 0.025)}] $source]
    dict set op M2 [dict get $op M1]

    # loads and pfet cascodes, the output side at OUT = VREF
    set load_vsd [dict get $fixed load_vsd_v]
    for {set step 0} {$step < 4} {incr step} {
        dict set op M7 [sisamp::device::biased {*}$M7 $half [expr {max($load_vsd, 0.025)}] 0]
        set mirror [expr {$vdd - [dict get $op M7 vgs_v]}]
        dict set op M5 [sisamp::device::biased {*}$M5 $half 0.3 $load_vsd]
        set upper [expr {$vcp + [dict get $op M5 vgs_v]}]
        set load_vsd [expr {max($vdd - $upper, 0.0)}]
    }
    if {$load_vsd <= 0} {
        error "the pfet cascode leaves the loads no VSD"
    }
    dict set op M5 [sisamp::device::biased {*}$M5 $half [expr {max($upper - $vref, 0.025)}] $load_vsd]
    dict set op M6 [sisamp::device::biased {*}$M6 $half [expr {max($upper - $mirror, 0.025)}] $load_vsd]
    dict set op M8 [dict get $op M7]
    dict set op M3 [sisamp::device::biased {*}$M3 $half [expr {max($vref - $drain, 0.025)}] $drain]
    dict set op M4 [sisamp::device::biased {*}$M4 $half [expr {max($mirror - $drain, 0.025)}] $drain]

    # bias chain of the pseudo-resistor replicas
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

    # closed loop
    set unit [sisamp::amplifier::unit_capacitance $mim [dict get $corner cap]]
    set cf [expr {$cf_units * $unit}]
    set cin [expr {[dict get $mim cin_units] * $unit}]
    set pi [expr {acos(-1)}]
    set gm [dict get $op M1 gm_s]
    set down [expr {[dict get $op M3 gm_s] / [dict get $op M3 gds_s] / [dict get $op M1 gds_s]}]
    set up [expr {[dict get $op M5 gm_s] / [dict get $op M5 gds_s] / [dict get $op M7 gds_s]}]
    set node_n [expr {[dict get $op M3 gm_s] / (2 * $pi * ([dict get $op M3 cgg_f] + [dict get $op M1 cgg_f] / 3))}]
    set node_p [expr {[dict get $op M5 gm_s] / (2 * $pi * ([dict get $op M5 cgg_f] + [dict get $op M7 cgg_f] / 3))}]
    set node_m [expr {[dict get $op M7 gm_s] / (2 * $pi * (2 * [dict get $op M7 cgg_f] + [dict get $op M6 cgg_f] / 3))}]
    lassign [dict get $spec band_hz] low high
    set pair_noise [sisamp::device::cached sisamp::lookup::noise [dict get $tables nfet_01v8] \
        [dict get $devices M1 length_um] [format %.4g [expr {$half / [lindex $M1 2]}]]]
    set load_noise [sisamp::device::cached sisamp::lookup::noise [dict get $tables pfet_01v8_lvt] \
        [dict get $devices M7 length_um] [format %.4g [expr {$half / [lindex $M7 2]}]]]
    set pair_part [sisamp::amplifier::drain_noise $pair_noise [dict get $op M1] [lindex $M1 2] [lindex $M1 1] $low $high]
    set load_part [sisamp::amplifier::drain_noise $load_noise [dict get $op M7] [lindex $M7 2] [lindex $M7 1] $low $high]
    set output_noise 0.0
    foreach part [list $pair_part $load_part] {
        set output_noise [expr {$output_noise + 2 * ([dict get $part thermal_a2] + [dict get $part flicker_a2])}]
    }
    set ota [dict create gm_s $gm output_resistance_ohm [expr {1.0 / (1.0 / $down + 1.0 / $up)}] \
        input_capacitance_f [dict get $op M1 cgg_f] output_capacitance_f 0.0 \
        poles_hz [list $node_n $node_p $node_m] zeros_hz [list [expr {2 * $node_m}]] \
        output_noise_a2 $output_noise]
    set loop [sisamp::amplifier::loop $spec $ota $cin $cf]
    set resistance [dict get $pseudo resistance_ohm]
    set noise [sisamp::amplifier::noise $spec $ota $loop $cin $resistance $temp]

    # supply current: tail, cascode bias, IBIAS and the chain's pfet branches
    set current [expr {[dict get $op M0 id_a] + [dict get $op MB2 id_a] + $ibias \
        + [dict get $op MQ1 id_a] + [dict get $op MQ3 id_a]}]

    # swing, VREF window and headroom
    set top [expr {$upper - [dict get $op M5 vdsat_v]}]
    set bottom [expr {$drain + [dict get $op M3 vdsat_v]}]
    set vgs1 [dict get $op M1 vgs_v]
    set low_bounds [list \
        [expr {$vgs1 + [dict get $op M0 vdsat_v]}] \
        [expr {[dict get $pseudo vsg_v] + [dict get $op MQ5 vdsat_v]}]]
    set high_bounds [list \
        [expr {$mirror - [dict get $op M4 vdsat_v] + $vgs1 - $pair_vds}] \
        [expr {$top}] \
        [expr {$vdd - [dict get $op MB4 vdsat_v] - [dict get $op MB5 vgs_v] + $vgs1}]]
    set headroom [dict create]
    foreach name {M0 M1 M2 M3 M4 M5 M6 M7 M8 MB2 MB4 MQ1 MQ3 MQ5 MQ6} {
        dict set headroom $name [expr {[dict get $op $name vds_v] - [dict get $op $name vdsat_v]}]
    }
    set switch_ohm [sisamp::amplifier::switch_on $tables $network $vref]
    set leakage [sisamp::amplifier::leakage $network $pseudo]

    set figures [dict create \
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
        leakage_fa [expr {$leakage * 1e15}] \
        leakage_limit_fa [expr {[dict get $network leakage_share] * 2 * $ut / $resistance * 1e15}] \
        noise_ota_uv [dict get $noise ota_uv] \
        noise_pseudo_uv [dict get $noise pseudo_uv] \
        beta [dict get $loop beta] \
        cp_pf [expr {[dict get $loop cp_f] * 1e12}] \
        cin_pf [expr {$cin * 1e12}] \
        cf_pf [expr {$cf * 1e12}] \
        replica_current_a $replica_current \
        replica_vsg_v [dict get $pseudo vsg_v]]
    set nodes [dict create VBN $vbn VCP $vcp VCN $vcn TAIL $source DN $drain DP $drain \
        MIR $mirror SP5 $upper SP6 $upper OUT $vref GREF $gref Q1 $q1]
    return [dict create temp_c $temp figures $figures op $op headroom $headroom nodes $nodes \
        pseudo [dict create RN [dict create devices {MPA MPB} resistance_ohm $resistance] \
            RP [dict create devices {MPC MPD} resistance_ohm $resistance]]]
}

# Rows that a candidate must meet at every corner, each with the spec's
# margin. Binding rows come from the specification and the plan's window for
# R; the own rows of the second review rank below them.
proc sisamp::telescopic::rows {spec figures vref} {
    variable fixed
    variable network
    set margins [dict get $spec margins]
    set tolerance [expr {[dict get $spec gain_tol_db] - [dict get $margins gain_db]}]
    set limits [list \
        binding gain_low_db gain_db min [expr {[dict get $spec gain_db] - $tolerance}] 1 \
        binding gain_high_db gain_db max [expr {[dict get $spec gain_db] + $tolerance}] 1 \
        binding f_high_khz f_high_khz min [expr {[lindex [dict get $spec band_hz] 1] / 1e3 * (1 + [dict get $margins f_high_pct] / 100.0)}] {} \
        binding f_low_hz f_low_hz max [lindex [dict get $spec band_hz] 0] {} \
        binding noise_uv noise_uv max [expr {[dict get $spec noise_max_uv] * (1 - [dict get $margins noise_pct] / 100.0)}] {} \
        binding current_ua current_ua max [expr {[dict get $spec current_max_ua] * (1 - [dict get $margins current_pct] / 100.0)}] {} \
        binding phase_margin_deg phase_margin_deg min [dict get $fixed phase_margin_deg] {} \
        binding headroom_v headroom_v min 0 0.1 \
        binding resistance_low_ohm resistance_ohm min $sisamp::amplifier::resistance_low {} \
        binding resistance_high_ohm resistance_ohm max $sisamp::amplifier::resistance_high {} \
        binding vref_low_v vref_low_v max $vref 0.1 \
        binding vref_high_v vref_high_v min $vref 0.1 \
        own swing_up_v swing_up_v min [dict get $spec swing_pk_v] {} \
        own swing_up_low_supply_v swing_up_low_supply_v min [dict get $spec swing_pk_v] {} \
        own swing_down_v swing_down_v min [dict get $spec swing_pk_v] {} \
        own switch_ms switch_ms max [dict get $network time_constant_ms] {} \
        own leakage_fa leakage_fa max leakage_limit_fa {} \
    ]
    set rows {}
    dict for {corner values} $figures {
        foreach {rank name figure sense limit scale} $limits {
            set value [dict get $values $figure]
            if {$limit eq "leakage_limit_fa"} {
                set limit [dict get $values leakage_limit_fa]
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

# Worst value of a figure over the corners, in the sense that a row reads it.
proc sisamp::telescopic::worst {figures figure sense} {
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

proc sisamp::telescopic::shortfall {rows rank} {
    set sum 0.0
    foreach row $rows {
        if {[dict get $row rank] eq $rank} {
            set sum [expr {$sum + [dict get $row shortfall]}]
        }
    }
    return $sum
}

proc sisamp::telescopic::area {devices mim cf_units} {
    set area 0.0
    dict for {name device} $devices {
        set area [expr {$area + [width $device] * [dict get $device length_um]}]
    }
    set units [expr {2 * ($cf_units + [dict get $mim cin_units])}]
    return [expr {$area + $units * [dict get $mim unit_w_um] * [dict get $mim unit_l_um]}]
}

# One candidate at every corner. Returns its rows and figures, or its error.
proc sisamp::telescopic::candidate {spec tables choice} {
    variable fixed
    variable network
    set corners [dict get $spec corners]
    set mim [dict create unit_w_um [dict get $network unit_w_um] unit_l_um [dict get $network unit_l_um]]
    set ratio [expr {round(pow(10, [dict get $spec gain_db] / 20.0))}]
    set cf_units [dict get $choice cf_units]
    dict set mim cf_units $cf_units
    dict set mim cin_units [expr {$ratio * $cf_units}]
    set vref [dict get $choice vref_v]
    set saved $network
    if {[dict exists $choice replica_units]} {
        dict set network replica_units [dict get $choice replica_units]
    }
    if {[catch {
        set geometry [geometry [dict get $tables [dict get $fixed sizing_corner]] $choice]
        set figures [dict create]
        set results [dict create]
        foreach corner $corners {
            set result [evaluate $spec [dict get $tables $corner] [dict get $spec corner_defs $corner] \
                $geometry $vref $cf_units $mim]
            dict set results $corner $result
            dict set figures $corner [dict get $result figures]
        }
    } message]} {
        set network $saved
        return [dict create choice $choice error $message]
    }
    set network $saved
    set rows [rows $spec $figures $vref]
    return [dict create choice $choice geometry $geometry mim $mim results $results figures $figures \
        rows $rows binding [shortfall $rows binding] own [shortfall $rows own] \
        current_ua [lindex [worst $figures current_ua max] 0] \
        area_um2 [area [dict get $geometry devices] $mim $cf_units]]
}

# Ranking: candidates that meet every row, then those that meet the binding
# rows and come nearest to the own rows; least supply current first, to
# 0.01 uA, then least area.
proc sisamp::telescopic::better {a b} {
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
proc sisamp::telescopic::combinations {lists} {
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

# The search. A choice given in CHOICE replaces its list. The pair, tail and
# Cf come first and are kept where f_H and current come within 3 % of their
# rows with the other choices at their first values. Kept cores are taken in
# rising tail current. For each, the loads are kept where the noise row holds,
# then the cascodes are tried, and for each VREF rises until every row is
# met. The search ends with the tail current at which a candidate first meets
# every binding row.
proc sisamp::telescopic::size {spec tables choice {progress ""}} {
    variable choices
    set lists [dict merge $choices $choice]
    set core {pair_gm_over_id pair_length_um tail_ua cf_units}
    set loads {load_gm_over_id load_length_um}
    set cascodes {ncascode_gm_over_id ncascode_length_um pcascode_gm_over_id pcascode_length_um}
    set first [dict create]
    foreach name [concat $loads $cascodes] {
        dict set first $name [lindex [dict get $lists $name] 0]
    }
    set units [dict get $lists replica_units]
    dict set first replica_units [lindex $units [expr {[llength $units] / 2}]]
    set middle [lindex [dict get $lists vref_v] [expr {[llength [dict get $lists vref_v]] / 2}]]
    dict set first vref_v $middle

    set cores [combinations [dict filter $lists script {name values} {expr {$name in $core}}]]
    set kept {}
    set nearest ""
    set count 0
    set evaluated 0
    foreach partial $cores {
        incr count
        if {$progress ne "" && ($count % 25 == 0 || $count == [llength $cores])} {
            {*}$progress "telescopic core $count/[llength $cores]"
        }
        set trial [candidate $spec $tables [dict merge $first $partial]]
        incr evaluated
        if {[dict exists $trial error]} {
            continue
        }
        if {$nearest eq "" || [better $trial $nearest]} {
            set nearest $trial
        }
        set near 1
        foreach row [dict get $trial rows] {
            if {[dict get $row row] in {f_high_khz current_ua} && [dict get $row shortfall] > 0.03} {
                set near 0
            }
        }
        if {$near} {
            lappend kept $partial
        }
    }
    set kept [lsort -command [list apply {{a b} {
        expr {[dict get $a tail_ua] < [dict get $b tail_ua] ? -1 : [dict get $a tail_ua] > [dict get $b tail_ua]}
    }}] $kept]

    # The replica count sets R alone. It is chosen on the nearest core for
    # the widest margin in the R window at every corner, in decades.
    if {$nearest ne ""} {
        set widest ""
        foreach count [dict get $lists replica_units] {
            set trial [candidate $spec $tables [dict merge [dict get $nearest choice] [dict create replica_units $count]]]
            incr evaluated
            if {[dict exists $trial error]} {
                continue
            }
            set margin inf
            dict for {corner figures} [dict get $trial figures] {
                set r [dict get $figures resistance_ohm]
                set margin [expr {min($margin, log10($r / $sisamp::amplifier::resistance_low), \
                    log10($sisamp::amplifier::resistance_high / $r))}]
            }
            if {$widest eq "" || $margin > $widest} {
                set widest $margin
                dict set first replica_units $count
            }
        }
    }

    set best ""
    set load_choices [combinations [dict filter $lists script {name values} {expr {$name in $loads}}]]
    set cascode_choices [combinations [dict filter $lists script {name values} {expr {$name in $cascodes}}]]
    set count 0
    set level ""
    foreach partial $kept {
        incr count
        if {$level ne "" && [dict get $partial tail_ua] != $level} {
            break
        }
        if {$progress ne ""} {
            {*}$progress "telescopic search $count/[llength $kept]"
        }
        foreach load $load_choices {
            set trial [candidate $spec $tables [dict merge $first $partial $load]]
            incr evaluated
            if {[dict exists $trial error]} {
                continue
            }
            set quiet 1
            foreach row [dict get $trial rows] {
                if {[dict get $row row] eq "noise_uv" && [dict get $row shortfall] > 0} {
                    set quiet 0
                }
            }
            if {!$quiet} {
                if {$best eq "" || [better $trial $best]} {
                    set best $trial
                }
                continue
            }
            foreach cascode $cascode_choices {
                foreach vref [dict get $lists vref_v] {
                    set trial [candidate $spec $tables [dict merge $first $partial $load $cascode [dict create vref_v $vref]]]
                    incr evaluated
                    if {[dict exists $trial error]} {
                        continue
                    }
                    if {$best eq "" || [better $trial $best]} {
                        set best $trial
                    }
                    if {[dict get $trial binding] == 0 && [dict get $trial own] == 0} {
                        break
                    }
                }
            }
        }
        if {$best ne "" && [dict get $best binding] == 0} {
            set level [dict get $partial tail_ua]
        }
    }
    if {$best eq "" || ($nearest ne "" && [better $nearest $best])} {
        set best $nearest
    }

    if {$best eq ""} {
        error "telescopic: no candidate could be evaluated"
    }
    dict set best evaluated $evaluated
    dict set best status [expr {[dict get $best binding] > 0 ? "infeasible" : ([dict get $best own] > 0 ? "own rows short" : "feasible")}]
    return $best
}

# Cells, own instances and capacitors of biopot_amp around this OTA.
proc sisamp::telescopic::structure {mim} {
    set cells [dict create \
        biopot_ota {ports {INN INP OUT IBIAS VDD VSS}} \
        biopot_amp {ports {VDD VSS INP INN OUT VREF IBIAS RST}}]
    set instances [dict create XOTA {cell biopot_amp of biopot_ota nets {XN XP OUT IBIAS VDD VSS}}]
    set cin [dict get $mim cin_units]
    set cf [dict get $mim cf_units]
    set capacitors [dict create \
        CINN [list cell biopot_amp role "input capacitor" top XN bottom INN units $cin] \
        CFN [list cell biopot_amp role "feedback capacitor" top XN bottom OUT units $cf] \
        CINP [list cell biopot_amp role "input capacitor" top XP bottom INP units $cin] \
        CFP [list cell biopot_amp role "feedback capacitor" top XP bottom VREF units $cf]]
    return [list $cells $instances $capacitors]
}

# Figures that the chosen point would have under each planted fault: the
# input pair's finger width halved at its finger count, and the Cf count
# doubled with the Cin count kept.
proc sisamp::telescopic::forecast {spec tables best} {
    variable network
    set choice [dict get $best choice]
    set saved $network
    dict set network replica_units [dict get $choice replica_units]
    set vref [dict get $choice vref_v]
    set geometry [dict get $best geometry]
    set mim [dict get $best mim]
    set halved $geometry
    foreach name {M1 M2} {
        set finger [round_finger [expr {[dict get $geometry devices $name finger_width_um] / 2}]]
        dict set halved devices $name finger_width_um $finger
    }
    set doubled $mim
    dict set doubled cf_units [expr {2 * [dict get $mim cf_units]}]
    set forecasts [dict create]
    foreach {fault variant cf_mim} [list pair_w_halved $halved $mim cf_doubled $geometry $doubled] {
        set figures [dict create]
        foreach corner [dict get $spec corners] {
            set result [evaluate $spec [dict get $tables $corner] [dict get $spec corner_defs $corner] \
                $variant $vref [dict get $cf_mim cf_units] $cf_mim]
            dict set figures $corner [dict get $result figures]
        }
        dict set forecasts $fault [dict create figures $figures rows [rows $spec $figures $vref]]
    }
    set network $saved
    return $forecasts
}
