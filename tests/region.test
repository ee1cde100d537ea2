package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::region
package require sisamp::config
package require sisamp::sizing
package require sisamp::spec

namespace eval region_test {
    variable cases [file join $helpers::root tests cases]
    variable config [sisamp::config::read $helpers::root signoff/biopot_amp.toml]
    variable sizing [sisamp::sizing::read [file join $helpers::root design biopot_amp sizing.tcl]]
    variable netlist [file join $helpers::root design biopot_amp biopot_amp.spice]
    variable spec {gain_db 40 gain_tol_db 1 band_hz {10 7000} noise_max_uv 6 current_max_ua 5}
    variable inside {gain_db 40 f_high_khz 8 noise_uv 5 idd_ua 4}
    variable kelvin 300.15
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1)}]
}

# A small circuit from tests/cases followed by the amplifier deck's own
# measuring text.
proc region_test::bench {name} {
    variable cases
    set channel [open [file join $cases region_$name.spice] r]
    set text [read $channel]
    close $channel
    return $text[sisamp::region::measures {10 7000}]
}

# Runs small circuits, one folder each under build/runs/tests/TEST.
proc region_test::simulate {test names} {
    set decks [dict create]
    foreach name $names {
        dict set decks $name [bench $name]
    }
    sisamp::region::simulate $helpers::root [llength $names] $decks tests/$test
}

proc region_test::edge_khz {ohm farad} {
    variable pi
    expr {1 / (2 * $pi * $ohm * $farad) / 1000}
}

proc region_test::point {name args} {
    variable config
    variable sizing
    variable netlist
    set point [dict create name $name sizing $sizing netlist $netlist corner_name tt \
        corner [dict get $config corners tt] options [dict get $config options]]
    return [dict merge $point $args]
}

# measuring text on circuits known by hand

test region-1 {an RC low-pass of 10 k and 1 nF has its upper edge at 15.92 kHz within 1 %, and no gain} {
    set figures [dict get [region_test::simulate region-1 rc] rc]
    list [helpers::agrees [dict get $figures f_high_khz] [region_test::edge_khz 10e3 1e-9] 0.01] \
        [expr {abs([dict get $figures gain_db]) < 0.01}]
} {1 1}

test region-2 {doubling C halves the upper edge, so a factor of 2 in the reading shows} {
    set found [region_test::simulate region-2 {rc rc_double}]
    set single [dict get $found rc f_high_khz]
    set double [dict get $found rc_double f_high_khz]
    list [helpers::agrees $double [region_test::edge_khz 10e3 2e-9] 0.01] \
        [helpers::agrees [expr {$single / $double}] 2 0.01]
} {1 1}

test region-3 {a gain of 100 after the RC reads 40 dB within 0.05 dB, at the same edge} {
    set figures [dict get [region_test::simulate region-3 gain] gain]
    list [expr {abs([dict get $figures gain_db] - 40) <= 0.05}] \
        [helpers::agrees [dict get $figures f_high_khz] [region_test::edge_khz 10e3 1e-9] 0.01]
} {1 1}

test region-4 {1 Meg in series with the input of a gain of 10 reads sqrt(4 k T R (7000 - 10)) at the input, within 0.1 %} {
    set figures [dict get [region_test::simulate region-4 noise] noise]
    set hand [expr {1e6 * sqrt(4 * $region_test::boltzmann * $region_test::kelvin * 1e6 * (7000 - 10))}]
    list [helpers::agrees [dict get $figures noise_uv] $hand 0.001] [format %.2f $hand]
} {1 10.76}

# Input-referred density 4 k T (R1 + R2 (1 + (f / fp)^2) / 100), fp the pole
# of R1 and C1, integrated from 10 Hz to 7 kHz. The grid of dec 50 stops at
# 6918 Hz and still reads high, because ngspice refers each of its wide
# intervals to the input with the gain at the upper point.
test region-4a {a noise that rises as f^2 to the upper edge is integrated to exactly 7 kHz within 0.1 %, and a dec 50 grid is not} {
    set pole [expr {1 / (2 * $region_test::pi * 10e3 * 10e-9)}]
    set lower 10.0
    set upper 7000.0
    set power [expr {4 * $region_test::boltzmann * $region_test::kelvin * (10e3 * ($upper - $lower)
        + 1e6 / 100 * (($upper - $lower) + ($upper ** 3 - $lower ** 3) / (3 * $pole ** 2)))}]
    set hand [expr {1e6 * sqrt($power)}]
    set bench [region_test::bench noise_rising]
    set line [sisamp::check::noise_analysis {10 7000}]
    set decks [dict create rising $bench short [string map [list $line {noise v(OUT) Vin dec 50 10 7000}] $bench]]
    set found [sisamp::region::simulate $helpers::root 2 $decks tests/region-4a]
    set rising [dict get $found rising noise_uv]
    set short [dict get $found short noise_uv]
    puts [format "region-4a hand %.5f uV, linear grid %+.3f %%, dec 50 %+.3f %%" $hand \
        [expr {100 * ($rising / $hand - 1)}] [expr {100 * ($short / $hand - 1)}]]
    list [helpers::agrees $rising $hand 0.001] [helpers::agrees $short $hand 0.001] [format %.3f $hand]
} {1 0 3.130}

test region-5 {1 Meg across the 1.8 V supply draws 1.8 uA, read as a positive current} {
    set figures [dict get [region_test::simulate region-5 rc] rc]
    helpers::agrees [dict get $figures idd_ua] 1.8 1e-6
} 1

# measuring text on circuits that must fail

test region-6 {a gain that never falls 3 dB in the sweep fails on f_high_khz rather than giving a figure} {
    list [catch {region_test::simulate region-6 flat} message] \
        [string match "region: point flat failed in [file join $helpers::root build runs tests region-6 flat]: *" $message] \
        [string match "*; f_high_khz is '', not a number" $message]
} {1 1 1}

test region-7 {a resistor line without its value fails, though ngspice only warns and drops it} {
    list [catch {region_test::simulate region-7 syntax} message] \
        [string match "region: point syntax failed in *ngspice says *not a valid resistor instance line*" $message]
} {1 1}

test region-8 {a MOSFET whose model no file defines fails the run} {
    list [catch {region_test::simulate region-8 nomodel} message] \
        [string match "region: point nomodel failed in *: ngspice ended with status 1; *nokit_nmos*" $message] \
        [string match "*no idd_ua in the output*" $message]
} {1 1 1}

test region-9 {every failed run is named, not only the first} {
    catch {region_test::simulate region-9 {rc flat nomodel}} message
    lmap line [split $message \n] {lindex [regexp -inline {^region: point (\S+) failed} $line] 1}
} {flat nomodel}

# the amplifier deck

test region-10 {the amplifier deck drives the block's ports, loads OUT with 10 pF and integrates the noise over exactly 10 Hz to 7 kHz, as specs/biopot_amp.spec gives them} {
    set text [sisamp::region::deck $helpers::root $region_test::sizing $region_test::netlist \
        [dict get $region_test::config corners ss_1v62] gmin=1e-18]
    set bench [lmap pattern {{^\.temp .*$} {^\.option .*$} {^\.include .*biopot_amp.spice$} {^X1 .*$}
        {^Vdd .*$} {^Vref .*$} {^Ibias .*$} {^Vrst .*$} {^Vinn .*$} {^Vin .*$} {^Cload .*$}} {
        lindex [regexp -line -inline $pattern $text] 0
    }]
    set measures [sisamp::region::measures {10 7000}]
    list $bench [expr {[string last $measures $text] == [string length $text] - [string length $measures]}] \
        [regexp -inline -line {^noise .*$} $text]
} [list [list {.temp 37} {.option gmin=1e-18} \
    ".include [file join $helpers::root design biopot_amp biopot_amp.spice]" \
    {X1 VDD 0 INP INN OUT VREF IBIAS RST biopot_amp} {Vdd VDD 0 dc 1.62} \
    "Vref VREF 0 dc [dict get $region_test::sizing vref_v]" \
    "Ibias VDD IBIAS dc [format %.6g [expr {[dict get $region_test::sizing ibias_ua] * 1e-6}]]" \
    {Vrst RST 0 dc 0} {Vinn INN VREF dc 0} {Vin INP INN dc 0 ac 1} {Cload OUT 0 10p}] 1 \
    {{noise v(OUT) Vin lin 2797 10 7000}}]

test region-11 {options without gmin, or with the default 1e-12, are refused} {
    lmap options {{} reltol=1e-4 gmin=1e-12 gmin=1e-18x} {
        catch {sisamp::region::deck $helpers::root $region_test::sizing $region_test::netlist \
            [dict get $region_test::config corners tt] $options} message
        set message
    }
} {{region: the spice options '' set no gmin; the bench needs 1e-18 or lower} {region: the spice options 'reltol=1e-4' set no gmin; the bench needs 1e-18 or lower} {region: the spice options set gmin 1e-12; the bench needs a plain number of 1e-18 or lower} {region: the spice options set gmin 1e-18x; the bench needs a plain number of 1e-18 or lower}}

test region-12 {a kit corner that the kit lacks fails before any run} {
    set corner [dict get $region_test::config corners tt]
    dict set corner process nokit
    list [catch {sisamp::region::run $helpers::root 1 [list [region_test::point tt corner $corner]] \
        tests/region-12} message] $message
} [list 1 "region: point tt at corner tt: models: [sisamp::models::library] has no section nokit"]

test region-13 {a point without a netlist file, or named twice, fails before any run} {
    set missing [region_test::point tt netlist [file join $region_test::cases region_none.spice]]
    list [catch {sisamp::region::run $helpers::root 1 [list $missing] tests/region-13} first] $first \
        [catch {sisamp::region::run $helpers::root 1 [list [region_test::point tt] [region_test::point tt]] \
            tests/region-13} second] $second
} [list 1 "region: point tt at corner tt: no netlist [file join $helpers::root tests cases region_none.spice]" \
    1 {region: point tt is given twice}]

# runs that fail

test region-14 {without ngspice on the search path the run fails and names the point} {
    set saved $::env(PATH)
    set ::env(PATH) [helpers::run_folder region-14]
    try {
        list [catch {region_test::simulate region-14 rc} message] \
            [string match "region: point rc failed in *: ngspice ended with status 127; no output.txt; no idd_ua in the output; *" \
                $message]
    } finally {
        set ::env(PATH) $saved
    }
} {1 1}

test region-15 {a supply current read as negative, or a noise of zero, fails though both parse} {
    set run [helpers::run_folder region-17]
    set channel [open [file join $run output.txt] w]
    puts $channel "idd_ua = -1.8\ngain_db = 40\nf_high_khz = 15.9\nnoise_uv = 0"
    close $channel
    list [catch {sisamp::region::collect rc $run 0} message] $message
} [list 1 "region: point rc failed in [file join $helpers::root build tests runs region-17]: idd_ua is -1.8, not above zero; noise_uv is 0, not above zero"]

# parsing

test region-16 {each label is read from its line, a repeat with the same value is taken} {
    sisamp::region::parse "peak_db  =  4.0e+01 at= 1.0e+00\ngain_db = 40\nf_high_khz = 15.8778\ngain_db = 40\n" \
        {gain_db f_high_khz}
} {gain_db 40 f_high_khz 15.8778}

test region-17 {a missing label fails} {
    list [catch {sisamp::region::parse "gain_db = 40\n" {gain_db noise_uv}} message] $message
} {1 {region: no noise_uv in the output}}

test region-18 {nan, inf and garbled values fail, each named} {
    lmap line {{gain_db = nan} {gain_db = -inf} {gain_db = 1e999} {gain_db = 4.0e+01 at= 1} {gain_db = 0x28}
               {gain_db = 040} {gain_db =}} {
        catch {sisamp::region::parse $line\n gain_db} message
        set message
    }
} {{region: gain_db is 'nan', not a number} {region: gain_db is '-inf', not a number} {region: gain_db is '1e999', not a number} {region: gain_db is '4.0e+01 at= 1', not a number} {region: gain_db is '0x28', not a number} {region: gain_db is '040', not a number} {region: gain_db is '', not a number}}

test region-19 {a label given twice with different values fails} {
    list [catch {sisamp::region::parse "idd_ua = 4.8\nidd_ua = 5.1\n" idd_ua} message] $message
} {1 {region: idd_ua is given twice, as '4.8' and '5.1'}}

# specification rows

test region-20 {a gain 0.01 dB under the band fails, one at its edge passes} {
    list [sisamp::region::misses $region_test::spec [dict merge $region_test::inside {gain_db 38.99}]] \
        [sisamp::region::misses $region_test::spec [dict merge $region_test::inside {gain_db 39.0}]] \
        [sisamp::region::misses $region_test::spec [dict merge $region_test::inside {gain_db 41.0}]] \
        [sisamp::region::misses $region_test::spec [dict merge $region_test::inside {gain_db 41.01}]]
} {{{gain_low_db 38.99 39.0}} {} {} {{gain_high_db 41.01 41.0}}}

test region-21 {an upper edge of 6.999 kHz fails against 7 kHz, one of 7.0 passes} {
    list [sisamp::region::misses $region_test::spec [dict merge $region_test::inside {f_high_khz 6.999}]] \
        [sisamp::region::misses $region_test::spec [dict merge $region_test::inside {f_high_khz 7.0}]]
} {{{f_high_khz 6.999 7.0}} {}}

test region-22 {a noise of 6.001 uV fails against 6 uV, one of 6.0 passes} {
    list [sisamp::region::misses $region_test::spec [dict merge $region_test::inside {noise_uv 6.001}]] \
        [sisamp::region::misses $region_test::spec [dict merge $region_test::inside {noise_uv 6.0}]]
} {{{noise_uv 6.001 6.0}} {}}

test region-23 {a supply current of 5.001 uA fails against 5 uA, one of 5.0 passes} {
    list [sisamp::region::misses $region_test::spec [dict merge $region_test::inside {idd_ua 5.001}]] \
        [sisamp::region::misses $region_test::spec [dict merge $region_test::inside {idd_ua 5.0}]]
} {{{current_ua 5.001 5.0}} {}}

test region-24 {the committed specification's keys give the same limits, and every row can miss at once} {
    set spec [sisamp::spec::read $helpers::root specs/biopot_amp.spec]
    sisamp::region::misses $spec {gain_db 38 f_high_khz 5 noise_uv 9 idd_ua 6}
} {{gain_low_db 38 39.0} {f_high_khz 5 7.0} {noise_uv 9 6.0} {current_ua 6 5.0}}

test region-25 {a simulated figure that is missing or not a number fails} {
    set simulated [dict remove $region_test::inside noise_uv]
    list [catch {sisamp::region::misses $region_test::spec $simulated} first] $first \
        [catch {sisamp::region::misses $region_test::spec [dict merge $region_test::inside {idd_ua nan}]} second] \
        $second
} {1 {region: the simulation has no noise_uv} 1 {region: the simulation has idd_ua 'nan', not a number}}

test region-25a {a sizing that names no spec fails before any run} {
    list [catch {sisamp::region::run $helpers::root 1 [list [region_test::point tt \
        sizing [dict remove $region_test::sizing spec]]] tests/region-25a} message] $message
} {1 {region: point tt at corner tt: the sizing names no spec, so the noise band and the load are unknown}}

# the committed block

# The committed block at tt, simulated once for the tests below.
proc region_test::committed {} {
    variable committed
    if {![info exists committed]} {
        set committed [dict get [sisamp::region::run $helpers::root 1 [list [region_test::point tt]] \
            tests/region-26] tt]
    }
    return $committed
}

# The figures that stray from the prediction of one corner: f_H, noise and
# supply current by more than 15 %, the gain by more than 0.5 dB. 15 % of
# the gain would be 1.2 dB, wider than the specification's 1 dB either side
# of 40 dB, and 0.5 dB still passes a midband gain that the finite loop gain
# lowers by less than the sizer predicts.
proc region_test::strays {predicted simulated} {
    set found {}
    if {abs([dict get $simulated gain_db] - [dict get $predicted gain_db]) > 0.5} {
        lappend found gain_db
    }
    foreach {label key} {f_high_khz f_high_khz noise_uv noise_uv idd_ua current_ua} {
        if {![helpers::agrees [dict get $simulated $label] [dict get $predicted $key] 0.15]} {
            lappend found $label
        }
    }
    return $found
}

test region-26 {the committed block at tt: each figure near its prediction, single-threaded ngspice} {
    set figures [region_test::committed]
    set predicted [dict get $region_test::sizing predicted tt figures]
    puts [join [lmap {label value} $figures {format "region-26 %-10s %s" $label $value}] \n]
    set channel [open [file join $helpers::root build runs tests region-26 tt .spiceinit] r]
    set spiceinit [read $channel]
    close $channel
    list [region_test::strays $predicted $figures] [regexp -line {^set num_threads=1$} $spiceinit]
} {{} 1}

# figures off a prediction of 39.5 dB, 7.5 kHz, 5.1 uV and 4.9 uA by GAIN
# in dB and by ERROR as a fraction, each in the direction of SIGN
proc region_test::off {sign gain error} {
    set factor [expr {1 + $sign * $error}]
    dict create gain_db [expr {39.5 + $sign * $gain}] f_high_khz [expr {7.5 * $factor}] \
        noise_uv [expr {5.1 * $factor}] idd_ua [expr {4.9 * $factor}]
}

test region-26a {figures 14.9 % or 0.49 dB off pass and 15.1 % or 0.51 dB off stray, in both signs} {
    set predicted {gain_db 39.5 f_high_khz 7.5 noise_uv 5.1 current_ua 4.9}
    list [region_test::strays $predicted [region_test::off -1 0.49 0.149]] \
        [region_test::strays $predicted [region_test::off -1 0.51 0.151]] \
        [region_test::strays $predicted [region_test::off 1 0.49 0.149]] \
        [region_test::strays $predicted [region_test::off 1 0.51 0.151]] \
        [region_test::strays $predicted {gain_db 39.5 f_high_khz 7.5 noise_uv 8.9 idd_ua 5.9}]
} {{} {gain_db f_high_khz noise_uv idd_ua} {} {gain_db f_high_khz noise_uv idd_ua} {noise_uv idd_ua}}

# The loop gain in the band is only about 25 dB, so the midband gain sits
# about 0.5 dB under Cin/Cf; 0.1 dB holds the sizer's open-loop gain and
# feedback factor to about a factor of 1.2 in their product.
test region-27 {the committed block's midband gain at tt is the sizer's predicted gain within 0.1 dB} {
    set simulated [dict get [region_test::committed] gain_db]
    set predicted [dict get $region_test::sizing predicted tt figures gain_db]
    puts [format "region-27 simulated %.4f dB, predicted %.4f dB" $simulated $predicted]
    expr {abs($simulated - $predicted) <= 0.1}
} 1

# Cin/Cf from the unit counts, the feedback factor from the capacitances and
# the open-loop gain of the sizing's tt prediction.
proc region_test::closed_loop_db {sizing open_loop_factor} {
    set figures [dict get $sizing predicted tt figures]
    set ideal [expr {double([dict get $sizing mim cin_units]) / [dict get $sizing mim cf_units]}]
    set beta [expr {[dict get $figures cf_pf] / ([dict get $figures cin_pf] + [dict get $figures cf_pf]
        + [dict get $figures cp_pf])}]
    set open_loop [expr {$open_loop_factor * 10 ** ([dict get $figures open_loop_db] / 20.0)}]
    expr {20 * log10($ideal / (1 + 1 / ($open_loop * $beta)))}
}

test region-28 {by hand, Cin/Cf over 1 + 1/(A beta) gives the predicted gain, and half the open-loop gain or none of the loop-gain term would miss by more than 0.1 dB} {
    set predicted [dict get $region_test::sizing predicted tt figures gain_db]
    set hand [region_test::closed_loop_db $region_test::sizing 1]
    set halved [region_test::closed_loop_db $region_test::sizing 0.5]
    set ideal [expr {20 * log10(double([dict get $region_test::sizing mim cin_units])
        / [dict get $region_test::sizing mim cf_units])}]
    list [expr {abs($hand - $predicted) <= 0.01}] [expr {abs($halved - $predicted) > 0.1}] \
        [expr {abs($ideal - $predicted) > 0.1}]
} {1 1 1}
