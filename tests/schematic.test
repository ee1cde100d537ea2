package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
lappend auto_path [file join $helpers::root lib sisamp]
package require sisamp::schematic
package require sisamp::benches
package require sisamp::sizing
package require sisamp::spec

namespace eval schematic_test {
    variable sizing [sisamp::sizing::read [file join $helpers::root design biopot_amp sizing.tcl]]
    variable spec [sisamp::spec::read $helpers::root specs/biopot_amp.spec]
    variable cells [file join $helpers::root design biopot_amp]
}

proc schematic_test::text {path} {
    set channel [open [file join $helpers::root $path] r]
    set text [read $channel]
    close $channel
    return $text
}

proc schematic_test::emitted {} {
    variable sizing
    sisamp::emit::netlist $sizing design/biopot_amp/sizing.tcl
}

# committed views

test schematic-1 {the committed xschem netlist holds the sizer's netlist of the committed sizing, element for element} {
    sisamp::schematic::compare [schematic_test::emitted] [schematic_test::text design/biopot_amp/biopot_amp.spice]
} {}

test schematic-2 {the committed symbols have the pins of their cells' ports, in order} {
    lmap cell {biopot_ota biopot_mim biopot_pres biopot_amp} {
        expr {[dict keys [sisamp::schematic::pins [file join $schematic_test::cells $cell.sym]]]
            eq [dict get $schematic_test::sizing cells $cell ports]}
    }
} {1 1 1 1}

# the comparison

test schematic-3 {a changed width, a lost element and an added one are each found, whichever netlist holds them} {
    set emitted [schematic_test::emitted]
    regexp -line {^XMB3 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=\S+ W=0.5} $emitted diode
    set changed [string map [list $diode ${diode}5] $emitted]
    set lost [regsub -line {^XCFN_3 .*$} $emitted ""]
    set added [string map {".ends biopot_ota" "XMX OUT OUT VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends biopot_ota"} $emitted]
    list [llength [sisamp::schematic::compare $emitted $changed]] \
        [llength [sisamp::schematic::compare $changed $emitted]] \
        [sisamp::schematic::compare $emitted $lost] \
        [sisamp::schematic::compare $added $emitted]
} {2 2 {{biopot_mim: only the sizer's netlist has: XCFN_3 XN OUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1}} {{biopot_ota: only the sizer's netlist has: XMX OUT OUT VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1}}}

test schematic-4 {ports in another order and a subcircuit in one netlist only are found} {
    set emitted [schematic_test::emitted]
    set swapped [string map {".subckt biopot_mim INN INP XN XP OUT VREF" ".subckt biopot_mim INP INN XN XP OUT VREF"} $emitted]
    set without [regsub {\.subckt biopot_pres .*?\.ends biopot_pres} $emitted ""]
    list [sisamp::schematic::compare $emitted $swapped] [lindex [sisamp::schematic::compare $emitted $without] 0]
} {{{biopot_mim ports: INN INP XN XP OUT VREF against INP INN XN XP OUT VREF}} {subcircuit biopot_pres is in one netlist only}}

test schematic-5 {an element outside any subcircuit fails} -body {
    sisamp::schematic::elements "XM1 A B C D sky130_fd_pr__nfet_01v8 L=1 W=1\n"
} -returnCodes error -result {schematic: element outside a subcircuit: XM1 A B C D sky130_fd_pr__nfet_01v8 L=1 W=1}

test schematic-6 {a cell that the sizing lacks, and a symbol whose pins are not the cell's ports, are refused} {
    set sizing $schematic_test::sizing
    dict set sizing cells biopot_ota ports {INP INN OUT IBIAS VDD VSS}
    list [catch {sisamp::schematic::plan $sizing nokit $schematic_test::cells x} message] $message \
        [catch {sisamp::schematic::plan $sizing biopot_amp $schematic_test::cells x} message] $message
} {1 {schematic: cell nokit is not among the sizing's cells} 1 {schematic: the symbol of biopot_ota has pins INN INP OUT IBIAS VDD VSS, not the ports INP INN OUT IBIAS VDD VSS}}

test schematic-7 {every device copy and capacitor unit of a cell is drawn under its own name} {
    set items [sisamp::schematic::plan $schematic_test::sizing biopot_mim $schematic_test::cells x]
    set names {}
    foreach item $items {
        if {[lindex $item 0] eq "instance" && [string match *cap_mim* [lindex $item 1]]} {
            regexp {name=(\S+)} [lindex $item 5] -> list
            lappend names {*}[split $list ,]
        }
    }
    set units [expr {2 * ([dict get $schematic_test::sizing mim cin_units] + [dict get $schematic_test::sizing mim cf_units])}]
    list [expr {[llength $names] - $units}] [expr {[llength [lsort -unique $names]] - $units}] [lindex $names 0] \
        [lindex $names end]
} {0 0 CINN_1 CFP_3}

# benches

test schematic-8 {the mc bench takes its pass limits, band and frequencies from the specification} {
    set spec $schematic_test::spec
    dict set spec gain_db 30
    dict set spec gain_tol_db 2
    dict set spec band_hz {1 100}
    dict set spec noise_max_uv 3
    set mc [sisamp::benches::deck mc $spec {XN xdut.xn XP xdut.xp}]
    set loop [sisamp::benches::deck loop $spec {XN xn XP xp}]
    list [regexp {if \$gain >= 28 and \$gain <= 32 and \$low <= 1 and \$high >= 100 and vn_uv <= 3} $mc] \
        [regexp {noise v\(out\) vinp lin 397 1 100} $mc] [regexp {at = 10\n} $loop]
} {1 1 1}

test schematic-9 {cmrr and psrr run at the specification's frequencies} {
    set spec $schematic_test::spec
    dict set spec cmrr_hz 60
    dict set spec psrr_hz 1e6
    list [regexp {ac lin 1 60 60} [sisamp::benches::deck cmrr $spec {XN xn XP xp}]] \
        [regexp {ac lin 1 1e6 1e6} [sisamp::benches::deck psrr $spec {XN xn XP xp}]]
} {1 1}

test schematic-10 {an unknown bench, two top cells and an input pair in no instance are refused} {
    set two $schematic_test::sizing
    dict set two cells biopot_spare {ports {A}}
    set loose $schematic_test::sizing
    dict unset loose instances XOTA
    list [catch {sisamp::benches::plan nokit $schematic_test::sizing $schematic_test::spec x} message] $message \
        [catch {sisamp::benches::top $two} message] $message \
        [catch {sisamp::benches::ota_instance $loose} message] $message
} {1 {benches: no bench nokit (benches: ac noise cmrr psrr loop mc)} 1 {benches: the sizing has top cells biopot_amp, biopot_spare, not one} 1 {benches: the input pair sits in 0 instances, not one}}

test schematic-11 {the committed benches place the cells under the names that their probes read} {
    set ac [schematic_test::text benches/ac.spice]
    set loop [schematic_test::text benches/loop.spice]
    list [regexp -line {^XDUT VDD 0 INP INN OUT VREF IBIAS RST biopot_amp$} $ac] \
        [regexp {v\(xdut\.xn\)} $ac] [regexp -line {^XOTA XN XP OTAOUT IBIAS VDD 0 biopot_ota$} $loop] \
        [regexp -line {^VPROBE OTAOUT OUT dc 0 ac 1$} $loop] \
        [regexp -line "^IBIAS VDD IBIAS dc [dict get $schematic_test::sizing ibias_ua]u\$" $ac]
} {1 1 1 1 1}
