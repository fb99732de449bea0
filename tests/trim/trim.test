# antsix trim procedure

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases trim]
set trimScript [file join $root trim antsix_trim.tcl]
source $trimScript

proc casePath {name} {
    file join $::cases $name
}

proc caseText {name} {
    set channel [open [casePath $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Returns "CAUSE: message" for a trim error, so a test can check both.
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned \"$message\""
    }
    set errorCode [dict get $options -errorcode]
    if {[lrange $errorCode 0 1] ne {ANTSIX TRIM}} {
        return "not a trim error ($errorCode): $message"
    }
    return "[lindex $errorCode 2]: $message"
}

proc fileFailure {name} {
    failure [list antsix::trim::pick_file [casePath $name]]
}

# Code nearest the target for a given measure, as a picking mistake would
# compute it; ties go to the lower code.
proc nearestCode {table target {measure {$gain250 - $gain25}}} {
    set best ""
    dict for {code gains} $table {
        lassign $gains gain25 gain250
        set distance [expr {abs([expr $measure] - $target)}]
        if {$best eq "" || $distance < $bestDistance} {
            set best $code
            set bestDistance $distance
        }
    }
    return $best
}

# parse

test trim-1.1 {parse returns codes 0 to 15 in code order} -body {
    dict keys [antsix::trim::parse [caseText monotonic_shuffled.csv]]
} -result {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test trim-1.2 {parse returns both gains of a code} -body {
    dict get [antsix::trim::parse [caseText monotonic_shuffled.csv]] 9
} -result {-0.02 -4.03}

test trim-1.3 {comments, blank lines, spaces, signs and exponents are accepted} -body {
    set table [antsix::trim::parse [caseText formatting.csv]]
    list [dict size $table] [dict get $table 3] [dict get $table 4]
} -result {16 {0.01 -1.96} {-0.01 -2.32}}

test trim-1.4 {a zero padded gain reads as decimal, not octal} -body {
    dict get [antsix::trim::parse [caseText formatting.csv]] 11
} -result {10.0 7.0}

test trim-1.5 {CRLF line ends give the same table} -body {
    set text [caseText formatting.csv]
    expr {[antsix::trim::parse [string map {\n \r\n} $text]] eq [antsix::trim::parse $text]}
} -result 1

# pick

test trim-2.1 {monotonic table, ascending rows} -body {
    antsix::trim::pick_file [casePath monotonic_ascending.csv]
} -result 6

test trim-2.2 {monotonic table, descending rows} -body {
    antsix::trim::pick_file [casePath monotonic_descending.csv]
} -result 6

test trim-2.3 {monotonic table, shuffled rows} -body {
    antsix::trim::pick_file [casePath monotonic_shuffled.csv]
} -result 6

test trim-2.4 {pick works on text as well as on a file} -body {
    antsix::trim::pick [caseText monotonic_shuffled.csv]
} -result 6

test trim-2.5 {pitfall table, ascending rows} -body {
    antsix::trim::pick_file [casePath pitfalls_ascending.csv]
} -result 9

test trim-2.6 {pitfall table, shuffled rows} -body {
    antsix::trim::pick_file [casePath pitfalls_shuffled.csv]
} -result 9

test trim-2.7 {pitfall table: sign, swap, scale and g250-only mistakes pick other codes} -body {
    set table [antsix::trim::parse [caseText pitfalls_shuffled.csv]]
    list \
        [nearestCode $table -3] \
        [nearestCode $table 3] \
        [nearestCode $table -3 {$gain25 - $gain250}] \
        [nearestCode $table -1.5] \
        [nearestCode $table -6] \
        [nearestCode $table -3 {$gain250}]
} -result {9 2 2 12 14 11}

test trim-2.8 {the formatting table picks code 11 only if 010 reads as ten} -body {
    antsix::trim::pick_file [casePath formatting.csv]
} -result 11

# ties

test trim-3.1 {exact tie, ascending rows: lower code wins} -body {
    antsix::trim::pick_file [casePath tie_ascending.csv]
} -result 5

test trim-3.2 {exact tie, descending rows: lower code wins} -body {
    antsix::trim::pick_file [casePath tie_descending.csv]
} -result 5

test trim-3.3 {the tie tables are exactly equal distances in binary} -body {
    set table [antsix::trim::parse [caseText tie_descending.csv]]
    lassign [dict get $table 5] low25 low250
    lassign [dict get $table 6] high25 high250
    list [expr {$low250 - $low25}] [expr {$high250 - $high25}]
} -result {-2.75 -3.25}

test trim-3.4 {tie in the table's decimals: lower code wins} -body {
    antsix::trim::pick_file [casePath tie_decimal.csv]
} -result 5

test trim-3.5 {the decimal tie favours the higher code after rounding} -body {
    set table [antsix::trim::parse [caseText tie_decimal.csv]]
    lassign [dict get $table 5] low25 low250
    lassign [dict get $table 6] high25 high250
    expr {abs(($high250 - $high25) + 3) < abs(($low250 - $low25) + 3)}
} -result 1

# cutoff window

test trim-4.1 {best code exactly 0.48 dB from -3 dB is accepted} -body {
    antsix::trim::pick_file [casePath window_edge.csv]
} -result 6

test trim-4.2 {best code 0.49 dB from -3 dB is rejected with code and distance} -body {
    fileFailure window_out.csv
} -match glob -result {RANGE: *best code 6 is 0.490 dB from -3 dB*cutoff window*}

# file errors

test trim-5.1 {missing file} -body {
    fileFailure no_such_table.csv
} -match glob -result {FILE: *no_such_table.csv*no such file*}

test trim-5.2 {directory instead of a file} -body {
    failure {antsix::trim::pick_file $::cases}
} -match glob -result {FILE: *is a directory*}

test trim-5.3 {empty file} -body {
    fileFailure empty.csv
} -match glob -result {EMPTY: *empty.csv: table is empty*}

test trim-5.4 {empty text} -body {
    failure {antsix::trim::parse "# comment only\n\n"}
} -match glob -result {EMPTY: table is empty*}

# header and row errors

test trim-6.1 {missing header} -body {
    fileFailure header_missing.csv
} -match glob -result {HEADER: *line 1: expected header*found "0,0.02,-0.93"}

test trim-6.2 {swapped gain columns in the header} -body {
    fileFailure header_swapped.csv
} -match glob -result {HEADER: *found "code,gain250_db,gain25_db"}

test trim-6.3 {header without rows} -body {
    fileFailure header_only.csv
} -match glob -result {ROWS: *0 data rows, expected 16*}

test trim-6.4 {15 rows} -body {
    fileFailure rows_15.csv
} -match glob -result {ROWS: *15 data rows, expected 16; missing code 7}

test trim-6.5 {17 rows} -body {
    fileFailure rows_17.csv
} -match glob -result {ROWS: *17 data rows, expected 16; code 3 appears on lines 5, 6}

test trim-6.6 {duplicate code in 16 rows} -body {
    fileFailure duplicate_code.csv
} -match glob -result {DUPLICATE: *code 7 appears on lines 9, 10; missing code 8}

test trim-6.7 {garbled line} -body {
    fileFailure columns_garbled.csv
} -match glob -result {COLUMNS: *line 11: expected 3 fields, found 2*}

# code errors

test trim-7.1 {hex code} -body {
    fileFailure code_hex.csv
} -match glob -result {CODE: *code "0x10" is not a plain decimal integer}

test trim-7.2 {zero padded code 010} -body {
    fileFailure code_zero_padded.csv
} -match glob -result {CODE: *code "010" is not a plain decimal integer}

test trim-7.3 {zero padded code 08} -body {
    fileFailure code_zero_padded_08.csv
} -match glob -result {CODE: *code "08" is not a plain decimal integer}

test trim-7.4 {code 16} -body {
    fileFailure code_out_of_range.csv
} -match glob -result {CODE: *code 16 is outside 0 to 15}

test trim-7.5 {signed code} -body {
    fileFailure code_signed.csv
} -match glob -result {CODE: *code "+3" is not*}

test trim-7.6 {space inside a code} -body {
    fileFailure code_inner_space.csv
} -match glob -result {CODE: *code "1 2" is not*}

# gain errors

test trim-8.1 {gain inf} -body {
    fileFailure gain_inf.csv
} -match glob -result {GAIN: *gain250_db "inf" is not a plain decimal number}

test trim-8.2 {gain Inf} -body {
    fileFailure gain_inf_capital.csv
} -match glob -result {GAIN: *gain25_db "Inf" is not*}

test trim-8.3 {gain nan} -body {
    fileFailure gain_nan.csv
} -match glob -result {GAIN: *gain25_db "nan" is not*}

test trim-8.4 {gain with a unit} -body {
    fileFailure gain_unit.csv
} -match glob -result {GAIN: *gain250_db "-3.0dB" is not*}

test trim-8.5 {empty gain field} -body {
    fileFailure gain_empty.csv
} -match glob -result {GAIN: *line 6: gain25_db "" is not*}

test trim-8.6 {hex gain} -body {
    fileFailure gain_hex.csv
} -match glob -result {GAIN: *gain250_db "0x10" is not*}

test trim-8.7 {gain beyond double range} -body {
    fileFailure gain_overflow.csv
} -match glob -result {GAIN: *gain250_db "-1e999" is too large*}

test trim-8.8 {text errors carry the same cause without a path} -body {
    failure {antsix::trim::pick [caseText gain_nan.csv]}
} -result {GAIN: line 5: gain25_db "nan" is not a plain decimal number}

# script mode

test trim-9.1 {script prints the code alone} -body {
    exec [info nameofexecutable] $trimScript [casePath monotonic_shuffled.csv]
} -result 6

test trim-9.2 {script exits 1 with the message on stderr} -body {
    set status [catch {
        exec [info nameofexecutable] $trimScript [casePath rows_15.csv]
    } message options]
    list $status [lindex [dict get $options -errorcode] 0] \
        [lindex [dict get $options -errorcode] 2] $message
} -match glob -result {1 CHILDSTATUS 1 {*rows_15.csv: table has 15 data rows*}}

test trim-9.3 {script without a table exits 1} -body {
    set status [catch {exec [info nameofexecutable] $trimScript} message options]
    list $status [lindex [dict get $options -errorcode] 2] $message
} -match glob -result {1 1 {usage: *}}

cleanupTests
