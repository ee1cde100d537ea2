namespace eval draw {}

# Coordinates are in Magic's internal units of the sky130A tech, 5 nm.
proc draw::rect {type x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $type
}

# via1 tile 0.26 um with 0.05 um of metal beyond it on every side
proc draw::via1 {x y} {
    draw::rect metal1 [expr {$x - 36}] [expr {$y - 36}] [expr {$x + 36}] [expr {$y + 36}]
    draw::rect metal2 [expr {$x - 36}] [expr {$y - 36}] [expr {$x + 36}] [expr {$y + 36}]
    draw::rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# via2 tile 0.28 um with 0.06 um of metal beyond it on every side
proc draw::via2 {x y} {
    draw::rect metal2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    draw::rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    draw::rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc draw::pin {name type x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $type
    port make
}

# The instance is placed with the lower-left corner of its bounding box at
# (x, y). Its stripes and gate contacts are then found by selecting the
# contact layers inside that box, because the kit's generator centres the
# device on its own origin in ways that depend on the contact options.
proc draw::device {name model params x y} {
    box values $x $y $x $y
    magic::gencell sky130::$model $name {*}$params
    units internal
    select clear
    select cell $name
    set bbox [select bbox]
    set shapes [dict create]
    foreach type {ndiffc pdiffc polycont} {
        select clear
        box values {*}$bbox
        select area $type
        set found [select bbox]
        if {[llength $found] == 4 && [lindex $found 0] < [lindex $found 2]} {
            dict set shapes $type $found
        }
    }
    select clear
    set nf [dict get $params nf]
    set diffc [expr {[dict exists $shapes ndiffc] ? [dict get $shapes ndiffc] : [dict get $shapes pdiffc]}]
    lassign $diffc cx1 cy1 cx2 cy2
    set pitch [expr {($cx2 - $cx1 - 34) / double($nf)}]
    if {$pitch != int($pitch)} {
        error "finger pitch of $name is off the grid"
    }
    set pitch [expr {int($pitch)}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$cx1 + 17 + $k * $pitch}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {([lindex $stripes $k] + [lindex $stripes $k+1]) / 2}]
    }
    set result [dict create bbox $bbox stripes $stripes fingers $fingers \
        contact_y [list $cy1 $cy2]]
    if {[dict exists $shapes polycont]} {
        lassign [dict get $shapes polycont] px1 py1 px2 py2
        dict set result gate_y [list $py1 $py2]
    }
    return $result
}
