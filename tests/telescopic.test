package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::sizing
package require sisamp::spec
package require sisamp::config
package require sisamp::device
package require sisamp::telescopic

set committed [sisamp::sizing::read [file join $helpers::root design biopot_amp sizing.tcl]]
set default_spec [sisamp::spec::read $helpers::root specs/biopot_amp.spec]

# finger grid and minimums
test telescopic-1 {a finger width of 0.415 um is refused} {
    list [catch {sisamp::telescopic::device biopot_ota x nfet_01v8 0.415 1 1 {}} message] $message
} {1 {finger width 0.415 um is under 0.42 um}}

test telescopic-2 {an L of 0.345 um is refused} {
    list [catch {sisamp::telescopic::device biopot_ota x nfet_01v8 1 0.345 1 {}} message] $message
} {1 {L 0.345 um is under 0.35 um}}

test telescopic-3 {a finger width of 0.42 um and an L of 0.35 um pass} {
    dict get [sisamp::telescopic::device biopot_ota x nfet_01v8 0.42 0.35 1 {}] finger_width_um
} 0.42

test telescopic-4 {a finger width is rounded to 5 nm and held at 0.42 um} {
    list [sisamp::telescopic::round_finger 1.2374] [sisamp::telescopic::round_finger 1.2376] \
        [sisamp::telescopic::round_finger 0.3]
} {1.235 1.240 0.420}

test telescopic-5 {a width becomes the nearest whole count of fingers of a table width, a multiple of the step and at least one} {
    list [sisamp::telescopic::fingers 24 10] [sisamp::telescopic::fingers 26 10] \
        [sisamp::telescopic::fingers 3 10] [sisamp::telescopic::fingers 52 10 2] [sisamp::telescopic::fingers 0.6 0.5] \
        [catch {sisamp::telescopic::fingers 2571 10} message] $message
} {{2 10} {3 10} {1 10} {6 10} {1 0.5} 1 {ota: a width of 2571 um needs 257 fingers of 10 um, more than 256}}

# worst-case pickers, with unequal values in both orders
test telescopic-6 {the worst of two corners is found in either order} {
    set a {tt {noise_uv 5.1} ff_hot {noise_uv 5.3}}
    set b {ff_hot {noise_uv 5.3} tt {noise_uv 5.1}}
    list [sisamp::telescopic::worst $a noise_uv max] [sisamp::telescopic::worst $b noise_uv max] \
        [sisamp::telescopic::worst $a noise_uv min] [sisamp::telescopic::worst $b noise_uv min]
} {{5.3 ff_hot} {5.3 ff_hot} {5.1 tt} {5.1 tt}}

proc ranked {binding own current area} {
    dict create binding $binding own $own current_ua $current area_um2 $area
}

test telescopic-7 {the lower supply current ranks first in either order} {
    set a [ranked 0 0 4.80 1000]
    set b [ranked 0 0 4.85 900]
    list [sisamp::telescopic::better $a $b] [sisamp::telescopic::better $b $a]
} {1 0}

test telescopic-8 {area breaks a tie in supply current in either order} {
    set a [ranked 0 0 4.801 1000]
    set b [ranked 0 0 4.799 900]
    list [sisamp::telescopic::better $a $b] [sisamp::telescopic::better $b $a]
} {0 1}

test telescopic-9 {a candidate that meets the binding rows beats one that does not, whatever its current} {
    set a [ranked 0 0.5 4.9 1000]
    set b [ranked 0.01 0 4.0 500]
    list [sisamp::telescopic::better $a $b] [sisamp::telescopic::better $b $a]
} {1 0}

test telescopic-10 {among infeasible candidates the smaller shortfall ranks first} {
    set a [ranked 0.02 0 4.9 1000]
    set b [ranked 0.05 0 4.0 500]
    list [sisamp::telescopic::better $a $b] [sisamp::telescopic::better $b $a]
} {1 0}

# rows just inside and just past their limits
proc row_of {rows name corner} {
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

test telescopic-11 {f_H just over the row with its 2 % margin passes, just under fails} {
    set inside [sisamp::telescopic::rows $default_spec [figures_with {f_high_khz 7.1401}] 0.9]
    set past [sisamp::telescopic::rows $default_spec [figures_with {f_high_khz 7.1399}] 0.9]
    list [expr {[row_of $inside f_high_khz tt] == 0}] [expr {[row_of $past f_high_khz tt] > 0}]
} {1 1}

test telescopic-12 {current just under the row with its 2 % margin passes, just over fails} {
    set inside [sisamp::telescopic::rows $default_spec [figures_with {current_ua 4.8999}] 0.9]
    set past [sisamp::telescopic::rows $default_spec [figures_with {current_ua 4.9001}] 0.9]
    list [expr {[row_of $inside current_ua tt] == 0}] [expr {[row_of $past current_ua tt] > 0}]
} {1 1}

test telescopic-13 {gain is held 0.7 dB each side of 40 dB} {
    set low [sisamp::telescopic::rows $default_spec [figures_with {gain_db 39.29}] 0.9]
    set high [sisamp::telescopic::rows $default_spec [figures_with {gain_db 40.71}] 0.9]
    set inside [sisamp::telescopic::rows $default_spec [figures_with {gain_db 39.31}] 0.9]
    list [expr {[row_of $low gain_low_db tt] > 0}] [expr {[row_of $high gain_high_db tt] > 0}] \
        [expr {[row_of $inside gain_low_db tt] == 0}]
} {1 1 1}

test telescopic-14 {a swing of 0.279 V fails the own row and 0.281 V passes} {
    set past [sisamp::telescopic::rows $default_spec [figures_with {swing_down_v 0.279}] 0.9]
    set inside [sisamp::telescopic::rows $default_spec [figures_with {swing_down_v 0.281}] 0.9]
    list [expr {[row_of $past swing_down_v tt] > 0}] [expr {[row_of $inside swing_down_v tt] == 0}]
} {1 1}

test telescopic-15 {VREF outside its window fails a binding row} {
    set rows [sisamp::telescopic::rows $default_spec [figures_with {vref_low_v 0.91}] 0.9]
    list [expr {[row_of $rows vref_low_v tt] > 0}] [sisamp::telescopic::shortfall $rows own]
} {1 0.0}

# Staleness checks: the expected values come from the sizer's own rows, so
# these tell only whether the committed sizing still fits the tool.
test telescopic-16 {staleness: the committed sizing is not infeasible and holds every corner of the specification} {
    set corners [dict keys [dict get $committed predicted]]
    list [expr {[dict get $committed status] ne "infeasible"}] [expr {$corners eq [dict get $default_spec corners]}]
} {1 1}

test telescopic-17 {staleness: the committed prediction meets every binding row as the sizer reads its rows now} {
    set figures [dict create]
    dict for {corner entry} [dict get $committed predicted] {
        dict set figures $corner [dict get $entry figures]
    }
    set rows [sisamp::telescopic::rows $default_spec $figures [dict get $committed vref_v]]
    sisamp::telescopic::shortfall $rows binding
} 0.0

# The committed block in ngspice at tt: the emitted netlist with the
# specification's load, and with the sizer's wiring allowances on OUT and on
# both OTA inputs, so that the circuit holds every capacitance that the
# prediction counts. A failed run fails each test that reads it.
namespace eval telescopic_test {
    variable config [sisamp::config::read $helpers::root signoff/biopot_amp.toml]
    variable netlist [file join $helpers::root design biopot_amp biopot_amp.spice]
    variable wiring [list $sisamp::amplifier::input_wiring_f $sisamp::amplifier::output_wiring_f]
    variable simulated
    variable failed [catch {helpers::amplifier telescopic-tt $::committed $netlist $config $::default_spec tt \
        $wiring} simulated]
    variable tt [dict get $::committed predicted tt]
    variable figures [dict get $tt figures]
    variable points [dict get $tt devices]
    variable pi [expr {acos(-1)}]

    # lists around the default winner, so that the size command runs in
    # seconds
    variable near {pair_gm_over_id 24 pair_length_um {4 6} load_gm_over_id {13 16} load_length_um 4
        cf_units 3 vref_v 0.90}
}

proc telescopic_test::simulated {} {
    variable failed
    variable simulated
    if {$failed} {
        error "the ngspice run of the committed block failed: $simulated"
    }
    return $simulated
}

# Capacitances that ngspice reads from the kit: Cin and Cf as the netlist's
# unit counts times one unit, and the Cgg of M1 at its simulated operating
# point, with the wiring allowances added to Cp and to the load.
proc telescopic_test::capacitances {} {
    variable wiring
    set run [simulated]
    lassign $wiring input_f output_f
    return [dict create \
        cin [expr {[dict get $run cin_units] * [dict get $run cin_unit_f]}] \
        cf [expr {[dict get $run cf_units] * [dict get $run cf_unit_f]}] \
        cgg [dict get $run m1_cgg] input_f $input_f \
        load [expr {[dict get $::default_spec load_pf] * 1e-12 + $output_f}]]
}

proc telescopic_test::edge_khz {gm cin cf cp load} {
    variable pi
    set beta [expr {$cf / ($cin + $cf + $cp)}]
    expr {$gm * $beta / (2 * $pi * ($load + $cf * (1 - $beta))) / 1e3}
}

# The sizer's gm1 at tt is taken as it stands; pair-gm-2 holds it against
# ngspice. The drain capacitances at OUT are left out on both sides, being
# small beside the load.
test telescopic-18 {f_H agrees within 1 % with gm1 beta / (2 pi C_Leff) on the kit's capacitances, and not without Cp, Cf (1 - beta) or the wiring, nor with twice Cp} {
    set parts [telescopic_test::capacitances]
    dict with parts {}
    set gm [dict get $telescopic_test::points M1 gm_s]
    set predicted [dict get $telescopic_test::figures f_high_khz]
    set cp [expr {$cgg + $input_f}]
    set hand [telescopic_test::edge_khz $gm $cin $cf $cp $load]
    set no_cp [telescopic_test::edge_khz $gm $cin $cf $input_f $load]
    set beta [expr {$cf / ($cin + $cf + $cp)}]
    set no_feedback [telescopic_test::edge_khz $gm $cin $cf $cp [expr {$load - $cf * (1 - $beta)}]]
    set no_wiring [telescopic_test::edge_khz $gm $cin $cf $cgg [dict get $::default_spec load_pf]e-12]
    set double_cp [telescopic_test::edge_khz $gm $cin $cf [expr {2 * $cgg + $input_f}] $load]
    puts [format "telescopic-18 f_H predicted %.4f kHz, hand %.4f, without Cp %.4f, without Cf (1 - beta) %.4f, without wiring %.4f, twice Cp %.4f" \
        $predicted $hand $no_cp $no_feedback $no_wiring $double_cp]
    lmap figure [list $hand $no_cp $no_feedback $no_wiring $double_cp] {helpers::agrees $predicted $figure 0.01}
} {1 0 0 0 0}

test telescopic-19 {the gain lies within 0.1 dB of ngspice's, and Cin/Cf alone or with half or twice the loop gain does not} {
    set run [telescopic_test::simulated]
    set predicted [dict get $telescopic_test::figures gain_db]
    set ratio [expr {double([dict get $run cin_units]) * [dict get $run cin_unit_f] \
        / ([dict get $run cf_units] * [dict get $run cf_unit_f])}]
    set loop [expr {pow(10, [dict get $telescopic_test::figures open_loop_db] / 20) * [dict get $telescopic_test::figures beta]}]
    set variants [list [expr {20 * log10($ratio)}] [expr {20 * log10($ratio / (1 + 2 / $loop))}] \
        [expr {20 * log10($ratio / (1 + 1 / (2 * $loop)))}]]
    puts [format "telescopic-19 gain predicted %.4f dB, ngspice %.4f, Cin/Cf %.4f, half the loop gain %.4f, twice %.4f" \
        $predicted [dict get $run gain_db] {*}$variants]
    lmap figure [list $predicted {*}$variants] {expr {abs($figure - [dict get $run gain_db]) <= 0.1}}
} {1 0 0 0}

# Input-referred noise of the pair and the mirror loads from the tt tables,
# over the specification's band, times the noise gain on the kit's
# capacitances.
proc telescopic_test::noise_uv {names {thermal 1}} {
    variable points
    set parts [capacitances]
    dict with parts {}
    set gain [expr {($cin + $cf + $cgg + $input_f) / $cin}]
    set tables [dict get [sisamp::device::tables [file join $helpers::root build tables] tt] tt]
    helpers::input_noise_uv $tables [dict get $::committed devices] $points $names \
        [dict get $::default_spec band_hz] $gain $thermal
}

# Flicker noise carries most of the power, so half the thermal noise moves
# the figure by less than 10 %; the band is 5 %.
test telescopic-20 {the noise agrees within 5 % with the tables' noise of the pair and the loads, and not without the loads or with half the thermal noise} {
    set predicted [dict get $telescopic_test::figures noise_uv]
    set variants [list [telescopic_test::noise_uv {M1 M7}] [telescopic_test::noise_uv {M1}] \
        [telescopic_test::noise_uv {M1 M7} 0.5]]
    puts [format "telescopic-20 noise predicted %.4f uV, hand %.4f, without the loads %.4f, half the thermal noise %.4f" \
        $predicted {*}$variants]
    lmap figure $variants {helpers::agrees $predicted $figure 0.05}
} {1 0 0}

# An infeasible specification stops the sizer with the nearest candidate
# and its shortfall on each row. The tail is solved to meet the f_H row with
# its 10 % margin, so the current row is the one left short.
test telescopic-21 {a uniform 10 % margin on f_high and current has no candidate} {
    set out build/tests/size-uniform
    set status [catch {exec tclsh [file join $helpers::root bin sisamp] size \
        tests/cases/spec_margin_uniform.spec --config signoff/biopot_amp.toml --out $out \
        --choice $telescopic_test::near 2>@1} output]
    set short {}
    foreach row {f_high_khz current_ua} {
        lappend short [regexp "size: short binding +$row " $output]
    }
    list $status $short [regexp {no telescopic candidate meets every binding row} $output] \
        [file exists [file join $helpers::root $out telescopic.tcl]]
} {1 {0 1} 1 0}

# The prediction counts the whole Cgg of the pair in Cp, but the tail follows
# the inputs and takes part of Cgs out of the loop, so ngspice may lie up to
# about 5 % above the prediction. Each variant scales the prediction by the
# part that it drops.
test telescopic-22 {ngspice's f_H lies between 1 % under and 6 % over the prediction, and not so for the prediction without Cp or Cf (1 - beta) or with half gm1} {
    set run [telescopic_test::simulated]
    set figures $telescopic_test::figures
    set predicted [dict get $figures f_high_khz]
    set cin [expr {[dict get $figures cin_pf] * 1e-12}]
    set cf [expr {[dict get $figures cf_pf] * 1e-12}]
    set cp [expr {[dict get $figures cp_pf] * 1e-12}]
    set beta [dict get $figures beta]
    set load [expr {[dict get $telescopic_test::points M1 gm_s] * $beta / (2 * $telescopic_test::pi * $predicted * 1e3)}]
    set variants [list $predicted [expr {$predicted * ($cin + $cf + $cp) / ($cin + $cf)}] \
        [expr {$predicted * $load / ($load - $cf * (1 - $beta))}] [expr {$predicted / 2}]]
    puts [format "telescopic-22 f_H ngspice %.4f kHz, predicted %.4f, without Cp %.4f, without Cf (1 - beta) %.4f, half gm1 %.4f" \
        [dict get $run f_high_khz] {*}$variants]
    lmap figure $variants {
        set ratio [expr {[dict get $run f_high_khz] / $figure}]
        expr {$ratio >= 0.99 && $ratio <= 1.06}
    }
} {1 0 0 0}

# the search that follows the specification
namespace eval telescopic_test {
    variable loaded
    variable unloaded [catch {sisamp::device::tables [file join $helpers::root build tables] \
        [dict get $::default_spec corners]} loaded]

    # the committed choice without its VREF and tail, for single candidates
    variable base {pair_gm_over_id 24 pair_length_um 4 load_gm_over_id 16 load_length_um 4
        ncascode_gm_over_id 22 ncascode_length_um 1 pcascode_gm_over_id 17 pcascode_length_um 2 cf_units 3
        vref_v 0.95 replica_units 8}
}

proc telescopic_test::tables {} {
    variable unloaded
    variable loaded
    if {$unloaded} {
        error "the tables could not be read: $loaded"
    }
    return $loaded
}

test telescopic-23 {a device at a finger width that no table holds is refused with the widths that the tables hold} {
    set devices [dict get $::committed devices]
    dict set devices M1 finger_width_um 8.585
    list [catch {sisamp::ota::parts [dict get [telescopic_test::tables] tt] $devices M1} message] $message
} {1 {M1: device: no table of nfet_01v8 at a finger width of 8.585 um; its tables are at 10, 0.5 um}}

# A fixed tail of 3.0 or 3.5 uA could not be evaluated when the bias
# diodes were fixed at the least width and the tables' longest L was 10 um.
test telescopic-24 {a fixed tail of 3.0 or 3.5 uA on the default specification is evaluated and falls short of the f_high row} {
    lmap tail {3.0 3.5} {
        set result [sisamp::ota::candidate sisamp::telescopic $::default_spec [telescopic_test::tables] \
            [dict merge $telescopic_test::base [dict create tail_ua $tail]]]
        expr {[dict exists $result error] ? [dict get $result error] :
            [lsearch -exact [lmap row [dict get $result rows] {
                expr {[dict get $row shortfall] > 0 ? [dict get $row row] : [continue]}
            }] f_high_khz] >= 0}
    }
} {1 1}

# With a noise row that does not bind, the band's upper edge halved asks for
# about half the gm1 and so about half the tail; a candidate list stepped
# from the default could not follow.
test telescopic-25 {the tail follows the f_high row of the specification: half the band edge asks for 0.4 to 0.6 of the tail} {
    set wide $::default_spec
    dict set wide noise_max_uv 20
    set narrow $wide
    dict set narrow band_hz {10 3500}
    set tails {}
    foreach spec [list $wide $narrow] {
        set result [sisamp::ota::candidate sisamp::telescopic $spec [telescopic_test::tables] $telescopic_test::base]
        lappend tails [dict get $result tail_ua]
    }
    expr {[lindex $tails 1] / [lindex $tails 0] < 0.6 && [lindex $tails 1] / [lindex $tails 0] > 0.4}
} 1

test telescopic-26 {a search with no candidate that can be evaluated gives each reason with its count} {
    set lists [sisamp::telescopic::lists $::default_spec [telescopic_test::tables] \
        [dict merge $telescopic_test::base {pair_gm_over_id {40 41}}]]
    list [catch {sisamp::ota::search sisamp::telescopic $::default_spec [telescopic_test::tables] $lists} message] \
        [regexp {^telescopic: no candidate could be evaluated\n  1 candidates \(first 1\): .*gm/ID 40 /V is outside the table's} $message] \
        [regexp {\n  1 candidates \(first 2\): .*gm/ID 41 /V is outside} $message]
} {1 1 1}

test telescopic-27 {the sweep's bound on candidates holds at 600 and refuses 601} {
    set at [dict create a [lrepeat 600 x]]
    set past [dict create a [lrepeat 601 x]]
    list [llength [sisamp::ota::bounded $at]] [catch {sisamp::ota::bounded $past} message] $message
} {600 1 {ota: the lists give 601 candidates, more than the bound of 600}}

test telescopic-28 {the lists follow the specification: a 46 dB gain keeps only the Cf counts whose Cin fits the array, and VREF follows the supply} {
    set spec $::default_spec
    dict set spec gain_db 46
    dict set spec vdd_v 1.6
    set lists [sisamp::telescopic::lists $spec [telescopic_test::tables]]
    list [dict get $lists cf_units] [dict get $lists vref_v] [dict get [sisamp::telescopic::lists $::default_spec [telescopic_test::tables]] vref_v]
} {2 {0.75 0.80 0.85} {0.85 0.90 0.95}}
