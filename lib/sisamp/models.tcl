package require Tcl 8.6
package provide sisamp::models 0.1

namespace eval sisamp::models {}

proc sisamp::models::library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "models: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "models: no model library $path"
    }
    return $path
}

# The cards of one section of a model library, with whole paths and the
# sections that it calls written out.
proc sisamp::models::section {path name} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set first [lsearch -regexp $lines "^\\.lib [string map {. \\.} $name]\\s*\$"]
    set last [lsearch -start [expr {max($first, 0)}] -regexp $lines {^\.endl}]
    if {$first < 0 || $last < 0} {
        error "models: $path has no section $name"
    }
    set body [lrange $lines $first+1 $last-1]
    set folder [file dirname $path]
    set cards {}
    foreach line $body {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word "\"'"}]
        switch -glob -- $line {
            ".lib *" {
                lappend cards {*}[section [file join $folder [lindex $words 1]] [lindex $words 2]]
            }
            ".include *" {
                lappend cards ".include [file join $folder [lindex $words 1]]"
            }
            ".*" {
                lappend cards $line
            }
        }
    }
    return $cards
}

# Model cards for a corner {process res cap ...}. The kit pairs its passive
# corners with typical transistors only, so the sign-off swaps them in the
# transistor section; the same swap is made here, so that both use the same
# models.
proc sisamp::models::cards {corner {mismatch 0}} {
    set name [dict get $corner process][expr {$mismatch ? "_mm" : ""}]
    set cards [section [library] $name]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res ne "typ" || $cap ne "typ"} {
        set text [join $cards \n]
        if {[string first res_nom $text] < 0} {
            error "models: section $name names no passive corner to replace"
        }
        set text [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $text]
        set cards [split $text \n]
    }
    return $cards
}

# ngspice start-up lines, as the sign-off writes them. Every run is single
# threaded so that the pool, not ngspice, shares the cores.
proc sisamp::models::spiceinit {} {
    return [join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
    } \n]\n
}

# Instance parameters of a kit MOSFET as the kit's xschem symbol writes them.
# Without junction geometry the model gives every junction 1e-14 A, which is
# more than a pseudo-resistor carries.
proc sisamp::models::geometry {width_um fingers} {
    set w $width_um
    set nf $fingers
    set ad [expr {int(($nf + 1) / 2) * $w / $nf * 0.29}]
    set pd [expr {2 * int(($nf + 1) / 2) * ($w / $nf + 0.29)}]
    set as [expr {int(($nf + 2) / 2) * $w / $nf * 0.29}]
    set ps [expr {2 * int(($nf + 2) / 2) * ($w / $nf + 0.29)}]
    set nr [expr {0.29 / $w}]
    return [format "W=%g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g nrd=%.6g nrs=%.6g sa=0 sb=0 sd=0" \
        $w $nf $ad $as $pd $ps $nr $nr]
}
