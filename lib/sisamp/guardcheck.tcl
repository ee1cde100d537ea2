# Magic hands a script no arguments, so GUARD_GDS, GUARD_CELL, GUARD_KIND
# (ptap or ntap), GUARD_DEVICES (Magic types of the guarded devices) and
# GUARD_RUN (a scratch folder) come in the environment. The exit status is 0
# only when every layer of the ring is closed, and 2 when the check cannot run.
set here [file dirname [file normalize [info script]]]
set status 1
if {[catch {
    source [file join $here guard.tcl]
    foreach name {GUARD_GDS GUARD_CELL GUARD_KIND GUARD_DEVICES GUARD_RUN} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "guard: $name is not set"
        }
    }
    set gds $env(GUARD_GDS)
    set cell $env(GUARD_CELL)
    if {![file readable $gds]} {
        error "guard: no GDS $gds"
    }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "guard: cell $cell is not in $gds"
    }
    load $cell
    flatten guard_flat
    load guard_flat
    file mkdir $env(GUARD_RUN)
    set mag [file join $env(GUARD_RUN) guard_flat.mag]
    file delete $mag
    save [file rootname $mag]

    set rects [sisamp::guard::read_mag $mag]
    set result [sisamp::guard::check $rects $env(GUARD_KIND) $env(GUARD_DEVICES)]
    set open {}
    foreach {layer closed} $result {
        puts "guard: $cell $layer [expr {$closed ? {closed} : {open}}]"
        if {!$closed} {lappend open $layer}
    }
    if {[llength $open]} {
        puts "guard ring broken: $cell, [join $open {, }] open"
    } else {
        puts "guard ring closed: $cell"
        set status 0
    }
} message]} {
    puts "guard: check failed: $message"
    set status 2
}
exit $status
