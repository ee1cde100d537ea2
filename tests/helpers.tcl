namespace eval helpers {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# A fresh run folder under build/tests/runs, outside tcltest's own scratch
# folder, whose left-behind files it would list.
proc helpers::run_folder {name} {
    variable root
    set run [file join $root build tests runs $name]
    file delete -force $run
    file mkdir $run
    return $run
}

# Runs a Magic script in batch from a scratch folder with the given
# environment. Returns {status output}.
proc helpers::magic {script run environment} {
    variable root
    file delete -force $run
    file mkdir $run
    set saved [dict create]
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set status [catch {
        exec [file join $root tools magic.sh] $run $script 2>@1
    } output options]
    # Unsetting the whole env array would cut it loose from the process
    # environment, so each name is put back on its own.
    foreach {name value} $environment {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 1
        }
        return [list $code $output]
    }
    return [list 0 $output]
}

proc helpers::lines {output prefix} {
    set kept {}
    foreach line [split $output \n] {
        if {[string match "$prefix*" $line]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# Whether a figure agrees with a reference within a relative tolerance; a
# figure of the other sign never agrees.
proc helpers::agrees {figure reference tolerance} {
    if {$reference == 0 || ($figure > 0) != ($reference > 0)} {
        return 0
    }
    expr {abs($figure / $reference - 1) <= $tolerance}
}

# Runs an ngspice deck in a fresh run folder with the tool's start-up file,
# and returns the figures that it echoes as "name = value". A missing figure
# or a failed run is an error.
proc helpers::ngspice {name deck figures} {
    variable root
    lappend ::auto_path [file join $root lib sisamp]
    package require sisamp::runs
    package require sisamp::models
    set folder [sisamp::runs::folder $root tests/$name [sisamp::models::spiceinit]]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set status [dict get [sisamp::runs::pool [list [dict create name $name folder $folder \
        command {ngspice -b deck.sp}]] 1 {apply {{job line} {}}}] $name]
    set channel [open [file join $folder output.txt] r]
    set output [read $channel]
    close $channel
    if {$status} {
        error "ngspice ended with status $status:\n$output"
    }
    set found [dict create]
    foreach figure $figures {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "no $figure in the ngspice output of $name:\n$output"
        }
        dict set found $figure $value
    }
    return $found
}
