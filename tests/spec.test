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
    variable run
    variable status
    variable output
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

test spec-9 {without CONFIG a spec with no configuration of its own name is read with the project's} {
    set spec [sisamp::spec::read $root tests/cases/spec_no_config.spec]
    list [dict get $spec config_path] [dict keys [dict get $spec corner_defs]]
} {signoff/biopot_amp.toml {tt ss_cold ff_hot ss_1v62}}

test spec-10 {a missing sign-off configuration fails} -body {
    failure spec_at_bounds signoff/nokit.toml
} -result {signoff/nokit.toml: no such file}

test spec-11 {without CONFIG a configuration named after the spec file is taken where it exists} {
    set run [helpers::run_folder spec-own-config]
    file mkdir [file join $run signoff]
    file copy [file join $root signoff biopot_amp.limits.toml] [file join $run signoff]
    file copy [file join $root signoff biopot_amp.toml] [file join $run signoff spec_no_config.toml]
    set spec [sisamp::spec::read $run [file join $root tests cases spec_no_config.spec]]
    list [dict get $spec config_path] [dict keys [dict get $spec corner_defs]]
} {signoff/spec_no_config.toml {tt ss_cold ff_hot ss_1v62}}

test spec-12 {sisamp spec says once which configuration it read} {
    set output [exec [info nameofexecutable] [file join $root bin sisamp] spec tests/cases/spec_no_config.spec]
    lsearch -all -inline -regexp [split $output \n] {configuration|config_path|corners from}
} {{spec: corners from signoff/biopot_amp.toml}}

test spec-13 {sisamp spec stops on a --config that does not exist} {
    set status [catch {exec [info nameofexecutable] [file join $root bin sisamp] spec \
        tests/cases/spec_no_config.spec --config signoff/nokit.toml 2>@1} output]
    list $status [lindex [split $output \n] 0]
} {1 {sisamp: signoff/nokit.toml: no such file}}

# scripts
test spec-14 {a script that sets no spec fails} -body {
    failure spec_no_spec
} -result {tests/cases/spec_no_spec.spec: the script does not set spec}

test spec-15 {a spec that is not a dict fails} -body {
    failure spec_not_dict
} -result {tests/cases/spec_not_dict.spec: spec is not a dict}

test spec-16 {a spec cannot run a program} -body {
    set message [failure spec_exec]
    list $message [file exists spec_exec_ran]
} -result {{tests/cases/spec_exec.spec: the script fails (invalid command name "exec")} 0}

test spec-17 {a spec cannot open a file} -body {
    set message [failure spec_open]
    list $message [file exists spec_open_ran]
} -result {{tests/cases/spec_open.spec: the script fails (invalid command name "open")} 0}

test spec-18 {a spec cannot loop} -body {
    failure spec_loop
} -result {tests/cases/spec_loop.spec: the script fails (invalid command name "while")}

# keys
test spec-19 {a missing key fails} -body {
    failure spec_missing_key
} -result {tests/cases/spec_missing_key.spec: spec has no noise_max_uv}

test spec-20 {a key that is not known fails} -body {
    failure spec_unknown_key
} -match glob -result {tests/cases/spec_unknown_key.spec: spec key gain_max_db is not known (known: vdd_v *)}

test spec-21 {a key set twice fails} -body {
    failure spec_duplicate_key
} -result {tests/cases/spec_duplicate_key.spec: spec sets gain_db twice}

# numbers
test spec-22 {a garbled number fails} -body {
    failure spec_garbled_number
} -result {tests/cases/spec_garbled_number.spec: load_pf '10p' is not a number}

test spec-23 {a number that expr would read as octal fails} -body {
    failure spec_octal_number
} -result {tests/cases/spec_octal_number.spec: gain_db '040' is not a number}

test spec-24 {numbers in exponent form read} {
    set spec [sisamp::spec::read $root tests/cases/spec_exponent.spec $config]
    list [dict get $spec noise_max_uv] [dict get $spec psrr_hz]
} {6e0 700e3}

test spec-25 {a hex number, an integer with a leading zero and Inf fail} -body {
    lmap {name value} {hex_number 0x6  leading_zero 06  inf_number Inf} {
        string equal [failure spec_$name] "tests/cases/spec_$name.spec: noise_max_uv '$value' is not a number"
    }
} -result {1 1 1}

test spec-26 {the number rule takes decimals with a sign, a fraction and an exponent, and no other form} {
    lmap value {6 6e0 700e3 -0.1 +2 6. .5 0.5 1E-3 0x6 06 060e1 Inf -Inf NaN 1_000 {} { 6}} {
        sisamp::spec::number $value
    }
} {1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0}

test spec-27 {each value that must be positive fails at 0} -body {
    lmap {name key} {
        vdd_zero vdd_v  vdd_min_zero vdd_min_v  current_zero current_max_ua
        gain_tol_zero gain_tol_db  noise_zero noise_max_uv  load_zero load_pf
        swing_zero swing_pk_v
    } {
        string equal [failure spec_$name] "tests/cases/spec_$name.spec: $key 0 is not above 0"
    }
} -result {1 1 1 1 1 1 1}

test spec-28 {gain_db at 0 and just below fails} -body {
    list [failure spec_gain_zero] [failure spec_gain_negative]
} -result {{tests/cases/spec_gain_zero.spec: gain_db 0 is not above 0} {tests/cases/spec_gain_negative.spec: gain_db -0.1 is not above 0}}

test spec-29 {gain_db just above 0 reads} {
    dict get [sisamp::spec::read $root tests/cases/spec_gain_small.spec $config] gain_db
} 0.1

test spec-30 {vdd_min_v just above vdd_v fails} -body {
    failure spec_vdd_min_above
} -result {tests/cases/spec_vdd_min_above.spec: vdd_min_v 1.81 is above vdd_v 1.8}

# band
test spec-31 {an empty band fails} -body {
    failure spec_band_empty
} -result {tests/cases/spec_band_empty.spec: band_hz is empty}

test spec-32 {a band of one edge fails} -body {
    failure spec_band_one_edge
} -result {tests/cases/spec_band_one_edge.spec: band_hz '10' is not two numbers}

test spec-33 {a band whose lower edge meets its upper edge fails} -body {
    failure spec_band_closed
} -match regexp -result {^tests/cases/spec_band_closed\.spec: band_hz is empty, its lower edge 7000 is not below its upper edge 7000$}

test spec-34 {a band whose lower edge is 0 fails} -body {
    failure spec_band_zero
} -result {tests/cases/spec_band_zero.spec: band_hz lower edge 0 is not above 0}

# high-pass corner
test spec-35 {a spec without the high-pass keys reads with no key of them} {
    lsort [dict keys $default]
} [lsort {vdd_v vdd_min_v current_max_ua gain_db gain_tol_db band_hz noise_max_uv load_pf swing_pk_v
    cmrr_hz psrr_hz corners margins config_path corner_defs row_limits}]

test spec-36 {the high-pass corner at the lower band edge with a tolerance just under 100 % reads} {
    set spec [sisamp::spec::read $root tests/cases/spec_high_pass_edge.spec $config]
    list [dict get $spec high_pass_hz] [dict get $spec high_pass_tol_pct]
} {10 99.99}

test spec-37 {the high-pass corner and its tolerance just above 0 read} {
    set spec [sisamp::spec::read $root tests/cases/spec_high_pass_low.spec $config]
    list [dict get $spec high_pass_hz] [dict get $spec high_pass_tol_pct]
} {0.001 0.01}

test spec-38 {the high-pass corner just above the lower band edge fails} -body {
    failure spec_high_pass_above
} -result {tests/cases/spec_high_pass_above.spec: high_pass_hz 10.01 is above the lower band edge 10}

test spec-39 {the high-pass corner at 0 fails} -body {
    failure spec_high_pass_zero
} -result {tests/cases/spec_high_pass_zero.spec: high_pass_hz 0 is not above 0}

test spec-40 {a high-pass corner that is not a number fails} -body {
    failure spec_high_pass_garbled
} -result {tests/cases/spec_high_pass_garbled.spec: high_pass_hz '5Hz' is not a number}

test spec-41 {the high-pass tolerance at 0 fails} -body {
    failure spec_high_pass_tol_zero
} -result {tests/cases/spec_high_pass_tol_zero.spec: high_pass_tol_pct 0 is not above 0}

test spec-42 {the high-pass tolerance at 100 % fails} -body {
    failure spec_high_pass_tol_full
} -result {tests/cases/spec_high_pass_tol_full.spec: high_pass_tol_pct 100 is not below 100}

test spec-43 {the high-pass corner without its tolerance fails, and the tolerance without its corner} -body {
    list [failure spec_high_pass_alone] [failure spec_high_pass_tol_alone]
} -result {{tests/cases/spec_high_pass_alone.spec: high_pass_hz is given without high_pass_tol_pct} {tests/cases/spec_high_pass_tol_alone.spec: high_pass_tol_pct is given without high_pass_hz}}

# corners
test spec-44 {an empty corner list fails} -body {
    failure spec_corners_empty
} -result {tests/cases/spec_corners_empty.spec: corners is empty}

test spec-45 {a corner named twice fails} -body {
    failure spec_corner_twice
} -result {tests/cases/spec_corner_twice.spec: corners names tt twice}

test spec-46 {a corner that the limits file does not define fails} -body {
    failure spec_corner_nokit
} -result {tests/cases/spec_corner_nokit.spec: corners names nokit, which signoff/biopot_amp.limits.toml does not define}

# margins
test spec-47 {margins that are not a dict fail} -body {
    failure spec_margins_not_dict
} -result {tests/cases/spec_margins_not_dict.spec: margins is not a dict}

test spec-48 {a missing margin fails} -body {
    failure spec_margin_missing
} -result {tests/cases/spec_margin_missing.spec: margins has no gain_db}

test spec-49 {a margin that is not known fails} -body {
    failure spec_margin_unknown
} -match glob -result {tests/cases/spec_margin_unknown.spec: margins key gain_pct is not known (known: *)}

test spec-50 {a margin that is not a number fails} -body {
    failure spec_margin_garbled
} -result {tests/cases/spec_margin_garbled.spec: margins f_high_pct '2%' is not a number}

test spec-51 {a margin just below 0 fails} -body {
    failure spec_margin_negative
} -result {tests/cases/spec_margin_negative.spec: margins noise_pct -0.1 is below 0}

}

namespace delete spec_tests
