package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::runs
package require sisamp::models
package require sisamp::values

namespace eval benches_test {
    variable cases [file join $helpers::root tests cases]
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin [expr {37 + 273.15}]
    variable pi [expr {acos(-1)}]
    variable band {10.0 7000.0}
    variable vdd 1.8

    # ngspice's own complaints; a measure that finds no crossing says failed!
    variable alarms {^\s*(error|fatal)\M|simulation interrupted|aborted|singular matrix|can't find model|no simulations run|failed!}

    # fixed parts of the band-pass circuit
    variable band_pass {gain 100 input_ohm 1 high_pass_ohm 1e6 low_pass_ohm 1e3 supply_ohm 1e6
        bias_ohm 1e6 xn_offset 0 xp_offset 0}
}

proc benches_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc benches_test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The committed deck of a bench with its own copies of the block's cells
# dropped, as the sign-off drops them, and the cells of a test circuit put
# before its .end, after vdd, the temperature and the circuit's parameters.
proc benches_test::deck {bench circuit parameters} {
    variable cases
    variable vdd
    set kept {}
    set inside 0
    foreach line [split [read_text [file join $helpers::root benches $bench.spice]] \n] {
        if {[regexp -nocase {^\.subckt\s+biopot_} $line]} {
            set inside 1
        } elseif {!$inside} {
            lappend kept $line
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            set inside 0
        }
    }
    set end [lindex [lsearch -all -regexp $kept {^\.end\s*$}] end]
    if {$inside || $end eq ""} {
        error "benches/$bench.spice has an open subcircuit or no .end"
    }

    set added [list ".param vdd=$vdd" ".temp 37"]
    dict for {name value} $parameters {
        lappend added ".param $name=$value"
    }
    lappend added [string trimright [read_text [file join $cases $circuit]] \n]
    return [join [concat [lrange $kept 0 $end-1] $added [lrange $kept $end end]] \n]
}

# Runs one ngspice on a bench with a test circuit in build/tests/runs/NAME.
# Returns {figures error status folder}: the figures echoed as "name =
# number", whether ngspice ended badly, wrote nothing or wrote an error, and
# its exit status.
proc benches_test::run {name bench circuit {parameters {}}} {
    variable alarms
    set folder [helpers::run_folder $name]
    write_text [file join $folder .spiceinit] [sisamp::models::spiceinit]
    write_text [file join $folder deck.sp] [deck $bench $circuit $parameters]
    set job [dict create name $name folder $folder command {ngspice -b deck.sp}]
    set status [dict get [sisamp::runs::pool [list $job] 1 {apply {{job line} {}}}] $name]
    set output ""
    if {[file readable [file join $folder output.txt]]} {
        set output [read_text [file join $folder output.txt]]
    }

    set figures [dict create]
    foreach {line label value} [regexp -all -inline -line {^(\w+) = (.*)$} $output] {
        if {[sisamp::values::number $value]} {
            dict set figures $label $value
        }
    }
    set said [regexp -all -nocase -line -- $alarms $output]
    set error [expr {$status != 0 || $said > 0 || $output eq ""}]
    return [dict create figures $figures error $error status $status folder $folder]
}

# A figure of a run, or "failed" when ngspice did not print it as a number
# or the run reported an error, as the sign-off takes a run with an error
# line; a lost figure must never read as zero.
proc benches_test::figure {result label} {
    if {[dict get $result error] || ![dict exists $result figures $label]} {
        return failed
    }
    dict get $result figures $label
}

# whether a figure reads within an absolute tolerance, or a relative one
proc benches_test::within {result label reference tolerance} {
    set figure [figure $result $label]
    expr {$figure ne "failed" && abs($figure - $reference) <= $tolerance}
}

proc benches_test::near {result label reference tolerance} {
    set figure [figure $result $label]
    expr {$figure ne "failed" && [helpers::agrees $figure $reference $tolerance]}
}

proc benches_test::corner_hz {ohm farad} {
    variable pi
    expr {1 / (2 * $pi * $ohm * $farad)}
}

# The band-pass parameters with each capacitor set for a corner; further
# pairs replace the fixed ones.
proc benches_test::band_pass {low_hz high_hz args} {
    variable band_pass
    variable pi
    set values [dict merge $band_pass $args]
    dict set values high_pass_farad [format %.6g [expr {1 / (2 * $pi * [dict get $values high_pass_ohm] * $low_hz)}]]
    dict set values low_pass_farad [format %.6g [expr {1 / (2 * $pi * [dict get $values low_pass_ohm] * $high_hz)}]]
    return $values
}

# A value that the bench deck sets, read from its line with the SPICE
# suffix that the deck writes.
proc benches_test::deck_value {bench pattern} {
    set text [read_text [file join $helpers::root benches $bench.spice]]
    if {![regexp -line $pattern $text -> value]
            || ![regexp -nocase {^([-+.0-9e]+)(f|p|n|u|m|k|meg)?$} $value -> number suffix]
            || ![sisamp::values::number $number]} {
        error "benches/$bench.spice has no line like $pattern with a value"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    expr {$number * $scale}
}

proc benches_test::ibias_a {bench} {
    deck_value $bench {^IBIAS VDD IBIAS dc (\S+)$}
}

proc benches_test::load_f {bench} {
    deck_value $bench {^CLOAD OUT 0 (\S+) }
}

# Hand loop figures of A / ((1 + j f / f1) (1 + j f / f2)): the unity-gain
# frequency by bisection on a log scale, the phase margin there and the gain
# in dB at one frequency.
proc benches_test::loop_hand {gain f1 f2 at_hz} {
    set magnitude {{gain f1 f2 f} {
        expr {$gain / sqrt((1 + ($f / $f1) ** 2) * (1 + ($f / $f2) ** 2))}
    }}
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[apply $magnitude $gain $f1 $f2 $middle] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set unity [expr {sqrt($low * $high)}]
    set margin [expr {180 - (atan($unity / $f1) + atan($unity / $f2)) * 180 / acos(-1)}]
    set at_db [expr {20 * log10([apply $magnitude $gain $f1 $f2 $at_hz])}]
    return [list $unity $margin $at_db]
}

# ac

test benches-1 {ac: a gain of 100 between a 1 Hz high-pass and a 10 kHz low-pass reads 40 dB and both edges, 1.8 V over 1 Meg plus IBIAS as the supply current, and 3 mV with XN at +2 mV and XP at -3 mV} {
    set values [benches_test::band_pass 1 10e3 xn_offset 2e-3 xp_offset -3e-3]
    set result [benches_test::run benches-1 ac bench_band.spice $values]
    set low [benches_test::corner_hz [dict get $values high_pass_ohm] [dict get $values high_pass_farad]]
    set high [benches_test::corner_hz [dict get $values low_pass_ohm] [dict get $values low_pass_farad]]
    set idd [expr {1e6 * ($benches_test::vdd / [dict get $values supply_ohm] + [benches_test::ibias_a ac])}]
    list [dict get $result error] \
        [benches_test::within $result gain_db [expr {20 * log10([dict get $values gain])}] 0.05] \
        [benches_test::near $result f_low_hz $low 0.02] \
        [benches_test::near $result f_high_khz [expr {$high / 1000}] 0.02] \
        [benches_test::near $result idd_ua $idd 0.001] \
        [benches_test::within $result input_dc_mv 3 1e-6]
} {0 1 1 1 1 1}

test benches-2 {ac: with XN at -3 mV and XP at +2 mV the larger distance, now on XN, still reads 3 mV} {
    set values [benches_test::band_pass 1 10e3 xn_offset -3e-3 xp_offset 2e-3]
    set result [benches_test::run benches-2 ac bench_band.spice $values]
    list [dict get $result error] [benches_test::within $result input_dc_mv 3 1e-6]
} {0 1}

# A high-pass corner of 1e-7 Hz is below the sweep's start of 1e-5 Hz, so
# the gain starts inside the band and never rises through the lower edge.
test benches-3 {ac: a lower edge below the sweep prints no f_low_hz, the run reports the error, and f_low_hz counts as failed while the other figures are printed} {
    set values [benches_test::band_pass 1e-7 10e3]
    set result [benches_test::run benches-3 ac bench_band.spice $values]
    list [dict get $result error] [benches_test::figure $result f_low_hz] \
        [lsort [dict keys [dict get $result figures]]]
} {1 failed {f_high_khz gain_db idd_ua input_dc_mv}}

test benches-4 {ac: a transistor of the model nokit fails the run, and no figure comes back, least of all as zero} {
    set result [benches_test::run benches-4 ac bench_nokit.spice]
    list [dict get $result error] [expr {[dict get $result status] != 0}] \
        [lmap label {idd_ua input_dc_mv gain_db f_low_hz f_high_khz} {benches_test::figure $result $label}]
} {1 1 {failed failed failed failed failed}}

# noise

# The deck reads inoise_total of noise2: the root of the input-referred
# density integrated over the prediction check's linear grid from 10 Hz to
# 7 kHz. NEF takes that figure, the supply current of the operating point,
# IBIAS included, the temperature of node TEMP, and a width of 7000 - 10 Hz.
test benches-5 {noise: 10 k from OUT back to INP reads sqrt(4 k T R (7000 - 10)) at 37 C, and NEF from it and the supply current, within 1 %} {
    set values {noise_ohm 10e3 supply_ohm 1e6 bias_ohm 1e6}
    set result [benches_test::run benches-5 noise bench_noise.spice $values]
    lassign $benches_test::band low high
    set width [expr {$high - $low}]
    set thermal [expr {4 * $benches_test::boltzmann * $benches_test::kelvin}]
    set noise_v [expr {sqrt($thermal * [dict get $values noise_ohm] * $width)}]
    set idd_a [expr {$benches_test::vdd / [dict get $values supply_ohm] + [benches_test::ibias_a noise]}]
    set thermal_voltage [expr {$benches_test::boltzmann * $benches_test::kelvin / $benches_test::charge}]
    set nef [expr {$noise_v * sqrt(2 * $idd_a / ($benches_test::pi * $thermal_voltage * $thermal * $width))}]
    list [dict get $result error] [benches_test::near $result vn_uv [expr {1e6 * $noise_v}] 0.01] \
        [benches_test::near $result nef $nef 0.01] [format %.4f [expr {1e6 * $noise_v}]] [format %.3f $nef]
} {0 1 1 1.0942 0.663}

# cmrr

# Each divider passes bottom / (top + bottom) of its input. The first run
# drives INP at +0.5 and INN at -0.5 and divides by their difference of 1;
# the second drives both at +0.5 and divides by v(inp). The ratio is then
# ((a + b) / 2) / |a - b|.
proc benches_test::cmrr_db {values} {
    set a [expr {[dict get $values inp_bottom_ohm] / ([dict get $values inp_top_ohm] + [dict get $values inp_bottom_ohm])}]
    set b [expr {[dict get $values inn_bottom_ohm] / ([dict get $values inn_top_ohm] + [dict get $values inn_bottom_ohm])}]
    expr {20 * log10(($a + $b) / 2 / abs($a - $b))}
}

test benches-6 {cmrr: 1k/1k from INP against 1k/1.02k from INN reads the hand figure within 0.1 dB} {
    set values {gain 100 inp_top_ohm 1e3 inp_bottom_ohm 1e3 inn_top_ohm 1e3 inn_bottom_ohm 1.02e3}
    set result [benches_test::run benches-6 cmrr bench_divider.spice $values]
    set hand [benches_test::cmrr_db $values]
    list [dict get $result error] [benches_test::within $result cmrr_db $hand 0.1] [format %.2f $hand]
} {0 1 40.13}

test benches-7 {cmrr: the 1.02k on the INP side reads the same hand figure} {
    set values {gain 100 inp_top_ohm 1e3 inp_bottom_ohm 1.02e3 inn_top_ohm 1e3 inn_bottom_ohm 1e3}
    set result [benches_test::run benches-7 cmrr bench_divider.spice $values]
    set hand [benches_test::cmrr_db $values]
    list [dict get $result error] [benches_test::within $result cmrr_db $hand 0.1] [format %.2f $hand]
} {0 1 40.13}

# psrr

test benches-8 {psrr: a gain of 100 on the input and 0.05 of VDD reads 20 log10(100 / 0.05) within 0.1 dB} {
    set values {gain 100 supply_gain 0.05}
    set result [benches_test::run benches-8 psrr bench_supply.spice $values]
    set hand [expr {20 * log10([dict get $values gain] / [dict get $values supply_gain])}]
    list [dict get $result error] [benches_test::within $result psrr_db $hand 0.1] [format %.2f $hand]
} {0 1 66.02}

# loop

# With A / (1 + j f / fp), |T| = 1 where f / fp = sqrt(A^2 - 1), and the
# phase there is -atan(sqrt(A^2 - 1)).
test benches-9 {loop: a gain of 100 behind 1 Meg into the 10 pF load reads its unity-gain frequency within 2 %, phase margin within 1 degree and the gain at 264.575 Hz within 0.05 dB} {
    set values {gain 100 output_ohm 1e6}
    set result [benches_test::run benches-9 loop bench_loop_pole.spice $values]
    set gain [dict get $values gain]
    set pole [benches_test::corner_hz [dict get $values output_ohm] [benches_test::load_f loop]]
    set unity [expr {$pole * sqrt($gain ** 2 - 1)}]
    set margin [expr {180 - atan(sqrt($gain ** 2 - 1)) * 180 / $benches_test::pi}]
    set midband [expr {20 * log10($gain / sqrt(1 + (264.575 / $pole) ** 2))}]
    list [dict get $result error] [benches_test::near $result ugf_hz $unity 0.02] \
        [benches_test::within $result pm_deg $margin 1] [benches_test::within $result loop_gain_db $midband 0.05] \
        [format %.4g $unity] [format %.2f $margin]
} {0 1 1 1 1.591e+06 90.57}

test benches-10 {loop: an inner pole at 1 kHz before 150 k into the 10 pF load reads the hand unity-gain frequency within 2 % and phase margin within 1 degree} {
    set values {gain 100 inner_ohm 1e6 inner_farad 159.155e-12 output_ohm 150e3}
    set result [benches_test::run benches-10 loop bench_loop_poles.spice $values]
    set inner [benches_test::corner_hz [dict get $values inner_ohm] [dict get $values inner_farad]]
    set outer [benches_test::corner_hz [dict get $values output_ohm] [benches_test::load_f loop]]
    lassign [benches_test::loop_hand [dict get $values gain] $inner $outer 264.575] unity margin midband
    list [dict get $result error] [benches_test::near $result ugf_hz $unity 0.02] \
        [benches_test::within $result pm_deg $margin 1] [benches_test::within $result loop_gain_db $midband 0.05] \
        [format %.4g $unity] [format %.1f $margin]
} {0 1 1 1 7.988e+04 53.7}

# mc

# The pass flag of a band-pass variant, and whether the figure that the
# variant moves reads as set.
proc benches_test::variant {name values label reference tolerance {absolute 0}} {
    set result [run $name mc bench_band.spice $values]
    if {$absolute} {
        set reads [within $result $label $reference $tolerance]
    } else {
        set reads [near $result $label $reference $tolerance]
    }
    list [dict get $result error] [figure $result pass] $reads
}

test benches-11 {mc: 40 dB from 1 Hz to 10 kHz with no noisy part passes, and reads the ac figures of the ac bench} {
    set values [benches_test::band_pass 1 10e3]
    set result [benches_test::run benches-11 mc bench_band.spice $values]
    list [dict get $result error] [benches_test::figure $result pass] \
        [benches_test::within $result gain_db 40 0.05] [benches_test::near $result f_low_hz 1 0.02] \
        [benches_test::near $result f_high_khz 10 0.02] [expr {[benches_test::figure $result vn_uv] < 0.1}]
} {0 1 1 1 1 1}

test benches-12 {mc: a gain of 38.9 or 41.1 dB fails, 39.1 or 40.9 dB passes} {
    set found {}
    foreach {label db} {under 38.9 low 39.1 high 40.9 over 41.1} {
        set values [benches_test::band_pass 1 10e3 gain [format %.6g [expr {10 ** ($db / 20.0)}]]]
        lappend found {*}[benches_test::variant benches-12/$label $values gain_db $db 0.05 1]
    }
    set found
} {0 0 1 0 1 1 0 1 1 0 0 1}

test benches-13 {mc: a lower edge of 10.5 Hz fails, 9.5 Hz passes} {
    set found {}
    foreach {label hz} {past 10.5 inside 9.5} {
        set values [benches_test::band_pass $hz 10e3]
        set low [benches_test::corner_hz [dict get $values high_pass_ohm] [dict get $values high_pass_farad]]
        lappend found {*}[benches_test::variant benches-13/$label $values f_low_hz $low 0.02]
    }
    set found
} {0 0 1 0 1 1}

test benches-14 {mc: an upper edge of 6.8 kHz fails, 7.2 kHz passes} {
    set found {}
    foreach {label hz} {past 6.8e3 inside 7.2e3} {
        set values [benches_test::band_pass 1 $hz]
        set high [benches_test::corner_hz [dict get $values low_pass_ohm] [dict get $values low_pass_farad]]
        lappend found {*}[benches_test::variant benches-14/$label $values f_high_khz [expr {$high / 1000}] 0.02]
    }
    set found
} {0 0 1 0 1 1}

# A resistor in series with INP ahead of the gain adds its own thermal
# noise to the input unchanged: 310 k gives 6.09 uV and 290 k 5.89 uV.
test benches-15 {mc: an input noise just over 6 uV fails, just under passes} {
    lassign $benches_test::band low high
    set found {}
    foreach {label ohm} {past 310e3 inside 290e3} {
        set values [benches_test::band_pass 1 10e3 input_ohm $ohm]
        set hand [expr {1e6 * sqrt(4 * $benches_test::boltzmann * $benches_test::kelvin * $ohm * ($high - $low))}]
        lappend found {*}[benches_test::variant benches-15/$label $values vn_uv $hand 0.01]
    }
    set found
} {0 0 1 0 1 1}

# all.tcl sums up when it sources the file; on its own, the file does
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    cleanupTests
}
