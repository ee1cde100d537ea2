package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::spec
package require sisamp::config
package require sisamp::sizing
package require sisamp::models
package require sisamp::runs
package require sisamp::highpass

namespace eval highpass_test {
    variable spec [sisamp::spec::read $helpers::root specs/biopot_amp.spec]
    variable config [sisamp::config::read $helpers::root signoff/biopot_amp.toml]
    variable sizing [sisamp::sizing::read [file join $helpers::root design biopot_amp sizing.tcl]]
    variable pi [expr {acos(-1)}]

    # the tt pseudo-resistor table alone, for the pair and the bench
    variable pseudo [dict create pseudo \
        [sisamp::lookup::load [file join $helpers::root build tables tt pfet_01v8_pseudo.tbl]]]

    # bench corner and f_L, with one replica copy
    variable corner tt
    variable target_hz 200
    variable network [dict replace $sisamp::ota::network replica_units 1]

    variable bench {}
}

# Cf and Cin of the committed sizing at tt
proc highpass_test::capacitors {} {
    variable sizing
    set mim [dict get $sizing mim]
    set unit [sisamp::amplifier::unit_capacitance $mim typ]
    return [list [expr {[dict get $mim cf_units] * $unit}] [expr {[dict get $mim cin_units] * $unit}]]
}

# replica VSG and pair R from amplifier::pseudo for f_L on target at tt
proc highpass_test::design {} {
    variable pseudo
    variable network
    variable target_hz
    variable pi
    lassign [capacitors] cf
    set resistance [expr {1 / (2 * $pi * $target_hz * $cf)}]
    set function [list apply {{tables network level} {
        expr {-log([dict get [sisamp::amplifier::pseudo $tables $network [expr {exp($level)}]] resistance_ohm])}
    }} $pseudo $network]
    set level [sisamp::device::root $function [expr {-log($resistance)}] [expr {log(1e-11)}] [expr {log(5e-10)}] 60]
    return [sisamp::amplifier::pseudo $pseudo $network [expr {exp($level)}]]
}

# The feedback network of biopot_pres around an ideal OTA at tt, with the
# pair's gates held the predicted VSG below VREF and below OUT by ideal
# sources. Returns the half-power point of an ac run and OUT's first nine
# harmonics over the last 8 of 24 periods of a sine.
#
# The OTA is 0.1 S into 10 Mohm and 1 pF, ideal over the sweep. A
# voltage-controlled source in its place stops the transient at its first
# step. The half-power point is read against Cin/Cf, because the pair's
# capacitances at VDS 0 move the midband by up to 0.25 dB between nearly
# equal operating points.
proc highpass_test::run {vsg frequency drive} {
    variable config
    variable corner
    variable network
    variable sizing
    lassign [capacitors] cf cin
    set definition [dict get $config corners $corner]
    set width [dict get $network pseudo_w_um]
    set length [dict get $network pseudo_l_um]
    set geometry [sisamp::models::geometry $width 1]
    set period [expr {1.0 / $frequency}]
    set points 256
    set step [expr {$period / $points}]

    # The pair carries tens of pA, so the current tolerance is set well below.
    set lines [list "* feedback network of biopot_amp around an ideal OTA" \
        {*}[sisamp::models::cards $definition] ".temp [dict get $definition temp]" \
        ".option [dict get $config options] abstol=1e-16 reltol=1e-5" \
        "vref vref 0 dc [dict get $sizing vref_v]" "vin in vref dc 0 ac 1 sin(0 $drive $frequency)" \
        "cin in xn $cin" "cf xn out $cf" \
        "gota vref out vref xn 0.1" "rota out vref 1e7" "cota out vref 1p" \
        "vga vref gref dc $vsg" "eout follow 0 out 0 1" "vgb follow gout dc $vsg" \
        "xmpa nmn gref xn vref sky130_fd_pr__pfet_01v8 L=$length $geometry" \
        "xmpb nmn gout out out sky130_fd_pr__pfet_01v8 L=$length $geometry" \
        .control "ac dec 100 1 1e5" "let edge_db = 20 * log10($cin / $cf) - 10 * log10(2)" \
        "meas ac f_low_hz when vdb(out)=\$&edge_db rise=1" "echo f_low_hz = \$&f_low_hz" \
        "tran $step [expr {24 * $period}] 0 $step" "linearize v(out)" "wrdata out.txt v(out)" .endc .end]

    set folder [helpers::run_folder highpass_bench]
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [sisamp::models::spiceinit]
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set status [dict get [sisamp::runs::pool [list [dict create name bench folder $folder \
        command {ngspice -b deck.sp}]] 1 {apply {{job line} {}}}] bench]
    set channel [open [file join $folder output.txt] r]
    set output [read $channel]
    close $channel
    if {$status || [regexp -line {^(Error|.*[Tt]imestep too small)} $output]} {
        error "ngspice failed in $folder:\n$output"
    }
    if {![regexp -line {^f_low_hz = (\S+)$} $output -> f_low]} {
        error "no f_low_hz in $folder/output.txt"
    }

    # DFT over the last 8 periods
    set channel [open [file join $folder out.txt] r]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set count [expr {8 * $points}]
    set values [lmap row [lrange $rows end-[expr {$count - 1}] end] {lindex $row 1}]
    set harmonics {}
    for {set k 1} {$k <= 9} {incr k} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $values {
            set angle [expr {2 * acos(-1) * 8 * $k * $index / $count}]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary - $value * sin($angle)}]
            incr index
        }
        lappend harmonics [expr {2.0 / $count * hypot($real, $imaginary)}]
    }
    return [dict create f_low_hz $f_low harmonics $harmonics]
}

# The bench at 3 f_L, run a second time with the drive scaled so that OUT
# swings swing_pk_v. Kept for both tests that read it.
proc highpass_test::bench {} {
    variable bench
    variable spec
    variable pi
    if {[dict size $bench]} {
        return $bench
    }
    set design [design]
    lassign [capacitors] cf cin
    set resistance [dict get $design resistance_ohm]
    set f_low [expr {1 / (2 * $pi * $resistance * $cf)}]
    set frequency [expr {3 * $f_low}]
    set swing [dict get $spec swing_pk_v]
    set gain [expr {$cin / $cf * 3 / sqrt(10)}]
    set drive [expr {$swing / $gain}]
    set first [run [dict get $design vsg_v] $frequency $drive]
    set drive [expr {$drive * $swing / [lindex [dict get $first harmonics] 0]}]
    set found [run [dict get $design vsg_v] $frequency $drive]
    set harmonics [dict get $found harmonics]
    set amplitude [lindex $harmonics 0]
    set sum 0.0
    foreach harmonic [lrange $harmonics 1 4] {
        set sum [expr {$sum + $harmonic * $harmonic}]
    }
    set bench [dict create design $design cf_f $cf f_low_hz $f_low frequency_hz $frequency drive_v $drive \
        amplitude_v $amplitude simulated_f_low_hz [dict get $found f_low_hz] \
        simulated_pct [expr {100 * sqrt($sum) / $amplitude}] harmonics $harmonics]
    return $bench
}

# series pseudo-resistor
test highpass-1 {10 mV across the pair gives the small-signal R of amplifier::pseudo within 3 %} {
    set found {}
    foreach {network current} [list $highpass_test::network 2.9e-10 $sisamp::ota::network 1.7e-12] {
        set pseudo [sisamp::amplifier::pseudo $highpass_test::pseudo $network $current]
        set vsg [dict get $pseudo vsg_v]
        foreach voltage {0.01 -0.01} {
            set carried [sisamp::highpass::series_current $highpass_test::pseudo $network $vsg $voltage]
            lappend found [helpers::agrees [expr {$voltage / $carried}] [dict get $pseudo resistance_ohm] 0.03]
        }
    }
    set found
} {1 1 1 1}

test highpass-2 {the pair's current is odd in the voltage across it, within 1 %} {
    set vsg [dict get [highpass_test::design] vsg_v]
    lmap voltage {0.005 0.05 0.15 0.28} {
        set up [sisamp::highpass::series_current $highpass_test::pseudo $highpass_test::network $vsg $voltage]
        set down [sisamp::highpass::series_current $highpass_test::pseudo $highpass_test::network $vsg -$voltage]
        helpers::agrees [expr {-$down}] $up 0.01
    }
} {1 1 1 1}

test highpass-3 {a voltage past the table's VSD is refused with the table's bounds, either sign} {
    set grid [dict get [sisamp::lookup::section [dict get $highpass_test::pseudo pseudo] pseudo] vsd_v]
    set least [lindex $grid 0]
    set most [lindex $grid end]
    set past [expr {$most - $least + 0.1}]
    lmap voltage [list $past -$past] {
        set failed [catch {sisamp::highpass::series_current $highpass_test::pseudo $highpass_test::network 0.6 $voltage} message]
        list $failed [string match "*past the VSD of $least to $most V of table *pfet_01v8_pseudo.tbl" $message]
    }
} {{1 1} {1 1}}

# THD on hand tables
test highpass-4 {a pair of linear devices carries gV/2 and gives no THD} {
    set tables [dict create pseudo [sisamp::lookup::load [file join $here cases highpass_linear.tbl]]]
    set current [sisamp::highpass::series_current $tables $highpass_test::network 0.5 0.2]
    set thd [sisamp::highpass::thd $tables $highpass_test::network 0.5 2e9 1e-12 240 0.28]
    list [helpers::agrees $current 1e-10 1e-9] [expr {$thd < 1e-6}]
} {1 1}

# Devices of g VSD clipped at 50 mV make a pair of g V/2 clipped at 50 pA.
# The clipped sine's harmonics are summed here over 3600 points.
test highpass-5 {a clipped pair's THD is the clipped sine's through the feedback admittance, within 2 %} {
    set tables [dict create pseudo [sisamp::lookup::load [file join $here cases highpass_clipped.tbl]]]
    set resistance 2e9
    set cf 1e-12
    set frequency [expr {3 / (2 * $highpass_test::pi * $resistance * $cf)}]
    set amplitude 0.15
    set predicted [sisamp::highpass::thd $tables $highpass_test::network 0.5 $resistance $cf $frequency $amplitude]
    set points 3600
    set sum 0.0
    for {set k 2} {$k <= 5} {incr k} {
        set real 0.0
        set imaginary 0.0
        for {set index 0} {$index < $points} {incr index} {
            set angle [expr {2 * $highpass_test::pi * $index / $points}]
            set current [expr {1e-9 * max(-0.05, min(0.05, $amplitude * sin($angle) / 2))}]
            set real [expr {$real + $current * cos($k * $angle)}]
            set imaginary [expr {$imaginary + $current * sin($k * $angle)}]
        }
        set harmonic [expr {2.0 / $points * hypot($real, $imaginary)}]
        set admittance [expr {hypot(2 * $highpass_test::pi * $k * $frequency * $cf, 1 / $resistance)}]
        set sum [expr {$sum + pow($harmonic / $admittance, 2)}]
    }
    set expected [expr {100 * sqrt($sum) / $amplitude}]
    list [helpers::agrees $predicted $expected 0.02] [expr {$expected > 1}]
} {1 1}

test highpass-6 {the row's THD is the THD at 3 f_L and swing_pk_v} {
    set design [highpass_test::design]
    lassign [highpass_test::capacitors] cf
    set frequency [expr {3 / (2 * $highpass_test::pi * [dict get $design resistance_ohm] * $cf)}]
    set direct [sisamp::highpass::thd $highpass_test::pseudo $highpass_test::network [dict get $design vsg_v] \
        [dict get $design resistance_ohm] $cf $frequency [dict get $highpass_test::spec swing_pk_v]]
    set row [sisamp::highpass::row_thd $highpass_test::pseudo $highpass_test::network $design $cf $highpass_test::spec]
    helpers::agrees $row $direct 1e-9
} 1

# second simulation
test highpass-7 {THD at 3 f_L and the swing agrees with ngspice within 30 %, and a factor of 2 is caught} {
    set bench [highpass_test::bench]
    set design [dict get $bench design]
    set predicted [sisamp::highpass::thd $highpass_test::pseudo $highpass_test::network [dict get $design vsg_v] \
        [dict get $design resistance_ohm] [dict get $bench cf_f] [dict get $bench frequency_hz] \
        [dict get $bench amplitude_v]]
    set simulated [dict get $bench simulated_pct]
    list [helpers::agrees [dict get $bench amplitude_v] [dict get $highpass_test::spec swing_pk_v] 0.02] \
        [helpers::agrees $predicted $simulated 0.3] \
        [helpers::agrees $predicted [expr {2 * $simulated}] 0.3] \
        [helpers::agrees $predicted [expr {$simulated / 2}] 0.3]
} {1 1 0 0}

test highpass-8 {f_L = 1/(2 pi R Cf) agrees with the half-power point of the same deck within 10 %} {
    set bench [highpass_test::bench]
    helpers::agrees [dict get $bench f_low_hz] [dict get $bench simulated_f_low_hz] 0.1
} 1

# tune over the corners of the limits file
namespace eval highpass_test {
    variable loaded
    variable failed [catch {sisamp::device::tables [file join $helpers::root build tables] [dict get $spec corners]} \
        loaded]
}

proc highpass_test::tune {hz tolerance} {
    variable spec
    variable sizing
    variable failed
    variable loaded
    if {$failed} {
        error "the tables could not be read: $loaded"
    }
    set local [dict replace $spec high_pass_hz $hz high_pass_tol_pct $tolerance]
    set network [sisamp::highpass::tune $loaded $local $sisamp::ota::network [dict get $sizing devices] \
        [expr {[dict get $sizing ibias_ua] * 1e-6}] [dict get $sizing vref_v] [dict get $sizing mim]]
    set figures [sisamp::highpass::f_low $loaded $local $network [dict get $sizing devices] \
        [expr {[dict get $sizing ibias_ua] * 1e-6}] [dict get $sizing vref_v] [dict get $sizing mim]]
    return [list $network $figures]
}

test highpass-9 {tune holds 200 Hz within 20 % at every corner, within 2 % at tt} {
    lassign [highpass_test::tune 200 20] network figures
    set found {}
    dict for {corner values} $figures {
        lappend found $corner [helpers::agrees [dict get $values f_low_hz] 200 [expr {$corner eq "tt" ? 0.02 : 0.2}]]
    }
    lassign [lmap name {chain_mirror_length_um chain_mirror_copies chain_divide replica_units} {
        dict get $network $name
    }] length copies divide units
    set lengths [dict get [sisamp::lookup::section [dict get $highpass_test::loaded tt pseudo] pseudo] l_um]
    lappend found [expr {$length in $lengths && $copies >= 1 && $copies <= 64 && $divide >= 1 && $divide <= 8
        && $units >= 1 && $units <= 32}] \
        [expr {[dict get $sisamp::highpass::last_search evaluations] <= $sisamp::highpass::most_evaluations}]
} {tt 1 ss_cold 1 ff_hot 1 ss_1v62 1 1 1}

test highpass-10 {a tolerance of 1 % over the four corners is refused with the nearest range} {
    list [catch {highpass_test::tune 200 1} message] \
        [regexp {^highpass: no bias chain holds f_L within 1 % of 200 Hz at every corner; the nearest, MQ3 of L \S+ um in \d+ copies, chain_divide \d+ and \d+ replica copies, reaches [0-9.]+ to [0-9.]+ Hz \(tt [0-9.]+ Hz\)$} \
            $message]
} {1 1}

test highpass-11 {1 MHz is refused, the nearest range lying far below it} {
    set failed [catch {highpass_test::tune 1e6 20} message]
    set top [expr {[regexp {reaches [0-9.e+]+ to ([0-9.e+]+) Hz} $message -> high] ? $high : "none"}]
    list $failed [string match "highpass: no bias chain holds f_L within 20 % of 1e6 Hz*" $message] \
        [expr {$top ne "none" && $top < 1e5}]
} {1 1 1}
