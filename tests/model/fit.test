# antsix model bench: the fit of a section on known responses

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches antsix_model.tcl]

# magnitude points of a section with its follower, from 1 to 250 MHz
proc sectionPoints {gain f0 q pole} {
    set points {}
    for {set step 0} {$step <= 60} {incr step} {
        set frequency [expr {1e6 * 250.0 ** ($step / 60.0)}]
        lappend points $frequency [antsix::model::magnitude $gain $f0 $q 0.0 $pole $frequency]
    }
    return $points
}

proc fitted {shape start points} {
    lassign [antsix::model::fit $shape $start $points] parameters rms
    lmap value $parameters {format %.4g [expr {exp($value)}]}
}

set truth {1.02 200e6 1.1 300e-12}
set start [list [expr {log(1.0)}] [expr {log(190e6)}] [expr {log(1.0)}]]

test fit-1.1 {a section and its follower's pole from a free start} -body {
    fitted antsix::model::with_follower [list {*}$start [expr {log(0.2e-9)}]] [sectionPoints {*}$truth]
} -result {1.02 2e+08 1.1 3e-10}

test fit-1.2 {with the pole held at its value, f0 and Q come back} -body {
    set antsix::model::heldPole [expr {log(300e-12)}]
    fitted antsix::model::with_held_pole $start [sectionPoints {*}$truth]
} -result {1.02 2e+08 1.1}

test fit-1.3 {the held pole is the one the fit uses} -body {
    set points [sectionPoints {*}$truth]
    set antsix::model::heldPole [expr {log(300e-12)}]
    set right [lindex [antsix::model::fit antsix::model::with_held_pole $start $points] 1]
    set antsix::model::heldPole [expr {log(600e-12)}]
    set wrong [lindex [antsix::model::fit antsix::model::with_held_pole $start $points] 1]
    list [expr {$right < 1e-3}] [expr {$wrong > 1e-2}]
} -result {1 1}

test fit-1.4 {a pole with no effect left keeps the fit solvable} -body {
    lassign [fitted antsix::model::with_follower [list {*}$start [expr {log(1e-18)}]] \
        [sectionPoints 1.02 200e6 1.1 1e-18]] gain f0 q
    list $gain $f0 $q
} -result {1.02 2e+08 1.1}

# T/pi = 39.79 ps at the model's 0.125 ns step
test fit-2.1 {a pole under T/pi is written as no pole} -body {
    lmap seconds {4e-16 39.7e-12 0.0} {antsix::model::representable_pole $seconds}
} -result {0.0 0.0 0.0}

test fit-2.2 {a pole above T/pi is written as fitted} -body {
    lmap seconds {39.8e-12 354e-12} {antsix::model::representable_pole $seconds}
} -result {39.8e-12 354e-12}

cleanupTests
