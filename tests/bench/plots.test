# antsix datasheet plots: the benches' data files and the generator's readers

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root doc plots antsix_plots.tcl]

close [file tempfile scratch antsix_plots]
file delete $scratch
file mkdir $scratch

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned \"$message\""
    }
    set errorCode [dict get $options -errorcode]
    if {$errorCode ni {{ANTSIX PLOTS} {ANTSIX BENCH}}} {
        return "not a plots error ($errorCode): $message"
    }
    return $message
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc scratchFile {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs a deck in the scratch folder, where wrdata puts its files
proc simulate {title lines} {
    set deck [scratchFile deck.sp [join [list "* $title" {*}$lines .end] \n]]
    set here [pwd]
    cd $::scratch
    set status [catch {exec ngspice -b $deck 2>@1} text]
    cd $here
    if {$status} {
        error "ngspice failed on $title: $text"
    }
    return $text
}

# first-order RC at 250 MHz behind the 200 ohm source resistors, gain 1
set rc [list \
    "cinp inp 0 [expr {1.0/(2*acos(-1)*250e6*200)}]" \
    "cinn inn 0 [expr {1.0/(2*acos(-1)*250e6*200)}]" \
    "eoutp outp 0 inp 0 1" \
    "eoutn outn 0 inn 0 1"]

# data files of the benches

test plots-1.1 {response file of the trim bench gives the RC cutoff} -body {
    simulate "response" [list {*}[antsix::bench::source_ac] {*}$rc {*}[antsix::bench::response_lines response_c7]]
    set rows [antsix::bench::read_columns [file join $scratch response_c7] 3]
    within [antsix::plots::cutoff_mhz [antsix::plots::magnitude_db $rows]] 250.0 1.0
} -result ok

test plots-1.2 {the data file leaves the printed figures as they were} -body {
    set plain [simulate "plain" [list {*}[antsix::bench::source_ac] {*}$rc {*}[antsix::bench::response_lines]]]
    set written [simulate "written" [list {*}[antsix::bench::source_ac] {*}$rc {*}[antsix::bench::response_lines response_c7]]]
    set names {f3db_mhz ripple_db atten500_db}
    expr {[antsix::bench::figures $plain $names] eq [antsix::bench::figures $written $names]}
} -result 1

test plots-1.3 {noise density file, white noise of the source resistors} -body {
    set text [simulate "noise" [list {*}[antsix::bench::source_ac] {*}$rc {*}[antsix::bench::noise_lines noise_density]]]
    set rows [antsix::bench::read_columns [file join $scratch noise_density] 2]
    # 4kTR of 400 ohm at 1 MHz, far below the pole: sqrt(4*1.380649e-23*300.15*400) = 2.5746 nV/sqrt(Hz)
    list [within [expr {1e9*[lindex $rows 0 1]}] 2.5746 0.01] [llength [antsix::bench::figures $text noise_mvrms]]
} -result {ok 2}

test plots-1.4 {step file of the stability bench settles at the step} -body {
    simulate "step" [list {*}[antsix::bench::source_step] {*}$rc {*}[antsix::bench::decay_lines step_c3]]
    set rows [antsix::plots::step_mv [antsix::bench::read_columns [file join $scratch step_c3] 2]]
    # 50 mV differential step, tau 0.64 ns, settled long before 60 ns
    set last [lindex $rows end]
    list [within [lindex $last 0] 60.0 0.01] [within [lindex $last 1] 50.0 0.01]
} -result {ok ok}

test plots-1.5 {one magnitude file for each code of the search} -body {
    file delete {*}[glob -nocomplain -directory $scratch magnitude_c*]
    set lines [list {*}[antsix::bench::source_ac] {*}$rc ".param vdd=1.8" \
        ".include [file join $root benches antsix_fixture.spice]" "vdd vdd 0 {vdd}" \
        "xtrim trim0 trim1 trim2 trim3 0 antsix_trim_drive code=6" \
        {*}[antsix::bench::search_lines {} [list "wrdata magnitude_c\$code gain"]]]
    simulate "search" $lines
    set cutoffs [lmap code $antsix::bench::codes {
        within [antsix::plots::cutoff_mhz [antsix::bench::read_columns [file join $scratch magnitude_c$code] 2]] 250.0 1.0
    }]
    lsort -unique $cutoffs
} -result ok

# readers

test plots-2.1 {columns of a wrdata file} -body {
    antsix::bench::read_columns [scratchFile good " 1.0e+06  2.5e-01 \n 2.0e+06 -1.0e-01 \n\n"] 2
} -result {{1.0e+06 2.5e-01} {2.0e+06 -1.0e-01}}

test plots-2.2 {wrong column count, a nan, too few rows and no file} -body {
    list [failure {antsix::bench::read_columns [scratchFile three "1 2 3\n4 5 6\n"] 2}] \
        [failure {antsix::bench::read_columns [scratchFile nan "1 2\n3 nan\n"] 2}] \
        [failure {antsix::bench::read_columns [scratchFile one "1 2\n"] 2}] \
        [failure {antsix::bench::read_columns [file join $scratch none] 2}]
} -match glob -result {{line 1 of */three has 3 columns, expected 2} {line 2 of */nan holds "nan", not a number} {*/one holds 1 rows of data} {*/none is missing}}

test plots-2.3 {cutoff of a response that never falls 3 dB} -body {
    failure {antsix::plots::cutoff_mhz {{1e6 0.0} {1e7 -1.0} {1e8 -2.9}}}
} -result {the response never falls 3 dB below its first point}

test plots-2.4 {cutoff interpolated in log frequency} -body {
    # -2 dB at 100 MHz and -4 dB at 400 MHz, so -3 dB at 200 MHz
    within [antsix::plots::cutoff_mhz {{1e6 0.5} {1e8 -1.5} {4e8 -3.5}}] 200.0 1e-9
} -result ok

test plots-2.5 {group delay of a pure delay across many phase wraps} -body {
    set rows {}
    for {set index 0} {$index <= 200} {incr index} {
        set frequency [expr {1e6*10**($index/100.0)}]
        set angle [expr {-2*acos(-1)*$frequency*2e-9}]
        lappend rows [list $frequency [expr {cos($angle)}] [expr {sin($angle)}]]
    }
    lsort -unique [lmap row [antsix::plots::group_delay $rows] {format %.6f [lindex $row 1]}]
} -result 2.000000

test plots-2.6 {section_370 netlist named in the log} -body {
    list [antsix::plots::source "section_370: extracted, the rest of each p-well junction added\ntrim_code = 7\n"] \
        [antsix::plots::source "section_370: schematic, estimated wire and well loads\n"] \
        [failure {antsix::plots::source "trim_code = 7\n"}] \
        [failure {antsix::plots::source "section_370: extracted, 1 fF\nsection_370: schematic, x\n"}]
} -result {{transistors, section_370 extracted and the other cells from their schematics} {transistors, every cell from its schematic} {the log names no single netlist of section_370} {the log names no single netlist of section_370}}

test plots-2.7 {model SNDR by level, lowest first} -body {
    antsix::plots::model_sndr "model_sndr_60_dbfs = 1.50\nmodel_sndr_0_dbfs = 61.20\nmodel_sndr_6_dbfs = 55.00\ndr_db = 61.20\n"
} -result {-60 1.50 -6 55.00 0 61.20}

test plots-2.8 {model log without SNDR, or one printed twice} -body {
    list [failure {antsix::plots::model_sndr "dr_db = 61.2\n"}] \
        [failure {antsix::plots::model_sndr "model_sndr_6_dbfs = 55.0\nmodel_sndr_6_dbfs = 54.0\n"}]
} -result {{the model bench printed 0 SNDR figures} {model_sndr_6_dbfs printed twice}}

test plots-2.9 {trim code out of range} -body {
    failure {antsix::plots::trim_code "trim_code = 16\n"}
} -result {trim_code = 16 is not a code}

test plots-2.10 {step measured from the level held before it} -body {
    lmap row [antsix::plots::step_mv {{5e-9 0.010} {19e-9 0.012} {2.2e-8 0.061} {3e-8 0.061}}] {
        lmap value $row {format %.3f $value}
    }
} -result {{-15.000 -1.000} {-1.000 1.000} {2.000 50.000} {10.000 50.000}}

test plots-2.11 {level names and amplitudes of the thd levels bench} -body {
    lmap level $antsix::levels::levels {
        list [antsix::levels::name $level] [antsix::levels::amplitude $level]
    }
} -result {{thd_20_dbfs 0.01} {thd_12_dbfs 0.0251189} {thd_6_dbfs 0.0501187} {thd_3_dbfs 0.0707946} {thd_0_dbfs 0.1}}

# missing inputs

test plots-3.1 {empty runs stop the generator with every input named} -body {
    set message [failure {antsix::plots::gather [file join $scratch runs] [file join $scratch levels] [file join $scratch production]}]
    set lines [split $message \n]
    list [lindex $lines 0] [llength $lines] [string match "*trim, tt: no run of bench trim at tt: *runs/spec/trim/tt is missing (make signoff, or PLOT_RUNS)" [lindex $lines 1]]
} -result {{inputs missing or unreadable, so no plot was drawn:} 22 1}

file delete -force $scratch
# wake-up traces

# wrdata rows at the bench's step: a 0.4 V differential tone on 0.8 V from 0 to span
proc toneRows {span} {
    set step $antsix::powerdown::sampleStep
    set rows {}
    for {set index 0} {$index*$step <= $span} {incr index} {
        set time [expr {$index*$step}]
        set tone [expr {0.2*sin(2*acos(-1)*40e6*$time)}]
        lappend rows [list $time [expr {0.8 + $tone}] $time [expr {0.8 - $tone}]]
    }
    return $rows
}

test plots-6.1 {wake traces: output in mV and common mode from the pd edge} -body {
    lassign [antsix::plots::wake_traces [toneRows 1.6e-6]] output common
    set levels [lmap point $common {lindex $point 1}]
    set peak [tcl::mathfunc::max {*}[lmap point $output {lindex $point 1}]]
    list [within [lindex $output 0 0] -0.1 1e-6] [within [lindex $output end 0] 1.2 1e-3] \
        [within $peak 400 1.0] [within [tcl::mathfunc::min {*}$levels] 0.8 1e-9] \
        [within [tcl::mathfunc::max {*}$levels] 0.8 1e-9] [within [lindex $common 0 0] -0.1 0.003]
} -result {ok ok ok ok ok ok}

test plots-6.2 {wake traces of a run that ends before the pd edge fail} -body {
    failure {antsix::plots::wake_traces [toneRows 0.05e-6]}
} -result {the wake-up data hold no samples around the pd edge}

cleanupTests
