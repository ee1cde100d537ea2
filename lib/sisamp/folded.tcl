package require Tcl 8.6
package provide sisamp::folded 0.1
package require sisamp::lookup
package require sisamp::device
package require sisamp::amplifier
package require sisamp::grid
package require sisamp::ota

namespace eval sisamp::folded {
    namespace import ::sisamp::ota::*

    # Shapes of the candidates, as in the telescopic OTA. The cascode
    # current is given in bias units, like the tail, so that the folding
    # sinks are a whole number of copies of their diode.
    variable shapes {
        pair_levels          {0.6 0.7}
        pair_flicker_share   0.5
        pair_lengths         2
        sink_levels          {0.55 0.67 0.8}
        sink_length_um       10
        cascode_units        {16 24}
        load_levels          {0.35}
        load_flicker_share   0.1
        load_lengths         1
        ncascode_level       0.8
        ncascode_length_um   1
        pcascode_level       0.67
        pcascode_length_um   2
        cf_units             {2 3}
        most_cin_units       400
        vref_fractions       {0.42 0.47 0.53}
        replica_units        {8}
    }

    # Choices that the search does not vary. The tail is tail_units copies of
    # the pfet bias unit, and each folding sink is a number of copies of the
    # sink diode, which is fed sink_feed_units bias units. Every ratio is a
    # count of identical instances, as in the telescopic OTA, and every
    # finger is at one of the tables' widths.
    variable fixed {
        sizing_corner       tt
        bias_length_um      4
        diode_copies        16
        tail_units          96
        sink_feed_units     8
        cascode_bias_units  {2 4 8 16}
        feed_ratios         {1 2 3 4 6 8}
        pair_vsd_v          0.3
        headroom_guard_v    0.03
        pair_rows           2
        signal_path         {M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10}
        offset_pairs        {M1 M9 M7}
    }
}

# The candidate lists of a specification, from the tables of the sizing
# corner. A list given in CHOICE replaces its own.
proc sisamp::folded::lists {spec tables {choice {}}} {
    variable shapes
    variable fixed
    set corner [dict get $fixed sizing_corner]
    set n [dict get $tables $corner nfet_01v8]
    set p [dict get $tables $corner pfet_01v8_lvt]
    set cf [cf_list $spec [dict get $shapes cf_units] [dict get $shapes most_cin_units]]
    set pair [inversion $p [dict get $shapes pair_levels]]
    set loads [inversion $p [dict get $shapes load_levels]]
    set gm1 [gm_needed $spec [lindex $cf 0]]
    set top [lindex $pair end]
    set lists [dict create \
        pair_gm_over_id $pair \
        pair_length_um [flicker_lengths $spec $p $gm1 $top $top \
            [dict get $shapes pair_flicker_share] [dict get $shapes pair_lengths] 0.3 0] \
        sink_gm_over_id [inversion $n [dict get $shapes sink_levels]] \
        sink_length_um [list [dict get $shapes sink_length_um]] \
        cascode_units [dict get $shapes cascode_units] \
        load_gm_over_id $loads \
        load_length_um [flicker_lengths $spec $p $gm1 $top [lindex $loads 0] \
            [dict get $shapes load_flicker_share] [dict get $shapes load_lengths] 0.15 0] \
        ncascode_gm_over_id [inversion $n [list [dict get $shapes ncascode_level]]] \
        ncascode_length_um [list [dict get $shapes ncascode_length_um]] \
        pcascode_gm_over_id [inversion $p [list [dict get $shapes pcascode_level]]] \
        pcascode_length_um [list [dict get $shapes pcascode_length_um]] \
        cf_units $cf \
        vref_v [vref_list $spec [dict get $shapes vref_fractions]] \
        replica_units [dict get $shapes replica_units]]
    return [dict merge $lists $choice]
}

# Sized devices of one candidate at a cascode bias branch, in bias units,
# and a feed ratio, the multiple of the bias unit that feeds the nfet
# cascode's gate diode.
proc sisamp::folded::build {tables choice branch ratio network} {
    variable fixed
    set n [dict get $tables nfet_01v8]
    set p [dict get $tables pfet_01v8_lvt]
    set units [dict get $fixed tail_units]
    set tail [expr {[dict get $choice tail_ua] * 1e-6}]
    set ibias [expr {$tail / $units}]
    set half [expr {$tail / 2}]
    set cascode_units [dict get $choice cascode_units]
    set cascode [expr {$cascode_units * $ibias}]
    set feed_units [dict get $fixed sink_feed_units]
    set sink_units [expr {$units / 2 + $cascode_units}]
    if {$sink_units % $feed_units} {
        error "folded: $sink_units bias units of sink current are not a whole number of copies of $feed_units"
    }
    set copies [expr {$sink_units / $feed_units}]
    set bias_length [dict get $fixed bias_length_um]
    set wide [wide]
    set guard [dict get $fixed headroom_guard_v]
    set sink_vds [drain_target $n [dict get $choice sink_length_um] [dict get $choice sink_gm_over_id] 0 $guard]
    set load_vsd [drain_target $p [dict get $choice load_length_um] [dict get $choice load_gm_over_id] 0 $guard]
    set devices [dict create]

    # input pair, each in a well on its own source
    set pair_length [dict get $choice pair_length_um]
    set density [density_at $p $pair_length [dict get $choice pair_gm_over_id] [dict get $fixed pair_vsd_v] 0]
    lassign [fingers [expr {$half / $density}] $wide [expr {2 * [dict get $fixed pair_rows]}]] count finger
    dict set devices M1 [device biopot_ota "input pair" pfet_01v8_lvt $finger $pair_length $count {d FN g INN s TAIL b TAIL}]
    dict set devices M2 [device biopot_ota "input pair" pfet_01v8_lvt $finger $pair_length $count {d FP g INP s TAIL b TAIL}]
    dict set devices M1 rows [dict get $fixed pair_rows]
    dict set devices M2 rows [dict get $fixed pair_rows]

    # folding sinks, copies of the sink diode
    set length [dict get $choice sink_length_um]
    set density [density_at $n $length [dict get $choice sink_gm_over_id] $sink_vds 0]
    lassign [fingers [expr {$feed_units * $ibias / $density}] $wide] count finger
    dict set devices M9 [device biopot_ota "folding sink" nfet_01v8 $finger $length $count {d FN g VBS s VSS b VSS} $copies]
    dict set devices M10 [device biopot_ota "folding sink" nfet_01v8 $finger $length $count {d FP g VBS s VSS b VSS} $copies]
    dict set devices MB5 [device biopot_ota "sink bias diode" nfet_01v8 $finger $length $count {d VBS g VBS s VSS b VSS}]

    # nfet cascodes
    set length [dict get $choice ncascode_length_um]
    set density [density_at $n $length [dict get $choice ncascode_gm_over_id] 0.3 $sink_vds]
    lassign [fingers [expr {$cascode / $density}] $wide] count finger
    dict set devices M3 [device biopot_ota "nfet cascode" nfet_01v8 $finger $length $count {d OUT g VCN s FN b VSS}]
    dict set devices M4 [device biopot_ota "nfet cascode" nfet_01v8 $finger $length $count {d MIR g VCN s FP b VSS}]

    # pfet cascodes
    set length [dict get $choice pcascode_length_um]
    set density [density_at $p $length [dict get $choice pcascode_gm_over_id] 0.3 $load_vsd]
    lassign [fingers [expr {$cascode / $density}] $wide] count finger
    dict set devices M5 [device biopot_ota "pfet cascode" pfet_01v8_lvt $finger $length $count {d OUT g VCP s SP5 b VDD}]
    dict set devices M6 [device biopot_ota "pfet cascode" pfet_01v8_lvt $finger $length $count {d MIR g VCP s SP6 b VDD}]

    # mirror loads
    set length [dict get $choice load_length_um]
    set density [density_at $p $length [dict get $choice load_gm_over_id] $load_vsd 0]
    lassign [fingers [expr {$cascode / $density}] $wide] count finger
    dict set devices M7 [device biopot_ota "mirror load" pfet_01v8_lvt $finger $length $count {d SP5 g MIR s VDD b VDD}]
    dict set devices M8 [device biopot_ota "mirror load" pfet_01v8_lvt $finger $length $count {d SP6 g MIR s VDD b VDD}]

    # tail and the bias units of both polarities
    set unit $wide
    dict set devices M0 [device biopot_ota tail pfet_01v8_lvt $unit $bias_length 1 {d TAIL g VBP s VDD b VDD} $units]
    dict set devices MB1 [device biopot_ota "bias diode" nfet_01v8 $unit $bias_length 1 {d IBIAS g IBIAS s VSS b VSS}]
    dict set devices MB2 [device biopot_ota "pfet bias sink" nfet_01v8 $unit $bias_length 1 {d VBP g IBIAS s VSS b VSS} $branch]
    dict set devices MB3 [device biopot_ota "pfet bias diode" pfet_01v8_lvt $unit $bias_length 1 {d VBP g VBP s VDD b VDD} $branch]
    dict set devices MB4 [device biopot_ota "sink bias source" pfet_01v8_lvt $unit $bias_length 1 {d VBS g VBP s VDD b VDD} $feed_units]
    dict set devices MB6 [device biopot_ota "cascode bias sink" nfet_01v8 $unit $bias_length 1 {d VCP g IBIAS s VSS b VSS} $branch]
    dict set devices MB8 [device biopot_ota "cascode bias source" pfet_01v8_lvt $unit $bias_length 1 {d VCN g VBP s VDD b VDD} $ratio]

    # Cascode gate diodes, copies of a narrow unit read from the table at its
    # own width: MB7 stands a load VSD above the pfet cascode's VSG, and MB9
    # a sink VDS above the nfet cascode's VGS.
    set narrow [narrow]
    set most [dict get $fixed diode_copies]
    set m5 [dict get $devices M5]
    set point [sisamp::device::biased $p [dict get $m5 length_um] [width $m5] $cascode 0.3 $load_vsd]
    set target [expr {[dict get $point vgs_v] + $load_vsd}]
    set unit [sisamp::device::table_for $tables pfet_01v8_lvt $narrow]
    lassign [unit_diode $unit $narrow [expr {$branch * $ibias}] $target 0 $most] length count
    dict set devices MB7 [device biopot_ota "cascode bias diode" pfet_01v8_lvt $narrow $length 1 {d VCP g VCP s VDD b VDD} $count]

    set m3 [dict get $devices M3]
    set point [sisamp::device::biased $n [dict get $m3 length_um] [width $m3] $cascode 0.3 $sink_vds]
    set target [expr {[dict get $point vgs_v] + $sink_vds}]
    set unit [sisamp::device::table_for $tables nfet_01v8 $narrow]
    lassign [unit_diode $unit $narrow [expr {$ratio * $ibias}] $target 0 $most] length count
    dict set devices MB9 [device biopot_ota "cascode bias diode" nfet_01v8 $narrow $length 1 {d VCN g VCN s VSS b VSS} $count]

    set devices [dict merge $devices [network_devices $network]]
    return [dict create devices $devices ibias_a $ibias network $network]
}

# Operating point of every device and the figures of one corner. The loops
# settle the node voltages that depend on each other, a fixed number of
# times.
proc sisamp::folded::evaluate {spec tables corner geometry vref cf_units mim} {
    variable fixed
    set network [dict get $geometry network]
    set devices [dict get $geometry devices]
    set ibias [dict get $geometry ibias_a]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set ut [sisamp::device::thermal_voltage $temp]
    foreach name [dict keys $devices] {
        if {[dict get $devices $name cell] eq "biopot_ota"} {
            set $name [parts $tables $devices $name]
        }
    }
    set op [dict create]

    # nfet bias diode, pfet bias gate and pfet cascode gate
    dict set op MB1 [sisamp::device::biased {*}$MB1 $ibias diode 0]
    set vbn [dict get $op MB1 vgs_v]
    set vbp [expr {$vdd - 0.5}]
    set vcp [expr {$vdd - 0.5}]
    for {set step 0} {$step < 3} {incr step} {
        dict set op MB2 [sisamp::device::at {*}$MB2 $vbn $vbp 0]
        dict set op MB3 [sisamp::device::biased {*}$MB3 [dict get $op MB2 id_a] diode 0]
        set vbp [expr {$vdd - [dict get $op MB3 vgs_v]}]
        dict set op MB6 [sisamp::device::at {*}$MB6 $vbn $vcp 0]
        dict set op MB7 [sisamp::device::biased {*}$MB7 [dict get $op MB6 id_a] diode 0]
        set vcp [expr {$vdd - [dict get $op MB7 vgs_v]}]
    }
    set vsg_bp [dict get $op MB3 vgs_v]
    set vsg_cp [dict get $op MB7 vgs_v]

    # sink gate
    set vbs 0.7
    for {set step 0} {$step < 3} {incr step} {
        dict set op MB4 [sisamp::device::at {*}$MB4 $vsg_bp [expr {max($vdd - $vbs, 0.025)}] 0]
        dict set op MB5 [sisamp::device::biased {*}$MB5 [dict get $op MB4 id_a] diode 0]
        set vbs [dict get $op MB5 vgs_v]
    }

    # tail, pair, sinks and nfet cascodes
    set fold 0.25
    set source [expr {$vref + 0.3}]
    set vcn [expr {$fold + 0.6}]
    for {set step 0} {$step < 5} {incr step} {
        dict set op MB8 [sisamp::device::at {*}$MB8 $vsg_bp [expr {max($vdd - $vcn, 0.025)}] 0]
        dict set op MB9 [sisamp::device::biased {*}$MB9 [dict get $op MB8 id_a] diode 0]
        set vcn [dict get $op MB9 vgs_v]
        dict set op M0 [sisamp::device::at {*}$M0 $vsg_bp [expr {max($vdd - $source, 0.025)}] 0]
        set half [expr {[dict get $op M0 id_a] / 2}]
        dict set op M1 [sisamp::device::biased {*}$M1 $half [expr {max($source - $fold, 0.025)}] 0]
        set source [expr {$vref + [dict get $op M1 vgs_v]}]
        dict set op M9 [sisamp::device::at {*}$M9 $vbs [expr {max($fold, 0.025)}] 0]
        set cascode [expr {[dict get $op M9 id_a] - $half}]
        if {$cascode <= 0} {
            error "the folding sinks carry no more than the pair"
        }
        dict set op M3 [sisamp::device::biased {*}$M3 $cascode [expr {max($vref - $fold, 0.025)}] [expr {max($fold, 0.0)}]]
        set fold [expr {$vcn - [dict get $op M3 vgs_v]}]
        if {$fold <= 0} {
            error "the nfet cascode leaves the folding sinks no VDS"
        }
    }
    dict set op M2 [dict get $op M1]
    dict set op M10 [dict get $op M9]

    # loads and pfet cascodes, the output side at OUT = VREF
    lassign [mirror_side $tables $devices op $cascode $vdd $vcp $vref 0.2] mirror upper
    dict set op M3 [sisamp::device::biased {*}$M3 $cascode [expr {max($vref - $fold, 0.025)}] $fold]
    dict set op M4 [sisamp::device::biased {*}$M4 $cascode [expr {max($mirror - $fold, 0.025)}] $fold]

    set chain [chain $tables $network $devices op $vbn $vdd $vref $ut]

    # Open loop. The folding node carries the drains of the pair, the sink
    # and the cascode's source; a third of each gate capacitance stands in
    # for the junctions and overlaps there.
    set pi [expr {acos(-1)}]
    set gm [dict get $op M1 gm_s]
    set down [expr {[dict get $op M3 gm_s] / [dict get $op M3 gds_s] / ([dict get $op M1 gds_s] + [dict get $op M9 gds_s])}]
    set up [expr {[dict get $op M5 gm_s] / [dict get $op M5 gds_s] / [dict get $op M7 gds_s]}]
    set node_n [expr {[dict get $op M3 gm_s] / (2 * $pi * ([dict get $op M3 cgg_f] \
        + ([dict get $op M1 cgg_f] + [dict get $op M9 cgg_f]) / 3))}]
    set node_p [expr {[dict get $op M5 gm_s] / (2 * $pi * ([dict get $op M5 cgg_f] + [dict get $op M7 cgg_f] / 3))}]
    set node_m [expr {[dict get $op M7 gm_s] / (2 * $pi * (2 * [dict get $op M7 cgg_f] + [dict get $op M6 cgg_f] / 3))}]
    lassign [dict get $spec band_hz] low high
    set output_noise 0.0
    foreach name {M1 M9 M7} {
        set part [drain_part $tables $devices $op $name $low $high]
        set output_noise [expr {$output_noise + 2 * ([dict get $part thermal_a2] + [dict get $part flicker_a2])}]
    }
    # supply current: tail, both cascode branches, the bias branches, IBIAS
    # and the chain's pfet branches. Every branch is mirrored from MB1, and
    # all but the chain and the pfet bias sink again through MB3.
    set current [expr {[dict get $op M0 id_a] + 2 * $cascode + [dict get $op MB2 id_a] + [dict get $op MB4 id_a] \
        + [dict get $op MB6 id_a] + [dict get $op MB8 id_a] + $ibias + [dict get $op MQ1 id_a] + [dict get $op MQ3 id_a]}]
    set mirrored [expr {$current - $ibias - [dict get $op MQ3 id_a]}]
    set first [mirror_sigma $devices $op MB1 MB2 $mirrored]
    set second [mirror_sigma $devices $op MB3 M0 [expr {$mirrored - [dict get $op MQ1 id_a] - [dict get $op MB2 id_a]}]]

    set ota [dict create gm_s $gm output_resistance_ohm [expr {1.0 / (1.0 / $down + 1.0 / $up)}] \
        input_capacitance_f [dict get $op M1 cgg_f] output_capacitance_f 0.0 \
        poles_hz [list $node_n $node_p $node_m] zeros_hz [list [expr {2 * $node_m}]] \
        output_noise_a2 $output_noise \
        offset_sigma_v [offset_sigma $devices $op [dict get $fixed offset_pairs]] \
        current_sigma_a [expr {hypot($first, $second)}]]

    # Swing and VREF window. The pair stays saturated while its drain is a
    # VSDsat below its source, and its tail needs a VSDsat under the lowest
    # supply.
    set top [expr {$upper - [dict get $op M5 vdsat_v]}]
    set bottom [expr {$fold + [dict get $op M3 vdsat_v]}]
    set vsg1 [dict get $op M1 vgs_v]
    set pseudo [dict get $chain pseudo]
    set headroom [headroom $op {M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 MB2 MB4 MB6 MB8 MQ1 MQ3 MQ5 MQ6} \
        [dict get $fixed signal_path] $ut]
    set low_bounds [list \
        [expr {$vref - [dict get $headroom M1]}] \
        [expr {[dict get $pseudo vsg_v] + [dict get $op MQ5 vdsat_v]}]]
    set high_bounds [list \
        [expr {$vref + [dict get $headroom M0]}] \
        [expr {$vref + [dict get $headroom M0] - ($vdd - [dict get $spec vdd_min_v])}] \
        $top]

    set figures [figures $spec $tables $corner $network $mim $cf_units $vref $ota $chain $current \
        $top $bottom $low_bounds $high_bounds $headroom]
    set resistance [dict get $pseudo resistance_ohm]
    set nodes [dict create VBN $vbn VBP $vbp VBS $vbs VCP $vcp VCN $vcn TAIL $source FN $fold FP $fold \
        MIR $mirror SP5 $upper SP6 $upper OUT $vref GREF [dict get $chain gref_v] Q1 [dict get $chain q1_v]]
    return [dict create temp_c $temp figures $figures op $op headroom $headroom nodes $nodes \
        branches {tail M0 "pair, each side" M1 "folding sink, each side" M9 "cascode branch, each side" M3 \
            IBIAS MB1 "pfet bias" MB2 "sink bias" MB4 "pfet cascode bias" MB6 "nfet cascode bias" MB8 \
            "chain first stage" MQ1 "chain second stage" MQ3 "replica, each" MQ5} \
        pseudo [dict create RN [dict create devices {MPA MPB} resistance_ohm $resistance] \
            RP [dict create devices {MPC MPD} resistance_ohm $resistance]]]
}

# The search: every candidate of the lists, a list given in CHOICE
# replacing its own, ranked as the shared ranking does.
proc sisamp::folded::size {spec tables choice {progress ""}} {
    return [sisamp::ota::search sisamp::folded $spec $tables [lists $spec $tables $choice] $progress]
}
