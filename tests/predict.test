package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::predict

namespace eval predict_test {
    variable figures {gain_db 40 noise_uv 5 current_ua 4 f_high_khz 10 f_low_hz 0.1 phase_margin_deg 90}
}

# a sizing that predicts the same figures at every corner, some set anew
proc predict_test::sizing {args} {
    variable figures
    set sizing [dict create]
    foreach corner {tt ss_cold ff_hot} {
        dict set sizing predicted $corner figures $figures
    }
    foreach {corner key value} $args {
        dict set sizing predicted $corner figures $key $value
    }
    return $sizing
}

proc predict_test::values {name} {
    sisamp::predict::values [file join $helpers::root tests cases $name]
}

proc predict_test::misses {sizing} {
    set rows [sisamp::predict::compare $sizing [values values_good.csv]]
    lmap row $rows {expr {[dict get $row miss] ? [dict get $row key] : [continue]}}
}

test predict-1 {the schematic's figures at plain corners are read, and samples and other netlists are not} {
    set values [predict_test::values values_good.csv]
    list [dict keys $values] [dict get $values gain] [dict exists $values cmrr] [dict exists $values yield]
} {{gain noise supply_current f_high f_low phase_margin} {tt 40 ss_cold 40 ff_hot 40} 0 0}

test predict-2 {a prediction 14.9 % off passes and one 15.1 % off misses, on either side} {
    list [predict_test::misses [predict_test::sizing tt f_high_khz 11.49]] \
        [predict_test::misses [predict_test::sizing tt f_high_khz 11.51]] \
        [predict_test::misses [predict_test::sizing ff_hot noise_uv 4.245]] \
        [predict_test::misses [predict_test::sizing ss_cold current_ua 4.61 ff_hot current_ua 4.59]]
} {{} sisamp:predict:tt:schematic.f_high sisamp:predict:ff_hot:schematic.noise sisamp:predict:ss_cold:schematic.supply_current}

test predict-3 {the error is the prediction over the schematic's figure, less one} {
    set rows [sisamp::predict::compare [predict_test::sizing tt gain_db 44] [predict_test::values values_good.csv]]
    format %.4f [dict get [lindex $rows 0] error]
} 0.1000

test predict-4 {a row that the sign-off did not print at a corner fails} -body {
    sisamp::predict::compare [predict_test::sizing] [predict_test::values values_missing_row.csv]
} -returnCodes error -result {check-schematic: the sign-off printed no noise at ss_cold}

test predict-5 {a prediction that the sizing lacks fails} -body {
    set sizing [predict_test::sizing]
    dict unset sizing predicted ff_hot figures phase_margin_deg
    sisamp::predict::compare $sizing [predict_test::values values_good.csv]
} -returnCodes error -result {check-schematic: the sizing predicts no phase_margin_deg at ff_hot}

test predict-6 {a missing file, a missing header, a short line, a garbled value, a figure given twice and an open quote each fail} {
    lmap name {values_none.csv values_no_header.csv values_short_line.csv values_garbled.csv values_twice.csv
            values_open_quote.csv} {
        expr {[catch {predict_test::values $name} message]
            ? [string map [list $helpers::root/tests/cases/ ""] $message] : "read"}
    }
} {{check-schematic: no figures file values_none.csv; run the sign-off first} {check-schematic: values_no_header.csv does not begin with the header row,where,value,unit,netlist} {check-schematic: values_short_line.csv line 14 has 4 fields, not 5: f_low,tt,0.1,Hz} {check-schematic: values_garbled.csv line 13 has the value 'ten', not a number} {check-schematic: values_twice.csv gives gain at tt twice} {check-schematic: values_open_quote.csv line 2 has 3 fields, not 5: gain,tt,"40,dB,schematic}}

test predict-7 {each check holds its own pending rows: check-op leaves the block's rows alone, check-schematic leaves the devices' rows alone} {
    set pending [dict create sisamp:predict:tt:schematic.f_high x sisamp:predict:tt:MB4.gds x]
    list [sisamp::check::verdict {} $pending] \
        [sisamp::check::verdict {} $pending {sisamp:predict:*:schematic.*} {}] \
        [sisamp::check::verdict {sisamp:predict:ff_hot:schematic.noise} $pending {sisamp:predict:*:schematic.*} {}]
} {{unlisted {} stale sisamp:predict:tt:MB4.gds} {unlisted {} stale sisamp:predict:tt:schematic.f_high} {unlisted sisamp:predict:ff_hot:schematic.noise stale sisamp:predict:tt:schematic.f_high}}

