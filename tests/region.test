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
    return $text[sisamp::region::measures]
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

test region-4 {1 Meg in series with the input of a gain of 10 reads sqrt(4 k T R (7000 - 10)) at the input, within 1 %} {
    set figures [dict get [region_test::simulate region-4 noise] noise]
    set hand [expr {1e6 * sqrt(4 * $region_test::boltzmann * $region_test::kelvin * 1e6 * (7000 - 10))}]
    list [helpers::agrees [dict get $figures noise_uv] $hand 0.01] [format %.2f $hand]
} {1 10.76}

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

test region-10 {the amplifier deck drives the block's ports and ends with the measuring text of the small circuits} {
    set text [sisamp::region::deck $region_test::sizing $region_test::netlist \
        [dict get $region_test::config corners ss_1v62] gmin=1e-18]
    set bench [lmap pattern {{^\.temp .*$} {^\.option .*$} {^\.include .*biopot_amp.spice$} {^X1 .*$}
        {^Vdd .*$} {^Vref .*$} {^Ibias .*$} {^Vrst .*$} {^Vinn .*$} {^Vin .*$} {^Cload .*$}} {
        lindex [regexp -line -inline $pattern $text] 0
    }]
    set measures [sisamp::region::measures]
    list $bench [expr {[string last $measures $text] == [string length $text] - [string length $measures]}]
} [list [list {.temp 37} {.option gmin=1e-18} \
    ".include [file join $helpers::root design biopot_amp biopot_amp.spice]" \
    {X1 VDD 0 INP INN OUT VREF IBIAS RST biopot_amp} {Vdd VDD 0 dc 1.62} {Vref VREF 0 dc 0.95} \
    {Ibias VDD IBIAS dc 4.89583e-08} {Vrst RST 0 dc 0} {Vinn INN VREF dc 0} {Vin INP INN dc 0 ac 1} \
    {Cload OUT 0 10p}] 1]

test region-11 {options without gmin, or with the default 1e-12, are refused} {
    lmap options {{} reltol=1e-4 gmin=1e-12 gmin=1e-18x} {
        catch {sisamp::region::deck $region_test::sizing $region_test::netlist \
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

# the committed block

test region-26 {the committed block at tt: figures near its predictions, single-threaded ngspice} {
    set found [sisamp::region::run $helpers::root 1 [list [region_test::point tt]] tests/region-26]
    set figures [dict get $found tt]
    puts [join [lmap {label value} $figures {format "region-26 %-10s %s" $label $value}] \n]
    set channel [open [file join $helpers::root build runs tests region-26 tt .spiceinit] r]
    set spiceinit [read $channel]
    close $channel
    dict with figures {
        list [expr {$gain_db >= 38 && $gain_db <= 41}] [expr {$f_high_khz >= 5 && $f_high_khz <= 12}] \
            [expr {$noise_uv >= 3 && $noise_uv <= 9}] [expr {$idd_ua >= 4 && $idd_ua <= 6}] \
            [regexp -line {^set num_threads=1$} $spiceinit]
    }
} {1 1 1 1 1}
