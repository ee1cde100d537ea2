package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here helpers.tcl]
source [file join $here .. lib sisamp guard.tcl]

# square ring of width 10 around the box 0 0 100 100, as four sides
proc ring {{gap {}}} {
    set sides [list {-20 -20 120 -10} {-20 110 120 120} {-20 -10 -10 110} {110 -10 120 110}]
    if {$gap ne {}} {
        lassign $gap from to
        set sides [lreplace $sides 1 1 [list -20 110 $from 120] [list $to 110 120 120]]
    }
    return $sides
}

test guard-1 {a closed ring encloses the box} {
    sisamp::guard::encloses [ring] {0 0 100 100}
} 1

test guard-2 {a ring with a gap in one side is open} {
    sisamp::guard::encloses [ring {40 45}] {0 0 100 100}
} 0

test guard-3 {a ring whose corner pieces meet only at a point is open} {
    sisamp::guard::encloses {{-20 -20 50 -10} {50 -10 120 0} {-20 110 120 120}
        {-20 -10 -10 110} {110 0 120 110}} {0 0 100 100}
} 0

test guard-4 {material inside the box does not close a ring} {
    sisamp::guard::encloses [concat [lrange [ring] 0 2] {{0 0 100 100}}] {0 0 100 100}
} 0

test guard-5 {no material at all is open} {
    sisamp::guard::encloses {} {0 0 100 100}
} 0

# Contact cuts 34 units wide form the top side of a ring around a 1000 unit
# box, at a pitch of 68 but for one larger gap near the middle. Grown by half
# the 1 um limit (100 units) on each side, a gap of 200 units just closes.
proc cuts {gap} {
    set rects {{-20 -20 1020 -10} {-20 -10 -10 1010} {1010 -10 1020 1010}}
    set x -20
    while {$x < 400} {
        lappend rects [list $x 1010 [expr {$x + 34}] 1020]
        incr x 68
    }
    incr x [expr {$gap - 34}]
    while {$x < 1020} {
        lappend rects [list $x 1010 [expr {$x + 34}] 1020]
        incr x 68
    }
    return $rects
}

foreach {name gap closed} {guard-6 198 1 guard-7 200 1 guard-8 202 0} {
    test $name "contact cuts [expr {$gap * 0.005}] um apart against the 1 um limit" {
        set rects [sisamp::guard::merge [sisamp::guard::grow [cuts $gap] 100]]
        sisamp::guard::encloses $rects {0 0 1000 1000}
    } $closed
}

test guard-9 {merge joins a row of touching rectangles and keeps apart ones} {
    lsort [sisamp::guard::merge {{0 0 10 5} {10 0 20 5} {30 0 40 5}}]
} {{0 0 20 5} {30 0 40 5}}

proc write_case {name text} {
    set path [file join [helpers::run_folder $name] case.mag]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set good "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n"

test guard-10 {a whole Magic file is read} {
    sisamp::guard::read_mag [write_case guard-10 $good]
} {metal1 {{0 0 10 10}}}

test guard-11 {a Magic file cut short fails} {
    set path [write_case guard-11 [string range $good 0 end-10]]
    list [catch {sisamp::guard::read_mag $path} message] [string match "*ends before its end marker" $message]
} {1 1}

test guard-12 {a garbled rectangle fails} {
    set path [write_case guard-12 [string map {{rect 0 0 10 10} {rect 0 0 1o 10}} $good]]
    list [catch {sisamp::guard::read_mag $path} message] [string match "*line 5: unreadable rectangle*" $message]
} {1 1}

test guard-13 {another magscale fails} {
    set path [write_case guard-13 [string map {{magscale 1 2} {magscale 1 1}} $good]]
    list [catch {sisamp::guard::read_mag $path} message] [string match "*magscale '1 1'*" $message]
} {1 1}

test guard-14 {a missing Magic file fails} {
    list [catch {sisamp::guard::read_mag [file join $helpers::root build nothing.mag]} message] \
        [string match "guard: no layout file*" $message]
} {1 1}

test guard-15 {a layout without the guarded devices fails} {
    list [catch {sisamp::guard::check {metal1 {{0 0 10 10}}} ptap nmos} message] $message
} {1 {guard: no devices of type nmos to guard}}

# the Magic check on GDS
proc guard_run {name gds {cell biopot_pair}} {
    set run [helpers::run_folder $name]
    lassign [helpers::magic [file join $helpers::root lib sisamp guardcheck.tcl] $run [list \
        GUARD_GDS $gds GUARD_CELL $cell GUARD_KIND ptap GUARD_DEVICES nmos GUARD_RUN $run]] status output
    return [list $status [helpers::lines $output guard]]
}

set built [file join $helpers::root build gds biopot_pair.gds]

test guard-16 {the built biopot_pair has a closed ring} {
    guard_run guard-16 $built
} [list 0 [join {
    {guard: biopot_pair tap diffusion closed}
    {guard: biopot_pair tap contacts closed}
    {guard: biopot_pair li closed}
    {guard: biopot_pair mcon closed}
    {guard: biopot_pair metal 1 closed}
    {guard ring closed: biopot_pair}} \n]]

test guard-17 {biopot_pair with the right side of its ring erased fails} {
    set run [helpers::run_folder guard-17-case]
    set gds [file join $run open_side.gds]
    lassign [helpers::magic [file join $here cases guard_open_side.tcl] $run [list \
        CASE_SIZING [file join $helpers::root design biopot_amp sizing.tcl] CASE_GDS $gds]] status output
    if {$status} {error "the case did not build: $output"}
    lassign [guard_run guard-17 $gds] status lines
    list $status [lindex [split $lines \n] end]
} {1 {guard ring broken: biopot_pair, tap diffusion, tap contacts, li, mcon, metal 1 open}}

test guard-18 {a missing GDS fails} {
    guard_run guard-18 [file join $helpers::root build gds nothing.gds]
} [list 2 "guard: check failed: guard: no GDS [file join $helpers::root build gds nothing.gds]"]

test guard-19 {a GDS without the named cell fails} {
    guard_run guard-19 $built biopot_ota
} [list 2 "guard: check failed: guard: cell biopot_ota is not in $built"]

test guard-20 {an N+ ring is checked on the N+ tap types} {
    set ring [ring]
    sisamp::guard::check [dict create pmos {{0 0 100 100}} nsubdiff $ring metal1 $ring] ntap pmos
} {{tap diffusion} 1 {tap contacts} 0 li 0 mcon 0 {metal 1} 1}

test guard-21 {a P+ tap layer does not close an N+ ring} {
    set ring [ring]
    lindex [sisamp::guard::check [dict create pmos {{0 0 100 100}} psubdiff $ring] ntap pmos] 1
} 0

test guard-22 {an unknown ring kind fails} {
    list [catch {sisamp::guard::check {nmos {{0 0 1 1}}} ptab nmos} message] $message
} {1 {guard: ring kind ptab is neither ptap nor ntap}}

test guard-23 {the bounding box of the guarded group is the same in either order} {
    list [sisamp::guard::bbox {{0 0 10 10} {-5 2 3 20}}] [sisamp::guard::bbox {{-5 2 3 20} {0 0 10 10}}]
} {{-5 0 10 20} {-5 0 10 20}}

test guard-24 {merge joins overlapping spans given in either order} {
    list [sisamp::guard::merge {{0 0 10 5} {5 0 20 5}}] [sisamp::guard::merge {{5 0 20 5} {0 0 10 5}}]
} {{{0 0 20 5}} {{0 0 20 5}}}

# A metal 1 ring broken in one side, with a closed metal 1 loop of other
# wiring further out. The check unites all metal 1 outside the group, so the
# outer loop closes the layer although the ring itself is open.
test guard-25 {a broken metal 1 ring is not closed by other wiring around it} {
    set ring [ring]
    set broken [ring {40 45}]
    set outer {{-60 -60 160 -50} {-60 150 160 160} {-60 -50 -50 150} {150 -50 160 150}}
    set rects [dict create nmos {{0 0 100 100}} psubdiff $ring locali $ring \
        metal1 [concat $broken $outer]]
    lindex [sisamp::guard::check $rects ptap nmos] end
} 0
