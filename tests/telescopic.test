package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::sizing
package require sisamp::spec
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

test telescopic-5 {the finger count comes first, then the width of one finger} {
    list [sisamp::telescopic::fingers 25 10] [sisamp::telescopic::fingers 6.005 10] \
        [sisamp::telescopic::fingers 0.6 10 {2}]
} {{4 6.250} {1 6.005} {2 0.420}}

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
        leakage_fa 0.1 leakage_limit_fa 1]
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

# the committed sizing
test telescopic-16 {the default specification sizes at every corner} {
    set corners [dict keys [dict get $committed predicted]]
    list [expr {[dict get $committed status] ne "infeasible"}] [expr {$corners eq [dict get $default_spec corners]}]
} {1 1}

test telescopic-17 {every binding row holds at every corner in the committed prediction} {
    set figures [dict create]
    dict for {corner entry} [dict get $committed predicted] {
        dict set figures $corner [dict get $entry figures]
    }
    set rows [sisamp::telescopic::rows $default_spec $figures [dict get $committed vref_v]]
    sisamp::telescopic::shortfall $rows binding
} 0.0

# Hand calculations from the plan's relations with the sized values at tt:
# f_H = gm1 beta / (2 pi C_Leff), the closed-loop gain Cin/Cf / (1 + 1 /
# (A_ol beta)), and the noise from 3.5 q ID (the tables' weak-inversion
# figure) and the plan's flicker constants.
set tt [dict get $committed predicted tt]
set figures [dict get $tt figures]
set points [dict get $tt devices]
set cin [expr {[dict get $figures cin_pf] * 1e-12}]
set cf [expr {[dict get $figures cf_pf] * 1e-12}]
set cp [expr {[dict get $figures cp_pf] * 1e-12}]
set beta [expr {$cf / ($cin + $cf + $cp)}]
set gm1 [dict get $points M1 gm_s]

test telescopic-18 {f_H agrees with gm1 beta / (2 pi C_Leff) within 1 %} {
    set load [expr {10e-12 + $cf * (1 - $beta) + 0.3e-12}]
    set hand [expr {$gm1 * $beta / (2 * acos(-1) * $load) / 1e3}]
    helpers::agrees [dict get $figures f_high_khz] $hand 0.01
} 1

test telescopic-19 {the gain agrees with Cin/Cf and the loop gain within 0.02 dB} {
    set down [expr {[dict get $points M3 gm_s] / [dict get $points M3 gds_s] / [dict get $points M1 gds_s]}]
    set up [expr {[dict get $points M5 gm_s] / [dict get $points M5 gds_s] / [dict get $points M7 gds_s]}]
    set open [expr {$gm1 / (1 / $down + 1 / $up)}]
    set hand [expr {20 * log10($cin / $cf / (1 + 1 / ($open * $beta)))}]
    expr {abs([dict get $figures gain_db] - $hand) < 0.02}
} 1

test telescopic-20 {the noise agrees with the plan's relations within 20 %} {
    set q 1.602176634e-19
    set gain [expr {($cin + $cf + $cp) / $cin}]
    set id [dict get $points M1 id_a]
    set gm7 [dict get $points M7 gm_s]
    set pair [dict get $committed devices M1]
    set load [dict get $committed devices M7]
    set area1 [expr {[dict get $pair finger_width_um] * [dict get $pair fingers] * [dict get $pair length_um]}]
    set area7 [expr {[dict get $load finger_width_um] * [dict get $load fingers] * [dict get $load length_um]}]
    set thermal [expr {3.5 * $q * $id / ($gm1 * $gm1) * 2 * (1 + $gm7 / $gm1) * 6990}]
    set flicker [expr {2 * log(700) * (4.9e-10 / $area1 + 7.9e-11 / $area7 * pow($gm7 / $gm1, 2))}]
    set hand [expr {sqrt(($thermal + $flicker) * $gain * $gain) * 1e6}]
    helpers::agrees [dict get $figures noise_uv] $hand 0.2
} 1

# An infeasible specification stops the sizer with the nearest candidate
# and its shortfall on each row.
test telescopic-21 {a uniform 10 % margin on f_high and current has no candidate} {
    set out build/tests/size-uniform
    set status [catch {exec tclsh [file join $helpers::root bin sisamp] size \
        tests/cases/spec_margin_uniform.spec --config signoff/biopot_amp.toml --out $out 2>@1} output]
    set short {}
    foreach row {f_high_khz current_ua} {
        lappend short [regexp "size: short binding +$row " $output]
    }
    list $status $short [regexp {no telescopic candidate meets every binding row} $output] \
        [file exists [file join $helpers::root $out telescopic.tcl]]
} {1 {1 1} 1 0}
