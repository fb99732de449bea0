# antsix bank power-up: section_370's CB bank after a supply ramp, against the same code at its settled bias

source [file join [file dirname [file normalize [info script]]] antsix_bench.tcl]

namespace eval antsix::powerup {
    variable section cells/antsix_section_370.spice
    variable instance xbank_b
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # The supply ramps over 1 us and settles for 1 us. Each side then moves by
    # 10 mV in 10 ns, and the current over the middle 6 ns gives the capacitance.
    variable rampEnd 1u
    variable restStart 1.9u
    variable slopeStart 2u
    variable slopeEnd 2.01u
    variable windowStart 2.002u
    variable windowEnd 2.008u
    variable stepVolts 10m
    variable probeHz 10e6
}

proc antsix::powerup::Fail {message} {
    return -code error -errorcode {ANTSIX BENCH} $message
}

# Instance parameters of one bank in a section netlist, continuation lines joined
proc antsix::powerup::bank_sizes {text instance} {
    regsub -all {\n\+} $text " " text
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $instance]} {
            lappend found $words
        }
    }
    if {[llength $found] != 1} {
        Fail "$instance appears [llength $found] times in the section, expected once"
    }

    set words [lindex $found 0]
    set cell [lsearch -exact -nocase $words antsix_capbank]
    if {$cell < 0} {
        Fail "$instance is not an antsix_capbank"
    }
    set sizes [lrange $words [expr {$cell + 1}] end]
    foreach size $sizes {
        if {![regexp {^\w+=\S+$} $size]} {
            Fail "$instance has \"$size\" where a size was expected"
        }
    }
    return $sizes
}

proc antsix::powerup::bank_line {} {
    variable section
    variable instance
    set text [antsix::bench::read_text [file join $antsix::bench::root $section] "can't be read"]
    return "xbank p n t0 t1 t2 t3 0 antsix_capbank [join [bank_sizes $text $instance]]"
}

# supply ramp, pad drivers of the trim pins, and the bias of both nodes
proc antsix::powerup::stimulus {} {
    variable rampEnd
    variable slopeStart
    variable slopeEnd
    variable stepVolts
    # AC solves its operating point at the dc value, while the transient
    # starts from the pwl at time 0, so one source serves both.
    set lines [list ".param code=6" \
        "vdd vdd 0 dc {vdd} pwl(0 0 $rampEnd {vdd})"]
    foreach bit {0 1 2 3} {
        set weight [expr {1 << $bit}]
        lappend lines \
            "etrim$bit level$bit 0 vdd 0 {floor(code/$weight)-2*floor(code/[expr {2*$weight}])}" \
            "rtrim$bit level$bit t$bit 1k"
    }
    lappend lines \
        "ebiasp biasp 0 vdd 0 0.5" \
        "ebiasn biasn 0 vdd 0 0.5" \
        "vmovep p biasp dc 0 ac 1 pwl(0 0 $slopeStart 0 $slopeEnd $stepVolts)" \
        "vmoven n biasn dc 0 ac 1 180 pwl(0 0 $slopeStart 0 $slopeEnd -$stepVolts)"
    return $lines
}

proc antsix::powerup::control_lines {} {
    variable codes
    variable restStart
    variable slopeStart
    variable windowStart
    variable windowEnd
    variable probeHz

    set lines [list .control "set num_threads=1" \
        "foreach code $codes" \
        "alterparam code=\$code" \
        reset \
        "ac lin 1 $probeHz $probeHz"]
    foreach side {p n} {
        lappend lines "let ac_$side = -imag(i(vmove$side)/(v($side)-v(bias$side)))/(2*pi*$probeHz)" \
            "set ac_$side = \"\$&ac_$side\""
    }
    lappend lines \
        "tran 0.1n $windowEnd 0 1n" \
        "meas tran start_vdd find v(vdd) at=0" \
        "meas tran settled_vdd find v(vdd) at=$slopeStart"
    foreach side {p n} {
        lappend lines \
            "let move_$side = v($side)-v(bias$side)" \
            "meas tran rest_$side avg i(vmove$side) from=$restStart to=$slopeStart" \
            "meas tran current_$side avg i(vmove$side) from=$windowStart to=$windowEnd" \
            "meas tran early_$side find move_$side at=$windowStart" \
            "meas tran late_$side find move_$side at=$windowEnd" \
            "let tran_$side = -(current_$side - rest_$side)*($windowEnd - $windowStart)/(late_$side - early_$side)"
    }
    lappend lines \
        {echo "bank $code $&start_vdd $&settled_vdd $ac_p $ac_n $&tran_p $&tran_n"} \
        end .endc
    return $lines
}

# One row per code: start and settled supply, then both sides' capacitance in AC and after the ramp
proc antsix::powerup::rows {text codes} {
    set rows [dict create]
    foreach line [split $text \n] {
        if {![regexp {^bank\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            Fail "bank line \"$line\" has [llength $fields] fields, expected 8"
        }
        set code [lindex $fields 1]
        if {$code ni $codes || [dict exists $rows $code]} {
            Fail "bank line for code $code is unexpected or repeated"
        }
        set values [lrange $fields 2 end]
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                Fail "bank line \"$line\" holds \"$value\", not a number"
            }
        }
        dict set rows $code $values
    }
    foreach code $codes {
        if {![dict exists $rows $code]} {
            Fail "no bank line for code $code"
        }
    }
    return $rows
}

# Worst error of the capacitance after the ramp against AC, in LSB units of
# that side's AC (codes 15 and 0), with the percent, the code and the side.
proc antsix::powerup::worst_error {rows vdd} {
    foreach code {0 15} {
        if {![dict exists $rows $code]} {
            Fail "code $code is needed for the LSB and was not measured"
        }
    }
    set worst ""
    dict for {code values} $rows {
        lassign $values start settled
        if {abs($start) > 0.01*$vdd} {
            Fail "code $code: the supply starts at $start V, not from 0"
        }
        if {abs($settled - $vdd) > 0.001*$vdd} {
            Fail "code $code: the supply settles at $settled V, expected $vdd V"
        }
        foreach side {p n} index {2 3} {
            set reference [lindex $values $index]
            set measured [lindex $values [expr {$index + 2}]]
            set lsb [expr {([lindex [dict get $rows 15] $index] - [lindex [dict get $rows 0] $index])/15.0}]
            if {$reference <= 0 || $lsb <= 0} {
                Fail "code $code: side $side reads $reference F in AC with an LSB of $lsb F"
            }
            set error [expr {($measured - $reference)/$lsb}]
            if {$worst eq "" || abs($error) > abs($worst)} {
                set worst $error
                set where [list [expr {100.0*($measured - $reference)/$reference}] $code $side $reference $measured]
            }
        }
    }
    return [list $worst {*}$where]
}

proc antsix::powerup::run {} {
    variable codes
    set vdd [antsix::bench::setting VDD]
    cd [antsix::bench::setting DIR]

    set lines [list "* antsix bank power-up, section_370 CB" \
        ".include [antsix::bench::setting HEADER]" \
        ".include [antsix::bench::setting NETLIST]" \
        {} [bank_line] {*}[stimulus] {*}[control_lines]]
    set text [antsix::bench::simulate powerup $lines]
    set rows [rows $text $codes]

    lassign [worst_error $rows $vdd] worst percent code side reference measured
    puts "worst at code $code, side $side: [format %.2f [expr {1e15*$measured}]] fF after the ramp, [format %.2f [expr {1e15*$reference}]] fF in AC"
    puts "cap_error_pct = [format %.3f $percent]"
    puts "cap_error_lsb = [format %.4f $worst]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {antsix::powerup::run} message]} {
        puts stderr "antsix powerup: $message"
        exit 1
    }
    exit 0
}
