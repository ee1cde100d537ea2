package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::config
package require sisamp::models
package require sisamp::device

namespace eval narrow_test {
    variable config [sisamp::config::read $helpers::root signoff/biopot_amp.toml]
    variable tables [file join $helpers::root build tables]
    variable width 0.5
    variable tolerance 0.15
}

# The tables are loaded inside the tests, so that a missing table fails a
# test rather than the loading of the suite.
proc narrow_test::table {corner key} {
    variable tables
    return [dict get [sisamp::device::tables $tables $corner] $corner $key]
}

# One device of W 0.5 um and nf 1 with the kit's junction geometry, in the
# kit's library section by name. A pfet is biased from a 1.8 V rail.
proc narrow_test::operating_point {name corner model length vgs vds vsb} {
    variable config
    variable width
    set found [dict get $config corners $corner]
    set deck [join [list "* $model W $width um at $corner" \
        ".lib [sisamp::models::library] [dict get $found process]" \
        ".temp [dict get $found temp]" ".option [dict get $config options]"] \n]\n
    if {[string match pfet* $model]} {
        append deck "vs s 0 1.8\nvg g 0 [expr {1.8 - $vgs}]\nvd d 0 [expr {1.8 - $vds}]\nvb b 0 [expr {1.8 + $vsb}]\n"
        set current "i(vd)"
    } else {
        append deck "vs s 0 0\nvg g 0 $vgs\nvd d 0 $vds\nvb b 0 [expr {-$vsb}]\n"
        set current "-i(vd)"
    }
    append deck "xm1 d g s b sky130_fd_pr__$model L=$length [sisamp::models::geometry $width 1]\n"
    append deck ".control\nop\nlet id = $current\n"
    append deck "let gm = @m.xm1.msky130_fd_pr__$model\[gm\]\nlet gds = @m.xm1.msky130_fd_pr__$model\[gds\]\n"
    append deck "echo id = \$&id\necho gm = \$&gm\necho gds = \$&gds\n.endc\n.end\n"
    return [helpers::ngspice $name $deck {id gm gds}]
}

# Each figure of a table point against the .op: within the tolerance, and
# twice the figure outside it.
proc narrow_test::compare {point simulated} {
    variable tolerance
    set found {}
    foreach {name figure} {id id_a gm gm_s gds gds_s} {
        set value [dict get $point $figure]
        set reference [dict get $simulated $name]
        lappend found [helpers::agrees $value $reference $tolerance] \
            [helpers::agrees [expr {2 * $value}] $reference $tolerance]
    }
    return $found
}

test narrow-1 {the 15 % band holds at 14.9 % and fails at 15.1 % either way} {
    list [helpers::agrees 1.149 1 0.15] [helpers::agrees 0.851 1 0.15] \
        [helpers::agrees 1.151 1 0.15] [helpers::agrees 0.849 1 0.15]
} {1 1 0 0}

# One point of each model's 0.5 um table at tt, VDS 0.6 V of the coarse grid
# and VSB 0, with VGS halfway between grid points in weak or moderate
# inversion (gm/ID of 22, 16 and 18 /V).
set narrow_test::points {
    nfet_01v8 10 0.455 0.6 0
    pfet_01v8 8 0.755 0.6 0
    pfet_01v8_lvt 8 0.355 0.6 0
}

set number 2
foreach {model length vgs vds vsb} $narrow_test::points {
    test narrow-$number "$model W 0.5 um at tt, L $length, VGS $vgs, VDS $vds, VSB $vsb: ID, gm and gds of the 0.5 um table within 15 % of a single-device .op" {
        set point [sisamp::device::point [narrow_test::table tt $model@0.5] $length $narrow_test::width $vgs $vds $vsb]
        set simulated [narrow_test::operating_point narrow-$model tt $model $length $vgs $vds $vsb]
        narrow_test::compare $point $simulated
    } {1 0 1 0 1 0}
    incr number
}

# The 10 um table scaled to 0.5 um, at the nfet_01v8 point above. At this
# point it reads ID 26 %, gm 30 % and gds 114 % over the .op.
test narrow-5 {nfet_01v8 W 0.5 um at tt, L 10, VGS 0.455, VDS 0.6: the 10 um table scaled to 0.5 um misses the .op by more than 15 % in gm or gds} {
    set point [sisamp::device::point [narrow_test::table tt nfet_01v8] 10 $narrow_test::width 0.455 0.6 0]
    set simulated [narrow_test::operating_point narrow-wide tt nfet_01v8 10 0.455 0.6 0]
    expr {![helpers::agrees [dict get $point gm_s] [dict get $simulated gm] $narrow_test::tolerance]
        || ![helpers::agrees [dict get $point gds_s] [dict get $simulated gds] $narrow_test::tolerance]}
} 1

# Without a table or without ngspice the comparison fails; it never skips.
test narrow-6 {a missing table and a missing ngspice each stop the comparison with an error} {
    set run [helpers::run_folder narrow-6]
    set missing [catch {sisamp::device::tables $run tt} message]
    set found [list $missing [string match "no table *; run 'sisamp tables' first" $message]]
    set path $::env(PATH)
    set ::env(PATH) $run
    try {
        lappend found [catch {narrow_test::operating_point narrow-nokit tt nfet_01v8 10 0.455 0.6 0}]
    } finally {
        set ::env(PATH) $path
    }
    set found
} {1 1 1}
