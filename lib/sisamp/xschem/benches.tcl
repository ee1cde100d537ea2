# xschem hands a --script no arguments, so the sizing, the specification and
# the folders come in the environment.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require sisamp::sizing
package require sisamp::spec
package require sisamp::config
package require sisamp::benches

set sizing [sisamp::sizing::read $env(SCHEMATIC_SIZING)]
set spec [sisamp::spec::read $env(SCHEMATIC_ROOT) $env(SCHEMATIC_SPEC)]

foreach bench $env(SCHEMATIC_BENCHES) {
    set items [sisamp::benches::plan $bench $sizing $spec $env(SCHEMATIC_CELLS)]
    xschem clear force
    sisamp::schematic::render $items
    xschem saveas [file join $env(SCHEMATIC_OUT) $bench.sch] schematic
}
