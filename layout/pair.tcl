namespace eval pair {}

proc pair::check {finger_width length fingers rows} {
    if {[catch {sisamp::grid::check_device $finger_width $length} message]} {
        error "pair: $message"
    }
    if {$finger_width < 1.6} {
        error "pair: finger width $finger_width um leaves no room for the three drain and source tracks"
    }
    if {![string is integer -strict $rows] || $rows < 2 || $rows % 2} {
        error "pair: rows must be an even count, not $rows"
    }
    if {![string is integer -strict $fingers] || $fingers < $rows || $fingers % $rows} {
        error "pair: $fingers fingers a device do not divide into $rows rows"
    }
}

# Common-centroid NMOS pair. Rows in the top half hold M1 then M2 from the
# left, rows in the bottom half M2 then M1, so each device sits in two
# diagonal quadrants. Every row has a dummy finger at each end, and a row of
# dummies lies above and below. Gate contacts face outwards from the middle
# of the array, so that each gate channel serves one row.
proc pair::draw {cell finger_width length fingers rows} {
    pair::check $finger_width $length $fingers $rows
    set model sky130_fd_pr__nfet_01v8
    set per_row [expr {$fingers / $rows}]

    # spacings in internal units of 5 nm
    set gap 100
    set plain_gap 162
    set channel 280
    set strap_width 120
    set strap_pitch 240
    set clearance 200

    load $cell
    units internal
    set base [list w $finger_width l $length m 1 guard 0 full_metal 1 \
        viasrc 100 viadrn 100 viagate 100]

    # instances, bottom row first
    set layout {}
    set strips {}
    set y 0
    set row_count [expr {$rows + 2}]
    set left_straps [expr {3 * $strap_pitch}]
    for {set r [expr {$row_count - 1}]} {$r >= 0} {incr r -1} {
        set active [pair::active $r $row_count]
        set top_half [expr {$r < $row_count / 2}]
        # Each gap holds a tap strip 0.2 um clear of the side of a row that
        # has no gate contacts.
        if {$r < $row_count - 1} {
            set below [expr {$r + 1}]
            if {[pair::active $below $row_count] && $below < $row_count / 2} {
                lappend strips [expr {$y + $channel - 122}]
                incr y $channel
            } elseif {$active && !$top_half} {
                lappend strips [expr {$y + 40}]
                incr y $channel
            } else {
                lappend strips [expr {$y + 40}]
                incr y $plain_gap
            }
        }
        set contacts [expr {$top_half ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set params [list {*}$base {*}$contacts]
        if {$active} {
            set order [expr {$top_half ? {M1 M2} : {M2 M1}}]
        } else {
            set order {DM DM}
        }
        set x $left_straps
        set row [dict create top_half $top_half active $active devices {}]
        foreach slot [list DM {*}$order DM] count [list 1 $per_row $per_row 1] index {0 1 2 3} {
            dict set params nf $count
            set geometry [draw::device "${slot}_r${r}_$index" $model $params $x $y]
            dict set geometry role $slot
            dict lappend row devices $geometry
            set x [expr {[lindex [dict get $geometry bbox] 2] + $gap}]
        }
        dict set row y1 $y
        set y [lindex [dict get $geometry bbox] 3]
        dict set row y2 $y
        dict set row right [expr {$x - $gap}]
        lappend layout $row
    }
    set array_top $y
    set array_right [dict get [lindex $layout 0] right]
    set right_straps [expr {$array_right + $strap_pitch}]

    # source and drain tracks in metal 2, one set a row
    # The TAIL strap lies between the DN and DP straps, so that each drain has
    # the source for a neighbour.
    set strap_x [dict create \
        DN [expr {$strap_pitch / 2}] \
        TAIL [expr {$strap_pitch / 2 + $strap_pitch}] \
        DP [expr {$strap_pitch / 2 + 2 * $strap_pitch}] \
        INN [expr {$right_straps + $strap_pitch / 2}] \
        INP [expr {$right_straps + $strap_pitch / 2 + $strap_pitch}]]
    set taps [dict create]
    foreach row $layout {
        if {![dict get $row active]} continue
        set devices [dict get $row devices]
        set first [lindex $devices 1]
        lassign [dict get $first contact_y] cy1 cy2
        set centre [expr {($cy1 + $cy2) / 2}]
        # DN runs above the row centre in every row. As the rows are mirrored,
        # it then lies on the gate side in the top half and away from it in
        # the bottom half, and DP the other way round.
        set track [dict create TAIL $centre DN [expr {$centre + 140}] \
            DP [expr {$centre - 140}]]
        set last_stripe [lindex [dict get [lindex $devices 2] stripes] end]
        dict for {net ty} $track {
            draw::rect metal2 [expr {[dict get $strap_x $net] - 40}] [expr {$ty - 30}] \
                [expr {$last_stripe + 36}] [expr {$ty + 30}]
            draw::via2 [dict get $strap_x $net] $ty
            dict lappend taps $net $ty
        }
        foreach device [lrange $devices 1 2] {
            set drain [expr {[dict get $device role] eq "M1" ? "DN" : "DP"}]
            set k 0
            foreach sx [dict get $device stripes] {
                set net [expr {$k % 2 ? $drain : "TAIL"}]
                draw::via1 $sx [dict get $track $net]
                incr k
            }
        }
    }

    # gate tracks in metal 2, in the channel on each row's contact side
    set index 0
    foreach row $layout {
        if {![dict get $row active]} continue
        set devices [dict get $row devices]
        set top_half [dict get $row top_half]
        set sign [expr {$top_half ? 1 : -1}]
        set edge [expr {$top_half ? [dict get $row y2] : [dict get $row y1]}]
        set near [expr {$index % 2 ? "INP" : "INN"}]
        set far [expr {$index % 2 ? "INN" : "INP"}]
        set track [dict create $near [expr {$edge + $sign * 80}] $far [expr {$edge + $sign * 180}]]
        set first_finger [lindex [dict get [lindex $devices 1] fingers] 0]
        dict for {net ty} $track {
            draw::rect metal2 [expr {$first_finger - 36}] [expr {$ty - 30}] \
                [expr {[dict get $strap_x $net] + 40}] [expr {$ty + 30}]
            draw::via2 [dict get $strap_x $net] $ty
            dict lappend taps $net $ty
        }
        foreach device [lrange $devices 1 2] {
            set net [expr {[dict get $device role] eq "M1" ? "INN" : "INP"}]
            lassign [dict get $device gate_y] gy1 gy2
            set pad [expr {($gy1 + $gy2) / 2}]
            set ty [dict get $track $net]
            foreach fx [dict get $device fingers] {
                draw::rect metal1 [expr {$fx - 30}] $pad [expr {$fx + 30}] $ty
                draw::via1 $fx $ty
            }
        }
        incr index
    }

    # vertical straps in metal 3, labelled as the cell's pins
    dict for {net ys} $taps {
        set sx [dict get $strap_x $net]
        set ys [lsort -integer $ys]
        set y1 [expr {[lindex $ys 0] - 40}]
        set y2 [expr {[lindex $ys end] + 40}]
        draw::rect metal3 [expr {$sx - $strap_width / 2}] $y1 [expr {$sx + $strap_width / 2}] $y2
        draw::pin $net metal3 [expr {$sx - $strap_width / 2}] $y1 [expr {$sx + $strap_width / 2}] $y2
    }

    # guard ring around the array and its straps
    set x1 [expr {-$clearance}]
    set y1 [expr {-$clearance}]
    set x2 [expr {$right_straps + 2 * $strap_pitch + $clearance}]
    set y2 [expr {$array_top + $clearance}]
    set outline [guard::ring ptap $x1 $y1 $x2 $y2]

    # Tap strips between rows hold every n-diffusion within the 15 um
    # latch-up distance of a substrate tap.
    foreach strip $strips {
        guard::strip ptap [expr {$x1 - 41}] $strip [expr {$x2 + 41}]
    }

    # dummies tied to VSS through li to the ring
    foreach row $layout {
        foreach device [dict get $row devices] {
            if {[dict get $device role] ne "DM"} continue
            lassign [dict get $device bbox] dx1 dy1 dx2 dy2
            draw::rect li $dx1 $dy1 $dx2 $dy2
            if {![dict get $row active]} {
                if {[dict get $row top_half]} {
                    draw::rect li $dx1 $dy2 $dx2 [expr {$y2 + 41}]
                } else {
                    draw::rect li $dx1 [expr {$y1 - 41}] $dx2 $dy1
                }
            } else {
                set mid [expr {($dy1 + $dy2) / 2}]
                if {$dx1 < $left_straps + 10} {
                    draw::rect li [expr {$x1 - 41}] [expr {$mid - 40}] $dx1 [expr {$mid + 40}]
                } else {
                    draw::rect li $dx2 [expr {$mid - 40}] [expr {$x2 + 41}] [expr {$mid + 40}]
                }
            }
        }
    }
    lassign $outline ox1 oy1 ox2 oy2
    draw::pin VSS metal1 $ox1 $oy1 [expr {$ox1 + 82}] $oy2
    return $outline
}

proc pair::active {row row_count} {
    return [expr {$row > 0 && $row < $row_count - 1}]
}
