package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::check
package require sisamp::config
package require sisamp::sizing
package require sisamp::region
package require sisamp::values

namespace eval check_test {
    variable cases [file join $helpers::root tests cases]
    variable config [sisamp::config::read $helpers::root signoff/biopot_amp.toml]
    variable sizing [sisamp::sizing::read [file join $cases check_sizing.tcl]]
    variable netlist [file join $cases check_amp.spice]
    variable specification [sisamp::check::specification $helpers::root $sizing]
}

# A prediction at one corner: the given devices, each at VDS 0.3 V and
# VDSsat 0.1 V unless it says otherwise, the pseudo-resistor RP of MP alone
# at 10 Mohm, and the given noise.
proc check_test::predicted {devices {noise 1}} {
    set found [dict create devices {}]
    dict for {name figures} $devices {
        dict set found devices $name [dict merge {vds_v 0.3 vdsat_v 0.1} $figures]
    }
    dict set found pseudo {RP {devices MP resistance_ohm 1e7}}
    dict set found figures [list noise_uv $noise]
    return $found
}

# Simulated figures of devices that all carry 1 uA, with gm of 10 uS, gds of
# 0.1 uS, VDS of 0.3 V and VDSsat of 0.1 V, of MP at 0.1 uS, and a noise of
# 1 uV.
proc check_test::simulated {names} {
    set devices [dict create MP {gds 1e-7}]
    foreach name $names {
        dict set devices $name {id 1e-6 gm 1e-5 gds 1e-7 vds 0.3 vdsat 0.1}
    }
    return [dict create devices $devices noise_uv 1]
}

# device.quantity and the miss of each row, or of the rows of the given
# quantities
proc check_test::misses {rows {quantities {}}} {
    set found {}
    foreach row $rows {
        if {[llength $quantities] && [dict get $row quantity] ni $quantities} {
            continue
        }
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

# the deck of the stand-in at tt
proc check_test::deck {sizing} {
    variable config
    variable netlist
    variable specification
    sisamp::check::deck $sizing tt [dict get $config corners tt] gmin=1e-18 $netlist \
        [sisamp::check::elements $netlist] $specification
}

# the 15 % rule

test check-1 {errors of 14.9 % pass and 15.1 % miss, in both signs} {
    set predicted [check_test::predicted {M1 {gm_s 1.149e-5 gds_s 1.151e-7} M2 {gm_s 0.851e-5 gds_s 0.849e-7}}]
    set compared [sisamp::check::compare tt $predicted [check_test::simulated {M1 M2}]]
    check_test::misses [dict get $compared rows] {gm gds resistance noise}
} {M1.gm 0 M1.gds 1 M2.gm 0 M2.gds 1 RP.resistance 0 block.noise 0}

test check-2 {an error of exactly 15 % is not a miss, in either sign} {
    set predicted [check_test::predicted {M1 {gm_s 1.15e-5 gds_s 0.85e-7}} 1.15]
    dict set predicted pseudo {RN {devices {M1} resistance_ohm 8.5e6}}
    set compared [sisamp::check::compare tt $predicted [check_test::simulated M1]]
    check_test::misses [dict get $compared rows] {gm gds resistance noise}
} {M1.gm 0 M1.gds 0 RN.resistance 0 block.noise 0}

test check-3 {the error is predicted over simulated less one, and the row carries its pending key} {
    set predicted [check_test::predicted {M1 {gm_s 1.2e-5 gds_s 1e-7}} 0.8]
    set rows [dict get [sisamp::check::compare ss_cold $predicted [check_test::simulated M1]] rows]
    lmap row $rows {
        if {[dict get $row kind] ne "relative"} continue
        list [dict get $row key] [format %.3f [dict get $row error]] [dict get $row miss]
    }
} {{sisamp:predict:ss_cold:M1.gm 0.200 1} {sisamp:predict:ss_cold:M1.gds 0.000 0} {sisamp:predict:ss_cold:RP.resistance 0.000 0} {sisamp:predict:ss_cold:block.noise -0.200 1}}

# the 1 nA rule

test check-4 {a device under 1 nA of either sign is left out of gm, gds, VDS and headroom and listed with its current} {
    set predicted [check_test::predicted {M1 {gm_s 1e-5 gds_s 1e-7} M2 {gm_s 1e-8 gds_s 1e-9} M3 {gm_s 1e-8 gds_s 1e-9}
        M4 {gm_s 2e-8 gds_s 3e-10}}]
    set simulated [check_test::simulated M1]
    dict set simulated devices M2 {id 0.99e-9 gm 1e-8 gds 1e-9}
    dict set simulated devices M3 {id -0.5e-9 gm 1e-8 gds 1e-9}
    dict set simulated devices M4 {id 1e-9 gm 2e-8 gds 3e-10 vds 0.3 vdsat 0.1}
    set compared [sisamp::check::compare tt $predicted $simulated]
    list [check_test::misses [dict get $compared rows]] [dict get $compared left_out] \
        [sisamp::check::left_out [dict get $compared left_out]]
} {{M1.gm 0 M1.gds 0 M1.vds 0 M1.headroom 0 M4.gm 0 M4.gds 0 M4.vds 0 M4.headroom 0 RP.resistance 0 block.noise 0} {{corner tt device M2 id_a 0.99e-9} {corner tt device M3 id_a -0.5e-9}} {{  tt        M2       id 9.9e-10 A} {  tt        M3       id -5e-10 A}}}

test check-5 {a pseudo-resistor is the sum of 1/gds of its devices, whatever their current} {
    set predicted [check_test::predicted {}]
    dict set predicted devices {M1 {gm_s 1e-5 gds_s 1e-7 vds_v 0.3 vdsat_v 0.1}}
    dict set predicted pseudo {RP {devices {MPA MPB} resistance_ohm 3e12}}
    set simulated [check_test::simulated M1]
    dict set simulated devices MPA {gds 1e-12}
    dict set simulated devices MPB {gds 0.5e-12}
    set rows [dict get [sisamp::check::compare tt $predicted $simulated] rows]
    set row [lindex [lmap row $rows {expr {[dict get $row quantity] eq "resistance" ? $row : [continue]}}] 0]
    list [dict get $row key] [format %.4g [dict get $row simulated]] [dict get $row miss]
} {sisamp:predict:tt:RP.resistance 3e+12 0}

test check-6 {a simulated figure of 0 misses rather than dividing by zero} {
    set predicted [check_test::predicted {M1 {gm_s 1e-5 gds_s 1e-7}}]
    set simulated [check_test::simulated M1]
    dict set simulated devices M1 gds 0
    check_test::misses [dict get [sisamp::check::compare tt $predicted $simulated] rows] {gm gds}
} {M1.gm 0 M1.gds 1}

test check-7 {a prediction without its figure fails and names it} {
    set predicted [check_test::predicted {M1 {gm_s 1e-5}}]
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

test check-11 {each pending row for --rows gives the figures and the error, in percent or in millivolts} {
    set predicted [check_test::predicted {M1 {gm_s 1.2e-5 gds_s 1e-7 vds_v 0.33}}]
    set rows [dict get [sisamp::check::compare tt $predicted [check_test::simulated M1]] rows]
    sisamp::check::pending_rows $rows
} {{sisamp:predict:tt:M1.gm            predicted 1.2e-05 S, simulated 1e-05 S, error +20.00 %} {sisamp:predict:tt:M1.vds           predicted 0.33 V, simulated 0.3 V, error +30.0 mV} {sisamp:predict:tt:M1.headroom      predicted 0.23 V, simulated 0.2 V, error +30.0 mV}}

# the deck

test check-12 {instance paths follow the sizing's cells and instances, m copies are summed, voltages read off the first} {
    set deck [check_test::deck $check_test::sizing]
    set text [dict get $deck text]
    list [regexp -line {^let d0_gm = (.*)$} $text -> gm] $gm \
        [regexp -line {^let d0_vds = (.*)$} $text -> vds] $vds \
        [expr {[string first "\nlet d2_gds = @m.x1.xcore.xmpb.msky130_fd_pr__pfet_01v8\[gds\]\n" $text] >= 0}] \
        [dict get $deck labels]
} {1 {@m.x1.xcore.xmb_1.msky130_fd_pr__nfet_01v8[gm] + @m.x1.xcore.xmb_2.msky130_fd_pr__nfet_01v8[gm]} 1 {@m.x1.xcore.xmb_1.msky130_fd_pr__nfet_01v8[vds]} 1 {MB.id MB.gm MB.gds MB.vds MB.vdsat MPA.id MPA.gm MPA.gds MPA.vds MPA.vdsat MPB.gds noise_uv}}

test check-13 {the bench drives the block's ports as the sizing orders them and loads OUT} {
    set elements [sisamp::check::elements $check_test::netlist]
    set sizing $check_test::sizing
    dict set sizing predicted ss_1v62 [dict get $sizing predicted tt]
    set text [dict get [sisamp::check::deck $sizing ss_1v62 [dict get $check_test::config corners ss_1v62] \
        gmin=1e-18 $check_test::netlist $elements $check_test::specification] text]
    lmap pattern {{^X1 .*$} {^Vdd .*$} {^Ibias .*$} {^Vinn .*$} {^Vin .*$} {^Cload .*$} {^\.option .*$} {^\.temp .*$}} {
        regexp -line -inline $pattern $text
    }
} {{{X1 VDD 0 INP INN OUT VREF IBIAS RST biopot_amp}} {{Vdd VDD 0 dc 1.62}} {{Ibias VDD IBIAS dc 1e-06}} {{Vinn INN VREF dc 0}} {{Vin INP INN dc 0 ac 1}} {{Cload OUT 0 10p}} {{.option gmin=1e-18}} {{.temp 37}}}

test check-14 {a netlist that holds another count of instances than m fails} {
    set elements {biopot_core {xmb_1 xmpa xmpb} biopot_amp {xcore r1}}
    list [catch {sisamp::check::device $check_test::sizing $elements stand-in.spice MB} message] $message
} {1 {check-op: stand-in.spice holds xmb_1 for device MB of biopot_core, where the sizing has m 2}}

test check-14a {an m of 010 or 0 fails rather than being read as 8 or as no copy} {
    set elements {biopot_core {xmb_1 xmb_2 xmpa xmpb} biopot_amp {xcore r1}}
    lmap count {010 0 2} {
        set sizing $check_test::sizing
        dict set sizing devices MB m $count
        list [catch {sisamp::check::device $sizing $elements stand-in.spice MB} message] $message
    }
} {{1 {check-op: device MB has m '010', not a count}} {1 {check-op: device MB has m '0', not a count}} {0 {model nfet_01v8 paths {x1.xcore.xmb_1 x1.xcore.xmb_2}}}}

test check-15 {a predicted corner that the limits file does not define fails before any run} {
    set sizing $check_test::sizing
    dict set sizing predicted tt_hot [dict get $sizing predicted tt]
    dict unset sizing predicted tt
    list [catch {sisamp::check::simulate $helpers::root $sizing $check_test::config \
        $check_test::netlist 1 tests/check-15} message] $message
} {1 {check-op: predicted corner tt_hot is not a corner of signoff/biopot_amp.limits.toml}}

test check-16 {the noise grid runs from exactly the lower to exactly the upper edge of the sizing's specification, and the load follows it} {
    set sizing $check_test::sizing
    dict set sizing spec tests/cases/check_narrow.spec
    set specification [sisamp::check::specification $helpers::root $sizing]
    set text [dict get [sisamp::check::deck $sizing tt [dict get $check_test::config corners tt] gmin=1e-18 \
        $check_test::netlist [sisamp::check::elements $check_test::netlist] $specification] text]
    list $specification [regexp -all -inline -line {^noise .*$} $text] [regexp -all -inline -line {^Cload .*$} $text] \
        [regexp -all -inline -line {^noise .*$} [dict get [check_test::deck $check_test::sizing] text]]
} {{band_hz {20 5000} load_pf 22} {{noise v(OUT) Vin lin 997 20 5000}} {{Cload OUT 0 22p}} {{noise v(OUT) Vin lin 2797 10 7000}}}

test check-17 {a sizing without spec, or naming a file that is not there, fails before any run} {
    set without [dict remove $check_test::sizing spec]
    set elsewhere $check_test::sizing
    dict set elsewhere spec tests/cases/check_none.spec
    lmap sizing [list $without $elsewhere] {
        catch {sisamp::check::simulate $helpers::root $sizing $check_test::config $check_test::netlist 1 \
            tests/check-17} message
        set message
    }
} {{check-op: the sizing names no spec, so the noise band and the load are unknown} {check-op: tests/cases/check_none.spec: no such file}}

# runs that fail

test check-18 {a missing operating-point line fails and names the corner and the run folder} {
    set run [check_test::output check-18 "MB.id = 1E-06\nMB.gm = 2.2E-05\nnoise_uv = 10.9\n"]
    list [catch {sisamp::check::collect tt $run 0 {MB.id MB.gm MB.gds noise_uv}} message] $message
} [list 1 "check-op: corner tt failed in [file join $helpers::root build tests runs check-18]: no MB.gds in the output"]

test check-19 {a missing vds or vdsat line fails} {
    set run [check_test::output check-19 "MB.gm = 2.2E-05\nMB.vds = 0.5\nM7.vdsat = -0.19\nnoise_uv = 10.9\n"]
    list [catch {sisamp::check::collect tt $run 0 {MB.gm MB.vds MB.vdsat M7.vds M7.vdsat noise_uv}} message] $message
} [list 1 "check-op: corner tt failed in [file join $helpers::root build tests runs check-19]: no MB.vdsat, M7.vds in the output"]

test check-20 {a figure that is not a number fails, and so does an ngspice error line} {
    set run [check_test::output check-20 "Error: no such device\nMB.gm =\nMB.gds = nan\nnoise_uv = inf\nMB.vds = 040\n"]
    catch {sisamp::check::collect ss_cold $run 0 {MB.gm MB.gds noise_uv MB.vds}} message
    set message
} "check-op: corner ss_cold failed in [file join $helpers::root build tests runs check-20]:\
ngspice says 'Error: no such device'; MB.gm is '', not a number; MB.gds is 'nan', not a number;\
noise_uv is 'inf', not a number; MB.vds is '040', not a number"

test check-21 {a singular matrix fails, though ngspice then finds an operating point by a transient} {
    set run [check_test::output check-21 "Warning: singular matrix:  check node x1.fl\nNote: Transient op finished successfully\nMB.gm = 2.2E-05\n"]
    catch {sisamp::check::collect tt $run 0 MB.gm} message
    string match "*: ngspice says 'Warning: singular matrix:  check node x1.fl'" $message
} 1

test check-22 {a run that ends with a non-zero status fails, whatever it wrote} {
    set run [check_test::output check-22 "MB.gm = 2.2E-05\n"]
    list [catch {sisamp::check::collect tt $run 139 MB.gm} message] [string match "*: ngspice ended with status 139" $message]
} {1 1}

test check-23 {ngspice that stops on a subcircuit that no file defines fails the command, with the corner and run folder} {
    list [catch {sisamp::check::simulate $helpers::root $check_test::sizing $check_test::config \
        [file join $check_test::cases check_amp_broken.spice] 1 tests/check-23} message] \
        [string match "check-op: corner tt failed in [file join $helpers::root build runs tests check-23 tt]:\
            ngspice ended with status 1; ngspice says 'Error: unknown subckt: *biopot_lost'*" $message]
} {1 1}

# VDS and headroom against the prediction

test check-24 {VDS and headroom 19.9 mV off pass and 20.1 mV off miss, in both signs} {
    set names {A B C D E F G H}
    set predicted [check_test::predicted [concat {*}[lmap name $names {list $name {gm_s 1e-5 gds_s 1e-7}}]]]
    set simulated [check_test::simulated $names]
    foreach {name vds vdsat} {A 0.2801 0.1 B 0.2799 0.1 C 0.3 0.1199 D 0.3 0.1201
                              E 0.3199 0.1 F 0.3201 0.1 G 0.3 0.0801 H 0.3 0.0799} {
        dict set simulated devices $name vds $vds
        dict set simulated devices $name vdsat $vdsat
    }
    check_test::misses [dict get [sisamp::check::compare tt $predicted $simulated] rows] {vds headroom}
} {A.vds 0 A.headroom 0 B.vds 1 B.headroom 1 C.vds 0 C.headroom 0 D.vds 0 D.headroom 1 E.vds 0 E.headroom 0 F.vds 1 F.headroom 1 G.vds 0 G.headroom 0 H.vds 0 H.headroom 1}

test check-25 {a difference of exactly 20 mV passes, and the error is predicted less simulated} {
    set predicted [check_test::predicted {M1 {gm_s 1e-5 gds_s 1e-7 vds_v 0.214 vdsat_v 0.19}}]
    set simulated [check_test::simulated M1]
    dict set simulated devices M1 vds 0.194
    dict set simulated devices M1 vdsat 0.19
    lmap row [dict get [sisamp::check::compare tt $predicted $simulated] rows] {
        if {[dict get $row kind] ne "absolute"} continue
        list [dict get $row key] [format %.4f [dict get $row error]] [dict get $row miss]
    }
} {{sisamp:predict:tt:M1.vds 0.0200 0} {sisamp:predict:tt:M1.headroom 0.0200 0}}

test check-26 {negative pfet figures are taken as magnitudes} {
    set predicted [check_test::predicted {M7 {gm_s 1e-5 gds_s 1e-7 vds_v 0.214 vdsat_v 0.19}}]
    set simulated [check_test::simulated M7]
    dict set simulated devices M7 vds -0.2
    dict set simulated devices M7 vdsat -0.191
    lmap row [dict get [sisamp::check::compare tt $predicted $simulated] rows] {
        if {[dict get $row kind] ne "absolute"} continue
        list [dict get $row quantity] [format %.4f [dict get $row simulated]] [dict get $row miss]
    }
} {{vds 0.2000 0} {headroom 0.0090 0}}

test check-27 {a prediction without vds_v, or a simulation without vdsat, fails and names it} {
    set predicted [check_test::predicted {M1 {gm_s 1e-5 gds_s 1e-7}}]
    dict unset predicted devices M1 vds_v
    set simulated [check_test::simulated M1]
    set first [list [catch {sisamp::check::compare tt $predicted $simulated} message] $message]
    set predicted [check_test::predicted {M1 {gm_s 1e-5 gds_s 1e-7}}]
    dict unset simulated devices M1 vdsat
    list {*}$first [catch {sisamp::check::compare tt $predicted $simulated} message] $message
} {1 {check-op: the prediction of M1 at tt has no vds_v} 1 {check-op: the simulation of M1 at tt has no vdsat}}

# the saturation rule

# 4 UT at 37 C is 106.9 mV and at 0 C 94.1 mV, from k and q
proc check_test::thermal {celsius} {
    expr {4 * 1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}
}

proc check_test::saturation {corner temperature figures} {
    set simulated [dict create devices {} noise_uv 1]
    foreach {name vds vdsat} $figures {
        dict set simulated devices $name [dict create vds $vds vdsat $vdsat]
    }
    set names [lmap {name vds vdsat} $figures {set name}]
    lmap row [sisamp::check::saturation $corner $temperature $names $simulated] {
        list [dict get $row device] [format %.4f [dict get $row required]] [dict get $row fail]
    }
}

test check-28 {where VDSsat + 50 mV is the larger, 0.1 mV above it passes and 0.1 mV under it fails} {
    check_test::saturation tt 37 {A 0.2501 0.2 B 0.25 0.2 C 0.2499 0.2}
} {{A 0.2500 0} {B 0.2500 0} {C 0.2500 1}}

test check-29 {where 4 UT is the larger, 0.1 mV above it passes and 0.1 mV under it fails} {
    set thermal [check_test::thermal 37]
    check_test::saturation tt 37 [list A [expr {$thermal + 1e-4}] 0.03 B [expr {$thermal - 1e-4}] 0.03]
} [list [list A [format %.4f [check_test::thermal 37]] 0] [list B [format %.4f [check_test::thermal 37]] 1]]

test check-30 {UT follows the corner's temperature: 0.1 V with VDSsat 0.03 V passes at 0 C and fails at 37 C} {
    list [check_test::saturation ss_cold 0 {M1 0.1 0.03}] [check_test::saturation tt 37 {M1 0.1 0.03}]
} [list [list [list M1 [format %.4f [check_test::thermal 0]] 0]] [list [list M1 [format %.4f [check_test::thermal 37]] 1]]]

test check-31 {negative pfet figures are taken as magnitudes, and the row carries its key and margin} {
    set simulated {devices {M7 {vds -0.2 vdsat -0.191}} noise_uv 1}
    set row [lindex [sisamp::check::saturation ff_hot 50 M7 $simulated] 0]
    list [dict get $row key] [format %.4f [dict get $row vds]] [format %.4f [dict get $row margin]] [dict get $row fail] \
        [sisamp::check::saturation_pending [list $row]]
} {sisamp:saturation:ff_hot:M7 0.2000 -0.0410 1 {{sisamp:saturation:ff_hot:M7        VDS 0.2000 V against 0.2410 V needed, VDSsat 0.1910 V, margin -41.0 mV}}}

test check-32 {a signal-path device without vds or vdsat in the simulation fails} {
    set simulated {devices {M1 {vds 0.3} M2 {vdsat 0.1}} noise_uv 1}
    lmap name {M1 M2} {
        catch {sisamp::check::saturation tt 37 $name $simulated} message
        set message
    }
} {{check-op: the simulation of M1 at tt has no vdsat} {check-op: the simulation of M2 at tt has no vds}}

test check-33 {a sizing without signal_path, or naming a device that it lacks, fails before any run} {
    set without [dict remove $check_test::sizing signal_path]
    set unknown $check_test::sizing
    dict set unknown signal_path {MB M9}
    lmap sizing [list $without $unknown] {
        catch {sisamp::check::simulate $helpers::root $sizing $check_test::config $check_test::netlist 1 \
            tests/check-33} message
        set message
    }
} {{check-op: the sizing has no signal_path, so the saturation rule has no device to hold} {check-op: signal_path names M9, which is not among the sizing's devices}}

test check-34 {saturation failures are held against the pending list like the prediction rows} {
    set pending {sisamp:saturation:tt:M7 {VDS under VDSsat} sisamp:saturation:tt:M8 {VDS under VDSsat}}
    sisamp::check::verdict {sisamp:saturation:tt:M7 sisamp:saturation:tt:M1} $pending
} {unlisted sisamp:saturation:tt:M1 stale sisamp:saturation:tt:M8}

# parts of the prediction

test check-35 {a predicted corner without devices or without pseudo fails in the comparison and before any run} {
    set found {}
    foreach key {devices pseudo} {
        set predicted [dict remove [check_test::predicted {M1 {gm_s 1e-5 gds_s 1e-7}}] $key]
        catch {sisamp::check::compare tt $predicted [check_test::simulated M1]} message
        lappend found $message
        set sizing $check_test::sizing
        dict unset sizing predicted tt $key
        catch {sisamp::check::simulate $helpers::root $sizing $check_test::config $check_test::netlist 1 \
            tests/check-35} message
        lappend found $message
    }
    set found
} {{check-op: the prediction at tt has no devices} {check-op: the prediction at tt has no devices} {check-op: the prediction at tt has no pseudo} {check-op: the prediction at tt has no pseudo}}

test check-36 {an empty devices or pseudo entry fails too} {
    lmap key {devices pseudo} {
        set predicted [check_test::predicted {M1 {gm_s 1e-5 gds_s 1e-7}}]
        dict set predicted $key {}
        catch {sisamp::check::compare tt $predicted [check_test::simulated M1]} message
        set message
    }
} {{check-op: the prediction at tt has devices '', not a dict of entries} {check-op: the prediction at tt has pseudo '', not a dict of entries}}

# one number reader

test check-37 {check-op and the region check read numbers alike: 040, abc and an empty text fail, 1e-3 passes} {
    lmap text {040 1e-3 abc {}} {
        list [sisamp::values::number $text] \
            [catch {sisamp::check::value [list x $text] x sizing}] \
            [catch {sisamp::region::value [list x $text] x sizing}] \
            [catch {sisamp::region::parse "gain_db = $text\n" gain_db}]
    }
} {{0 1 1 1} {1 0 0 0} {0 1 1 1} {0 1 1 1}}

# the whole command on the stand-in

test check-38 {the stand-in through the command: gm, VDS and headroom pass, the listed misses hold, MPA is left out, MB is in saturation, the noise is the resistor's} {
    lassign [check_test::command [helpers::run_folder check-38] [list --sizing tests/cases/check_sizing.tcl \
        --netlist tests/cases/check_amp.spice --pending tests/cases/check_pending --jobs 1 --rows]] \
        status output errors
    set channel [open [file join $helpers::root build runs check tt output.txt] r]
    regexp -line {^noise_uv = (\S+)$} [read $channel] -> noise
    close $channel

    # 4 k T R over the band, at the corner's temperature
    set kelvin [expr {[dict get $check_test::config corners tt temp] + 273.15}]
    set hand [expr {1e6 * sqrt(4 * 1.380649e-23 * $kelvin * 1e6 * (7000 - 10))}]
    list $status $errors [regexp -all -line {^tt .*miss$} $output] \
        [regexp -line {^tt +MB +gm +S .* \+9\.\d\d %$} $output] \
        [regexp -line {^tt +MB +vds +V +0\.502 +0\.\d+ +[-+]\d+\.\d mV$} $output] \
        [regexp -line {^tt +MB +headroom +V +0\.454 +0\.\d+ +[-+]\d+\.\d mV$} $output] \
        [regexp -line {^tt +MB +0\.\d{4} +0\.\d{4} +0\.\d{4} +\+\d+\.\d mV$} $output] \
        [regexp -line {^  tt +MPA +id \S+ A$} $output] \
        [regexp -line {^sisamp:predict:tt:MB.gds +predicted 1e-07 S, simulated \S+ S, error -\d+\.\d\d %$} $output] \
        [helpers::agrees $noise $hand 0.001] [format %.2f $hand]
} {0 {} 2 1 1 1 1 1 1 1 10.94}

test check-39 {the command fails on a miss that the list lacks and on a listed row that no longer misses} {
    set run [helpers::run_folder check-39]
    set pending [file join $run pending]
    set channel [open $pending w]
    puts $channel "sisamp:predict:tt:RP.resistance  a round figure\nsisamp:predict:tt:MB.gm  no longer misses"
    close $channel
    lassign [check_test::command $run [list --sizing tests/cases/check_sizing.tcl \
        --netlist tests/cases/check_amp.spice --pending $pending --jobs 1]] status output errors
    list $status [string trim $errors] [string match "*\ntt *block *noise *" $output]
} [list 1 "sisamp: check-op: miss sisamp:predict:tt:MB.gds is not listed in [file join $helpers::root build tests runs check-39 pending]
sisamp: check-op: sisamp:predict:tt:MB.gm is listed in [file join $helpers::root build tests runs check-39 pending] but no longer misses; take it off" 1]
