package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join $root build tests]
file mkdir [file join $scratch tmp]
set log [file join $scratch tcltest.out]
file delete $log

::tcltest::configure -testdir $here -tmpdir [file join $scratch tmp] -singleproc 1 \
    -outfile $log -errfile $log -verbose {body error}
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
::tcltest::cleanupTests 0
close [::tcltest::outputChannel]

set channel [open $log r]
set text [read $channel]
close $channel
puts -nonewline $text

# A case listed in tests/misses fails as recorded and does not fail the run;
# a listed case that passes does, so that the list stays true.
set listed [dict create]
set channel [open [file join $here misses] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    regexp {^(\S+)\s+(.*)$} $line -> name reason
    dict set listed $name $reason
}
close $channel
set failed_names {}
foreach {match name} [regexp -all -inline -line {^==== (\S+) FAILED} $text] {
    lappend failed_names $name
}
set failed_names [lsort -unique $failed_names]
set misses 0
set status 0
foreach name $failed_names {
    if {[dict exists $listed $name]} {
        puts "listed miss: $name ([dict get $listed $name])"
        incr misses
    } else {
        set status 1
    }
}
dict for {name reason} $listed {
    if {$name ni $failed_names} {
        puts "listed miss $name passes now: take it off tests/misses"
        set status 1
    }
}
if {$total == 0} {
    puts "no test ran"
    set status 1
}
puts "[expr {$passed}] passed, [expr {$failed - $misses}] failed"
if {$misses} {
    puts "listed misses: $misses"
}
exit $status
