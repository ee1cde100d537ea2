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
