package require Tcl 8.6
package require sisamp::config 0.1
package provide sisamp::spec 0.1
source [file join [file dirname [file normalize [info script]]] values.tcl]

namespace eval sisamp::spec {
    variable keys {
        vdd_v vdd_min_v current_max_ua gain_db gain_tol_db band_hz
        noise_max_uv load_pf swing_pk_v cmrr_hz psrr_hz corners margins
    }
    variable scalars {
        vdd_v vdd_min_v current_max_ua gain_db gain_tol_db noise_max_uv load_pf swing_pk_v
        cmrr_hz psrr_hz
    }
    variable positive {
        vdd_v vdd_min_v current_max_ua gain_db gain_tol_db noise_max_uv load_pf swing_pk_v cmrr_hz psrr_hz
    }
    variable margin_keys {f_high_pct current_pct noise_pct gain_db}

    # Keys that a dict may leave out, by the name of the dict. check_keys
    # looks them up by that name, so that every reader of a spec takes them.
    variable optional {spec {high_pass_hz high_pass_tol_pct}}

    variable default_config signoff/biopot_amp.toml

    # Decimal digits with an optional sign, fraction and exponent. string is
    # double also passes Inf, NaN, hex and integers with a leading zero, which
    # expr reads as octal (010 is 8).
    variable decimal {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc sisamp::spec::number {value} {
    variable decimal
    expr {[string is double -strict $value] && [regexp $decimal $value]}
}

# A spec file is a Tcl script that sets the variable spec, read as values
# alone.
proc sisamp::spec::script {root path} {
    set file [file join $root $path]
    if {![file exists $file]} {
        error "$path: no such file"
    }
    if {![file isfile $file] || ![file readable $file]} {
        error "$path: not a readable file"
    }
    try {
        return [sisamp::values::source $file spec]
    } trap {SISAMP UNSET} {} {
        error "$path: the script does not set spec"
    } on error message {
        error "$path: the script fails ($message)"
    }
}

proc sisamp::spec::check_dict {path name value} {
    if {[catch {dict size $value}]} {
        error "$path: $name is not a dict"
    }

    # Count the keys in the list itself. dict would keep the last of two
    # settings of a key and give no sign of the first.
    foreach {key setting} $value {
        if {[incr seen($key)] > 1} {
            error "$path: $name sets $key twice"
        }
    }
}

proc sisamp::spec::check_keys {path name value known} {
    variable optional
    set allowed $known
    if {[dict exists $optional $name]} {
        lappend allowed {*}[dict get $optional $name]
    }
    foreach key [dict keys $value] {
        if {$key ni $allowed} {
            error "$path: $name key $key is not known (known: [join $allowed])"
        }
    }
    foreach key $known {
        if {![dict exists $value $key]} {
            error "$path: $name has no $key"
        }
    }
}

proc sisamp::spec::check_scalars {path spec} {
    variable scalars
    variable positive
    foreach key $scalars {
        set value [dict get $spec $key]
        if {![number $value]} {
            error "$path: $key '$value' is not a number"
        }
        if {$key in $positive && $value <= 0} {
            error "$path: $key $value is not above 0"
        }
    }
    set vdd [dict get $spec vdd_v]
    set vdd_min [dict get $spec vdd_min_v]
    if {$vdd_min > $vdd} {
        error "$path: vdd_min_v $vdd_min is above vdd_v $vdd"
    }
}

proc sisamp::spec::check_band {path band} {
    if {[catch {llength $band} count]} {
        error "$path: band_hz '$band' is not a list"
    }
    if {$count == 0} {
        error "$path: band_hz is empty"
    }
    if {$count != 2 || ![number [lindex $band 0]] || ![number [lindex $band 1]]} {
        error "$path: band_hz '$band' is not two numbers"
    }
    lassign $band lower upper
    if {$lower <= 0} {
        error "$path: band_hz lower edge $lower is not above 0"
    }
    if {$lower >= $upper} {
        error "$path: band_hz is empty, its lower edge $lower is not below its upper edge $upper"
    }
}

# The designed high-pass corner and its tolerance come together or not at
# all. The corner may lie anywhere above 0 up to the band's lower edge.
proc sisamp::spec::check_high_pass {path spec} {
    set given [lmap key {high_pass_hz high_pass_tol_pct} {dict exists $spec $key}]
    switch -- $given {
        {0 0} {
            return
        }
        {1 0} {
            error "$path: high_pass_hz is given without high_pass_tol_pct"
        }
        {0 1} {
            error "$path: high_pass_tol_pct is given without high_pass_hz"
        }
    }

    set corner [dict get $spec high_pass_hz]
    if {![number $corner]} {
        error "$path: high_pass_hz '$corner' is not a number"
    }
    if {$corner <= 0} {
        error "$path: high_pass_hz $corner is not above 0"
    }
    set lower [lindex [dict get $spec band_hz] 0]
    if {$corner > $lower} {
        error "$path: high_pass_hz $corner is above the lower band edge $lower"
    }

    set tolerance [dict get $spec high_pass_tol_pct]
    if {![number $tolerance]} {
        error "$path: high_pass_tol_pct '$tolerance' is not a number"
    }
    if {$tolerance <= 0} {
        error "$path: high_pass_tol_pct $tolerance is not above 0"
    }
    if {$tolerance >= 100} {
        error "$path: high_pass_tol_pct $tolerance is not below 100"
    }
}

proc sisamp::spec::check_corners {path corners} {
    if {[catch {llength $corners} count]} {
        error "$path: corners '$corners' is not a list"
    }
    if {$count == 0} {
        error "$path: corners is empty"
    }
    foreach corner $corners {
        if {[incr seen($corner)] > 1} {
            error "$path: corners names $corner twice"
        }
    }
}

proc sisamp::spec::check_margins {path margins} {
    variable margin_keys
    check_dict $path margins $margins
    check_keys $path margins $margins $margin_keys
    foreach key $margin_keys {
        set value [dict get $margins $key]
        if {![number $value]} {
            error "$path: margins $key '$value' is not a number"
        }
        if {$value < 0} {
            error "$path: margins $key $value is below 0"
        }
    }
}

# Reads a spec file and checks it. CONFIG is the sign-off configuration,
# unless given signoff/NAME.toml for a spec file NAME.spec where that file
# exists and the project's configuration where it does not. Returns the spec
# with config_path, the configuration read, corner_defs, a dict from each
# corner of corners to its definition in the limits file, and row_limits,
# the min and max of each row of the limits file.
proc sisamp::spec::read {root path {config ""}} {
    variable keys
    variable default_config
    set spec [script $root $path]

    check_dict $path spec $spec
    check_keys $path spec $spec $keys
    check_scalars $path $spec
    check_band $path [dict get $spec band_hz]
    check_high_pass $path $spec
    check_corners $path [dict get $spec corners]
    check_margins $path [dict get $spec margins]

    if {$config eq ""} {
        set name [file tail $path]
        if {[file extension $name] eq ".spec"} {
            set name [file rootname $name]
        }
        set config [file join signoff $name.toml]
        if {![file exists [file join $root $config]]} {
            set config $default_config
        }
    }
    set signoff [sisamp::config::read $root $config]
    set defined [dict get $signoff corners]
    set limits [dict get $signoff limits]

    set definitions [dict create]
    foreach corner [dict get $spec corners] {
        if {![dict exists $defined $corner]} {
            error "$path: corners names $corner, which $limits does not define"
        }
        dict set definitions $corner [dict get $defined $corner]
    }

    # canonical lists, whatever the spacing in the file
    foreach key {band_hz corners} {
        dict set spec $key [list {*}[dict get $spec $key]]
    }
    dict set spec margins [dict create {*}[dict get $spec margins]]
    dict set spec config_path $config
    dict set spec corner_defs $definitions
    dict set spec row_limits [dict get $signoff rows]
    return $spec
}

proc sisamp::spec::margin {spec name} {
    variable margin_keys
    if {$name ni $margin_keys} {
        error "margin $name is not one of $margin_keys"
    }
    return [dict get $spec margins $name]
}
