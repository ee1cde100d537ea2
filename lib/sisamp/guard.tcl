package require Tcl 8.6
package provide sisamp::guard 0.1

namespace eval sisamp::guard {
    # Magic internal unit of the sky130A tech at magscale 1 2
    variable unit_um 0.005
    variable max_contact_gap_um 1.0

    variable contact_layers {{tap contacts} mcon}
}

# layers of a ring, each as the Magic types whose union draws it
proc sisamp::guard::layers {kind} {
    switch -- $kind {
        ptap {set diffusion psubdiff}
        ntap {set diffusion nsubdiff}
        default {error "guard: ring kind $kind is neither ptap nor ntap"}
    }
    return [list \
        {tap diffusion} [list $diffusion ${diffusion}cont] \
        {tap contacts} [list ${diffusion}cont] \
        li {locali viali psubdiffcont nsubdiffcont ndiffc pdiffc polycont} \
        mcon {viali} \
        {metal 1} {metal1 viali via1}]
}

# Rectangles of a flattened Magic cell, as a dict from type to a list of
# {x1 y1 x2 y2} in internal units.
proc sisamp::guard::read_mag {path} {
    if {![file readable $path]} {
        error "guard: no layout file $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    set lines [split $text \n]
    if {[lindex $lines 0] ne "magic"} {
        error "guard: $path is not a Magic layout"
    }
    set scale ""
    set type ""
    set rects [dict create]
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || $line eq "magic"} continue
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
                break
            }
            set type $section
            continue
        }
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale "$numerator $denominator"
            continue
        }
        if {[string match "rect *" $line]} {
            if {$type eq ""} {
                error "guard: $path line $number: a rectangle outside any layer"
            }
            if {[llength $line] != 5 || ![string is integer -strict [lindex $line 1]]
                    || ![string is integer -strict [lindex $line 2]]
                    || ![string is integer -strict [lindex $line 3]]
                    || ![string is integer -strict [lindex $line 4]]} {
                error "guard: $path line $number: unreadable rectangle '$line'"
            }
            dict lappend rects $type [lrange $line 1 4]
            continue
        }
    }
    if {!$ended} {
        error "guard: $path ends before its end marker"
    }
    if {$scale ne "1 2"} {
        error "guard: $path has magscale '$scale', not the sky130A 1 2"
    }
    return $rects
}

proc sisamp::guard::bbox {rects} {
    if {[llength $rects] == 0} {
        error "guard: no rectangles"
    }
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc sisamp::guard::within {rect box} {
    lassign $rect x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    return [expr {$x1 >= $bx1 && $y1 >= $by1 && $x2 <= $bx2 && $y2 <= $by2}]
}

proc sisamp::guard::grow {rects amount} {
    set grown {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend grown [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
            [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
    }
    return $grown
}

# Join rectangles that share both y edges and overlap in x, then those that
# share both x edges and overlap in y. A row of contact cuts grown into each
# other becomes one rectangle, which keeps the grid of enclose small.
proc sisamp::guard::merge {rects} {
    foreach axis {x y} {
        set groups [dict create]
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$axis eq "x"} {
                dict lappend groups [list $y1 $y2] [list $x1 $x2]
            } else {
                dict lappend groups [list $x1 $x2] [list $y1 $y2]
            }
        }
        set rects {}
        dict for {key spans} $groups {
            set spans [lsort -integer -index 0 $spans]
            lassign [lindex $spans 0] low high
            foreach span [lrange $spans 1 end] {
                lassign $span a b
                if {$a <= $high} {
                    set high [expr {max($high, $b)}]
                } else {
                    lappend rects [sisamp::guard::joined $axis $key $low $high]
                    set low $a
                    set high $b
                }
            }
            lappend rects [sisamp::guard::joined $axis $key $low $high]
        }
    }
    return $rects
}

proc sisamp::guard::joined {axis key low high} {
    lassign $key a b
    if {$axis eq "x"} {
        return [list $low $a $high $b]
    }
    return [list $a $low $b $high]
}

# 1 when the union of rects holds a closed loop around the box inner. Parts
# inside the box are ignored. The space outside is flooded from the border
# with eight neighbours, so that a ring joined only at a corner counts as
# open.
proc sisamp::guard::encloses {rects inner} {
    lassign $inner ix1 iy1 ix2 iy2
    set kept {}
    foreach rect $rects {
        if {![sisamp::guard::within $rect $inner]} {
            lappend kept $rect
        }
    }
    if {[llength $kept] == 0} {
        return 0
    }
    lassign [sisamp::guard::bbox [concat $kept [list $inner]]] bx1 by1 bx2 by2
    set xs [list [expr {$bx1 - 1}] [expr {$bx2 + 1}] $ix1 $ix2]
    set ys [list [expr {$by1 - 1}] [expr {$by2 + 1}] $iy1 $iy2]
    foreach rect $kept {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set xindex [dict create]
    set yindex [dict create]
    set i 0
    foreach x $xs {dict set xindex $x $i; incr i}
    set i 0
    foreach y $ys {dict set yindex $y $i; incr i}

    set covered [dict create]
    foreach rect $kept {
        lassign $rect x1 y1 x2 y2
        for {set i [dict get $xindex $x1]} {$i < [dict get $xindex $x2]} {incr i} {
            for {set j [dict get $yindex $y1]} {$j < [dict get $yindex $y2]} {incr j} {
                dict set covered $i,$j 1
            }
        }
    }
    set inside [dict create]
    for {set i [dict get $xindex $ix1]} {$i < [dict get $xindex $ix2]} {incr i} {
        for {set j [dict get $yindex $iy1]} {$j < [dict get $yindex $iy2]} {incr j} {
            dict set inside $i,$j 1
            dict unset covered $i,$j
        }
    }

    # flood the outside from the lower-left cell, which no rectangle covers
    set seen [dict create 0,0 1]
    set queue [list {0 0}]
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            if {[dict exists $inside $i,$j]} {
                return 0
            }
            foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $columns || $b >= $rows} continue
                if {[dict exists $seen $a,$b] || [dict exists $covered $a,$b]} continue
                dict set seen $a,$b 1
                lappend next [list $a $b]
            }
        }
        set queue $next
    }
    return 1
}

# Checks the ring of kind (ptap or ntap) around the devices of the given
# types in a flattened cell. Returns a list of {layer closed} pairs.
proc sisamp::guard::check {rects kind devices} {
    variable contact_layers
    variable unit_um
    variable max_contact_gap_um
    set layers [sisamp::guard::layers $kind]
    set group {}
    foreach type $devices {
        if {[dict exists $rects $type]} {
            lappend group {*}[dict get $rects $type]
        }
    }
    if {[llength $group] == 0} {
        error "guard: no devices of type [join $devices {, }] to guard"
    }
    set inner [sisamp::guard::bbox $group]
    set half_gap [expr {round($max_contact_gap_um / $unit_um / 2.0)}]
    set result {}
    dict for {layer types} $layers {
        set shapes {}
        foreach type $types {
            if {![dict exists $rects $type]} continue
            foreach rect [dict get $rects $type] {
                if {![sisamp::guard::within $rect $inner]} {
                    lappend shapes $rect
                }
            }
        }
        if {$layer in $contact_layers} {
            set shapes [sisamp::guard::grow $shapes $half_gap]
        }
        set shapes [sisamp::guard::merge $shapes]
        lappend result $layer [sisamp::guard::encloses $shapes $inner]
    }
    return $result
}
