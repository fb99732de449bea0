# antsix bank power-up measurement on ideal banks

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches antsix_powerup.tcl]

close [file tempfile scratch antsix_powerup]
file delete $scratch
file mkdir $scratch
set deckCount 0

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

# ideal banks

# 150 fF fixed and 20 fF units on each side, switches of 10 Ohm with a 1 V
# threshold (ngspice's own sw element is always off in AC, so the switches are
# B sources). Grounded: each unit switches to vss, gate against vss. Floating:
# one switch joins the two sides' units, gate against its own node, and only a
# 1 TOhm leak holds that node. The ramp lifts the node with its top plate to
# half the supply, so the switch powers up off, while .op puts the node at 0
# and the switch on.
proc idealSwitch {name from to gate source} {
    return "b$name $from $to i = v($from,$to)*(0.05*(1 + tanh((v($gate) - v($source) - 1.0)/0.01)) + 1e-12)"
}

proc idealBank {kind} {
    set lines [list ".subckt ideal_bank p n t0 t1 t2 t3 vss" \
        "cfp p vss 150f" \
        "cfn n vss 150f"]
    foreach bit {0 1 2 3} {
        set units [expr {1 << $bit}]
        lappend lines "cu${bit}p p b${bit}p [expr {20*$units}]f" "cu${bit}n n b${bit}n [expr {20*$units}]f"
        if {$kind eq "grounded"} {
            lappend lines [idealSwitch ${bit}p b${bit}p vss t$bit vss] [idealSwitch ${bit}n b${bit}n vss t$bit vss]
        } else {
            lappend lines [idealSwitch $bit b${bit}p b${bit}n t$bit b${bit}p] \
                "rleak${bit}p b${bit}p vss 1e12" "rleak${bit}n b${bit}n vss 1e12"
        }
    }
    lappend lines ".ends ideal_bank" "xbank p n t0 t1 t2 t3 0 ideal_bank"
    return $lines
}

proc runBank {kind} {
    set deck [file join $::scratch deck[incr ::deckCount].sp]
    set channel [open $deck w]
    puts $channel [join [list "* ideal bank, $kind" ".param vdd=1.8" {*}[idealBank $kind] \
        {*}[antsix::powerup::stimulus] {*}[antsix::powerup::control_lines] .end] \n]
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} text]} {
        error "ngspice failed on the $kind bank: $text"
    }
    return [antsix::powerup::rows $text $antsix::powerup::codes]
}

set grounded [runBank grounded]
set floating [runBank floating]

# known answers

test powerup-1.1 {grounded bank, AC and ramp both read the code} -body {
    # 150 fF + 6 * 20 fF on each side
    lassign [dict get $grounded 6] start settled acP acN tranP tranN
    lmap value [list $acP $acN $tranP $tranN] {within $value 270e-15 0.3e-15}
} -result {ok ok ok ok}

test powerup-1.2 {grounded bank, codes 0 and 15} -body {
    list {*}[lmap value [lrange [dict get $grounded 0] 2 end] {within $value 150e-15 0.2e-15}] \
        {*}[lmap value [lrange [dict get $grounded 15] 2 end] {within $value 450e-15 0.5e-15}]
} -result {ok ok ok ok ok ok ok ok}

test powerup-1.3 {grounded bank passes with no error} -body {
    lassign [antsix::powerup::worst_error $grounded 1.8] lsb percent
    list [within $lsb 0 0.01] [within $percent 0 0.05]
} -result {ok ok}

test powerup-1.4 {the supply starts at 0 and settles at 1.8 V} -body {
    lrange [dict get $grounded 9] 0 1
} -match regexp -result {^0(\.0+)?(e[+-]?0+)? 1\.8}

test powerup-2.1 {floating bank reads its code in AC and only the fixed part after the ramp} -body {
    lassign [dict get $floating 15] start settled acP acN tranP tranN
    list [within $acP 450e-15 0.5e-15] [within $acN 450e-15 0.5e-15] \
        [within $tranP 150e-15 0.2e-15] [within $tranN 150e-15 0.2e-15]
} -result {ok ok ok ok}

test powerup-2.2 {floating bank misses by 15 LSB at code 15, thirty times the limit} -body {
    lassign [antsix::powerup::worst_error $floating 1.8] lsb percent code
    # (150 - 450)/20 = -15 LSB, -300/450 = -66.67 %
    list [within $lsb -15.0 0.05] [within $percent -66.67 0.1] $code
} -result {ok ok 15}

test powerup-2.3 {floating bank misses by a whole LSB at code 1} -body {
    lassign [dict get $floating 1] start settled acP acN tranP tranN
    within [expr {($tranP - $acP)/20e-15}] -1.0 0.01
} -result ok

# rows of a log

set line6 "bank 6 0 1.8 2.7E-13 2.7E-13 2.6E-13 2.6E-13"

test powerup-3.1 {rows of a log} -body {
    antsix::powerup::rows "noise\n$line6\nbank 0 0 1.8 1.5E-13 1.5E-13 1.5E-13 1.5E-13\n" {0 6}
} -result {6 {0 1.8 2.7E-13 2.7E-13 2.6E-13 2.6E-13} 0 {0 1.8 1.5E-13 1.5E-13 1.5E-13 1.5E-13}}

test powerup-3.2 {missing code} -body {
    failure {antsix::powerup::rows $line6 {0 6}}
} -result {no bank line for code 0}

test powerup-3.3 {repeated code} -body {
    failure {antsix::powerup::rows "$line6\n$line6" {0 6}}
} -result {bank line for code 6 is unexpected or repeated}

test powerup-3.4 {empty values where a measure failed} -body {
    failure {antsix::powerup::rows "bank 6 0 1.8   2.6E-13 2.6E-13" {6}}
} -result {bank line "bank 6 0 1.8   2.6E-13 2.6E-13" has 6 fields, expected 8}

test powerup-3.5 {a value that is not a number} -body {
    failure {antsix::powerup::rows "bank 6 0 1.8 nan 2.7E-13 2.6E-13 2.6E-13" {6}}
} -result {bank line "bank 6 0 1.8 nan 2.7E-13 2.6E-13 2.6E-13" holds "nan", not a number}

test powerup-3.6 {a supply that does not start from 0} -body {
    set rows [dict replace $grounded 3 [lreplace [dict get $grounded 3] 0 0 0.9]]
    failure {antsix::powerup::worst_error $rows 1.8}
} -result {code 3: the supply starts at 0.9 V, not from 0}

test powerup-3.7 {no code 15 to size the LSB} -body {
    failure {antsix::powerup::worst_error [dict remove $grounded 15] 1.8}
} -result {code 15 is needed for the LSB and was not measured}

test powerup-3.8 {a bank whose codes add nothing} -body {
    set rows [dict replace $grounded 15 [dict get $grounded 0]]
    failure {antsix::powerup::worst_error $rows 1.8}
} -match glob -result {code *: side p reads * F in AC with an LSB of 0.0 F}

# bank sizes from the section

set section {
* section
.subckt antsix_section_370 inp inn outp outn t0 t1 t2 t3 vbn vdd vss
xbank_a vcp vcn t0 t1 t2 t3 vss antsix_capbank wf=9.33 lf=9.33 wu=3.83 lu=3.83
XBANK_B outp outn t0 t1 t2 t3 vss antsix_capbank wf=8.45 lf=8.45
+ wu=3.14 lu=3.14
.ends antsix_section_370
}

test powerup-4.1 {sizes of one bank, continuation line joined} -body {
    antsix::powerup::bank_sizes $section xbank_b
} -result {wf=8.45 lf=8.45 wu=3.14 lu=3.14}

test powerup-4.2 {missing bank} -body {
    failure {antsix::powerup::bank_sizes $section xbank_c}
} -result {xbank_c appears 0 times in the section, expected once}

test powerup-4.3 {bank of another cell} -body {
    failure {antsix::powerup::bank_sizes "xbank_b p n t0 t1 t2 t3 vss other_bank wf=1" xbank_b}
} -result {xbank_b is not an antsix_capbank}

test powerup-4.4 {bank given twice} -body {
    failure {antsix::powerup::bank_sizes "$section\nxbank_b p n t0 t1 t2 t3 vss antsix_capbank" xbank_b}
} -result {xbank_b appears 2 times in the section, expected once}

test powerup-4.5 {the section of the project names its CB bank} -body {
    llength [antsix::powerup::bank_sizes [read [set channel [open [file join $root cells antsix_section_370.spice]]]][close $channel] xbank_b]
} -match regexp -result {^[1-9]}

file delete -force $scratch
cleanupTests
