package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]

# Hand calculation against ngspice: the sizing's gm/ID times its drain
# current is the input pair's gm1, which the plan's upper corner rests on.
# The pair's netlist is biased at that current a side, at tt and 37 C, with
# the gates at 0.75 V and the drains at 0.6 V, near the telescopic OTA's
# operating point.
source [file join $helpers::root lib sisamp sizing.tcl]
set pair [dict get [sisamp::sizing::read [file join $helpers::root design biopot_amp sizing.tcl]] pair]
set current [expr {[dict get $pair drain_current_ua] * 1e-6}]
set hand_gm [expr {[dict get $pair gm_over_id_per_v] * $current}]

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
VN INN 0 0.75
VP INP 0 0.75
VDN DN 0 0.6
VDP DP 0 0.6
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

test pair-gm-2 {simulated gm1 lies within 10 % of the hand calculation} {
    set ratio [expr {[dict get $simulated gm] / $hand_gm}]
    list [expr {$ratio > 0.9 && $ratio < 1.1}] [format %.2f $ratio]
} {1 0.99}
