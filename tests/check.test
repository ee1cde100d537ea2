package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::check
package require sisamp::config
package require sisamp::sizing

namespace eval check_test {
    variable cases [file join $helpers::root tests cases]
    variable config [sisamp::config::read $helpers::root signoff/biopot_amp.toml]
    variable sizing [sisamp::sizing::read [file join $cases check_sizing.tcl]]
    variable netlist [file join $cases check_amp.spice]
}

# Simulated figures of devices that all carry 1 uA, with gm of 10 uS and
# gds of 0.1 uS, and a noise of 1 uV.
proc check_test::simulated {names} {
    set devices [dict create]
    foreach name $names {
        dict set devices $name {id 1e-6 gm 1e-5 gds 1e-7}
    }
    return [dict create devices $devices noise_uv 1]
}

proc check_test::misses {rows} {
    set found {}
    foreach row $rows {
        lappend found [dict get $row device].[dict get $row quantity] [dict get $row miss]
    }
    return $found
}

# Runs the command from the project's root, with its standard error kept in
# a run folder. Returns its exit status, standard output and standard error.
proc check_test::command {run arguments} {
    set errors [file join $run stderr.txt]
    set here [pwd]
    cd $helpers::root
    set status [catch {
        exec [info nameofexecutable] bin/sisamp check-op {*}$arguments 2> $errors
    } output options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set channel [open $errors r]
    set text [read $channel]
    close $channel
    return [list $status $output $text]
}

proc check_test::output {name text} {
    set run [helpers::run_folder $name]
    set channel [open [file join $run output.txt] w]
    puts -nonewline $channel $text
    close $channel
    return $run
}

# the 15 % rule

test check-1 {errors of 14.9 % pass and 15.1 % miss, in both signs} {
    set predicted {
        devices {M1 {gm_s 1.149e-5 gds_s 1.151e-7} M2 {gm_s 0.851e-5 gds_s 0.849e-7}}
        figures {noise_uv 1}
    }
    set compared [sisamp::check::compare tt $predicted [check_test::simulated {M1 M2}]]
    check_test::misses [dict get $compared rows]
} {M1.gm 0 M1.gds 1 M2.gm 0 M2.gds 1 block.noise 0}

test check-2 {an error of exactly 15 % is not a miss, in either sign} {
    set predicted {
        devices {M1 {gm_s 1.15e-5 gds_s 0.85e-7}}
        pseudo {RN {devices {M1} resistance_ohm 8.5e6}}
        figures {noise_uv 1.15}
    }
    set compared [sisamp::check::compare tt $predicted [check_test::simulated M1]]
    check_test::misses [dict get $compared rows]
} {M1.gm 0 M1.gds 0 RN.resistance 0 block.noise 0}

test check-3 {the error is predicted over simulated less one, and the row carries its pending key} {
    set predicted {devices {M1 {gm_s 1.2e-5 gds_s 1e-7}} figures {noise_uv 0.8}}
    set rows [dict get [sisamp::check::compare ss_cold $predicted [check_test::simulated M1]] rows]
    lmap row $rows {list [dict get $row key] [format %.3f [dict get $row error]] [dict get $row miss]}
} {{sisamp:predict:ss_cold:M1.gm 0.200 1} {sisamp:predict:ss_cold:M1.gds 0.000 0} {sisamp:predict:ss_cold:block.noise -0.200 1}}

# the 1 nA rule

test check-4 {a device under 1 nA of either sign is left out of gm and gds and listed with its current} {
    set predicted {
        devices {M1 {gm_s 1e-5 gds_s 1e-7} M2 {gm_s 1e-8 gds_s 1e-9} M3 {gm_s 1e-8 gds_s 1e-9}
                 M4 {gm_s 2e-8 gds_s 3e-10}}
        figures {noise_uv 1}
    }
    set simulated [check_test::simulated M1]
    dict set simulated devices M2 {id 0.99e-9 gm 1e-8 gds 1e-9}
    dict set simulated devices M3 {id -0.5e-9 gm 1e-8 gds 1e-9}
    dict set simulated devices M4 {id 1e-9 gm 2e-8 gds 3e-10}
    set compared [sisamp::check::compare tt $predicted $simulated]
    list [check_test::misses [dict get $compared rows]] [dict get $compared left_out] \
        [sisamp::check::left_out [dict get $compared left_out]]
} {{M1.gm 0 M1.gds 0 M4.gm 0 M4.gds 0 block.noise 0} {{corner tt device M2 id_a 0.99e-9} {corner tt device M3 id_a -0.5e-9}} {{  tt        M2       id 9.9e-10 A} {  tt        M3       id -5e-10 A}}}

test check-5 {a pseudo-resistor is the sum of 1/gds of its devices, whatever their current} {
    set predicted {
        pseudo {RP {devices {MPA MPB} resistance_ohm 3e12}}
        figures {noise_uv 1}
    }
    set simulated {devices {MPA {gds 1e-12} MPB {gds 0.5e-12}} noise_uv 1}
    set row [lindex [dict get [sisamp::check::compare tt $predicted $simulated] rows] 0]
    list [dict get $row key] [format %.4g [dict get $row simulated]] [dict get $row miss]
} {sisamp:predict:tt:RP.resistance 3e+12 0}

test check-6 {a simulated figure of 0 misses rather than dividing by zero} {
    set predicted {devices {M1 {gm_s 1e-5 gds_s 1e-7}} figures {noise_uv 1}}
    set simulated {devices {M1 {id 1e-6 gm 1e-5 gds 0}} noise_uv 1}
    check_test::misses [dict get [sisamp::check::compare tt $predicted $simulated] rows]
} {M1.gm 0 M1.gds 1 block.noise 0}

test check-7 {a prediction without its figure fails and names it} {
    set predicted {devices {M1 {gm_s 1e-5}} figures {noise_uv 1}}
    list [catch {sisamp::check::compare tt $predicted [check_test::simulated M1]} message] $message
} {1 {check-op: the prediction of M1 at tt has no gds_s}}

# the pending list

test check-8 {the pending file is read past comments and blank lines} {
    sisamp::check::pending [file join $check_test::cases check_pending]
} {sisamp:predict:tt:MB.gds {the Early voltage of 10 V per um is a rule of thumb} sisamp:predict:tt:RP.resistance {a round figure, not meant to hold} sisamp:check_op {not a prediction row, so check-op leaves it alone}}

test check-9 {a miss that the list lacks fails, and the list's other rows are left alone} {
    set pending [sisamp::check::pending [file join $check_test::cases check_pending]]
    sisamp::check::verdict {sisamp:predict:tt:MB.gds sisamp:predict:tt:RP.resistance sisamp:predict:tt:MB.gm} $pending
} {unlisted sisamp:predict:tt:MB.gm stale {}}

test check-10 {a listed prediction row that no longer misses fails} {
    set pending [sisamp::check::pending [file join $check_test::cases check_pending]]
    sisamp::check::verdict {sisamp:predict:tt:MB.gds} $pending
} {unlisted {} stale sisamp:predict:tt:RP.resistance}

test check-11 {each pending row for --rows gives the figures and the error} {
    set predicted {devices {M1 {gm_s 1.2e-5 gds_s 1e-7}} figures {noise_uv 1}}
    set rows [dict get [sisamp::check::compare tt $predicted [check_test::simulated M1]] rows]
    sisamp::check::pending_rows $rows
} {{sisamp:predict:tt:M1.gm            predicted 1.2e-05 S, simulated 1e-05 S, error +20.00 %}}

# the deck

test check-12 {instance paths follow the sizing's cells and instances, and m copies are summed} {
    set elements [sisamp::check::elements $check_test::netlist]
    set deck [sisamp::check::deck $check_test::sizing tt [dict get $check_test::config corners tt] \
        gmin=1e-18 $check_test::netlist $elements]
    set text [dict get $deck text]
    list [regexp -line {^let d0_gm = (.*)$} $text -> gm] $gm \
        [expr {[string first "\nlet d2_gds = @m.x1.xcore.xmpb.msky130_fd_pr__pfet_01v8\[gds\]\n" $text] >= 0}] \
        [dict get $deck labels]
} {1 {@m.x1.xcore.xmb_1.msky130_fd_pr__nfet_01v8[gm] + @m.x1.xcore.xmb_2.msky130_fd_pr__nfet_01v8[gm]} 1 {MB.id MB.gm MB.gds MPA.id MPA.gm MPA.gds MPB.gds noise_uv}}

test check-13 {the bench drives the block's ports as the sizing orders them} {
    set elements [sisamp::check::elements $check_test::netlist]
    set sizing $check_test::sizing
    dict set sizing predicted ss_1v62 [dict get $sizing predicted tt]
    set text [dict get [sisamp::check::deck $sizing ss_1v62 \
        [dict get $check_test::config corners ss_1v62] gmin=1e-18 $check_test::netlist $elements] text]
    lmap pattern {{^X1 .*$} {^Vdd .*$} {^Ibias .*$} {^Vinn .*$} {^Vin .*$} {^\.option .*$} {^\.temp .*$}} {
        regexp -line -inline $pattern $text
    }
} {{{X1 VDD 0 INP INN OUT VREF IBIAS RST biopot_amp}} {{Vdd VDD 0 dc 1.62}} {{Ibias VDD IBIAS dc 1e-06}} {{Vinn INN VREF dc 0}} {{Vin INP INN dc 0 ac 1}} {{.option gmin=1e-18}} {{.temp 37}}}

test check-14 {a netlist that holds another count of instances than m fails} {
    set elements {biopot_core {xmb_1 xmpa xmpb} biopot_amp {xcore r1}}
    list [catch {sisamp::check::device $check_test::sizing $elements stand-in.spice MB} message] $message
} {1 {check-op: stand-in.spice holds xmb_1 for device MB of biopot_core, where the sizing has m 2}}

test check-15 {a predicted corner that the limits file does not define fails before any run} {
    set sizing $check_test::sizing
    dict set sizing predicted tt_hot [dict get $sizing predicted tt]
    dict unset sizing predicted tt
    list [catch {sisamp::check::simulate $helpers::root $sizing $check_test::config \
        $check_test::netlist 1 tests/check-15} message] $message
} {1 {check-op: predicted corner tt_hot is not a corner of signoff/biopot_amp.limits.toml}}

# runs that fail

test check-16 {a missing operating-point line fails and names the corner and the run folder} {
    set run [check_test::output check-16 "MB.id = 1E-06\nMB.gm = 2.2E-05\nnoise_uv = 10.9\n"]
    list [catch {sisamp::check::collect tt $run 0 {MB.id MB.gm MB.gds noise_uv}} message] $message
} [list 1 "check-op: corner tt failed in [file join $helpers::root build tests runs check-16]: no MB.gds in the output"]

test check-17 {a figure that is not a number fails, and so does an ngspice error line} {
    set run [check_test::output check-17 "Error: no such device\nMB.gm =\nMB.gds = nan\nnoise_uv = inf\n"]
    catch {sisamp::check::collect ss_cold $run 0 {MB.gm MB.gds noise_uv}} message
    set message
} "check-op: corner ss_cold failed in [file join $helpers::root build tests runs check-17]:\
ngspice says 'Error: no such device'; MB.gm is '', not a number; MB.gds is 'nan', not a number;\
noise_uv is 'inf', not a number"

test check-18 {a singular matrix fails, though ngspice then finds an operating point by a transient} {
    set run [check_test::output check-18 "Warning: singular matrix:  check node x1.fl\nNote: Transient op finished successfully\nMB.gm = 2.2E-05\n"]
    catch {sisamp::check::collect tt $run 0 MB.gm} message
    string match "*: ngspice says 'Warning: singular matrix:  check node x1.fl'" $message
} 1

test check-19 {a run that ends with a non-zero status fails, whatever it wrote} {
    set run [check_test::output check-19 "MB.gm = 2.2E-05\n"]
    list [catch {sisamp::check::collect tt $run 139 MB.gm} message] [string match "*: ngspice ended with status 139" $message]
} {1 1}

test check-20 {ngspice that stops on a subcircuit that no file defines fails the command, with the corner and run folder} {
    list [catch {sisamp::check::simulate $helpers::root $check_test::sizing $check_test::config \
        [file join $check_test::cases check_amp_broken.spice] 1 tests/check-20} message] \
        [string match "check-op: corner tt failed in [file join $helpers::root build runs tests check-20 tt]:\
            ngspice ended with status 1; ngspice says 'Error: unknown subckt: *biopot_lost'*" $message]
} {1 1}

# the whole command on the stand-in

test check-21 {the stand-in through the command: gm passes, the listed misses hold, MPA is left out, the noise is the resistor's} {
    lassign [check_test::command [helpers::run_folder check-21] [list --sizing tests/cases/check_sizing.tcl \
        --netlist tests/cases/check_amp.spice --pending tests/cases/check_pending --jobs 1 --rows]] \
        status output errors
    set channel [open [file join $helpers::root build runs check tt output.txt] r]
    regexp -line {^noise_uv = (\S+)$} [read $channel] -> noise
    close $channel

    # 4 k T R over the band, at the corner's temperature
    set kelvin [expr {[dict get $check_test::config corners tt temp] + 273.15}]
    set hand [expr {1e6 * sqrt(4 * 1.380649e-23 * $kelvin * 1e6 * (7000 - 10))}]
    list $status $errors [regexp -all -line {^tt .*miss$} $output] \
        [regexp -line {^tt +MB +gm +S .* \+9\.\d\d$} $output] \
        [regexp -line {^  tt +MPA +id \S+ A$} $output] \
        [regexp -line {^sisamp:predict:tt:MB.gds +predicted 1e-07 S, simulated \S+ S, error -\d+\.\d\d %$} $output] \
        [helpers::agrees $noise $hand 0.01] [format %.2f $hand]
} {0 {} 2 1 1 1 1 10.94}

test check-22 {the command fails on a miss that the list lacks and on a listed row that no longer misses} {
    set run [helpers::run_folder check-22]
    set pending [file join $run pending]
    set channel [open $pending w]
    puts $channel "sisamp:predict:tt:RP.resistance  a round figure\nsisamp:predict:tt:MB.gm  no longer misses"
    close $channel
    lassign [check_test::command $run [list --sizing tests/cases/check_sizing.tcl \
        --netlist tests/cases/check_amp.spice --pending $pending --jobs 1]] status output errors
    list $status [string trim $errors] [string match "*\ntt *block *noise *" $output]
} [list 1 "sisamp: check-op: miss sisamp:predict:tt:MB.gds is not listed in [file join $helpers::root build tests runs check-22 pending]
sisamp: check-op: sisamp:predict:tt:MB.gm is listed in [file join $helpers::root build tests runs check-22 pending] but no longer misses; take it off" 1]
