# antsix section_370 bench: capacitors read from an extracted netlist, the decks, and f0 and Q

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases bench]
source [file join $root benches antsix_section_370.tcl]

close [file tempfile scratch antsix_section370]
file delete $scratch
file mkdir $scratch
set deckCount 0

proc caseText {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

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

proc femto {text net other} {
    expr {[antsix::bench::capacitance $text $net $other] * 1e15}
}

# Runs a script with the signoff settings given, and puts the old ones back
proc withSettings {settings script} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    dict for {name value} $settings {
        set ::env(SIGNOFF_$name) $value
    }
    catch {uplevel 1 $script} result options
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return -options $options $result
}

# values

test section370-1.1 {SPICE numbers with and without a scale} -body {
    lmap {text expected} {1.72022e-14 1.72022e-14 4.5f 4.5e-15 0.75fF 0.75e-15 250a 2.5e-16
            2.5p 2.5e-12 3F 3e-15 1meg 1e6 .5e-15 5e-16} {
        within [antsix::bench::spice_value $text] $expected [expr {1e-9 * $expected}]
    }
} -result {ok ok ok ok ok ok ok ok}

test section370-1.2 {a garbled number fails} -body {
    lmap text {1.72O22e-14 1.2.3 nan 17.2x {}} {
        failure {antsix::bench::spice_value $text}
    }
} -match glob -result {{*"1.72O22e-14" is not a number} {*"1.2.3"*} {*"nan"*} {*"17.2x"*} {*"" is not a number}}

# capacitors of the extracted netlist

test section370-2.1 {ep to vdd sums both node orders, suffixes and a continued line} -body {
    # 12 + 4.5 + 0.75 + 0.25 fF, while ep to vss and the nets xbiquad_ep and epx stay out
    within [femto [caseText section370_extracted.spice] ep vdd] 17.5 1e-6
} -result ok

test section370-2.2 {en to vdd, and the order of the nets asked does not matter} -body {
    set text [caseText section370_extracted.spice]
    # 17.1803 + 0.2 fF
    list [within [femto $text en vdd] 17.3803 1e-6] [within [femto $text vdd en] 17.3803 1e-6]
} -result {ok ok}

test section370-2.3 {the devices' own capacitors are not parasitics} -body {
    # the MIM unit between outp and xbank_b_b0p is an X line
    failure {antsix::bench::capacitance [caseText section370_extracted.spice] outp xbank_b_b0p}
} -result {no capacitor between outp and xbank_b_b0p in the extracted netlist}

test section370-2.4 {no capacitor from ep to vdd fails} -body {
    failure {antsix::bench::capacitance [caseText section370_no_ep.spice] ep vdd}
} -result {no capacitor between ep and vdd in the extracted netlist}

test section370-2.5 {a garbled value on ep fails} -body {
    failure {antsix::bench::capacitance [caseText section370_garbled.spice] ep vdd}
} -result {capacitor value "1.72O22e-14" is not a number}

test section370-2.6 {a capacitor line without its value fails} -body {
    failure {antsix::bench::capacitance "Cw13 ep vdd\nCw14 ep vdd 1f" ep vdd}
} -result {capacitor line "Cw13 ep vdd" is not "name node node value"}

test section370-2.7 {a capacitance that is not positive fails} -body {
    list [failure {antsix::bench::capacitance "Cw13 ep vdd 0" ep vdd}] \
        [failure {antsix::bench::capacitance "Cw13 ep vdd -17f" ep vdd}]
} -match glob -result {{capacitance between ep and vdd is 0.0 F} {capacitance between ep and vdd is -1.7e-14 F}}

test section370-2.8 {a missing netlist fails} -body {
    withSettings [list NETLIST [file join $cases no_such_netlist.spice]] {
        failure {antsix::bench::netlist}
    }
} -match glob -result {*no_such_netlist.spice can't be read}

test section370-2.9 {a coupling that may be absent reads 0, and a garbled one still fails} -body {
    list [antsix::bench::capacitance [caseText section370_extracted.spice] outp xbank_b_b0p 0] \
        [within [expr {1e15 * [antsix::bench::capacitance [caseText section370_extracted.spice] en vdd 0]}] 17.3803 1e-6] \
        [failure {antsix::bench::capacitance [caseText section370_garbled.spice] ep vdd 0}]
} -result {0.0 ok {capacitor value "1.72O22e-14" is not a number}}

# decks

test section370-3.1 {the extracted deck holds the extraction and takes off what it gave} -body {
    withSettings {HEADER /kit/header.spice NETLIST /run/cells.spice} {
        set deck [antsix::section370::extracted_deck 1.7191e-14]
    }
    list [lsearch -inline $deck {xloads *}] \
        [expr {".include /run/cells.spice" in $deck}] \
        [llength [lsearch -all $deck {*cells/antsix_section_370.spice}]]
} -result {{xloads vp vn op on ep en tp tn vbn vdd 0 antsix_loads wire=0 given=1.7191e-14} 1 0}

test section370-3.2 {the schematic deck has its own section, wire loads and the whole junction} -body {
    withSettings {HEADER /kit/header.spice NETLIST /run/cells.spice} {
        set deck [antsix::section370::schematic_deck]
    }
    list [lsearch -inline $deck {xloads *}] \
        [expr {".include /run/cells.spice" in $deck}] \
        [llength [lsearch -all $deck {.include *cells/antsix_section_370.spice}]] \
        [llength [lsearch -all $deck {.include *build/xschem/antsix_biquad.spice}]]
} -result {{xloads vp vn op on ep en tp tn vbn vdd 0 antsix_loads wire=1 given=0} 0 1 1}

test section370-3.3 {a deck outside signoff fails} -body {
    withSettings {} {
        failure {antsix::section370::schematic_deck}
    }
} -match glob -result {SIGNOFF_HEADER is not set*}

# f0 and Q

# Series RLC low-pass seen differentially on op and on, with a 12 fF junction
# in its own antsix_loads stand-in. At the -90 degree point |H| is exactly Q
# times its value at DC.
proc idealSection {f0 q} {
    set capacitance 1e-12
    set inductance [expr {1.0 / ((2 * acos(-1) * $f0)**2 * $capacitance)}]
    set resistance [expr {sqrt($inductance / $capacitance) / $q}]
    return [list \
        "vin drive 0 ac 1" \
        "rseries drive middle $resistance" \
        "lseries middle out $inductance" \
        "cshunt out 0 $capacitance" \
        "eop op 0 out 0 0.5" \
        "eon on 0 out 0 -0.5" \
        ".subckt junction_only ep" \
        "cjp ep 0 12f" \
        ".ends junction_only" \
        "xloads e junction_only" \
        "re e 0 1k"]
}

proc measureSection {f0 q} {
    set deck [file join $::scratch section_[incr ::deckCount].sp]
    set channel [open $deck w]
    puts $channel [join [list "* ideal section" {*}[idealSection $f0 $q] \
        {*}[antsix::section370::control_lines] .end] \n]
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} text]} {
        error "ngspice failed on the ideal section: $text"
    }
    antsix::bench::figures $text {q f0_mhz added_ff}
}

test section370-4.1 {f0, Q and the junction of an ideal section} -body {
    set result [measureSection 370e6 1.8]
    list [within [dict get $result f0_mhz] 370.0 0.5] [within [dict get $result q] 1.8 0.01] \
        [within [dict get $result added_ff] 12.0 1e-6]
} -result {ok ok ok}

test section370-4.2 {a lower Q and f0 read as such} -body {
    set result [measureSection 185e6 0.9]
    list [within [dict get $result f0_mhz] 185.0 0.25] [within [dict get $result q] 0.9 0.01]
} -result {ok ok}

test section370-4.3 {a response that never reaches -90 degrees fails} -body {
    # first-order low-pass at 370 MHz
    set circuit [list "vin drive 0 ac 1" "rseries drive out 430" "cshunt out 0 1p" \
        "eop op 0 out 0 0.5" "eon on 0 out 0 -0.5" \
        ".subckt junction_only ep" "cjp ep 0 12f" ".ends junction_only" \
        "xloads e junction_only" "re e 0 1k"]
    withSettings [list DIR $scratch] {
        failure {antsix::bench::simulate first_order [list "* first order" {*}$circuit {*}[antsix::section370::control_lines]]}
    }
} -match glob -result {ngspice on first_order: *}

test section370-4.4 {the shift is extracted over schematic, in percent} -body {
    list [within [antsix::section370::shift_pct 2.1 2.0] 5.0 1e-9] \
        [within [antsix::section370::shift_pct 1.9 2.0] -5.0 1e-9] \
        [failure {antsix::section370::shift_pct 2.0 0}]
} -result {ok ok {schematic Q is 0}}

file delete -force $scratch
cleanupTests

# the section_370 that the filter benches see

test section370-5.1 {capacitance at e is the mean of both sides} -body {
    # ep: 12 + 4.5 + 0.75 + 0.25 fF, en: 17.1803 + 0.2 fF
    within [expr {[antsix::bench::extracted_e [caseText section370_extracted.spice]] * 1e15}] 17.44015 1e-6
} -result ok

test section370-5.2 {a devices-only section is the schematic} -body {
    antsix::bench::extracted_e ".subckt antsix_section_370 inp inn outp outn vcp vcn ep en t0 t1 t2 t3 vbn vdd vss\nxbiquad inp inn outp outn vcp vcn ep en vbn vdd vss antsix_biquad\n.ends"
} -result {}

test section370-5.3 {a netlist without the section fails} -body {
    failure {antsix::bench::extracted_e ".subckt antsix_biquad a b\n.ends"}
} -result {the netlist holds no antsix_section_370}

test section370-5.4 {each watched device is a forward finger, found by its nets} -body {
    antsix::bench::watched370 [caseText section370_devices.spice]
} -result {xdut.xsection3.x2 nfet_01v8 xdut.xsection3.x3 nfet_01v8 xdut.xsection3.x5 nfet_01v8_lvt xdut.xsection3.x6 nfet_01v8_lvt xdut.xsection3.x9 nfet_01v8_lvt xdut.xsection3.x10 nfet_01v8_lvt}

test section370-5.5 {a device missing from the extraction fails} -body {
    failure {antsix::bench::watched370 [string map {"X6 vcn inn" "X6 vcn vcn"} [caseText section370_devices.spice]]}
} -result {the extracted antsix_section_370 has no nfet_01v8_lvt with drain vcn, gate inn and source sn}

test section370-5.6 {the schematic section is watched by its own device names} -body {
    lrange [antsix::bench::watched370 ".subckt antsix_section_370 a\nxbiquad a antsix_biquad\n.ends"] 0 3
} -result {xdut.xsection3.xbiquad.xtp nfet_01v8 xdut.xsection3.xbiquad.xtn nfet_01v8}
