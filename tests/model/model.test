# antsix real-number model: known answers, and parameter files it must refuse

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases model]

close [file tempfile scratch antsix_model]
file delete $scratch
file mkdir $scratch
set image [file join $scratch model_test.vvp]

testConstraint icarus [expr {[catch {exec iverilog -g2012 -I [file join $root benches] -o $image \
    [file join $root model antsix_filter.sv] [file join $root tests model antsix_model_test_tb.sv] 2>@1} built] == 0}]
if {![testConstraint icarus]} {
    puts stderr "model tests: the model did not compile: $built"
}

proc model {path args} {
    exec vvp -n $::image +antsix_params=$path +antsix_noiseless {*}$args 2>@1
}

proc figure {output name} {
    if {![regexp "(?m)^$name = (\\S+)$" $output -> value]} {
        return -code error "$name was not printed: $output"
    }
    return $value
}

proc refused {path} {
    if {![catch {model $path +cutoff} output]} {
        return "accepted: $output"
    }
    if {![regexp {antsix_filter model: ([^\n]*)} $output -> message]} {
        return "failed without the model's message: $output"
    }
    return $message
}

test model-compiles {the model and its test bench compile in Icarus} -body {
    testConstraint icarus
} -result 1

# known answers

# |H|^2 = 1 / (1 + x^4) at Q 0.707 is half at f0, so the model's -3.000 dB point
# lies at f0 (10^0.3 - 1)^(1/4), 0.1% below.
test model-q0707-cutoff {a section at Q 0.707 is 3 dB down at its f0} -constraints icarus -body {
    set expected [expr {250.0 * pow(pow(10.0, 0.3) - 1.0, 0.25)}]
    set f3db [figure [model [file join $cases section_q0707.params] +cutoff] section_f3db_mhz]
    expr {abs($f3db - $expected) < 0.05 ? "ok" : "$f3db MHz against $expected MHz"}
} -result ok

test model-cubic-hd3 {the cubic term gives the HD3 its coefficient predicts} -constraints icarus -body {
    # w = v - c3 v^3 with c3 = 0.5 and a 0.2 V tone: HD3 = (c3 A^2 / 4) / (1 - 3 c3 A^2 / 4)
    set expected [expr {20.0 * log10(0.005 / (1.0 - 0.015))}]
    set hd3 [figure [model [file join $cases section_cubic.params] +hd3] hd3_db]
    expr {abs($hd3 - $expected) < 0.05 ? "ok" : "$hd3 dB against $expected dB"}
} -result ok

test model-linear-hd3 {without the cubic term the section makes no HD3} -constraints icarus -body {
    set hd3 [figure [model [file join $cases section_q0707.params] +hd3] hd3_db]
    expr {$hd3 < -100.0 ? "ok" : "$hd3 dB"}
} -result ok

test model-pole-none {a follower pole of zero time constant is no pole} -constraints icarus -body {
    set f3db [figure [model [file join $cases section_q0707.params] +cutoff] section_f3db_mhz]
    expr {abs($f3db - 250.0 * pow(pow(10.0, 0.3) - 1.0, 0.25)) < 0.05 ? "ok" : "$f3db MHz"}
} -result ok

# parameter files the model must refuse

test model-file-missing {a missing parameter file stops the model} -constraints icarus -body {
    refused [file join $scratch absent.params]
} -match glob -result {*can't be read*}

test model-file-empty {an empty file stops the model} -constraints icarus -body {
    refused [file join $cases empty.params]
} -match glob -result {*0 times*}

test model-line-missing {a parameter left out stops the model} -constraints icarus -body {
    refused [file join $cases missing_line.params]
} -match glob -result {*section2_q_code6 0 times*}

test model-line-twice {a parameter given twice stops the model} -constraints icarus -body {
    refused [file join $cases duplicate_line.params]
} -match glob -result {*section1_gain 2 times*}

test model-name-unknown {an unknown name stops the model} -constraints icarus -body {
    refused [file join $cases unknown_name.params]
} -match glob -result {*unknown parameter section4_gain*}

test model-value-text {a word for a number stops the model} -constraints icarus -body {
    refused [file join $cases value_text.params]
} -match glob -result {*not a name and a number*}

test model-value-unit {a number with a unit stops the model} -constraints icarus -body {
    refused [file join $cases value_unit.params]
} -match glob -result {*not a name and a number*}

test model-value-nan {a value that is not finite stops the model} -constraints icarus -body {
    refused [file join $cases value_nan.params]
} -match glob -result {*not*}

test model-three-fields {a line of three fields stops the model} -constraints icarus -body {
    refused [file join $cases three_fields.params]
} -match glob -result {*not a name and a number*}

test model-f0-negative {a negative f0 stops the model} -constraints icarus -body {
    refused [file join $cases f0_negative.params]
} -match glob -result {*section1_f0_code6_hz is out of its range*}

# T/pi is 0.0398 ns at the 0.125 ns step.
test model-pole-above-nyquist {a follower pole above the Nyquist rate stops the model} -constraints icarus -body {
    refused [file join $cases pole_above_nyquist.params]
} -match glob -result {section2's follower pole of 1e-07 ns at code 0 is under T/pi = 0.0398 ns*}

# 1, 0.05 and 1 ns at codes 0, 6 and 15 interpolate to 0.0148 ns at code 7
test model-pole-dips-between-codes {a pole that falls under T/pi between the fitted codes stops the model} -constraints icarus -body {
    refused [file join $cases pole_dips_between_codes.params]
} -match glob -result {section1's follower pole of 0.0148* ns at code 7 is under T/pi*}

# 2, 0.05 and 2 ns interpolate to -0.022 ns at code 7
test model-pole-negative-between-codes {a pole that goes below zero between the fitted codes stops the model} -constraints icarus -body {
    refused [file join $cases pole_negative_between_codes.params]
} -match glob -result {section3's follower pole is -0.022* ns at code 7, below zero}

file delete -force $scratch
cleanupTests
