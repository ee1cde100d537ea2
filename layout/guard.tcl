namespace eval guard {}

# Ring of P+ tap (or N+ tap in an n-well) whose inner edge is the box
# x1 y1 x2 y2, in internal units. Side widths: diffusion 0.41 um, contact
# 0.17 um, li 0.33 um, mcon 0.17 um, metal 1 0.41 um, all on one centre line.
# Contact stripes stop short of the corners, because Magic cuts an L-shaped
# contact region into rectangles whose cuts can land too close together.
proc guard::ring {kind x1 y1 x2 y2} {
    switch -- $kind {
        ptap {set diffusion psd; set contact psc; set well {}}
        ntap {set diffusion nsd; set contact nsc; set well nwell}
        default {error "guard ring kind $kind is neither ptap nor ntap"}
    }
    set sides [guard::sides $x1 $y1 $x2 $y2]

    foreach {type half} [list $diffusion 41 li 33 metal1 41] {
        foreach side $sides {
            lassign $side cx1 cy1 cx2 cy2
            draw::rect $type [expr {$cx1 - $half}] [expr {$cy1 - $half}] \
                [expr {$cx2 + $half}] [expr {$cy2 + $half}]
        }
    }

    # contacts, clear of the corners
    set inset 75
    foreach side $sides {
        lassign $side cx1 cy1 cx2 cy2
        if {$cy1 == $cy2} {
            set box [list [expr {$cx1 + $inset}] [expr {$cy1 - 17}] [expr {$cx2 - $inset}] [expr {$cy2 + 17}]]
        } else {
            set box [list [expr {$cx1 - 17}] [expr {$cy1 + $inset}] [expr {$cx2 + 17}] [expr {$cy2 - $inset}]]
        }
        draw::rect $contact {*}$box
        draw::rect viali {*}$box
    }

    if {$well ne {}} {
        draw::rect $well [expr {$x1 - 118}] [expr {$y1 - 118}] [expr {$x2 + 118}] [expr {$y2 + 118}]
    }
    return [list [expr {$x1 - 82}] [expr {$y1 - 82}] [expr {$x2 + 82}] [expr {$y2 + 82}]]
}

# centre lines of the four sides, each as a degenerate box
proc guard::sides {x1 y1 x2 y2} {
    set left [expr {$x1 - 41}]
    set right [expr {$x2 + 41}]
    set bottom [expr {$y1 - 41}]
    set top [expr {$y2 + 41}]
    return [list \
        [list $left $bottom $right $bottom] \
        [list $left $top $right $top] \
        [list $left $bottom $left $top] \
        [list $right $bottom $right $top]]
}

# Horizontal tap strip 0.41 um high from y upwards, joined to a ring at
# both ends through its diffusion and li.
proc guard::strip {kind x1 y x2} {
    switch -- $kind {
        ptap {set diffusion psd; set contact psc}
        ntap {set diffusion nsd; set contact nsc}
        default {error "tap strip kind $kind is neither ptap nor ntap"}
    }
    draw::rect $diffusion $x1 $y $x2 [expr {$y + 82}]
    draw::rect li $x1 [expr {$y + 8}] $x2 [expr {$y + 74}]
    draw::rect $contact [expr {$x1 + 75}] [expr {$y + 24}] [expr {$x2 - 75}] [expr {$y + 58}]
}
