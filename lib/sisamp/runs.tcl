package require Tcl 8.6
package provide sisamp::runs 0.1

namespace eval sisamp::runs {
    variable state
}

proc sisamp::runs::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# A fresh run folder under build/runs with the ngspice start-up file in it.
proc sisamp::runs::folder {root name spiceinit} {
    set folder [file join $root build runs $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $spiceinit
    close $channel
    return $folder
}

# Runs jobs, each a dict {name folder command}, at most limit at a time. Each
# starts in its own folder, which also holds the start-up file, and its output
# goes to output.txt there. Every output line is handed to the callback with
# the job's name. Returns a dict from name to exit status, 0 for success.
proc sisamp::runs::pool {jobs limit callback} {
    variable state
    array unset state
    set state(waiting) $jobs
    set state(running) 0
    set state(done) [dict create]
    set state(callback) $callback
    set state(limit) [expr {max(1, $limit)}]
    start
    while {$state(running) > 0} {
        vwait sisamp::runs::state(running)
    }
    return $state(done)
}

proc sisamp::runs::start {} {
    variable state
    while {$state(running) < $state(limit) && [llength $state(waiting)]} {
        set job [lindex $state(waiting) 0]
        set state(waiting) [lrange $state(waiting) 1 end]
        set name [dict get $job name]
        set folder [dict get $job folder]
        set here [pwd]
        set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : ""}]
        set ::env(SPICE_USERINIT_DIR) $folder
        cd $folder
        set failed [catch {open |[list {*}[dict get $job command] </dev/null 2>@1] r} channel]
        cd $here
        if {$saved eq ""} {
            unset ::env(SPICE_USERINIT_DIR)
        } else {
            set ::env(SPICE_USERINIT_DIR) $saved
        }
        if {$failed} {
            {*}$state(callback) $name "cannot start: $channel"
            dict set state(done) $name 127
            continue
        }
        set log [open [file join $folder output.txt] w]
        fconfigure $channel -blocking 0 -buffering line
        fileevent $channel readable [list sisamp::runs::read $name $channel $log]
        incr state(running)
    }
}

proc sisamp::runs::read {name channel log} {
    variable state
    while {[gets $channel line] >= 0} {
        puts $log $line
        {*}$state(callback) $name $line
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        puts $log $message
    }
    close $log
    dict set state(done) $name $status
    incr state(running) -1
    start
}
