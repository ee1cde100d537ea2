package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::lookup

namespace eval lookup_test {
    variable small [sisamp::lookup::load [file join $::here cases lookup_small.tbl]]
    variable pseudo [sisamp::lookup::load [file join $::here cases pseudo_small.tbl]]
}

proc lookup_test::near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc lookup_test::fails {script pattern} {
    set status [catch {uplevel 1 $script} message]
    list $status [string match $pattern $message]
}

# a table with one line changed, written to a run folder
proc lookup_test::variant {name edit} {
    set channel [open [file join $::here cases lookup_small.tbl] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list lines $edit] $lines]
    set path [file join [helpers::run_folder $name] table.tbl]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# small table, hand calculations

test lookup-1 {a grid point returns its row} {
    set point [sisamp::lookup::point $lookup_test::small 0.35 0.9 0.025 0]
    list [lookup_test::near [dict get $point id_per_w_a_per_um] 1e-8] [lookup_test::near [dict get $point gm_over_id_per_v] 25] \
        [lookup_test::near [dict get $point gm_over_gds] 20] [dict get $point vdsat_v] \
        [lookup_test::near [dict get $point ft_hz] [expr {25e-8 / (2 * acos(-1) * 2e-15)}]]
} {1 1 1 0.1 1}

test lookup-2 {ID and gm are interpolated on their logarithms in VGS} {
    set point [sisamp::lookup::point $lookup_test::small 0.35 0.45 0.025 0]
    list [lookup_test::near [dict get $point id_per_w_a_per_um] 1e-10] \
        [lookup_test::near [dict get $point gm_over_id_per_v] [expr {sqrt(15 * 25)}]] \
        [lookup_test::near [dict get $point vdsat_v] 0.075]
} {1 1 1}

test lookup-3 {L is interpolated on its logarithm} {
    set point [sisamp::lookup::point $lookup_test::small [expr {sqrt(3.5)}] 0.9 0.025 0]
    lookup_test::near [dict get $point id_per_w_a_per_um] 1e-9
} 1

test lookup-4 {VDS and VSB are interpolated in steps of the grid} {
    set drain [sisamp::lookup::point $lookup_test::small 0.35 0.9 0.9125 0]
    set body [sisamp::lookup::point $lookup_test::small 0.35 0.9 0.025 0.4]
    list [lookup_test::near [dict get $drain id_per_w_a_per_um] [expr {sqrt(2) * 1e-8}]] \
        [lookup_test::near [dict get $drain gm_over_gds] [expr {sqrt(20 * 200)}]] \
        [lookup_test::near [dict get $body id_per_w_a_per_um] [expr {sqrt(1e-17)}]]
} {1 1 1}

test lookup-5 {a point just inside each bound of L, VGS, VDS and VSB is read} {
    set found {}
    foreach {length vgs vds vsb} {
        0.35 0.9 0.9 0.4   10 0.9 0.9 0.4   1 0 0.9 0.4   1 1.8 0.9 0.4
        1 0.9 0.025 0.4   1 0.9 1.8 0.4   1 0.9 0.9 0   1 0.9 0.9 0.8
    } {
        lappend found [catch {sisamp::lookup::point $lookup_test::small $length $vgs $vds $vsb}]
    }
    set found
} {0 0 0 0 0 0 0 0}

test lookup-6 {a point just past each bound names the table and the bound} {
    set found {}
    foreach {length vgs vds vsb bound} {
        0.3499 0.9 0.9 0.4 {L 0.3499 um is outside the table's 0.35 to 10 um}
        10.001 0.9 0.9 0.4 {L 10.001 um is outside the table's 0.35 to 10 um}
        1 -0.001 0.9 0.4 {VGS -0.001 V is outside the table's 0 to 1.8 V}
        1 1.801 0.9 0.4 {VGS 1.801 V is outside the table's 0 to 1.8 V}
        1 0.9 0.0249 0.4 {VDS 0.0249 V is outside the table's 0.025 to 1.8 V}
        1 0.9 1.8001 0.4 {VDS 1.8001 V is outside the table's 0.025 to 1.8 V}
        1 0.9 0.9 -0.001 {VSB -0.001 V is outside the table's 0 to 0.8 V}
        1 0.9 0.9 0.8001 {VSB 0.8001 V is outside the table's 0 to 0.8 V}
    } {
        lappend found {*}[lookup_test::fails {
            sisamp::lookup::point $lookup_test::small $length $vgs $vds $vsb
        } "table *lookup_small.tbl: $bound"]
    }
    set found
} {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test lookup-7 {a current density is found by VGS on the logarithm of ID} {
    format %.6f [dict get [sisamp::lookup::at_density $lookup_test::small 0.35 1e-10 0.025 0] vgs_v]
} 0.450000

test lookup-8 {a density just inside each bound is read, just past it fails} {
    set found {}
    foreach density {1.01e-12 0.99e-6} {
        lappend found [catch {sisamp::lookup::at_density $lookup_test::small 0.35 $density 0.025 0}]
    }
    foreach density {0.99e-12 1.01e-6} {
        lappend found {*}[lookup_test::fails {
            sisamp::lookup::at_density $lookup_test::small 0.35 $density 0.025 0
        } "table *lookup_small.tbl: current density * A/um is outside the table's 1e-12 to 1e-06 A/um at L 0.35 um, VDS 0.025 V, VSB 0 V"]
    }
    set found
} {0 0 1 1 1 1}

# gm/ID rises from 15 to 25 and falls to 5 over the VGS grid, so 20 /V is met
# twice; the strong-inversion side, at 0.9 + 0.9 x 5/20 V, is the one taken.
test lookup-9 {gm/ID is met on the strong-inversion side of its peak} {
    format %.6f [dict get [sisamp::lookup::at_gm_over_id $lookup_test::small 0.35 20 0.025 0] vgs_v]
} 1.125000

test lookup-10 {a gm/ID above the peak or below the least fails} {
    concat [lookup_test::fails {
        sisamp::lookup::at_gm_over_id $lookup_test::small 0.35 25.1 0.025 0
    } "*gm/ID 25.1 /V is outside the table's 5 to 25 /V*"] [lookup_test::fails {
        sisamp::lookup::at_gm_over_id $lookup_test::small 0.35 4.9 0.025 0
    } "*gm/ID 4.9 /V is outside the table's 5 to 25 /V*"]
} {1 1 1 1}

test lookup-11 {noise figures are interpolated on their logarithms} {
    set noise [sisamp::lookup::noise $lookup_test::small 10 1e-8]
    list [lookup_test::near [dict get $noise thermal_over_id_a_per_hz] [expr {sqrt(24e-38)}]] \
        [lookup_test::near [dict get $noise flicker_k_v2_um2] 2e-10] \
        [lookup_test::near [dict get $noise flicker_exponent] 0.9]
} {1 1 1}

test lookup-12 {a noise point that the device does not reach fails} {
    lookup_test::fails {sisamp::lookup::noise $lookup_test::small 0.35 1e-8} "*no noise point near L 0.35 um*"
} {1 1}

test lookup-13 {a noise density just past each bound fails} {
    concat [lookup_test::fails {sisamp::lookup::noise $lookup_test::small 10 0.99e-9} \
        "*noise current density 0.99e-9 A/um is outside the table's 1e-9 to 1e-7 A/um"] \
        [lookup_test::fails {sisamp::lookup::noise $lookup_test::small 10 1.01e-7} \
        "*noise current density 1.01e-7 A/um is outside the table's 1e-9 to 1e-7 A/um"] \
        [catch {sisamp::lookup::noise $lookup_test::small 10 1e-9}]
} {1 1 1 1 0}

test lookup-14 {pseudo-resistor current is logarithmic in VSG and linear across VSD = 0} {
    set gate [sisamp::lookup::pseudo $lookup_test::pseudo 1 2 0.2 0.05]
    set forward [sisamp::lookup::pseudo $lookup_test::pseudo 1 2 0.4 0.025]
    set reverse [sisamp::lookup::pseudo $lookup_test::pseudo 1 2 0.4 -0.025]
    list [lookup_test::near [dict get $gate i_source_a] 1e-15] \
        [lookup_test::near [dict get $forward i_source_a] 5e-15] \
        [lookup_test::near [dict get $reverse i_source_a] -5e-14] \
        [lookup_test::near [dict get $forward gds_s] [expr {sqrt(1e-25)}]]
} {1 1 1 1}

test lookup-15 {pseudo-resistor resistance at VSD = 0 and across W} {
    list [lookup_test::near [sisamp::lookup::resistance $lookup_test::pseudo 1 2 0.4] 1e12] \
        [lookup_test::near [dict get [sisamp::lookup::pseudo $lookup_test::pseudo [expr {sqrt(2)}] 2 0.4 0.05] i_source_a] [expr {sqrt(2) * 1e-14}]]
} {1 1}

test lookup-16 {a pseudo-resistor request past each bound fails} {
    set found {}
    foreach {width length vsg vsd bound} {
        0.99 2 0.2 0 {W 0.99 um is outside}
        1 20.1 0.2 0 {L 20.1 um is outside}
        1 2 -0.001 0 {VSG -0.001 V is outside}
        1 2 0.2 0.051 {VSD 0.051 V is outside}
        1 2 0.2 -0.051 {VSD -0.051 V is outside}
    } {
        lappend found {*}[lookup_test::fails {
            sisamp::lookup::pseudo $lookup_test::pseudo $width $length $vsg $vsd
        } "table *pseudo_small.tbl: $bound*"]
    }
    set found
} {1 1 1 1 1 1 1 1 1 1}

# damaged files

test lookup-17 {a table cut short fails} {
    set path [lookup_test::variant lookup-17 {lrange $lines 0 29}]
    lookup_test::fails {sisamp::lookup::load $path} "table *table.tbl line 30: the file ends early"
} {1 1}

test lookup-18 {a garbled number fails with its line} {
    set path [lookup_test::variant lookup-18 {lset lines 13 "0 1e-12 1S 10 1e3 1e-15 0.05"}]
    lookup_test::fails {sisamp::lookup::load $path} "table *table.tbl line 14: '1S' is not a number"
} {1 1}

test lookup-19 {a row short of a value fails with its line} {
    set path [lookup_test::variant lookup-19 {lset lines 14 "0.9 1e-8 25 20 1e6 2e-15"}]
    lookup_test::fails {sisamp::lookup::load $path} "table *table.tbl line 15: 6 values, not 7"
} {1 1}

test lookup-20 {a block out of the grid's order fails} {
    set path [lookup_test::variant lookup-20 {lset lines 16 "block 0.35 0.8 1.8"}]
    lookup_test::fails {sisamp::lookup::load $path} "table *table.tbl line 17: block '0.35 0.8 1.8' is out of order*"
} {1 1}

test lookup-21 {a missing table fails} {
    lookup_test::fails {sisamp::lookup::load [file join $helpers::root build nokit.tbl]} "table *nokit.tbl: no such file"
} {1 1}

test lookup-22 {a table without a noise section fails on a noise request} {
    set path [lookup_test::variant lookup-22 {lrange $lines 0 [lsearch $lines "end dc"]}]
    set handle [sisamp::lookup::load $path]
    lookup_test::fails {sisamp::lookup::noise $handle 1 1e-8} "table *table.tbl: no noise section"
} {1 1}

# built table at tt; its grid is the plan's

namespace eval lookup_test {
    variable built [file join $helpers::root build tables tt nfet_01v8.tbl]
    variable nfet [sisamp::lookup::load $built]
}

test lookup-23 {the built table holds the plan's grid} {
    set dc [sisamp::lookup::section $lookup_test::nfet dc]
    list [dict get $dc l_um] [dict get $dc vsb_v] [dict get $dc vds_v] \
        [llength [dict get $dc vgs_v]] [lindex [dict get $dc vgs_v] 1] [lindex [dict get $dc vgs_v] end]
} {{0.35 0.5 0.7 1 1.5 2 3 4 6 8 10 14 20} {0 0.2 0.4 0.6 0.8} {0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.4 0.6 0.9 1.2 1.5 1.8} 181 0.01 1.8}

test lookup-24 {built table: each bound just inside is read and just past fails} {
    set found {}
    foreach {length vgs vds vsb} {
        0.35 0.5 0.6 0   20 0.5 0.6 0   1 0 0.6 0   1 1.8 0.6 0
        1 0.5 0.025 0   1 0.5 1.8 0   1 0.5 0.6 0.8
    } {
        lappend found [catch {sisamp::lookup::point $lookup_test::nfet $length $vgs $vds $vsb}]
    }
    foreach {length vgs vds vsb} {
        0.345 0.5 0.6 0   20.05 0.5 0.6 0   1 -0.005 0.6 0   1 1.805 0.6 0
        1 0.5 0.0245 0   1 0.5 1.805 0   1 0.5 0.6 -0.005   1 0.5 0.6 0.805
    } {
        lappend found {*}[lookup_test::fails {
            sisamp::lookup::point $lookup_test::nfet $length $vgs $vds $vsb
        } "table *nfet_01v8.tbl: * is outside the table's *"]
    }
    set found
} {0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test lookup-25 {built table: a density just inside its range is read and just past fails} {
    set low [dict get [sisamp::lookup::point $lookup_test::nfet 1 0 0.6 0] id_per_w_a_per_um]
    set high [dict get [sisamp::lookup::point $lookup_test::nfet 1 1.8 0.6 0] id_per_w_a_per_um]
    set found {}
    foreach density [list [expr {$low * 1.01}] [expr {$high * 0.99}]] {
        lappend found [catch {sisamp::lookup::at_density $lookup_test::nfet 1 $density 0.6 0}]
    }
    foreach density [list [expr {$low * 0.99}] [expr {$high * 1.01}]] {
        lappend found {*}[lookup_test::fails {
            sisamp::lookup::at_density $lookup_test::nfet 1 $density 0.6 0
        } "table *nfet_01v8.tbl: current density * A/um is outside the table's *"]
    }
    set found
} {0 0 1 1 1 1}

# The chain's mirror MQ3 is an L 20 um pfet_01v8 read from the built
# pseudo-resistor table at its drain voltage, near the supply.
test lookup-26 {built pseudo-resistor table: L 20 um and a VSD of 1.66 V are read, and just past the table's L and VSD fail} {
    set table [sisamp::lookup::load [file join $helpers::root build tables tt pfet_01v8_pseudo.tbl]]
    set found [list [catch {sisamp::lookup::pseudo $table 2 20 0.55 1.66}] [catch {sisamp::lookup::pseudo $table 2 20 0.55 1.8}]]
    foreach {length vsd} {20.05 1.66   20 1.805} {
        lappend found {*}[lookup_test::fails {
            sisamp::lookup::pseudo $table 2 $length 0.55 $vsd
        } "table *pfet_01v8_pseudo.tbl: * is outside the table's *"]
    }
    set found
} {0 0 1 1 1 1}
