# antsix one-time trim benches: temperature and supply moves, cutoff and drift

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches antsix_drift.tcl]

close [file tempfile scratch antsix_drift]
file delete $scratch
file mkdir $scratch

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

# ideal circuit

# RC low-pass at 250 MHz at 27 C whose resistor rises 0.1 %/K, with the
# fixture's PTAT source. The supply moves nothing but its own node.
set circuit {
    ".param vdd=1.8"
    "vdd vdd 0 {vdd}"
    ".subckt ptat_only vss"
    "bptat ptat vss v={0.1*(temper+273.15)/300.15}"
    "rload ptat vss 1k"
    ".ends ptat_only"
    "xiref 0 ptat_only"
    "vin in 0 dc 0 ac 1"
    "rfilter in outp 1k tc1=1e-3"
    "cfilter outp 0 0.63662p"
    "voutn outn 0 0"
}

proc runMoves {points} {
    set lines [list "* drift moves" {*}$::circuit .control "set num_threads=1"]
    foreach {name temp vdd} $points {
        lappend lines {*}[antsix::drift::move $temp $vdd] {*}[antsix::drift::cutoff_lines $name]
    }
    lappend lines .endc .end
    set deck [file join $::scratch moves.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} text]} {
        error "ngspice failed on the moves: $text"
    }
    return $text
}

set movesLog [runMoves {hot 85 1.98 trimmed 27 1.8 cold -40 1.62}]

test drift-1.1 {each move reaches its temperature and supply} -body {
    antsix::drift::check_moves $movesLog {{85 1.98} {27 1.8} {-40 1.62}}
} -result {}

test drift-1.2 {cutoff follows the resistor, 250 MHz at 27 C} -body {
    # 1 + 1e-3*58 = 1.058 at 85 C, 1 - 1e-3*67 = 0.933 at -40 C. The
    # cutoff is interpolated between points 1.2 % apart and reads low.
    set result [antsix::bench::figures $movesLog {hot trimmed cold}]
    list [within [dict get $result trimmed] 250.0 1.0] \
        [within [dict get $result hot] [expr {250.0/1.058}] 1.0] \
        [within [dict get $result cold] [expr {250.0/0.933}] 1.0]
} -result {ok ok ok}

test drift-1.3 {drift to 85 C} -body {
    set result [antsix::bench::figures $movesLog {hot trimmed}]
    # 100*(1/1.058 - 1) = -5.48 %
    within [antsix::drift::drift_pct [dict get $result trimmed] [dict get $result hot]] -5.48 0.05
} -result ok

test drift-1.4 {a move left out is caught} -body {
    failure {antsix::drift::check_moves $movesLog {{27 1.8} {27 1.8} {-40 1.62}}}
} -result {meant for 27 C and 1.8 V, the circuit ran at 85.00 C and 1.98 V}

test drift-1.5 {a response with no -3 dB point fails the run} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $scratch
    set lines [list "* flat response" {*}[lsearch -all -inline -not $circuit cfilter*] \
        .control "set num_threads=1" {*}[antsix::drift::move 27 1.8] {*}[antsix::drift::cutoff_lines flat] .endc]
    set message [failure {antsix::bench::simulate flat $lines}]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    set message
} -match glob -result {ngspice on flat: *f3db*}

# move lines of a log

test drift-2.1 {count of moves} -body {
    failure {antsix::drift::check_moves "moved 0.1 1.8" {{27 1.8} {27 1.8}}}
} -result {1 temperature moves printed, expected 2}

test drift-2.2 {supply that did not move} -body {
    failure {antsix::drift::check_moves "moved 0.1 1.8" {{27 1.62}}}
} -result {meant for 27 C and 1.62 V, the circuit ran at 27.00 C and 1.8 V}

test drift-2.3 {temperature read from the PTAT source} -body {
    # 0.1*(85 + 273.15)/300.15 = 0.119324
    list [antsix::drift::check_moves "moved 0.1193237 1.98" {{85 1.98}}] \
        [failure {antsix::drift::check_moves "moved 0.1193237 1.98" {{84.9 1.98}}}]
} -result {{} {meant for 84.9 C and 1.98 V, the circuit ran at 85.00 C and 1.98 V}}

test drift-2.4 {garbled move line} -body {
    list [failure {antsix::drift::check_moves "moved nan 1.8" {{27 1.8}}}] \
        [failure {antsix::drift::check_moves "moved 0.1" {{27 1.8}}}]
} -result {{move line "moved nan 1.8" is not "moved ptat vdd"} {move line "moved 0.1" is not "moved ptat vdd"}}

# drift and names

test drift-3.1 {drift in percent, both signs} -body {
    list [antsix::drift::drift_pct 250.0 245.0] [antsix::drift::drift_pct 250.0 255.0] [antsix::drift::drift_pct 250.0 250.0]
} -result {-2.0 2.0 0.0}

test drift-3.2 {no cutoff at the trim conditions} -body {
    list [failure {antsix::drift::drift_pct 0 245.0}] [failure {antsix::drift::drift_pct abc 245.0}]
} -result {{cutoff at the trim conditions is "0"} {cutoff at the trim conditions is "abc"}}

test drift-3.3 {figure names} -body {
    list [antsix::drift::name f3db -40 1.62] [antsix::drift::name f3db 27 1.8] [antsix::drift::name f3db_code06 85 1.98]
} -result {f3db_m40c_1v62 f3db_27c_1v80 f3db_code06_85c_1v98}

# THD at the two trims' codes; the tones themselves are stood in for by a record of the runs

proc toneStandIn {script} {
    set ::toneCalls {}
    rename ::antsix::bench::tone_runs ::antsix::bench::tone_runs_kept
    proc ::antsix::bench::tone_runs {runs {worst thd_dbc}} {
        lappend ::toneCalls $runs
        set result [dict create]
        set thds {}
        foreach {name code level} $runs {
            set thd [expr {-40.0 + 0.5*$code - $level}]
            dict set result ${name}_dbc $thd
            lappend thds $thd
        }
        dict set result $worst [antsix::bench::worst_thd $thds]
        return $result
    }
    try {
        return [uplevel 1 $script]
    } finally {
        rename ::antsix::bench::tone_runs {}
        rename ::antsix::bench::tone_runs_kept ::antsix::bench::tone_runs
    }
}

test drift-4.1 {one code for both trims runs its tones once and prints them under both names} -body {
    set result [toneStandIn {antsix::drift::tones 2 2}]
    list $::toneCalls [dict get $result thd_dbc] [dict get $result once_thd_dbc] \
        [dict get $result once_thd_0v85_dbc] [dict size $result]
} -result {{{thd_0v85 2 0.85 thd_0v90 2 0.90 thd_0v95 2 0.95}} -39.85 -39.85 -39.85 8}

test drift-4.2 {a one-time trim one code up runs the tones again at its own code} -body {
    set result [toneStandIn {antsix::drift::tones 0 1}]
    list $::toneCalls [dict get $result thd_dbc] [dict get $result once_thd_dbc] [dict get $result once_thd_0v95_dbc]
} -result {{{thd_0v85 0 0.85 thd_0v90 0 0.90 thd_0v95 0 0.95} {once_thd_0v85 1 0.85 once_thd_0v90 1 0.90 once_thd_0v95 1 0.95}} -40.85 -40.35 -40.45}

file delete -force $scratch
cleanupTests
