package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::config
package require sisamp::models
package require sisamp::lookup
package require sisamp::tables
package require sisamp::runs
package require sisamp::sizing
package require sisamp::device

namespace eval tables_test {
    variable config [sisamp::config::read $helpers::root signoff/biopot_amp.toml]
    variable tables [file join $helpers::root build tables]
}

# An instance as the kit's xschem symbol writes it, expressions and all.
proc tables_test::kit_instance {name pins model length width} {
    return "$name $pins sky130_fd_pr__$model L=$length W=$width nf=1\
        ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'\
        as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)'\
        nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1"
}

# The second simulation loads the kit's library section by name, not the
# cards that the table builder writes out, and biases a PMOS device from a
# supply rail rather than from negative voltages.
proc tables_test::header {corner} {
    variable config
    set found [dict get $config corners $corner]
    return [join [list "* second simulation at $corner" \
        ".lib [sisamp::models::library] [dict get $found process]" \
        ".temp [dict get $found temp]" ".option [dict get $config options]"] \n]
}

proc tables_test::operating_point {name corner model length vgs vds vsb} {
    set deck [header $corner]\n
    if {[string match pfet* $model]} {
        append deck "vs s 0 1.8\nvg g 0 [expr {1.8 - $vgs}]\nvd d 0 [expr {1.8 - $vds}]\nvb b 0 [expr {1.8 + $vsb}]\n"
        set current "i(vd)"
    } else {
        append deck "vs s 0 0\nvg g 0 $vgs\nvd d 0 $vds\nvb b 0 [expr {-$vsb}]\n"
        set current "-i(vd)"
    }
    append deck [kit_instance xm1 "d g s b" $model $length 10] \n
    append deck ".control\nop\nlet id = $current\n"
    append deck "let gm = @m.xm1.msky130_fd_pr__$model\[gm\]\nlet gds = @m.xm1.msky130_fd_pr__$model\[gds\]\n"
    append deck "echo id = \$&id\necho gm = \$&gm\necho gds = \$&gds\n.endc\n.end\n"
    set found [helpers::ngspice $name $deck {id gm gds}]
    dict with found {
        return [dict create id_per_w [expr {$id / 10}] gm_over_id [expr {$gm / $id}] gm_over_gds [expr {$gm / $gds}]]
    }
}

# Compares a table point with the second simulation. Each figure must agree
# within the tolerance, and twice it or its negative must not.
proc tables_test::compare {table simulated names tolerance} {
    set found {}
    foreach {name figure} $names {
        set value [dict get $table $figure]
        set reference [dict get $simulated $name]
        lappend found [helpers::agrees $value $reference $tolerance] \
            [helpers::agrees [expr {2 * $value}] $reference $tolerance] \
            [helpers::agrees [expr {-$value}] $reference $tolerance]
    }
    return $found
}

# comparison rule, cases just inside and past 2 %

test tables-1 {agreement holds at 1.9 % and fails at 2.1 %, at twice and at the other sign} {
    list [helpers::agrees 1.019 1 0.02] [helpers::agrees 0.981 1 0.02] \
        [helpers::agrees 1.021 1 0.02] [helpers::agrees 0.979 1 0.02] \
        [helpers::agrees 2 1 0.02] [helpers::agrees -1 1 0.02] [helpers::agrees 1 -1 0.02]
} {1 1 0 0 0 0 0}

# second simulations, one point of each device at a corner of its own

set tables_test::points {
    nfet_01v8 tt 1 0.6 0.6 0.2
    pfet_01v8 ss_cold 2 1.0 0.3 0.4
    pfet_01v8_lvt ff_hot 0.5 0.4 0.15 0
}

set number 2
foreach {model corner length vgs vds vsb} $tables_test::points {
    test tables-$number "$model at $corner, L $length, VGS $vgs, VDS $vds, VSB $vsb: ID/W, gm/ID and gm/gds within 2 % of a single-device .op" {
        set handle [sisamp::lookup::load [file join $tables_test::tables $corner $model.tbl]]
        set table [sisamp::lookup::point $handle $length $vgs $vds $vsb]
        set simulated [tables_test::operating_point tables-$model $corner $model $length $vgs $vds $vsb]
        tables_test::compare $table $simulated {
            id_per_w id_per_w_a_per_um gm_over_id gm_over_id_per_v gm_over_gds gm_over_gds
        } 0.02
    } {1 0 0 1 0 0 1 0 0}
    incr number
}

# The flicker constant is checked by a different bias: a diode-connected
# device fed by a current source, whose drain noise voltage is referred to
# the gate through (gm + gds) / gm. The thermal floor is read at 1 MHz, less
# the flicker tail that the slope between 10 and 100 Hz leaves there.
proc tables_test::diode_noise {corner model length density} {
    set current [expr {$density * 10}]
    set deck [header $corner]\n
    append deck "i1 0 d dc $current ac 1\n[kit_instance xm1 {d d 0 0} $model $length 10]\n"
    append deck ".control\nop\nlet gm = @m.xm1.msky130_fd_pr__$model\[gm\]\nlet gds = @m.xm1.msky130_fd_pr__$model\[gds\]\n"
    append deck "noise v(d) i1 dec 1 10 1e6\nsetplot noise1\n"
    append deck "let lowest = onoise_spectrum\[0\]\nlet low = onoise_spectrum\[1\]\nlet high = onoise_spectrum\[5\]\n"
    append deck "let frequency = frequency\[1\]\n"
    foreach name {gm gds} {
        append deck "echo $name = \$&op1.$name\n"
    }
    foreach name {lowest low high frequency} {
        append deck "echo $name = \$&$name\n"
    }
    append deck ".endc\n.end\n"
    set found [helpers::ngspice tables-noise $deck {gm gds lowest low high frequency}]
    dict with found {
        set gain [expr {pow(($gm + $gds) / $gm, 2)}]
        lassign [lmap value [list $lowest $low $high] {expr {$value * $value * $gain}}] at10 at100 at1m

        # flicker tail at 1 MHz taken off, with the slope from 10 and 100 Hz
        set thermal $at1m
        for {set pass 0} {$pass < 8} {incr pass} {
            set slope [expr {log10(($at10 - $thermal) / ($at100 - $thermal))}]
            set thermal [expr {$at1m - ($at100 - $thermal) * pow(1e-4, $slope)}]
        }
        return [dict create frequency $frequency \
            flicker_k [expr {($at100 - $thermal) * $frequency * 10 * $length}] \
            thermal_over_id [expr {$thermal * $gm * $gm / $current}]]
    }
}

test tables-5 {nfet_01v8 at tt, L 1 um, 0.1 uA/um: the flicker constant and thermal noise within 10 % of a separate .noise run} {
    set handle [sisamp::lookup::load [file join $tables_test::tables tt nfet_01v8.tbl]]
    set table [sisamp::lookup::noise $handle 1 1e-7]
    set simulated [tables_test::diode_noise tt nfet_01v8 1 1e-7]
    list [dict get $simulated frequency] {*}[tables_test::compare $table $simulated {
        flicker_k flicker_k_v2_um2 thermal_over_id thermal_over_id_a_per_hz
    } 0.1]
} {100 1 0 0 1 0 0}

# Second review, case T5: the pseudo-resistor table point nearest 10 fA
# against the same device written as the kit's xschem symbol writes it, and
# the same device without junction geometry, whose drain junction the model
# then gives its default current.
proc tables_test::pseudo_point {corner width length vsg vsd} {
    set deck [header $corner]\n
    append deck "vs s 0 0.9\nvw w 0 0.9\nvg g 0 [expr {0.9 - $vsg}]\nvd d 0 [expr {0.9 - $vsd}]\n"
    append deck "[kit_instance xm1 {d g s w} pfet_01v8 $length $width]\n"
    append deck "xm2 d g s2 w2 sky130_fd_pr__pfet_01v8 L=$length W=$width nf=1\nvs2 s2 0 0.9\nvw2 w2 0 0.9\n"
    append deck ".control\nop\nlet source = -i(vs)\nlet well = -i(vw)\nlet bare = -i(vw2)\n"
    append deck "echo source = \$&source\necho well = \$&well\necho bare = \$&bare\n.endc\n.end\n"
    return [helpers::ngspice tables-pseudo $deck {source well bare}]
}

test tables-6 {pseudo-resistor table near 10 fA: the source current within 2 % of the kit-symbol device, and junction geometry matters} {
    set handle [sisamp::lookup::load [file join $tables_test::tables tt pfet_01v8_pseudo.tbl]]
    set best {}
    foreach vsg [dict get [sisamp::lookup::section $handle pseudo] vsg_v] {
        set current [dict get [sisamp::lookup::pseudo $handle 1 10 $vsg 0.05] i_source_a]
        if {$current > 0 && ($best eq "" || abs(log($current / 1e-14)) < abs(log([lindex $best 1] / 1e-14)))} {
            set best [list $vsg $current]
        }
    }
    lassign $best vsg current
    set table [sisamp::lookup::pseudo $handle 1 10 $vsg 0.05]
    set simulated [tables_test::pseudo_point tt 1 10 $vsg 0.05]
    list [expr {$current > 5e-15 && $current < 2e-14}] \
        {*}[tables_test::compare $table $simulated {source i_source_a well i_well_a} 0.02] \
        [expr {[dict get $simulated bare] > 2 * [dict get $table i_well_a]}]
} {1 1 0 0 1 0 0 1}

# the noise fit, against a spectrum made from a known floor and power law

test tables-7 {the noise fit recovers the floor and power law that made a spectrum} {
    set run [helpers::run_folder tables-7]
    set channel [open [file join $run op_xn3_4.txt] w]
    puts $channel " g v(g) i(vdn3) @m.xn3.msky130_fd_pr__nfet_01v8\[gm\] @m.xn3.msky130_fd_pr__nfet_01v8\[gds\]"
    puts $channel " 5e-01 5e-01 1e-05 2e-04 1e-06"
    close $channel
    set channel [open [file join $run noise_xn3_4.txt] w]
    puts $channel " frequency onoise_spectrum"
    foreach frequency {10 100 1000 10000 100000 1000000} {
        puts $channel " $frequency [expr {sqrt(1e-24 + 1e-22 * pow(100.0 / $frequency, 0.9))}]"
    }
    close $channel
    lassign [sisamp::tables::noise_point $run nfet_01v8 3 xn3_4 1e-5 1 10] gate ratio thermal constant exponent
    list $gate $ratio [format %.4g $thermal] [format %.4g $constant] [format %.3f $exponent]
} [list 0.5 20 1e-19 [format %.4g [expr {1e-22 / 4e-8 * 100 * 10 * 1}]] 0.900]

# runs that fail

test tables-8 {ngspice output with an error line fails the collection} {
    set run [helpers::run_folder tables-8]
    set channel [open [file join $run output.txt] w]
    puts $channel "Error: unknown model sky130_fd_pr__nokit"
    close $channel
    list [catch {sisamp::tables::collect $run {name tt process tt temp 37 res typ cap typ} [file join $run out]} message] \
        [string match "*ngspice says 'Error: unknown model sky130_fd_pr__nokit'*" $message]
} {1 1}

test tables-9 {a run that wrote no sweep fails the collection} {
    set run [helpers::run_folder tables-9]
    close [open [file join $run output.txt] w]
    list [catch {sisamp::tables::collect $run {name tt process tt temp 37 res typ cap typ} [file join $run out]} message] \
        [string match "tables: ngspice wrote no *dc_0_fine.txt" $message]
} {1 1}

test tables-10 {a garbled value in an ngspice data file fails with its line} {
    set run [helpers::run_folder tables-10]
    set channel [open [file join $run data.txt] w]
    puts $channel " v-sweep i(vdn0)\n 0 1e-12\n 0.01 1.2.3e-12"
    close $channel
    list [catch {sisamp::tables::read_columns [file join $run data.txt]} message] \
        [string match "*data.txt line 3 holds '1.2.3e-12', not a number" $message]
} {1 1}

test tables-11 {a run that exits with an error status is reported, and so is one that cannot start} {
    set run [helpers::run_folder tables-11]
    set jobs [list [dict create name failing folder $run command {sh -c {exit 3}}] \
        [dict create name missing folder $run command {nokit-simulator}]]
    set found [sisamp::runs::pool $jobs 2 {apply {{job line} {}}}]
    list [dict get $found failing] [expr {[dict get $found missing] != 0}]
} {3 1}

test tables-12 {a process that the kit does not have fails} {
    list [catch {sisamp::models::cards {process nokit res typ cap typ}} message] \
        [string match "models: * has no section nokit" $message]
} {1 1}

test tables-13 {a limits file whose corner names a process that the kit does not have fails} {
    list [catch {sisamp::config::read $helpers::root tests/cases/config_nokit.toml} message] $message
} {1 {tests/cases/limits_nokit.toml: corner tt has process 'nokit', not one of tt ss ff sf fs}}

test tables-14 {passive corners are swapped into the transistor section as the sign-off does} {
    set cards [join [sisamp::models::cards {process ff res low cap low}] \n]
    list [string match *parameters_res_low.spice* $cards] [string match *parameters_cap_low.spice* $cards] \
        [string match *res_low__cap_low.spice* $cards] [string match *_nom* $cards] \
        [string match *parameters_fet_ff.spice* $cards]
} {1 1 1 0 1}

test tables-15 {every corner of the limits file has all four tables} {
    set missing {}
    foreach corner [dict keys [dict get $tables_test::config corners]] {
        foreach name {nfet_01v8 pfet_01v8 pfet_01v8_lvt pfet_01v8_pseudo} {
            if {![file exists [file join $tables_test::tables $corner $name.tbl]]} {
                lappend missing $corner/$name
            }
        }
    }
    set missing
} {}


# Case T5 against the emitted netlist: the pseudo-resistor device MPA as
# sisamp emit writes it, at the table point nearest 10 fA.
proc tables_test::emitted_point {corner name vsg vsd} {
    set channel [open [file join $helpers::root design biopot_amp biopot_amp.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^X$name \\S+ \\S+ \\S+ \\S+ (sky130_fd_pr__pfet_01v8 .*)\$" $text -> instance]} {
        error "no X$name in the emitted netlist"
    }
    set deck [header $corner]\n
    append deck "vs s 0 0.9\nvw w 0 0.9\nvg g 0 [expr {0.9 - $vsg}]\nvd d 0 [expr {0.9 - $vsd}]\n"
    append deck "xm1 d g s w $instance\n"
    append deck ".control\nop\nlet source = -i(vs)\nlet well = -i(vw)\n"
    append deck "echo source = \$&source\necho well = \$&well\n.endc\n.end\n"
    return [helpers::ngspice tables-emitted $deck {source well}]
}

test tables-16 {pseudo-resistor table near 10 fA: the source current within 2 % of MPA in the emitted netlist} {
    set sizing [sisamp::sizing::read [file join $helpers::root design biopot_amp sizing.tcl]]
    set device [dict get $sizing devices MPA]
    set width [dict get $device finger_width_um]
    set length [dict get $device length_um]
    set handle [sisamp::lookup::load [file join $tables_test::tables tt pfet_01v8_pseudo.tbl]]
    set best {}
    foreach vsg [dict get [sisamp::lookup::section $handle pseudo] vsg_v] {
        set current [dict get [sisamp::lookup::pseudo $handle $width $length $vsg 0.05] i_source_a]
        if {$current > 0 && ($best eq "" || abs(log($current / 1e-14)) < abs(log([lindex $best 1] / 1e-14)))} {
            set best [list $vsg $current]
        }
    }
    lassign $best vsg current
    set table [sisamp::lookup::pseudo $handle $width $length $vsg 0.05]
    set simulated [tables_test::emitted_point tt MPA $vsg 0.05]
    list [expr {$current > 5e-15 && $current < 2e-14}] \
        {*}[tables_test::compare $table $simulated {source i_source_a well i_well_a} 0.02]
} {1 1 0 0 1 0 0}

# tables at the narrow finger width

test tables-17 {every corner has a 0.5 um table of each model, with width_um 0.5 in its dc and noise sections} {
    set wrong {}
    foreach corner [dict keys [dict get $tables_test::config corners]] {
        foreach model {nfet_01v8 pfet_01v8 pfet_01v8_lvt} {
            set path [file join $tables_test::tables $corner ${model}_w0.5.tbl]
            if {![file exists $path]} {
                lappend wrong $corner/$model missing
                continue
            }
            set channel [open $path r]
            set widths [regexp -all -inline -line {^width_um (\S+)$} [read $channel]]
            close $channel
            if {[llength $widths] != 4 || [lindex $widths 1] != 0.5 || [lindex $widths 3] != 0.5} {
                lappend wrong $corner/$model $widths
            }
        }
    }
    set wrong
} {}

# A diode fed by a current source, with the corner's cards as the table
# builder writes them and the instance as the kit's xschem symbol writes it.
proc tables_test::diode_gate {corner model length width current} {
    variable config
    set found [dict get $config corners $corner]
    set deck "* diode at $corner\n[join [sisamp::models::cards $found] \n]\n"
    append deck ".temp [dict get $found temp]\n.option [dict get $config options]\n"
    append deck "i1 0 d dc $current\n[kit_instance xm1 {d d 0 0} $model $length $width]\n"
    append deck ".control\nop\nlet vgs = v(d)\necho vgs = \$&vgs\n.endc\n.end\n"
    return [dict get [helpers::ngspice tables-diode $deck {vgs}] vgs]
}

test tables-18 {a 0.5/10 um nfet_01v8 diode at 0.1 uA, tt: VGS from the 0.5 um table within 2 mV of a single-device .op, from the 10 um table more than 10 mV off} {
    set corner [dict get [sisamp::device::tables $tables_test::tables tt] tt]
    set narrow [dict get [sisamp::device::biased [dict get $corner nfet_01v8@0.5] 10 0.5 1e-7 diode 0] vgs_v]
    set wide [dict get [sisamp::device::biased [dict get $corner nfet_01v8] 10 0.5 1e-7 diode 0] vgs_v]
    set simulated [tables_test::diode_gate tt nfet_01v8 10 0.5 1e-7]
    list [expr {abs($narrow - $simulated) <= 0.002}] [expr {abs($wide - $simulated) > 0.010}]
} {1 1}

test tables-19 {table_for takes the 0.5 um table at 0.5 and 0.5004 um, and refuses 0.42 and 0.5006 um} {
    set corner [dict get [sisamp::device::tables $tables_test::tables tt] tt]
    set found {}
    foreach {model width key} {nfet_01v8 0.5 nfet_01v8@0.5 nfet_01v8 0.5004 nfet_01v8@0.5
            nfet_01v8 10 nfet_01v8 pfet_01v8 0.5 pfet_01v8@0.5 pfet_01v8_lvt 0.5 pfet_01v8_lvt@0.5} {
        lappend found [expr {[sisamp::device::table_for $corner $model $width] eq [dict get $corner $key]}]
    }
    foreach width {0.42 0.5006 {}} {
        lappend found [catch {sisamp::device::table_for $corner nfet_01v8 $width} message] $message
    }
    lappend found [catch {sisamp::device::table_for $corner nokit 0.5} message] $message
} {1 1 1 1 1 1 {device: no table of nfet_01v8 at a finger width of 0.42 um; its tables are at 10, 0.5 um} 1 {device: no table of nfet_01v8 at a finger width of 0.5006 um; its tables are at 10, 0.5 um} 1 {device: finger width '' of nfet_01v8 is not a positive number of um} 1 {device: no table of nokit at a finger width of 0.5 um; there is no table of nokit at all}}

test tables-20 {a missing 0.5 um table fails with its path, and so does one whose width_um is not 0.5} {
    set run [helpers::run_folder tables-20]
    file mkdir [file join $run missing tt] [file join $run wrong tt]
    foreach name {nfet_01v8 pfet_01v8 pfet_01v8_lvt pfet_01v8_pseudo} {
        foreach case {missing wrong} {
            file link -symbolic [file join $run $case tt $name.tbl] [file join $tables_test::tables tt $name.tbl]
        }
    }
    file link -symbolic [file join $run wrong tt nfet_01v8_w0.5.tbl] [file join $tables_test::tables tt nfet_01v8.tbl]
    list [catch {sisamp::device::tables [file join $run missing] tt} message] \
        [string equal $message "no table [file join $run missing tt nfet_01v8_w0.5.tbl]; run 'sisamp tables' first"] \
        [catch {sisamp::device::tables [file join $run wrong] tt} message] \
        [string equal $message "table [file join $run wrong tt nfet_01v8_w0.5.tbl]: width_um 10, not the 0.5 um that its name stands for"]
} {1 1 1 1}

test tables-21 {noise densities just past the current at either end of the gate sweep are reported, those at it are kept} {
    set currents {1e-11 1e-9 1e-7 5e-7}
    list [sisamp::tables::unreached $currents 0.5 {1.9e-11 2e-11 1e-6 1.01e-6}] \
        [sisamp::tables::unreached $currents 0.5 {1e-8}] \
        [catch {sisamp::tables::unreached $currents 0.5 {nokit}}]
} {{1.9e-11 1.01e-6} {{} {}} 1}

# The command runs with PATH on an empty folder, so it finds no ngspice, and
# must stop before it makes a run folder for any corner.
test tables-22 {sisamp tables without ngspice on PATH says so and starts no run} {
    set empty [helpers::run_folder tables-no-ngspice]
    set out build/tests/runs/tables-no-ngspice/no-ngspice
    set runs [file join $helpers::root build runs no-ngspice]
    file delete -force $runs
    set saved $::env(PATH)
    set ::env(PATH) $empty
    try {
        set status [catch {exec [info nameofexecutable] [file join $helpers::root bin sisamp] tables \
            --corners tt --out $out 2>@1} output]
    } finally {
        set ::env(PATH) $saved
    }
    list $status [lindex [split $output \n] 0] [file exists [file join $helpers::root $out]] \
        [file exists [file join $runs tt]]
} {1 {sisamp: tables: ngspice was not found on PATH} 0 0}
