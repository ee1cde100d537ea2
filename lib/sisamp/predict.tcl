package require Tcl 8.6
package require csv
package require sisamp::check
package require sisamp::values
package provide sisamp::predict 0.1

namespace eval sisamp::predict {
    # specification row, the sizer's figure that predicts it, and its unit
    variable rows {
        gain           {gain_db dB}
        noise          {noise_uv uV}
        supply_current {current_ua uA}
        f_high         {f_high_khz kHz}
        f_low          {f_low_hz Hz}
        phase_margin   {phase_margin_deg deg}
    }
    variable corners {tt ss_cold ff_hot}
    variable device schematic
}

# Reads the sign-off's table of figures (spec/values.csv of a run) into a
# dict from row to corner to value, for the figures of the schematic at a
# plain corner. Rows of mismatch samples and of other netlists are skipped,
# because the sizer predicts no figure for them; a line that does not parse
# fails.
proc sisamp::predict::values {path} {
    if {![file readable $path]} {
        error "check-schematic: no figures file $path; run the sign-off first"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "check-schematic: $path does not begin with the header row,where,value,unit,netlist"
    }
    set found [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split -alternate $line} fields]} {
            error "check-schematic: $path line $number does not parse: $line"
        }
        if {[llength $fields] != 5} {
            error "check-schematic: $path line $number has [llength $fields] fields, not 5: $line"
        }
        lassign $fields row where value unit netlist
        if {$netlist ne "schematic" || [string first " " $where] >= 0} {
            continue
        }
        if {![sisamp::values::number $value]} {
            error "check-schematic: $path line $number has the value '$value', not a number"
        }
        if {[dict exists $found $row $where]} {
            error "check-schematic: $path gives $row at $where twice"
        }
        dict set found $row $where $value
    }
    return $found
}

# Rows of the comparison: every row of the table at every corner, the
# prediction against the schematic's figure. A figure that the sign-off did
# not print, or a prediction that the sizing lacks, fails.
proc sisamp::predict::compare {sizing values} {
    variable rows
    variable corners
    variable device
    set found {}
    foreach corner $corners {
        foreach {row entry} $rows {
            lassign $entry key unit
            if {![dict exists $values $row $corner]} {
                error "check-schematic: the sign-off printed no $row at $corner"
            }
            if {![dict exists $sizing predicted $corner figures $key]} {
                error "check-schematic: the sizing predicts no $key at $corner"
            }
            set predicted [dict get $sizing predicted $corner figures $key]
            set simulated [dict get $values $row $corner]
            set compared [sisamp::check::row $corner $device $row $predicted $simulated]
            lappend found [dict merge $compared [dict create unit $unit]]
        }
    }
    return $found
}

proc sisamp::predict::table {rows} {
    set layout "%-8s %-15s %-4s %11s %11s %9s  %s"
    set lines [list [string trimright [format $layout corner row unit predicted schematic error ""]]]
    foreach row $rows {
        dict with row {
            lappend lines [string trimright [format $layout $corner $quantity $unit \
                [sisamp::check::figure $predicted] [sisamp::check::figure $simulated] \
                [sisamp::check::error_text relative $error] [expr {$miss ? "miss" : ""}]]]
        }
    }
    return $lines
}

# The same rows as a Markdown table for the block's document.
proc sisamp::predict::markdown {rows} {
    set lines [list "| row | corner | unit | predicted | schematic | difference |" "|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {
            lappend lines "| $quantity | $corner | $unit | [sisamp::check::figure $predicted]\
                | [sisamp::check::figure $simulated] | [sisamp::check::error_text relative $error] |"
        }
    }
    return $lines
}
