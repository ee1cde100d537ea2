package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::ota
package require sisamp::models
package require sisamp::runs
package require sisamp::sizing
package require sisamp::check
package require sisamp::config

# Second simulation of the threshold mismatch that the sizer's offset and
# current spread forecasts use: two diodes side by side in the kit's tt_mm
# models, 40 fixed seeds, each sample's gate voltage difference echoed. The
# sigma of one device is that of the difference over root 2.
proc mismatch_run {name model width length current} {
    set pmos [string match pfet* $model]
    set geometry [sisamp::models::geometry $width 1]
    set lines [list "* threshold mismatch of $model $width/$length um" \
        {*}[sisamp::models::cards {process tt res typ cap typ} 1] ".temp 37" ".option gmin=1e-18" "vdd vdd 0 1.8"]
    foreach side {a b} {
        if {$pmos} {
            lappend lines "x$side $side $side vdd vdd sky130_fd_pr__$model L=$length $geometry" "i$side $side 0 $current"
        } else {
            lappend lines "x$side $side $side 0 0 sky130_fd_pr__$model L=$length $geometry" "i$side 0 $side $current"
        }
    }
    lappend lines .control "set num_threads=1" "let seed = 1" "while seed <= 40" "setseed \$&seed" "reset" "op" \
        "let difference = v(a) - v(b)" "echo difference = \$&difference" "let seed = seed + 1" "end" .endc .end

    set folder [sisamp::runs::folder $helpers::root tests/$name [sisamp::models::spiceinit]]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set status [dict get [sisamp::runs::pool [list [dict create name $name folder $folder \
        command {ngspice -b deck.sp}]] 1 {apply {{job line} {}}}] $name]
    set channel [open [file join $folder output.txt] r]
    set output [read $channel]
    close $channel
    set samples {}
    foreach {match value} [regexp -all -inline -line {^difference = (\S+)$} $output] {
        lappend samples $value
    }
    if {$status || [llength $samples] != 40} {
        error "mismatch run $name: status $status, [llength $samples] samples of 40:\n$output"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / 40.0}]
    set sum 0.0
    foreach value $samples {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / 39) / sqrt(2)}]
}

proc forecast {model width length} {
    sisamp::ota::mismatch [dict create model $model finger_width_um $width fingers 1 m 1 length_um $length]
}

# With 40 samples the sigma itself is known to about 11 %, so a band of
# 30 % holds the constant and still fails a factor of 2.
test mismatch-1 {nfet_01v8 10/10 um: the simulated sigma lies within 30 % of the forecast} {
    set simulated [mismatch_run mismatch-n nfet_01v8 10 10 49n]
    set ratio [expr {$simulated / [forecast nfet_01v8 10 10]}]
    list [expr {$ratio > 0.7 && $ratio < 1.3}] [expr {$ratio > 0.5 && $ratio < 2}]
} {1 1}

test mismatch-2 {pfet_01v8_lvt 10/4 um: the simulated sigma lies within 30 % of the forecast} {
    set simulated [mismatch_run mismatch-p pfet_01v8_lvt 10 4 2.3u]
    set ratio [expr {$simulated / [forecast pfet_01v8_lvt 10 4]}]
    expr {$ratio > 0.7 && $ratio < 1.3}
} 1

test mismatch-3 {a model without a mismatch constant is refused} {
    catch {forecast nokit 10 10}
} 1

# The committed block at tt in the kit's tt_mm models, 40 fixed seeds in one
# ngspice process, IBIAS ideal. The sizer forecasts the spread of the supply
# current from the threshold mismatch of the tail mirror.
proc block_current_run {} {
    set sizing [sisamp::sizing::read [file join $helpers::root design biopot_amp sizing.tcl]]
    set config [sisamp::config::read $helpers::root signoff/biopot_amp.toml]
    set corner [dict get $config corners tt]
    set lines [list "* supply current of biopot_amp over mismatch" {*}[sisamp::models::cards $corner 1] \
        ".temp [dict get $corner temp]" ".option [dict get $config options]" \
        ".include [file join $helpers::root design biopot_amp biopot_amp.spice]" \
        {*}[sisamp::check::bench $sizing [dict get $corner vdd] 10]]
    lappend lines .control "set num_threads=1" "let seed = 1" "while seed <= 40" "setseed \$&seed" "reset" "op" \
        "let idd_ua = -1e6 * i(Vdd)" "echo idd_ua = \$&idd_ua" "let seed = seed + 1" "end" .endc .end

    set folder [sisamp::runs::folder $helpers::root tests/mismatch-block [sisamp::models::spiceinit]]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set status [dict get [sisamp::runs::pool [list [dict create name block folder $folder \
        command {ngspice -b deck.sp}]] 1 {apply {{job line} {}}}] block]
    set channel [open [file join $folder output.txt] r]
    set output [read $channel]
    close $channel
    set samples {}
    foreach {match value} [regexp -all -inline -line {^idd_ua = (\S+)$} $output] {
        lappend samples $value
    }
    if {$status || [llength $samples] != 40} {
        error "mismatch run of the block: status $status, [llength $samples] samples of 40:\n$output"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / 40.0}]
    set sum 0.0
    foreach value $samples {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($sum / 39)}] greatest [tcl::mathfunc::max {*}$samples] \
        forecast [dict get $sizing predicted tt figures current_sigma_ua]]
}

test mismatch-4 {the committed block's supply current spreads at tt within 30 % of the sizer's sigma, and not of twice it} {
    set run [block_current_run]
    puts [format "mismatch-4 supply current mean %.4f uA, sigma %.4f uA against %.4f forecast, greatest %.4f uA" \
        [dict get $run mean] [dict get $run sigma] [dict get $run forecast] [dict get $run greatest]]
    set ratio [expr {[dict get $run sigma] / [dict get $run forecast]}]
    list [expr {$ratio > 0.7 && $ratio < 1.3}] [expr {$ratio / 2 > 0.7 && $ratio / 2 < 1.3}]
} {1 0}
