package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $helpers::root lib sisamp config.tcl]
source [file join $helpers::root lib sisamp spec.tcl]

# Tcl writes a name not yet set in a namespace to a global of that name when
# one exists, so every name that the tests set is declared here.
namespace eval spec_tests {
    variable root $helpers::root
    variable config signoff/biopot_amp.toml
    variable default
    variable spec
    variable found
    variable message
    variable corner
    variable definition
    variable name
    variable key
}

# Reads a case of tests/cases against the project's sign-off configuration
# and returns the message that stopped the reader.
proc spec_tests::failure {name {config signoff/biopot_amp.toml}} {
    variable root
    if {[catch {sisamp::spec::read $root tests/cases/$name.spec $config} message]} {
        return $message
    }
    return "read without error"
}

namespace eval spec_tests {

# default spec
test spec-1 {the default spec holds the values of the plan} {
    set default [sisamp::spec::read $root specs/biopot_amp.spec]
    lmap key {vdd_v vdd_min_v current_max_ua gain_db gain_tol_db band_hz
            noise_max_uv load_pf swing_pk_v corners} {
        dict get $default $key
    }
} {1.8 1.62 5 40 1 {10 7000} 6 10 0.28 {tt ss_cold ff_hot ss_1v62}}

test spec-2 {the default spec carries the definition of each of its corners} {
    set found {}
    dict for {corner definition} [dict get $default corner_defs] {
        lappend found $corner [lmap key {process temp vdd res cap} {dict get $definition $key}]
    }
    set found
} {tt {tt 37 1.8 typ typ} ss_cold {ss 0 1.8 high high} ff_hot {ff 50 1.8 low low} ss_1v62 {ss 37 1.62 typ typ}}

test spec-3 {margin returns each margin of the default spec} {
    lmap name {f_high_pct current_pct noise_pct gain_db} {sisamp::spec::margin $default $name}
} {2 2 10 0.3}

test spec-4 {margin refuses a name that is not a margin} -body {
    sisamp::spec::margin $default gain_pct
} -returnCodes error -result {margin gain_pct is not one of f_high_pct current_pct noise_pct gain_db}

test spec-5 {an absolute path reads the same spec} {
    set spec [sisamp::spec::read $root [file join $root specs biopot_amp.spec] $config]
    expr {$spec eq $default}
} 1

test spec-6 {a spec that meets every bound at its edge reads} {
    set spec [sisamp::spec::read $root tests/cases/spec_at_bounds.spec $config]
    list [dict get $spec vdd_min_v] [dict get $spec margins] [dict keys [dict get $spec corner_defs]]
} {1.8 {f_high_pct 0 current_pct 0 noise_pct 0 gain_db 0} {tt ss_cold ff_hot ss_1v62}}

# files and configuration
test spec-7 {a missing spec file fails} -body {
    failure spec_absent
} -result {tests/cases/spec_absent.spec: no such file}

test spec-8 {a folder in place of a spec file fails} -body {
    sisamp::spec::read $root tests/cases $config
} -returnCodes error -result {tests/cases: not a readable file}

test spec-9 {without CONFIG the configuration is named after the spec file} -body {
    sisamp::spec::read $root tests/cases/spec_at_bounds.spec
} -returnCodes error -result {signoff/spec_at_bounds.toml: no such file}

test spec-10 {a missing sign-off configuration fails} -body {
    failure spec_at_bounds signoff/nokit.toml
} -result {signoff/nokit.toml: no such file}

# scripts
test spec-11 {a script that sets no spec fails} -body {
    failure spec_no_spec
} -result {tests/cases/spec_no_spec.spec: the script does not set spec}

test spec-12 {a spec that is not a dict fails} -body {
    failure spec_not_dict
} -result {tests/cases/spec_not_dict.spec: spec is not a dict}

test spec-13 {a spec cannot run a program} -body {
    set message [failure spec_exec]
    list $message [file exists spec_exec_ran]
} -result {{tests/cases/spec_exec.spec: the script fails (invalid command name "exec")} 0}

test spec-14 {a spec cannot open a file} -body {
    set message [failure spec_open]
    list $message [file exists spec_open_ran]
} -result {{tests/cases/spec_open.spec: the script fails (invalid command name "open")} 0}

test spec-15 {a spec cannot loop} -body {
    failure spec_loop
} -result {tests/cases/spec_loop.spec: the script fails (invalid command name "while")}

# keys
test spec-16 {a missing key fails} -body {
    failure spec_missing_key
} -result {tests/cases/spec_missing_key.spec: spec has no noise_max_uv}

test spec-17 {a key that is not known fails} -body {
    failure spec_unknown_key
} -match glob -result {tests/cases/spec_unknown_key.spec: spec key gain_max_db is not known (known: vdd_v *)}

test spec-18 {a key set twice fails} -body {
    failure spec_duplicate_key
} -result {tests/cases/spec_duplicate_key.spec: spec sets gain_db twice}

# numbers
test spec-19 {a garbled number fails} -body {
    failure spec_garbled_number
} -result {tests/cases/spec_garbled_number.spec: load_pf '10p' is not a number}

test spec-20 {a number that expr would read as octal fails} -body {
    failure spec_octal_number
} -result {tests/cases/spec_octal_number.spec: gain_db '040' is not a number}

test spec-21 {each value that must be positive fails at 0} -body {
    lmap {name key} {
        vdd_zero vdd_v  vdd_min_zero vdd_min_v  current_zero current_max_ua
        gain_tol_zero gain_tol_db  noise_zero noise_max_uv  load_zero load_pf
        swing_zero swing_pk_v
    } {
        string equal [failure spec_$name] "tests/cases/spec_$name.spec: $key 0 is not above 0"
    }
} -result {1 1 1 1 1 1 1}

test spec-22 {vdd_min_v just above vdd_v fails} -body {
    failure spec_vdd_min_above
} -result {tests/cases/spec_vdd_min_above.spec: vdd_min_v 1.81 is above vdd_v 1.8}

# band
test spec-23 {an empty band fails} -body {
    failure spec_band_empty
} -result {tests/cases/spec_band_empty.spec: band_hz is empty}

test spec-24 {a band of one edge fails} -body {
    failure spec_band_one_edge
} -result {tests/cases/spec_band_one_edge.spec: band_hz '10' is not two numbers}

test spec-25 {a band whose lower edge meets its upper edge fails} -body {
    failure spec_band_closed
} -match regexp -result {^tests/cases/spec_band_closed\.spec: band_hz is empty, its lower edge 7000 is not below its upper edge 7000$}

test spec-26 {a band whose lower edge is 0 fails} -body {
    failure spec_band_zero
} -result {tests/cases/spec_band_zero.spec: band_hz lower edge 0 is not above 0}

# corners
test spec-27 {an empty corner list fails} -body {
    failure spec_corners_empty
} -result {tests/cases/spec_corners_empty.spec: corners is empty}

test spec-28 {a corner named twice fails} -body {
    failure spec_corner_twice
} -result {tests/cases/spec_corner_twice.spec: corners names tt twice}

test spec-29 {a corner that the limits file does not define fails} -body {
    failure spec_corner_nokit
} -result {tests/cases/spec_corner_nokit.spec: corners names nokit, which signoff/biopot_amp.limits.toml does not define}

# margins
test spec-30 {margins that are not a dict fail} -body {
    failure spec_margins_not_dict
} -result {tests/cases/spec_margins_not_dict.spec: margins is not a dict}

test spec-31 {a missing margin fails} -body {
    failure spec_margin_missing
} -result {tests/cases/spec_margin_missing.spec: margins has no gain_db}

test spec-32 {a margin that is not known fails} -body {
    failure spec_margin_unknown
} -match glob -result {tests/cases/spec_margin_unknown.spec: margins key gain_pct is not known (known: *)}

test spec-33 {a margin that is not a number fails} -body {
    failure spec_margin_garbled
} -result {tests/cases/spec_margin_garbled.spec: margins f_high_pct '2%' is not a number}

test spec-34 {a margin just below 0 fails} -body {
    failure spec_margin_negative
} -result {tests/cases/spec_margin_negative.spec: margins noise_pct -0.1 is below 0}

}

namespace delete spec_tests
