package require Tcl 8.6
package provide sisamp::highpass 0.1
package require sisamp::lookup
package require sisamp::device
package require sisamp::amplifier
package require sisamp::ota

namespace eval sisamp::highpass {
    variable pi [expr {acos(-1)}]

    # harmonics summed into the THD, and samples of one period
    variable harmonics 5
    variable samples 64

    # the THD row's frequency over f_L
    variable row_multiple 3

    # ranges of the chain's choices
    variable copies_most 64
    variable divide_most 8
    variable units_most 32

    # The search stops with an error past this many chain evaluations. Each
    # of its two passes takes at most about 80 for each length of the table.
    variable most_evaluations 2000

    # rule 6 of the reviews, least gate area of a replica device
    variable replica_area_um2 21

    # evaluations and choice of the last tune
    variable last_search {}
}

# One series pseudo-resistor, MPA from the OTA input at VREF to the middle
# node and MPB on to OUT, with VOLTAGE from OUT to the input and each gate
# vsg below its own source. MPA's drain junction takes part of MPB's current
# into the VREF well, so the input gets the rest.
proc sisamp::highpass::series_point {tables network vsg voltage} {
    set table [dict get $tables pseudo]
    set width [dict get $network pseudo_w_um]
    set length [dict get $network pseudo_l_um]
    set grid [dict get [sisamp::lookup::section $table pseudo] vsd_v]
    set least [lindex $grid 0]
    set most [lindex $grid end]
    set voltage [expr {double($voltage)}]
    set device [list $table $width $length $vsg $voltage]

    # span of the middle node x, with MPA at VSD -x and MPB at voltage - x
    set inner [expr {min(0.0, $voltage)}]
    set outer [expr {max(0.0, $voltage)}]
    set low [tcl::mathfunc::max $inner [expr {-$most}] [expr {$voltage - $most}]]
    set high [tcl::mathfunc::min $outer [expr {-$least}] [expr {$voltage - $least}]]
    set past [format "highpass: %.4g V across the series pseudo-resistor puts a device past the VSD of %s to %s V of table %s" \
        $voltage $least $most [sisamp::lookup::path $table]]
    if {$low > $high} {
        error $past
    }

    # An end that the table cuts off must still bracket the node. At an end
    # of the node's own span, the table's currents at VSD 0 can leave a few
    # aA of the wrong sign, and the node is taken there.
    set below [balance {*}$device $low]
    set above [balance {*}$device $high]
    if {($below < 0 && $low > $inner) || ($above > 0 && $high < $outer)} {
        error $past
    }
    if {$below <= 0} {
        set middle $low
    } elseif {$above >= 0} {
        set middle $high
    } else {
        # The balance is scaled to its largest value, because the root's
        # stop test is absolute and the currents are pA.
        set scale [expr {max(abs($below), abs($above))}]
        set function [list apply {{device scale middle} {
            expr {-[sisamp::highpass::balance {*}$device $middle] / $scale}
        }} $device $scale]
        set middle [sisamp::device::root $function 0.0 $low $high 60]
    }

    set a [sisamp::lookup::pseudo $table $width $length $vsg [expr {-$middle}]]
    set b [sisamp::lookup::pseudo $table $width $length $vsg [expr {$voltage - $middle}]]
    return [dict create middle_v $middle \
        input_a [expr {-[dict get $a i_source_a]}] \
        well_a [expr {-[dict get $a i_well_a]}] \
        output_a [expr {[dict get $b i_source_a] + [dict get $b i_well_a]}]]
}

# current into the middle node from MPB less the current on into MPA
proc sisamp::highpass::balance {table width length vsg voltage middle} {
    set a [sisamp::lookup::pseudo $table $width $length $vsg [expr {-$middle}]]
    set b [sisamp::lookup::pseudo $table $width $length $vsg [expr {$voltage - $middle}]]
    expr {[dict get $b i_source_a] + [dict get $b i_well_a] + [dict get $a i_source_a] + [dict get $a i_well_a]}
}

# current into the OTA input, positive with OUT above it
proc sisamp::highpass::series_current {tables network vsg voltage} {
    return [dict get [series_point $tables $network $vsg $voltage] input_a]
}

# THD of OUT in % for a sine of AMPLITUDE at OUT, with an ideal OTA holding
# its input at VREF. Each harmonic of the pair's current under the pure sine
# flows into the feedback admittance j 2 pi k f Cf + 1/R and sets that
# harmonic at OUT. The harmonics that OUT then puts back across the pair
# are left out, which holds while the THD is a few % or less.
proc sisamp::highpass::thd {tables network vsg resistance cf_f frequency amplitude} {
    variable pi
    variable harmonics
    variable samples
    set currents {}
    for {set step 0} {$step < $samples} {incr step} {
        set voltage [expr {$amplitude * sin(2 * $pi * $step / $samples)}]
        lappend currents [series_current $tables $network $vsg $voltage]
    }

    # harmonics 2 and up at OUT
    set sum 0.0
    for {set k 2} {$k <= $harmonics} {incr k} {
        set real 0.0
        set imaginary 0.0
        set step 0
        foreach current $currents {
            set angle [expr {2 * $pi * $k * $step / $samples}]
            set real [expr {$real + $current * cos($angle)}]
            set imaginary [expr {$imaginary - $current * sin($angle)}]
            incr step
        }
        set current [expr {2.0 / $samples * hypot($real, $imaginary)}]
        set admittance [expr {hypot(2 * $pi * $k * $frequency * $cf_f, 1.0 / $resistance)}]
        set sum [expr {$sum + pow($current / $admittance, 2)}]
    }
    return [expr {100.0 * sqrt($sum) / $amplitude}]
}

# THD of the row at one corner, from the chain's pseudo-resistor figures,
# at row_multiple times f_L and swing_pk_v at OUT
proc sisamp::highpass::row_thd {tables network pseudo cf_f spec} {
    variable pi
    variable row_multiple
    set resistance [dict get $pseudo resistance_ohm]
    set frequency [expr {$row_multiple / (2 * $pi * $resistance * $cf_f)}]
    return [thd $tables $network [dict get $pseudo vsg_v] $resistance $cf_f $frequency [dict get $spec swing_pk_v]]
}

# IBIAS gate, supply, UT and Cf of each corner
proc sisamp::highpass::conditions {tables spec devices ibias mim} {
    set found [dict create]
    foreach corner [dict get $spec corners] {
        set definition [dict get $spec corner_defs $corner]
        set local [dict get $tables $corner]
        set diode [sisamp::device::biased {*}[sisamp::ota::parts $local $devices MB1] $ibias diode 0]
        set unit [sisamp::amplifier::unit_capacitance $mim [dict get $definition cap]]
        dict set found $corner [dict create vbn [dict get $diode vgs_v] vdd [dict get $definition vdd] \
            ut [sisamp::device::thermal_voltage [dict get $definition temp]] \
            cf_f [expr {[dict get $mim cf_units] * $unit}]]
    }
    return $found
}

# f_L of a network at one corner through its bias chain
proc sisamp::highpass::corner_figures {tables network devices vref condition} {
    variable pi
    set devices [dict merge $devices [sisamp::ota::network_devices $network]]
    set op [dict create]
    set chain [sisamp::ota::chain $tables $network $devices op [dict get $condition vbn] \
        [dict get $condition vdd] $vref [dict get $condition ut]]
    set resistance [dict get $chain pseudo resistance_ohm]
    return [dict create f_low_hz [expr {1 / (2 * $pi * $resistance * [dict get $condition cf_f])}] \
        resistance_ohm $resistance vsg_v [dict get $chain pseudo vsg_v] \
        replica_current_a [dict get $chain replica_current_a] cf_f [dict get $condition cf_f]]
}

# corner_figures at every corner of a spec
proc sisamp::highpass::f_low {tables spec network devices ibias vref mim} {
    set found [dict create]
    dict for {corner condition} [conditions $tables $spec $devices $ibias $mim] {
        dict set found $corner [corner_figures [dict get $tables $corner] $network $devices $vref $condition]
    }
    return $found
}

# Settings {copies divide units} in rising copies / (divide units), the
# ratio that sets the current of one replica copy. Of equal ratios the one
# with the fewest MQ3 and then MQ4 copies is kept, which draws the least
# current. With ruled set, the replicas meet rule 6.
proc sisamp::highpass::settings {network ruled} {
    variable copies_most
    variable divide_most
    variable units_most
    variable replica_area_um2
    set unit_area [expr {[dict get $network pseudo_w_um] * [dict get $network replica_l_um]}]
    set kept [dict create]
    for {set copies 1} {$copies <= $copies_most} {incr copies} {
        for {set divide 1} {$divide <= $divide_most} {incr divide} {
            for {set units 1} {$units <= $units_most} {incr units} {
                if {$ruled && $units * $unit_area < $replica_area_um2} {
                    continue
                }
                set share [expr {$divide * $units}]
                set common [gcd $copies $share]
                set key [expr {$copies / $common}]/[expr {$share / $common}]
                if {![dict exists $kept $key]} {
                    dict set kept $key [list [expr {double($copies) / $share}] [list $copies $divide $units]]
                }
            }
        }
    }
    return [lmap entry [lsort -real -index 0 [dict values $kept]] {lindex $entry 1}]
}

proc sisamp::highpass::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# f_L of one setting {length copies divide units} at one corner, kept.
# A current past what the tables hold reads as 0 or Inf, so the bisection
# moves away from it. Any other error stops the search.
proc sisamp::highpass::probe {searchName setting corner} {
    variable most_evaluations
    upvar 1 $searchName search
    set key [list {*}$setting $corner]
    if {[dict exists $search memo $key]} {
        return [dict get $search memo $key]
    }
    dict incr search count
    if {[dict get $search count] > $most_evaluations} {
        error "highpass: the search passed its bound of $most_evaluations chain evaluations"
    }
    set network [dict get $search network]
    foreach name {chain_mirror_length_um chain_mirror_copies chain_divide replica_units} value $setting {
        dict set network $name $value
    }
    if {[catch {corner_figures [dict get $search tables $corner] $network [dict get $search devices] \
            [dict get $search vref] [dict get $search conditions $corner]} figures options]} {
        if {[string match "*is beyond*" $figures]} {
            set found Inf
        } elseif {[string match "*under the leakage*" $figures]} {
            set found 0.0
        } else {
            return -options $options $figures
        }
    } else {
        set found [dict get $figures f_low_hz]
    }
    dict set search memo $key $found
    return $found
}

# f_L at every corner, and the nearest setting so far
proc sisamp::highpass::survey {searchName setting} {
    upvar 1 $searchName search
    set found [dict create]
    foreach corner [dict get $search corners] {
        dict set found $corner [probe search $setting $corner]
    }
    set worst [tcl::mathfunc::max {*}[lmap value [dict values $found] {
        expr {abs($value / [dict get $search target] - 1)}
    }]]
    if {![dict exists $search nearest] || $worst < [dict get $search nearest worst]} {
        dict set search nearest [dict create setting $setting worst $worst f_low $found]
    }
    return $found
}

# every corner on the right side of the low or the high bound
proc sisamp::highpass::holds {searchName setting side} {
    upvar 1 $searchName search
    set bound [dict get $search $side]
    foreach corner [dict get $search corners] {
        set value [probe search $setting $corner]
        if {$side eq "low" ? $value < $bound : $value > $bound} {
            return 0
        }
    }
    survey search $setting
    return 1
}

# first index at which a test that stays true once true holds, or ""
proc sisamp::highpass::first_holding {searchName first last test} {
    upvar 1 $searchName search
    if {![{*}$test search $last]} {
        return ""
    }
    if {[{*}$test search $first]} {
        return $first
    }
    while {$last - $first > 1} {
        set middle [expr {($first + $last) / 2}]
        if {[{*}$test search $middle]} {
            set last $middle
        } else {
            set first $middle
        }
    }
    return $last
}

# Settings of a list in rising f_L that hold the tolerance at every corner,
# nearest the target at the first corner. Corners short on one side are
# brought within by moving to the other side. Corners short on both sides
# leave the list without a setting.
proc sisamp::highpass::along {searchName entries} {
    upvar 1 $searchName search
    set target [dict get $search target]
    set first [lindex [dict get $search corners] 0]
    set last [expr {[llength $entries] - 1}]

    # the two settings about the target at the first corner
    set rises [list apply {{entries target corner searchName index} {
        upvar 1 $searchName search
        expr {[sisamp::highpass::probe search [lindex $entries $index] $corner] > $target}
    }} $entries $target $first]
    set above [first_holding search 0 $last $rises]
    if {$above eq ""} {
        set around [list $last]
    } else {
        set around [lsort -unique -integer [list [expr {max(0, $above - 1)}] $above]]
    }
    set found {}
    set sides [dict create]
    foreach index $around {
        set values [survey search [lindex $entries $index]]
        set short [lmap value [dict values $values] {
            expr {$value < [dict get $search low] ? "low" : ($value > [dict get $search high] ? "high" : [continue])}
        }]
        if {![llength $short]} {
            lappend found [lindex $entries $index]
        }
        dict set sides $index [lsort -unique $short]
    }
    if {[llength $found]} {
        return $found
    }

    # nearest setting that holds on the short side
    set index [lindex $around 0]
    if {abs([probe search [lindex $entries [lindex $around end]] $first] - $target)
            < abs([probe search [lindex $entries $index] $first] - $target)} {
        set index [lindex $around end]
    }
    switch -- [dict get $sides $index] {
        low {
            set test [list apply {{entries searchName index} {
                upvar 1 $searchName search
                sisamp::highpass::holds search [lindex $entries $index] low
            }} $entries]
            set edge [first_holding search $index $last $test]
            if {$edge ne "" && [holds search [lindex $entries $edge] high]} {
                return [list [lindex $entries $edge]]
            }
        }
        high {
            # list read backwards
            set test [list apply {{entries last searchName index} {
                upvar 1 $searchName search
                sisamp::highpass::holds search [lindex $entries [expr {$last - $index}]] high
            }} $entries $last]
            set edge [first_holding search [expr {$last - $index}] $last $test]
            if {$edge ne "" && [holds search [lindex $entries [expr {$last - $edge}]] low]} {
                return [list [lindex $entries [expr {$last - $edge}]]]
            }
        }
    }
    return {}
}

# The chain's MQ3 length and copies, chain_divide and replica_units that put
# f_L = 1/(2 pi R Cf) within high_pass_tol_pct of high_pass_hz at every
# corner, nearest at the first. Returns the network with them set. Settings
# whose replicas meet rule 6 are searched first, and the rest only when none
# of those holds.
proc sisamp::highpass::tune {tables spec network devices ibias vref mim} {
    variable last_search
    set target [dict get $spec high_pass_hz]
    set tolerance [expr {[dict get $spec high_pass_tol_pct] / 100.0}]
    set corners [dict get $spec corners]
    set first [lindex $corners 0]
    # bounds and the kept evaluations
    set search [dict create tables $tables network $network devices $devices vref $vref \
        conditions [conditions $tables $spec $devices $ibias $mim] corners $corners \
        target $target low [expr {$target * (1 - $tolerance)}] high [expr {$target * (1 + $tolerance)}] \
        memo {} count 0]
    set lengths [lsort -real -decreasing [dict get [sisamp::lookup::section [dict get $tables $first pseudo] pseudo] l_um]]

    # every length along its settings
    set best ""
    foreach ruled {1 0} {
        set settings [settings $network $ruled]
        foreach length $lengths {
            foreach setting [along search [lmap setting $settings {list $length {*}$setting}]] {
                set error [expr {abs([probe search $setting $first] - $target)}]
                if {$best eq "" || $error < [lindex $best 0]} {
                    set best [list $error $setting]
                }
            }
        }
        if {$best ne ""} {
            break
        }
    }

    # none holds
    if {$best eq ""} {
        set nearest [dict get $search nearest]
        lassign [dict get $nearest setting] length copies divide units
        set values [dict values [dict get $nearest f_low]]
        error [format "highpass: no bias chain holds f_L within %s %% of %s Hz at every corner; the nearest,\
            MQ3 of L %s um in %d copies, chain_divide %d and %d replica copies, reaches %.4g to %.4g Hz (%s %.4g Hz)" \
            [dict get $spec high_pass_tol_pct] $target $length $copies $divide $units \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $first [dict get $nearest f_low $first]]
    }
    foreach name {chain_mirror_length_um chain_mirror_copies chain_divide replica_units} value [lindex $best 1] {
        dict set network $name $value
    }
    set last_search [dict create evaluations [dict get $search count] setting [lindex $best 1]]
    return $network
}
