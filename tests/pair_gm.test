package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]

# Second simulation of a predicted figure: the sizer's gm of the input pair
# at tt, read from the tables, against ngspice on the pair's netlist biased at
# the sized current a side, with the gates at VREF and the drains at the
# predicted drain voltage.
source [file join $helpers::root lib sisamp sizing.tcl]
set sizing [sisamp::sizing::read [file join $helpers::root design biopot_amp sizing.tcl]]
set predicted [dict get $sizing predicted tt devices M1]
set current [dict get $predicted id_a]
set hand_gm [expr {[dict get $predicted gm_over_id_per_v] * $current}]
set gate [dict get $sizing vref_v]
set drain [expr {$gate - [dict get $predicted vgs_v] + [dict get $predicted vds_v]}]

proc simulate_pair {current} {
    set run [helpers::run_folder pair-gm]
    set deck [file join $run pair.spice]
    set channel [open $deck w]
    puts $channel "* biopot_pair at its sized current
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [file join $helpers::root design biopot_amp biopot_pair.spice]
.temp 37
.option gmin=1e-18
X1 INN INP DN DP TAIL 0 biopot_pair
VN INN 0 $::gate
VP INP 0 $::gate
VDN DN 0 $::drain
VDP DP 0 $::drain
ITAIL TAIL 0 [expr {2 * $current}]
.control
set num_threads=1
op
let idn = -i(VDN)
let idp = -i(VDP)
print idn idp @m.x1.xm1.msky130_fd_pr__nfet_01v8\[gm\]
.endc
.end"
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    set figures [dict create]
    foreach {name pattern} {
        idn {idn = (\S+)}
        idp {idp = (\S+)}
        gm {\[gm\] = (\S+)}
    } {
        if {![regexp $pattern $output -> value] || ![string is double -strict $value]} {
            error "no $name in the ngspice output:\n$output"
        }
        dict set figures $name $value
    }
    return $figures
}

set simulated [simulate_pair $current]

test pair-gm-1 {each side carries the sized current within 1 %} {
    set errors {}
    foreach side {idn idp} {
        lappend errors [expr {abs([dict get $simulated $side] / $current - 1) < 0.01}]
    }
    set errors
} {1 1}

test pair-gm-2 {simulated gm1 lies within 10 % of the sizer's prediction} {
    set ratio [expr {[dict get $simulated gm] / $hand_gm}]
    list [expr {$ratio > 0.9 && $ratio < 1.1}] [format %.2f $ratio]
} {1 1.00}
