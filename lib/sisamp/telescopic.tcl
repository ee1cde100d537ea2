package require Tcl 8.6
package provide sisamp::telescopic 0.1
package require sisamp::lookup
package require sisamp::device
package require sisamp::amplifier
package require sisamp::grid
package require sisamp::ota

namespace eval sisamp::telescopic {
    namespace import ::sisamp::ota::*

    # Shapes of the candidates. Each gm/ID list is a set of levels of
    # inversion, from moderate towards weak; the pair's L list starts at the
    # least L whose flicker noise at the pair's highest gm/ID, the widest
    # pair for its current, takes no more than a share of the noise row, and
    # the loads' takes its least L the same way. See sisamp::telescopic::lists.
    variable shapes {
        pair_levels          {0.55 0.65 0.75 0.85}
        pair_flicker_share   0.5
        pair_lengths         3
        load_levels          {0.45 0.55}
        load_flicker_share   0.1
        load_lengths         2
        ncascode_level       0.75
        ncascode_length_um   1
        pcascode_levels      {0.5 0.6}
        pcascode_length_um   2
        cf_units             {2 3}
        most_cin_units       400
        vref_fractions       {0.47 0.5 0.53}
        replica_units        {8}
    }

    # Choices that the search does not vary. The bias unit is one instance of
    # the tail, so IBIAS is the tail current over tail_units, and the bias
    # units and the signal path are drawn at the tables' widest finger, the
    # cascode gate diodes at the narrowest. Every mirror ratio is a count of
    # identical instances, because ngspice selects a model bin by a device's
    # total width, so that a device of many fingers does not carry the
    # current of as many single fingers.
    variable fixed {
        sizing_corner       tt
        bias_length_um      10
        diode_copies        16
        tail_units          96
        cascode_bias_units  {2 4 8 16}
        feed_ratios         {1 2 3 4}
        headroom_guard_v    0.03
        pair_rows           2
        signal_path         {M0 M1 M2 M3 M4 M5 M6 M7 M8}
        offset_pairs        {M1 M7}
    }
}

# The candidate lists of a specification, from the tables of the sizing
# corner. A list given in CHOICE replaces its own.
proc sisamp::telescopic::lists {spec tables {choice {}}} {
    variable shapes
    variable fixed
    set corner [dict get $fixed sizing_corner]
    set n [dict get $tables $corner nfet_01v8]
    set p [dict get $tables $corner pfet_01v8_lvt]
    set cf [cf_list $spec [dict get $shapes cf_units] [dict get $shapes most_cin_units]]
    set pair [inversion $n [dict get $shapes pair_levels]]
    set loads [inversion $p [dict get $shapes load_levels]]
    set gm1 [gm_needed $spec [lindex $cf 0]]
    set top [lindex $pair end]
    set lists [dict create \
        pair_gm_over_id $pair \
        pair_length_um [flicker_lengths $spec $n $gm1 $top $top \
            [dict get $shapes pair_flicker_share] [dict get $shapes pair_lengths] 0.15 0.3] \
        load_gm_over_id $loads \
        load_length_um [flicker_lengths $spec $p $gm1 $top [lindex $loads 0] \
            [dict get $shapes load_flicker_share] [dict get $shapes load_lengths] 0.15 0] \
        ncascode_gm_over_id [inversion $n [list [dict get $shapes ncascode_level]]] \
        ncascode_length_um [list [dict get $shapes ncascode_length_um]] \
        pcascode_gm_over_id [inversion $p [dict get $shapes pcascode_levels]] \
        pcascode_length_um [list [dict get $shapes pcascode_length_um]] \
        cf_units $cf \
        vref_v [vref_list $spec [dict get $shapes vref_fractions]] \
        replica_units [dict get $shapes replica_units]]
    return [dict merge $lists $choice]
}

# Sized devices of one candidate at a cascode bias branch, in bias units,
# and a feed ratio, the multiple of that branch that feeds the nfet
# cascode's gate diode.
proc sisamp::telescopic::build {tables choice branch ratio network} {
    variable fixed
    set n [dict get $tables nfet_01v8]
    set p [dict get $tables pfet_01v8_lvt]
    set tail [expr {[dict get $choice tail_ua] * 1e-6}]
    set ibias [expr {$tail / [dict get $fixed tail_units]}]
    set feed [expr {$branch * $ratio * $ibias}]
    set half [expr {($tail - $feed) / 2}]
    set vref [dict get $choice vref_v]
    set bias_length [dict get $fixed bias_length_um]
    set wide [wide]

    # input pair, at the source voltage of a typical VGS and a drain voltage
    # that keeps the saturation rule with the guard
    set pair_length [dict get $choice pair_length_um]
    set vds [drain_target $n $pair_length [dict get $choice pair_gm_over_id] 0.3 [dict get $fixed headroom_guard_v]]
    set density [density_at $n $pair_length [dict get $choice pair_gm_over_id] $vds 0.3]
    # An even count of fingers in each row puts a source stripe at both
    # outer ends of each device, so that in the pair's layout only TAIL
    # faces the other device and the drains lie inside.
    set rows [dict get $fixed pair_rows]
    lassign [fingers [expr {$half / $density}] $wide [expr {2 * $rows}]] count finger
    set devices [dict create]
    dict set devices M1 [device biopot_ota "input pair" nfet_01v8 $finger $pair_length $count {d DN g INN s TAIL b VSS}]
    dict set devices M2 [device biopot_ota "input pair" nfet_01v8 $finger $pair_length $count {d DP g INP s TAIL b VSS}]
    dict set devices M1 rows $rows
    dict set devices M2 rows $rows

    # nfet cascodes
    set length [dict get $choice ncascode_length_um]
    set density [density_at $n $length [dict get $choice ncascode_gm_over_id] 0.3 0.4]
    lassign [fingers [expr {$half / $density}] $wide] count finger
    dict set devices M3 [device biopot_ota "nfet cascode" nfet_01v8 $finger $length $count {d OUT g VCN s DN b VSS}]
    dict set devices M4 [device biopot_ota "nfet cascode" nfet_01v8 $finger $length $count {d MIR g VCN s DP b VSS}]

    # mirror loads, at a VSD that keeps the saturation rule with the guard
    set length [dict get $choice load_length_um]
    set load_vsd [drain_target $p $length [dict get $choice load_gm_over_id] 0 [dict get $fixed headroom_guard_v]]
    set density [density_at $p $length [dict get $choice load_gm_over_id] $load_vsd 0]
    lassign [fingers [expr {$half / $density}] $wide] count finger
    dict set devices M7 [device biopot_ota "mirror load" pfet_01v8_lvt $finger $length $count {d SP5 g MIR s VDD b VDD}]
    dict set devices M8 [device biopot_ota "mirror load" pfet_01v8_lvt $finger $length $count {d SP6 g MIR s VDD b VDD}]

    # pfet cascodes
    set length [dict get $choice pcascode_length_um]
    set density [density_at $p $length [dict get $choice pcascode_gm_over_id] 0.3 $load_vsd]
    lassign [fingers [expr {$half / $density}] $wide] count finger
    dict set devices M5 [device biopot_ota "pfet cascode" pfet_01v8_lvt $finger $length $count {d OUT g VCP s SP5 b VDD}]
    dict set devices M6 [device biopot_ota "pfet cascode" pfet_01v8_lvt $finger $length $count {d MIR g VCP s SP6 b VDD}]

    # tail and bias unit
    set unit $wide
    dict set devices M0 [device biopot_ota tail nfet_01v8 $unit $bias_length 1 {d TAIL g IBIAS s VSS b VSS} \
        [dict get $fixed tail_units]]
    dict set devices MB1 [device biopot_ota "bias diode" nfet_01v8 $unit $bias_length 1 {d IBIAS g IBIAS s VSS b VSS}]
    dict set devices MB2 [device biopot_ota "cascode bias sink" nfet_01v8 $unit $bias_length 1 {d VCP g IBIAS s VSS b VSS} $branch]

    # Cascode gate diodes, copies of a narrow unit read from the table at its
    # own width: MB3 stands a load VSD above the pfet cascode's VSG, and MB5,
    # whose source is the tail node, a pair VDS above the nfet cascode's VGS.
    set narrow [narrow]
    set copies [dict get $fixed diode_copies]
    set m5 [dict get $devices M5]
    set cascode [sisamp::device::biased $p [dict get $m5 length_um] [width $m5] $half 0.3 $load_vsd]
    set target [expr {[dict get $cascode vgs_v] + $load_vsd}]
    set unit [sisamp::device::table_for $tables pfet_01v8_lvt $narrow]
    lassign [unit_diode $unit $narrow [expr {$branch * $ibias}] $target 0 $copies] length count
    dict set devices MB3 [device biopot_ota "cascode bias diode" pfet_01v8_lvt $narrow $length 1 {d VCP g VCP s VDD b VDD} $count]
    dict set devices MB4 [device biopot_ota "cascode bias source" pfet_01v8_lvt $narrow $length 1 \
        {d VCN g VCP s VDD b VDD} [expr {$ratio * $count}]]

    set m1 [dict get $devices M1]
    set pair [sisamp::device::biased $n $pair_length [width $m1] $half $vds 0.3]
    set source [expr {$vref - [dict get $pair vgs_v]}]
    set m3 [dict get $devices M3]
    set cascode [sisamp::device::biased $n [dict get $m3 length_um] [width $m3] $half 0.3 [expr {$source + $vds}]]
    set target [expr {[dict get $cascode vgs_v] + $vds}]
    set unit [sisamp::device::table_for $tables nfet_01v8 $narrow]
    lassign [unit_diode $unit $narrow $feed $target [expr {max(0, $source)}] $copies] length count
    dict set devices MB5 [device biopot_ota "cascode bias diode" nfet_01v8 $narrow $length 1 {d VCN g VCN s TAIL b VSS} $count]

    set devices [dict merge $devices [sisamp::ota::network_devices $network]]
    return [dict create devices $devices ibias_a $ibias network $network]
}

# Operating point of every device and the figures of one corner. The loops
# settle the node voltages that depend on each other, a fixed number of
# times.
proc sisamp::telescopic::evaluate {spec tables corner geometry vref cf_units mim} {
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
    set pair_vds 0.12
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
    lassign [mirror_side $tables $devices op $half $vdd $vcp $vref 0.2] mirror upper
    dict set op M3 [sisamp::device::biased {*}$M3 $half [expr {max($vref - $drain, 0.025)}] $drain]
    dict set op M4 [sisamp::device::biased {*}$M4 $half [expr {max($mirror - $drain, 0.025)}] $drain]

    set chain [chain $tables $network $devices op $vbn $vdd $vref $ut]

    # open loop
    set pi [expr {acos(-1)}]
    set gm [dict get $op M1 gm_s]
    set down [expr {[dict get $op M3 gm_s] / [dict get $op M3 gds_s] / [dict get $op M1 gds_s]}]
    set up [expr {[dict get $op M5 gm_s] / [dict get $op M5 gds_s] / [dict get $op M7 gds_s]}]
    set node_n [expr {[dict get $op M3 gm_s] / (2 * $pi * ([dict get $op M3 cgg_f] + [dict get $op M1 cgg_f] / 3))}]
    set node_p [expr {[dict get $op M5 gm_s] / (2 * $pi * ([dict get $op M5 cgg_f] + [dict get $op M7 cgg_f] / 3))}]
    set node_m [expr {[dict get $op M7 gm_s] / (2 * $pi * (2 * [dict get $op M7 cgg_f] + [dict get $op M6 cgg_f] / 3))}]
    lassign [dict get $spec band_hz] low high
    set output_noise 0.0
    foreach name {M1 M7} {
        set part [drain_part $tables $devices $op $name $low $high]
        set output_noise [expr {$output_noise + 2 * ([dict get $part thermal_a2] + [dict get $part flicker_a2])}]
    }
    # supply current: tail, cascode bias, IBIAS and the chain's pfet
    # branches, and its spread from the mirror reference MB1
    set mirrored [expr {[dict get $op M0 id_a] + [dict get $op MB2 id_a] + [dict get $op MQ1 id_a]}]
    set current [expr {$mirrored + $ibias + [dict get $op MQ3 id_a]}]

    set ota [dict create gm_s $gm output_resistance_ohm [expr {1.0 / (1.0 / $down + 1.0 / $up)}] \
        input_capacitance_f [dict get $op M1 cgg_f] output_capacitance_f 0.0 \
        poles_hz [list $node_n $node_p $node_m] zeros_hz [list [expr {2 * $node_m}]] \
        output_noise_a2 $output_noise \
        offset_sigma_v [offset_sigma $devices $op [dict get $fixed offset_pairs]] \
        current_sigma_a [mirror_sigma $devices $op MB1 M0 $mirrored]]

    # swing, VREF window and headroom
    set top [expr {$upper - [dict get $op M5 vdsat_v]}]
    set bottom [expr {$drain + [dict get $op M3 vdsat_v]}]
    set vgs1 [dict get $op M1 vgs_v]
    set pseudo [dict get $chain pseudo]
    set signal [dict get $fixed signal_path]
    set headroom [headroom $op {M0 M1 M2 M3 M4 M5 M6 M7 M8 MB2 MB4 MQ1 MQ3 MQ5 MQ6} $signal $ut]
    set low_bounds [list \
        [expr {$vref - [dict get $headroom M0]}] \
        [expr {[dict get $pseudo vsg_v] + [dict get $op MQ5 vdsat_v]}]]
    set high_bounds [list \
        [expr {$vref + [dict get $headroom M4]}] \
        [expr {$top}] \
        [expr {$vdd - [dict get $op MB4 vdsat_v] - [dict get $op MB5 vgs_v] + $vgs1}]]

    set figures [figures $spec $tables $corner $network $mim $cf_units $vref $ota $chain $current \
        $top $bottom $low_bounds $high_bounds $headroom]
    set resistance [dict get $pseudo resistance_ohm]
    set nodes [dict create VBN $vbn VCP $vcp VCN $vcn TAIL $source DN $drain DP $drain \
        MIR $mirror SP5 $upper SP6 $upper OUT $vref GREF [dict get $chain gref_v] Q1 [dict get $chain q1_v]]
    return [dict create temp_c $temp figures $figures op $op headroom $headroom nodes $nodes \
        branches {tail M0 "pair, each side" M1 IBIAS MB1 "pfet cascode bias" MB2 "nfet cascode bias" MB4 \
            "chain first stage" MQ1 "chain second stage" MQ3 "replica, each" MQ5} \
        pseudo [dict create RN [dict create devices {MPA MPB} resistance_ohm $resistance] \
            RP [dict create devices {MPC MPD} resistance_ohm $resistance]]]
}

# The search: every candidate of the lists, a list given in CHOICE
# replacing its own, ranked as the shared ranking does.
proc sisamp::telescopic::size {spec tables choice {progress ""}} {
    return [sisamp::ota::search sisamp::telescopic $spec $tables [lists $spec $tables $choice] $progress]
}
