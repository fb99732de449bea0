# antsix command bench measurements on ideal circuits

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases bench]
source [file join $root benches antsix_bench.tcl]

# scratch folder for decks
close [file tempfile scratch antsix_bench]
file delete $scratch
file mkdir $scratch
set deckCount 0

proc caseText {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Returns the message of a bench error, so a test can check it.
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

proc below {value limit} {
    if {$value < $limit} {
        return ok
    }
    return "$value is not below $limit"
}

# deck runs

proc simulate {title circuit control} {
    set deck [file join $::scratch deck[incr ::deckCount].sp]
    set channel [open $deck w]
    puts $channel [join [list "* $title" {*}$circuit {*}$control .end] \n]
    close $channel

    if {[catch {exec ngspice -b $deck 2>@1} text]} {
        error "ngspice failed on $title: $text"
    }
    return $text
}

proc measure {title circuit control names} {
    antsix::bench::figures [simulate $title $circuit $control] $names
}

proc response {title circuit} {
    measure $title [list {*}[antsix::bench::source_ac] {*}$circuit] \
        [antsix::bench::response_lines] {f3db_mhz ripple_db atten500_db}
}

proc spectrum {title circuit} {
    measure $title $circuit [antsix::bench::thd_lines] {thd_dbc spur_dbc}
}

proc decay {title circuit} {
    dict get [measure $title [list {*}[antsix::bench::source_step] {*}$circuit] \
        [antsix::bench::decay_lines] {decay_db}] decay_db
}

# ideal circuits

# Series RLC low-pass on the differential input with a 1 pF capacitor. A
# negative q gives a negative resistance, so the ringing grows.
proc secondOrder {f0 q} {
    set capacitance 1e-12
    set inductance [expr {1.0 / ((2 * acos(-1) * $f0)**2 * $capacitance)}]
    set resistance [expr {sqrt($inductance / $capacitance) / $q}]
    return [list \
        "ein drive 0 inp inn 1" \
        "rseries drive middle $resistance" \
        "lseries middle out $inductance" \
        "cshunt out 0 $capacitance" \
        "eoutp outp 0 out 0 0.5" \
        "eoutn outn 0 out 0 -0.5"]
}

# Capacitors on inp and inn behind the 200 ohm source resistors
proc firstOrder {capacitance {gain 1}} {
    return [list \
        "cinp inp 0 $capacitance" \
        "cinn inn 0 $capacitance" \
        "eoutp outp 0 inp 0 $gain" \
        "eoutn outn 0 inn 0 $gain"]
}

# Differential sum of sines around 0.9 V, given as peak amplitude and frequency pairs
proc tones {terms {offset 0}} {
    set sum [expr {$offset / 2.0}]
    foreach {amplitude frequency} $terms {
        append sum " + [expr {$amplitude / 2.0}]*sin(2*pi*$frequency*time)"
    }
    return [list "boutp outp 0 v = 0.9 + $sum" "boutn outn 0 v = 0.9 - ($sum)"]
}

# AC response

# The sweep has no point at exactly 150 MHz, so a droop there reads up to
# 0.02 dB low. The cutoff is interpolated between points 1.2 % apart.

test bench-1.1 {Butterworth at 250 MHz} -body {
    set result [response "butterworth 250 MHz" [secondOrder 250e6 [expr {sqrt(0.5)}]]]
    # droop at 150 MHz 10*log10(1 + 0.6^4) = 0.529 dB, attenuation 10*log10(1 + 2^4) = 12.304 dB
    list [within [dict get $result f3db_mhz] 250.0 1.0] \
        [within [dict get $result ripple_db] 0.529 0.03] \
        [within [dict get $result atten500_db] 12.304 0.02]
} -result {ok ok ok}

test bench-1.2 {Q 1 at 200 MHz peaks inside the passband} -body {
    set result [response "q 1 at 200 MHz" [secondOrder 200e6 1.0]]
    # |H|^2 = 1/((1-x^2)^2 + x^2), peak 10*log10(4/3) = 1.249 dB, no droop up to x = 1, cutoff 200*1.272 = 254.40 MHz, 10*log10(33.81) = 15.291 dB at x = 2.5
    list [within [dict get $result f3db_mhz] 254.40 1.0] \
        [within [dict get $result ripple_db] 1.249 0.03] \
        [within [dict get $result atten500_db] 15.291 0.02]
} -result {ok ok ok}

test bench-1.3 {Q 1 at 100 MHz, ripple spans the peak and the droop} -body {
    set result [response "q 1 at 100 MHz" [secondOrder 100e6 1.0]]
    # ripple 1.249 dB peak + 10*log10((1-1.5^2)^2 + 1.5^2) = 5.812 dB droop = 7.061 dB, cutoff 127.20 MHz, 10*log10(601) = 27.789 dB at x = 5
    list [within [dict get $result f3db_mhz] 127.20 1.0] \
        [within [dict get $result ripple_db] 7.061 0.03] \
        [within [dict get $result atten500_db] 27.789 0.02]
} -result {ok ok ok}

# spectrum

test bench-2.1 {pure 40 MHz tone} -body {
    set result [spectrum "pure tone" [tones {0.2 40e6}]]
    list [below [dict get $result thd_dbc] -80] [below [dict get $result spur_dbc] -80]
} -result {ok ok}

test bench-2.2 {third harmonic} -body {
    set result [spectrum "third harmonic" [tones {0.2 40e6 2e-3 120e6}]]
    # 20*log10(2 mV/200 mV) = -40.00 dBc
    list [within [dict get $result thd_dbc] -40.0 0.05] [below [dict get $result spur_dbc] -80]
} -result {ok ok}

test bench-2.3 {second and third harmonics add in power} -body {
    set result [spectrum "second and third" [tones {0.2 40e6 2e-3 80e6 1e-3 120e6}]]
    # 10*log10((2^2 + 1^2)/200^2) = -39.03 dBc
    within [dict get $result thd_dbc] -39.03 0.05
} -result ok

test bench-2.4 {ninth harmonic counts, tenth does not} -body {
    set ninth [spectrum "ninth harmonic" [tones {0.2 40e6 2e-3 360e6}]]
    set tenth [spectrum "tenth harmonic" [tones {0.2 40e6 2e-3 400e6}]]
    list [within [dict get $ninth thd_dbc] -40.0 0.05] [below [dict get $tenth thd_dbc] -80]
} -result {ok ok}

test bench-2.5 {the largest spur is reported, not their sum} -body {
    set result [spectrum "spurs" [tones {0.2 40e6 0.2e-3 50e6 0.1e-3 10e6}]]
    # 20*log10(0.2 mV/200 mV) = -60.00 dBc, the 10 MHz spur is 6 dB lower
    list [within [dict get $result spur_dbc] -60.0 0.05] [below [dict get $result thd_dbc] -80]
} -result {ok ok}

test bench-2.6 {a differential offset is neither harmonic nor spur} -body {
    set result [spectrum "offset" [tones {0.2 40e6} 0.05]]
    list [below [dict get $result thd_dbc] -80] [below [dict get $result spur_dbc] -80]
} -result {ok ok}

test bench-2.7 {spectrum_lines after a transient started at the window} -body {
    set control [list .control "set num_threads=1" \
        "tran 50p 600n 200n 50p" \
        "let vout = v(outp)-v(outn)" \
        {*}[antsix::bench::spectrum_lines vout 10e6] \
        .endc]
    set result [measure "10 MHz tone" [tones {0.2 10e6 2e-3 30e6 0.2e-3 15e6}] $control {thd_dbc spur_dbc}]
    # 2 mV third harmonic -40.00 dBc, 0.2 mV at 15 MHz -60.00 dBc
    list [within [dict get $result thd_dbc] -40.0 0.05] [within [dict get $result spur_dbc] -60.0 0.05]
} -result {ok ok}

# step decay

test bench-3.1 {first-order RC} -body {
    # tau 200 ohm * 12.5 pF = 2.5 ns: error is half the step at t_half, decay = 6.02 + 8.686*10/2.5 = 40.76 dB
    within [decay "rc 2.5 ns" [firstOrder 12.5p]] 40.76 0.1
} -result ok

test bench-3.2 {first-order RC, twice the time constant} -body {
    # tau 5 ns: decay = 6.02 + 8.686*10/5 = 23.39 dB
    within [decay "rc 5 ns" [firstOrder 25p]] 23.39 0.1
} -result ok

test bench-3.3 {inverting output decays the same} -body {
    within [decay "inverted rc 2.5 ns" [firstOrder 12.5p -1]] 40.76 0.1
} -result ok

test bench-3.4 {Q 5 at 100 MHz} -body {
    # sigma = 62.8/us, error peaks of exp(-sigma*t) at k*pi/wd = k*5.03 ns, k = 3 is first past 11.7 ns: 8.686*sigma*15.08 ns = 8.23 dB
    within [decay "q 5 at 100 MHz" [secondOrder 100e6 5.0]] 8.23 0.1
} -result ok

test bench-3.5 {higher Q decays less} -body {
    set decays [lmap q {0.7 2.0 5.0} {decay "q $q at 100 MHz" [secondOrder 100e6 $q]}]
    expr {[lindex $decays 0] > [lindex $decays 1] && [lindex $decays 1] > [lindex $decays 2]}
} -result 1

test bench-3.6 {output that latches past the small-signal value} -body {
    # Each side gains another 25 mV once its input has moved 10 mV, so the
    # output settles at twice the predicted step: error = step, 0 dB.
    set circuit [list "cinp inp 0 2.5p" "cinn inn 0 2.5p" \
        "boutp outp 0 v = v(inp) + 0.0125*(1 + tanh((v(inp) - 0.91)/1m))" \
        "boutn outn 0 v = v(inn) - 0.0125*(1 + tanh((0.89 - v(inn))/1m))"]
    within [decay "latch" $circuit] 0.0 0.05
} -result ok

test bench-3.7 {negative damping grows} -body {
    # Q -5 at 100 MHz grows as exp(sigma*t), 8.686*62.8/us*60 ns = 32.7 dB above the step by 80 ns
    below [decay "q -5 at 100 MHz" [secondOrder 100e6 -5.0]] -30
} -result ok

test bench-3.8 {output that runs the wrong way never reaches half height} -body {
    set circuit [list "cinp inp 0 2.5p" "cinn inn 0 2.5p" \
        "boutp outp 0 v = v(inp) - 0.025*(1 + tanh((v(inp) - 0.91)/1m))" \
        "boutn outn 0 v = v(inn) + 0.025*(1 + tanh((0.89 - v(inn))/1m))"]
    failure {decay "wrong way" $circuit}
} -result {decay_db was not printed}

# figures

test bench-4.1 {figures of a response log, in printed order} -body {
    antsix::bench::figures [caseText response.log] {atten500_db f3db_mhz ripple_db}
} -result {f3db_mhz 2.496998e+02 ripple_db 5.277310e-01 atten500_db 1.230429e+01}

test bench-4.2 {figures returns only the names asked for} -body {
    antsix::bench::figures [caseText response.log] {ripple_db}
} -result {ripple_db 5.277310e-01}

test bench-4.3 {missing name} -body {
    regsub -line {^ripple_db = .*$} [caseText response.log] {} text
    failure {antsix::bench::figures $text {f3db_mhz ripple_db atten500_db}}
} -result {ripple_db was not printed}

test bench-4.4 {name printed twice} -body {
    set text "[caseText response.log]\nf3db_mhz = 2.501000e+02\n"
    failure {antsix::bench::figures $text {f3db_mhz ripple_db atten500_db}}
} -result {f3db_mhz printed twice}

test bench-4.5 {values that are not numbers} -body {
    lmap value {nan NaN 1.2.3 abc inf -Inf} {
        regsub -line {^ripple_db = .*$} [caseText response.log] "ripple_db = $value" text
        failure {antsix::bench::figures $text {f3db_mhz ripple_db atten500_db}}
    }
} -result {{ripple_db = nan is not a number} {ripple_db = NaN is not a number} {ripple_db = 1.2.3 is not a number} {ripple_db = abc is not a number} {ripple_db = inf is not a number} {ripple_db = -Inf is not a number}}

# right-half-plane codes

test bench-5.1 {every code past -360 degrees} -body {
    antsix::bench::rhp_codes [caseText phase_stable.csv]
} -result {}

test bench-5.2 {codes 3 and 12 above -360 degrees, code 13 just below} -body {
    antsix::bench::rhp_codes [caseText phase_rhp.csv]
} -result {3 12}

test bench-5.3 {missing header} -body {
    failure {antsix::bench::rhp_codes [caseText phase_no_header.csv]}
} -result {phase table has no header}

test bench-5.4 {15 rows} -body {
    failure {antsix::bench::rhp_codes [caseText phase_rows_15.csv]}
} -result {phase table has 15 rows, expected 16}

test bench-5.5 {17 rows} -body {
    set text "[string trim [caseText phase_stable.csv]]\n15,-603.2\n"
    failure {antsix::bench::rhp_codes $text}
} -result {phase table has code 15 out of range or twice}

test bench-5.6 {garbled line} -body {
    failure {antsix::bench::rhp_codes [caseText phase_garbled.csv]}
} -result {phase table line "9;-599.9" is not code,phase}

test bench-5.7 {a nan phase is not a number} -body {
    failure {antsix::bench::rhp_codes [caseText phase_nan.csv]}
} -result {phase table line "5,nan" is not code,phase}

# trim window and worst decay

set trimmed {f3db_mhz 2.496998e+02 ripple_db 5.277310e-01 atten500_db 1.230429e+01}

test bench-6.1 {worst decay is the lowest, whatever the order} -body {
    list [antsix::bench::worst_decay {4.079049e+01 8.228834e+00 1.808163e+01}] \
        [antsix::bench::worst_decay {1.808163e+01 8.228834e+00 4.079049e+01}] \
        [antsix::bench::worst_decay {42.5 -3.269540e+01}]
} -result {8.228834e+00 8.228834e+00 -3.269540e+01}

test bench-6.2 {no decay} -body {
    failure {antsix::bench::worst_decay {}}
} -result {no decay was measured}

test bench-6.3 {trimmed part inside the window} -body {
    antsix::bench::in_window $trimmed 1 {}
} -result 1

test bench-6.4 {cutoff just outside the window} -body {
    list [antsix::bench::in_window [dict replace $trimmed f3db_mhz 239.9] 1 {}] \
        [antsix::bench::in_window [dict replace $trimmed f3db_mhz 260.1] 1 {}]
} -result {0 0}

test bench-6.5 {ripple of exactly 1 dB is outside} -body {
    list [antsix::bench::in_window [dict replace $trimmed ripple_db 1.0] 1 {}] \
        [antsix::bench::in_window [dict replace $trimmed ripple_db 0.99] 1 {}]
} -result {0 1}

test bench-6.6 {code not accepted by the trim procedure} -body {
    antsix::bench::in_window $trimmed 0 {}
} -result 0

test bench-6.7 {any right-half-plane code} -body {
    antsix::bench::in_window $trimmed 1 {12}
} -result 0

# mirror ratios, from printouts in the form the function bench's ngspice lines give

proc mirrorText {tails sinks} {
    set lines {}
    foreach ratio $tails index {1 2 3 4} {
        lappend lines "mirror tail t$index = $ratio"
    }
    foreach ratio $sinks index {1 2 3 4 5 6} {
        lappend lines "mirror sink s$index = $ratio"
    }
    join $lines \n
}

proc mirrorFigures {tails sinks} {
    set result [antsix::bench::mirror_figures [mirrorText $tails $sinks]]
    lmap name {tail_mirror_pct sink_ratio_min sink_ratio_max} {format %.4f [dict get $result $name]}
}

test bench-7.1 {worst tail and the sinks' extremes} -body {
    mirrorFigures {0.97 1.0 1.04 0.99} {1.1 1.02 1.05 1.05 1.07 1.03}
} -result {4.0000 1.0200 1.1000}

test bench-7.2 {the same values in the other order} -body {
    mirrorFigures {0.99 1.04 1.0 0.97} {1.03 1.07 1.05 1.05 1.02 1.1}
} -result {4.0000 1.0200 1.1000}

test bench-7.3 {a tail at half its ratio reads 50%, a low one as much as a high one} -body {
    list [lindex [mirrorFigures {1.0 1.0 0.5 1.0} {1 1 1 1 1 1}] 0] \
        [lindex [mirrorFigures {1.0 0.9 1.0 1.0} {1 1 1 1 1 1}] 0] \
        [lindex [mirrorFigures {1.0 1.1 1.0 1.0} {1 1 1 1 1 1}] 0]
} -result {50.0000 10.0000 10.0000}

test bench-7.4 {a missing tail fails} -body {
    failure {antsix::bench::mirror_figures [join [lrange [split [mirrorText {1 1 1 1} {1 1 1 1 1 1}] \n] 1 end] \n]}
} -result {3 tail and 6 sink ratios were printed, expected 4 and 6}

test bench-7.5 {a garbled or negative ratio fails} -body {
    list [failure {antsix::bench::mirror_figures [mirrorText {1 nan 1 1} {1 1 1 1 1 1}]}] \
        [failure {antsix::bench::mirror_figures [mirrorText {1 1 1 1} {1 1 -1.1 1 1 1}]}]
} -result {{mirror ratio of t2 is nan} {mirror ratio of s3 is -1.1}}

test bench-7.6 {every mirror is read per width against the diode's} -body {
    set lines [antsix::bench::mirror_lines]
    list [lindex $lines 0] [llength [lsearch -all $lines {let ratio = *\[id\]/*\[w\]/diode}]] \
        [llength [lsearch -all $lines {echo "mirror *}]]
} -result {op 10 10}

# stop band at twice each code's cutoff

# Series RLC low-pass whose Q moves from q0 at code 0 to q1 at code 1
proc codedSecondOrder {f0 q0 q1} {
    set capacitance 1e-12
    set inductance [expr {1.0 / ((2 * acos(-1) * $f0)**2 * $capacitance)}]
    set impedance [expr {sqrt($inductance / $capacitance)}]
    set r0 [expr {$impedance / $q0}]
    set r1 [expr {$impedance / $q1}]
    return [list \
        ".param code=0" \
        "ein drive 0 inp inn 1" \
        "rseries drive middle {$r0 + code*($r1 - $r0)}" \
        "lseries middle out $inductance" \
        "cshunt out 0 $capacitance" \
        "eoutp outp 0 out 0 0.5" \
        "eoutn outn 0 out 0 -0.5"]
}

proc stopband {title circuit} {
    set text [simulate $title [list {*}[antsix::bench::source_ac] {*}$circuit] [antsix::bench::stopband_lines {0 1}]]
    set result [antsix::bench::stopband_figures $text {0 1}]
    lmap name {atten2x_code0_db atten2x_code1_db atten2x_db} {dict get $result $name}
}

proc stopbandText {values} {
    join [lmap {code value} $values {string cat "stopband code $code = $value"}] \n
}

test bench-8.1 {Butterworth at code 0 and Q 1 at code 1} -body {
    # Butterworth: 10*log10(1 + 2^4) = 12.304 dB at twice the cutoff.
    # Q 1: cutoff x^2 = (1 + sqrt(5))/2, so x = 2.544 at twice it, 10*log10((1 - x^2)^2 + x^2) = 15.613 dB
    lassign [stopband "butterworth, then q 1" [codedSecondOrder 200e6 [expr {sqrt(0.5)}] 1.0]] first second least
    list [within $first 12.304 0.05] [within $second 15.613 0.05] [within $least 12.304 0.05]
} -result {ok ok ok}

test bench-8.2 {the same two codes in the other order} -body {
    lassign [stopband "q 1, then butterworth" [codedSecondOrder 200e6 1.0 [expr {sqrt(0.5)}]]] first second least
    list [within $first 15.613 0.05] [within $second 12.304 0.05] [within $least 12.304 0.05]
} -result {ok ok ok}

test bench-8.3 {the least of the codes, whatever the order} -body {
    list [dict get [antsix::bench::stopband_figures [stopbandText {0 2.94e+01 1 2.81e+01}] {0 1}] atten2x_db] \
        [dict get [antsix::bench::stopband_figures [stopbandText {1 2.81e+01 0 2.94e+01}] {0 1}] atten2x_db] \
        [dict get [antsix::bench::stopband_figures [stopbandText {0 -3.5 1 2.81e+01}] {0 1}] atten2x_db]
} -result {2.81e+01 2.81e+01 -3.5}

test bench-8.4 {a code missing, twice, unknown or garbled} -body {
    list [failure {antsix::bench::stopband_figures [stopbandText {0 29.4}] {0 1}}] \
        [failure {antsix::bench::stopband_figures [stopbandText {0 29.4 1 28.1 1 28.2}] {0 1}}] \
        [failure {antsix::bench::stopband_figures [stopbandText {0 29.4 2 28.1}] {0 1}}] \
        [failure {antsix::bench::stopband_figures [stopbandText {0 29.4 1 nan}] {0 1}}] \
        [failure {antsix::bench::stopband_figures "stopband code 1 = \nstopband code 0 = 29.4" {0 1}}]
} -result {{no stop band was printed for code 1} {stop band of code 1 printed, expected each of 0 1 once} {stop band of code 2 printed, expected each of 0 1 once} {stop band of code 1 is "nan"} {stop band of code 1 is ""}}

# trim search: each code reaches the pins through the fixture's trim drive

# A stand-in whose differential gain is 1 + the code the pins carry, read at the
# levels of the pins against 1.8 V, behind the 200 ohm sources and a 250 MHz pole.
proc codedGain {} {
    set capacitance [expr {1.0/(2*acos(-1)*250e6*200)}]
    set weight "(v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3))/1.8"
    return [list \
        ".param vdd=1.8" \
        ".include [file join $::root benches antsix_fixture.spice]" \
        "vdd vdd 0 {vdd}" \
        "xtrim trim0 trim1 trim2 trim3 0 antsix_trim_drive code=6" \
        "cinp inp 0 $capacitance" \
        "cinn inn 0 $capacitance" \
        "boutp outp 0 v = v(inp)*(1 + $weight)" \
        "boutn outn 0 v = v(inn)*(1 + $weight)"]
}

# Runs a search deck in the scratch folder, where it writes its tables; returns the gain table
proc searchTable {title setup} {
    set here [pwd]
    cd $::scratch
    file delete -force table.csv phase.csv
    set status [catch {simulate $title [list {*}[antsix::bench::source_ac] {*}[codedGain]] \
        [antsix::bench::search_lines $setup]} message]
    cd $here
    if {$status} {
        error $message
    }
    lrange [split [string trim [antsix::bench::read_csv [file join $::scratch table.csv]]] \n] 1 end
}

# the pole gives 10*log10(1 + 0.1^2) = 0.0432 dB of loss at 25 MHz
test bench-9.1 {every code of the search reaches the pins, in order} -body {
    set rows [searchTable "coded gain" {}]
    set checks {}
    foreach row $rows code $antsix::bench::codes {
        lassign [split $row ,] read gain
        lappend checks [expr {$read eq $code}] [within $gain [expr {20*log10(1 + $code) - 0.0432}] 0.005]
    }
    list [llength $rows] [lsort -unique $checks]
} -result {16 {1 ok}}

test bench-9.2 {the setup's supply, after an analysis of its own, sets the drive's high level} -body {
    set rows [searchTable "coded gain at 1.62 V" {"alterparam vdd=1.62" reset op}]
    lassign [split [lindex $rows 15] ,] read gain
    # code 15 at 1.62 V: 1 + 15*0.9 = 14.5
    list $read [within $gain [expr {20*log10(14.5) - 0.0432}] 0.005]
} -result {15 ok}

# noise: the integral from 1 to 250 MHz

test bench-10.1 {first-order noise integrated to exactly 250 MHz} -body {
    set here [pwd]
    cd $scratch
    set text [simulate "rc noise" [list {*}[antsix::bench::source_ac] {*}[firstOrder [expr {1.0/(2*acos(-1)*250e6*200)}]]] \
        [antsix::bench::noise_lines noise_density]]
    cd $here
    set rows [antsix::bench::read_columns [file join $scratch noise_density] 2]
    # 4kT*400 ohm through a 250 MHz pole, 1 to 250 MHz: 4kT*400*fc*(atan(1) - atan(0.004)),
    # sqrt(6.6304e-18*250e6*0.781398) = 0.035990 mVrms; to 239.9 MHz it would be 0.035511
    list [antsix::bench::noise_span $rows] \
        [within [dict get [antsix::bench::figures $text noise_mvrms] noise_mvrms] 0.035990 0.00004]
} -result {{} ok}

test bench-10.2 {a density that stops short of 250 MHz or starts late fails} -body {
    list [failure {antsix::bench::noise_span {{1e6 5e-8} {2.39883e8 6e-8}}}] \
        [failure {antsix::bench::noise_span {{2e6 5e-8} {2.5e8 6e-8}}}]
} -result {{noise density runs from 1e6 to 2.39883e8 Hz, not from 1e6 to 250e6 Hz} {noise density runs from 2e6 to 2.5e8 Hz, not from 1e6 to 250e6 Hz}}

# THD over codes or common modes: the worst is the highest

test bench-11.1 {the highest THD, whatever the order} -body {
    list [antsix::bench::worst_thd {-37.5 -36.8 -37.2}] \
        [antsix::bench::worst_thd {-36.8 -37.2 -37.5}] \
        [antsix::bench::worst_thd {-3.8e+01 -3.5e+01}]
} -result {-36.8 -36.8 -3.5e+01}

test bench-11.2 {no THD measured fails} -body {
    failure {antsix::bench::worst_thd {}}
} -result {no THD was measured}

file delete -force $scratch
cleanupTests
