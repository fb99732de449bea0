# antsix one-time trim: search at 27 C and 1.8 V, then the cutoff of that code elsewhere,
# and the full-scale tone of a part trimmed at the corner and of the same part trimmed once

source [file join [file dirname [file normalize [info script]]] antsix_bench.tcl]

namespace eval antsix::drift {
    variable trimTemp 27
    variable trimVdd 1.8
    variable temps {-40 27 85}
    variable supplies {1.62 1.8 1.98}

    # The fixture's PTAT source gives 0.1 V at 27 C, in proportion to kelvin.
    variable ptatVolts 0.1
    variable ptatKelvin 300.15
    variable tempSlack 0.01
    variable vddSlack 1e-4
}

proc antsix::drift::Fail {message} {
    return -code error -errorcode {ANTSIX BENCH} $message
}

# Rebuilds the circuit at one temperature and supply. A reset puts back the
# deck's .temp, so the temperature is set after it. The op prints the PTAT
# source and the supply as the circuit sees them, for check_moves.
proc antsix::drift::move {temp vdd} {
    return [list "alterparam vdd=$vdd" reset "option temp=$temp" op \
        "let sensed_ptat = v(xiref.ptat)" \
        "let sensed_vdd = v(vdd)" \
        {echo "moved $&sensed_ptat $&sensed_vdd"}]
}

# -3 dB point relative to DC, as the trim bench measures it
proc antsix::drift::cutoff_lines {name} {
    return [list "ac dec 200 1e5 2e9" \
        "let gain = db(v(outp)-v(outn))" \
        "meas ac dc_db find gain at=1e5" \
        "let relative = gain - dc_db" \
        "meas ac f3db when relative=-3 fall=1" \
        "let f3db_mhz = f3db/1e6" \
        "echo \"$name = \$&f3db_mhz\""]
}

# Each "moved" line of a log, in order, against the temperature and supply pairs expected
proc antsix::drift::check_moves {text expected} {
    variable ptatVolts
    variable ptatKelvin
    variable tempSlack
    variable vddSlack

    set moves [regexp -all -inline -line {^moved .*$} $text]
    if {[llength $moves] != [llength $expected]} {
        Fail "[llength $moves] temperature moves printed, expected [llength $expected]"
    }
    foreach line $moves pair $expected {
        lassign $pair temp vdd
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields -> ptat sensed
        if {[llength $fields] != 3 || ![string is double -strict $ptat] || ![string is double -strict $sensed]
                || [string match -nocase *n* $ptat$sensed]} {
            Fail "move line \"$line\" is not \"moved ptat vdd\""
        }
        set kelvin [expr {$ptatKelvin*$ptat/$ptatVolts - 273.15}]
        if {abs($kelvin - $temp) > $tempSlack || abs($sensed - $vdd) > $vddSlack} {
            Fail "meant for $temp C and $vdd V, the circuit ran at [format %.2f $kelvin] C and $sensed V"
        }
    }
}

proc antsix::drift::drift_pct {nominal moved} {
    if {![string is double -strict $nominal] || $nominal <= 0} {
        Fail "cutoff at the trim conditions is \"$nominal\""
    }
    return [expr {100.0*($moved - $nominal)/$nominal}]
}

proc antsix::drift::name {prefix temp vdd} {
    set temp [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return "${prefix}_${temp}c_[string map {. v} [format %.2f $vdd]]"
}

# Trims at 27 C and 1.8 V; returns the code and its log
proc antsix::drift::trim {} {
    variable trimTemp
    variable trimVdd
    lassign [antsix::bench::search [move $trimTemp $trimVdd]] code accepted rhp text
    check_moves $text [list [list $trimTemp $trimVdd]]
    if {!$accepted} {
        puts "trim at $trimTemp C and $trimVdd V is outside the procedure's window, code $code kept"
    }
    puts "trim_code = $code"
    return $code
}

proc antsix::drift::measure {name code points} {
    set lines [antsix::bench::circuit "antsix $name at code $code" $code [antsix::bench::source_ac]]
    lappend lines .control "set num_threads=1"
    set expected {}
    set names {}
    foreach {figure pointCode temp vdd} $points {
        lappend lines "alterparam code=$pointCode" {*}[move $temp $vdd] {*}[cutoff_lines $figure]
        lappend expected [list $temp $vdd]
        lappend names $figure
    }
    lappend lines .endc
    set text [antsix::bench::simulate $name $lines]
    check_moves $text $expected
    return [antsix::bench::figures $text $names]
}

# The full-scale tone at one code with the TIA's common mode over its range, each run named
# with the prefix
proc antsix::drift::level_runs {prefix code} {
    set runs {}
    foreach level $antsix::bench::tiaLevels {
        lappend runs ${prefix}thd_[string map {. v} [format %.2f $level]] $code $level
    }
    return $runs
}

# The tones at the code of a trim at the corner (thd_dbc, the worst of the levels) and at the code
# of the one-time trim (once_thd_dbc). A part whose two trims pick one code has one set of tones,
# printed under both names.
proc antsix::drift::tones {cornerCode onceCode} {
    set result [antsix::bench::tone_runs [level_runs "" $cornerCode]]
    if {$onceCode != $cornerCode} {
        return [dict merge $result [antsix::bench::tone_runs [level_runs once_ $onceCode] once_thd_dbc]]
    }
    puts "both trims pick code $cornerCode, so its tones stand for the one-time trim"
    dict for {name value} $result {
        dict set result once_$name $value
    }
    return $result
}

proc antsix::drift::run {bench} {
    variable trimTemp
    variable trimVdd
    variable temps
    variable supplies
    cd [antsix::bench::setting DIR]
    puts [antsix::bench::conditions]
    set code [trim]

    switch -- $bench {
        drift {
            set temp [antsix::bench::setting TEMP]
            set vdd [antsix::bench::setting VDD]
            set result [measure drift $code [list \
                f3db_trimmed_mhz $code $trimTemp $trimVdd \
                f3db_corner_mhz $code $temp $vdd]]
            dict set result drift_pct [drift_pct [dict get $result f3db_trimmed_mhz] [dict get $result f3db_corner_mhz]]
        }
        production {
            set points {}
            foreach temp $temps {
                foreach vdd $supplies {
                    lappend points [name f3db $temp $vdd] $code $temp $vdd
                }
            }
            foreach temp $temps {
                foreach each $antsix::bench::codes {
                    lappend points [name f3db_code[format %02d $each] $temp $trimVdd] $each $temp $trimVdd
                }
            }
            set result [measure production $code $points]
        }
        thd_tia {
            lassign [antsix::bench::search] cornerCode
            puts "corner_trim_code = $cornerCode"
            set result [tones $cornerCode $code]
        }
        default {
            Fail "unknown bench \"$bench\"; expected drift, production or thd_tia"
        }
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh [file tail [info script]] drift|production|thd_tia"
        exit 1
    }
    if {[catch {antsix::drift::run [lindex $argv 0]} message]} {
        puts stderr "antsix drift: $message"
        exit 1
    }
    exit 0
}
