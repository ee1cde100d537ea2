package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib sisamp grid.tcl]

test grid-1 {a finger width of 0.42 um and an L of 0.35 um pass} {
    sisamp::grid::check_device 0.42 0.35
} {}

test grid-2 {a finger width of 0.415 um is refused} {
    list [catch {sisamp::grid::check_device 0.415 4} message] $message
} {1 {finger width 0.415 um is under 0.42 um}}

test grid-3 {an L of 0.345 um is refused} {
    list [catch {sisamp::grid::check_device 12.5 0.345} message] $message
} {1 {L 0.345 um is under 0.35 um}}

test grid-4 {a finger width 2 nm off the grid is refused} {
    list [catch {sisamp::grid::check_device 12.502 4} message] $message
} {1 {finger width 12.502 um is off the 5 nm grid}}

test grid-5 {an L 1 nm off the grid is refused} {
    list [catch {sisamp::grid::check_device 12.5 4.001} message] $message
} {1 {L 4.001 um is off the 5 nm grid}}

test grid-6 {a width that is not a number is refused} {
    list [catch {sisamp::grid::check_device 12,5 4} message] $message
} {1 {finger width '12,5' is not a number}}
