# antsix cutoff trim: pick the code from the 25 MHz / 250 MHz gain table

namespace eval antsix::trim {
    variable header "code,gain25_db,gain250_db"
    variable codeCount 16
    variable targetDb -3.0
    variable windowDb 0.48

    # Table values are decimal with at most a few digits, so two distances that
    # are equal in the table can differ in the last bit after subtraction.
    # Differences below this are treated as equal, both for ties and at the
    # window edge.
    variable slackDb 1e-9

    namespace export parse nearest pick pick_file
}

proc antsix::trim::Fail {cause message} {
    return -code error -errorcode [list ANTSIX TRIM $cause] $message
}

proc antsix::trim::Code {field lineNumber} {
    variable codeCount

    if {![regexp {^(0|[1-9][0-9]*)$} $field]} {
        Fail CODE "line $lineNumber: code \"$field\" is not a plain decimal integer"
    }
    if {$field >= $codeCount} {
        Fail CODE "line $lineNumber: code $field is outside 0 to [expr {$codeCount - 1}]"
    }
    return $field
}

proc antsix::trim::Gain {field column lineNumber} {
    if {![regexp {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $field]} {
        Fail GAIN "line $lineNumber: $column \"$field\" is not a plain decimal number"
    }

    # scan reads 010 as ten, expr would read it as octal
    set value [scan $field %lf]
    if {abs($value) == Inf} {
        Fail GAIN "line $lineNumber: $column \"$field\" is too large for a double"
    }
    return $value
}

proc antsix::trim::parse {text} {
    variable header
    variable codeCount

    set headerLine 0
    set rows {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]

        # header
        if {!$headerLine} {
            if {[join $fields ,] ne $header} {
                Fail HEADER "line $lineNumber: expected header \"$header\", found \"$line\""
            }
            set headerLine $lineNumber
            continue
        }

        # data row
        if {[llength $fields] != 3} {
            Fail COLUMNS "line $lineNumber: expected 3 fields, found [llength $fields] in \"$line\""
        }
        lassign $fields code gain25 gain250
        lappend rows [list $lineNumber \
            [Code $code $lineNumber] \
            [Gain $gain25 gain25_db $lineNumber] \
            [Gain $gain250 gain250_db $lineNumber]]
    }

    if {!$headerLine} {
        Fail EMPTY "table is empty, no header and no rows"
    }

    # codes present
    set linesByCode [dict create]
    foreach row $rows {
        dict lappend linesByCode [lindex $row 1] [lindex $row 0]
    }
    set missing {}
    set problems {}
    for {set code 0} {$code < $codeCount} {incr code} {
        if {![dict exists $linesByCode $code]} {
            lappend missing $code
        } elseif {[llength [dict get $linesByCode $code]] > 1} {
            lappend problems "code $code appears on lines [join [dict get $linesByCode $code] {, }]"
        }
    }
    if {[llength $missing] == 1} {
        lappend problems "missing code $missing"
    } elseif {[llength $missing] > 1} {
        lappend problems "missing codes [join $missing {, }]"
    }

    # Every code is in range by now, so a table with the right row count can
    # only be wrong by repeating a code, which also leaves one out.
    if {[llength $rows] != $codeCount} {
        set message "table has [llength $rows] data rows, expected $codeCount"
        Fail ROWS [join [list $message {*}$problems] "; "]
    }
    if {[llength $problems]} {
        Fail DUPLICATE "repeated code: [join $problems {; }]"
    }

    # table in code order
    set table [dict create]
    foreach row [lsort -integer -index 1 $rows] {
        lassign $row lineNumber code gain25 gain250
        dict set table $code [list $gain25 $gain250]
    }
    return $table
}

proc antsix::trim::nearest {table} {
    variable targetDb
    variable slackDb

    # lower code on a tie
    set best ""
    dict for {code gains} $table {
        lassign $gains gain25 gain250
        set distance [expr {abs(($gain250 - $gain25) - $targetDb)}]
        if {$best eq "" || $distance < $bestDistance - $slackDb} {
            set best $code
            set bestDistance $distance
        }
    }
    return [list $best $bestDistance]
}

proc antsix::trim::pick {text} {
    variable targetDb
    variable windowDb
    variable slackDb

    lassign [nearest [parse $text]] best bestDistance

    # cutoff window
    if {$bestDistance > $windowDb + $slackDb} {
        Fail RANGE [format "best code %d is %.3f dB from %g dB, outside the %g dB cutoff window; the part cannot be trimmed" \
            $best $bestDistance $targetDb $windowDb]
    }
    return $best
}

proc antsix::trim::pick_file {path} {
    if {[file isdirectory $path]} {
        Fail FILE "$path: is a directory, not a trim table"
    }
    if {[catch {open $path r} channel]} {
        Fail FILE "cannot open trim table: $channel"
    }
    set status [catch {read $channel} text]
    close $channel
    if {$status} {
        Fail FILE "cannot read trim table $path: $text"
    }

    try {
        return [pick $text]
    } trap {ANTSIX TRIM} {message options} {
        return -code error -errorcode [dict get $options -errorcode] "$path: $message"
    }
}

# script mode
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh [file tail [info script]] TABLE.csv"
        exit 1
    }
    if {[catch {antsix::trim::pick_file [lindex $argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
    exit 0
}
