# antsix power-down bench: tone windows, wake-up time and the largest figure, on synthetic waveforms

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches antsix_powerdown.tcl]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned \"$message\""
    }
    set errorCode [dict get $options -errorcode]
    if {$errorCode ne {ANTSIX BENCH}} {
        return "not a bench error ($errorCode): $message"
    }
    return $message
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Rows as wrdata writes them (time outp time outn) at the bench's sample step. Before
# the edge the outputs sit at 1.2 V, or carry the settled tone with awake 1; after it the
# tone's amplitude settles with toneTau and the common mode with commonTau from
# commonStep above its final value.
proc wakeRows {amplitude level toneTau commonStep commonTau {awake 0} {span 2.7e-6}} {
    set step $antsix::powerdown::sampleStep
    set edge $antsix::powerdown::wakeAt
    set count [expr {int(round($span/$step))}]
    set rows {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index*$step}]
        if {$time < $edge && !$awake} {
            set plus 1.2
            set minus 1.2
        } elseif {$time < $edge} {
            set tone [expr {$amplitude*sin(2*acos(-1)*40e6*$time)/2.0}]
            set plus [expr {$level + $tone}]
            set minus [expr {$level - $tone}]
        } else {
            set after [expr {$time - $edge}]
            set envelope [expr {$amplitude*(1.0 - exp(-$after/$toneTau))}]
            set common [expr {$level + $commonStep*exp(-$after/$commonTau)}]
            set tone [expr {$envelope*sin(2*acos(-1)*40e6*$time)/2.0}]
            set plus [expr {$common + $tone}]
            set minus [expr {$common - $tone}]
        }
        lappend rows [list $time $plus $time $minus]
    }
    return $rows
}

test powerdown-1.1 {tone gives the amplitude and the mean of whole periods} -body {
    set times {}
    set values {}
    for {set index 0} {$index < 1000} {incr index} {
        set time [expr {$index*0.1e-9}]
        lappend times $time
        lappend values [expr {0.7 + 0.3*cos(2*acos(-1)*40e6*$time + 0.4)}]
    }
    lassign [antsix::powerdown::tone $times $values 0 999] amplitude mean
    list [within $amplitude 0.3 1e-6] [within $mean 0.7 1e-6]
} -result {ok ok}

test powerdown-2.1 {wake time follows the tone's settling} -body {
    # 1% of a 100 ns exponential is 460 ns, and the window ends up to a period later
    within [antsix::powerdown::wake_time [wakeRows 0.4 0.8 100e-9 0.0 100e-9]] 0.47e-6 0.015e-6
} -result ok

test powerdown-2.2 {wake time follows a slower common mode} -body {
    # 50 mV settling to 5 mV with 300 ns takes 690 ns, longer than the tone's 460 ns
    within [antsix::powerdown::wake_time [wakeRows 0.4 0.8 100e-9 0.05 300e-9]] 0.70e-6 0.015e-6
} -result ok

test powerdown-2.3 {a common mode below its settled value counts as well} -body {
    within [antsix::powerdown::wake_time [wakeRows 0.4 0.8 100e-9 -0.05 300e-9]] 0.70e-6 0.015e-6
} -result ok

test powerdown-2.4 {outputs that carry the tone before pd falls fail} -body {
    failure {antsix::powerdown::wake_time [wakeRows 0.4 0.8 1e-12 0.0 1e-12 1]}
} -match glob -result {*before pd fell*}

test powerdown-2.5 {outputs that never wake fail} -body {
    failure {antsix::powerdown::wake_time [wakeRows 0.0 0.8 100e-9 0.0 100e-9]}
} -match glob -result {*never woke*}

test powerdown-2.6 {samples off the bench's step fail} -body {
    set rows [wakeRows 0.4 0.8 100e-9 0.0 100e-9]
    failure {antsix::powerdown::wake_time [lreplace $rows 500 500]}
} -match glob -result {*not one each*}

test powerdown-3.1 {largest takes the magnitude in either order} -body {
    list [antsix::powerdown::largest {0.2 -1.5 0.7}] [antsix::powerdown::largest {0.7 -1.5 0.2}] \
        [antsix::powerdown::largest {1.5 0.2}] [antsix::powerdown::largest {0.2 1.5}]
} -result {1.5 1.5 1.5 1.5}

test powerdown-3.2 {largest fails on nothing or on a garbled figure} -body {
    list [failure {antsix::powerdown::largest {}}] [failure {antsix::powerdown::largest {0.2 nan}}]
} -result {{no figure to take the largest of} {"nan" is not a number}}

test powerdown-4.1 {pin steps become a pwl with 1 ns edges through 1 kOhm} -body {
    antsix::powerdown::pin pd {0 1 200e-9 0}
} -result {{vpd levelpd 0 pwl(0 {vdd*1} 200e-9 {vdd*1} 2.01e-07 {vdd*0})} {rpd levelpd pd 1k}}

cleanupTests
