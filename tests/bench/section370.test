# antsix section_370 bench: couplings read from the extracted netlist, the decks, f0 and Q, and the devices watched

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases bench]
source [file join $root benches antsix_section_370.tcl]
set antsix::bench::wellsPath [file join $cases section370_wells.spice]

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
    expr {[antsix::section370::capacitance $text $net $other] * 1e15}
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
        within [antsix::section370::spice_value $text] $expected [expr {1e-9 * $expected}]
    }
} -result {ok ok ok ok ok ok ok ok}

test section370-1.2 {a garbled number fails} -body {
    lmap text {1.72O22e-14 1.2.3 nan 17.2x {}} {
        failure {antsix::section370::spice_value $text}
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
    failure {antsix::section370::capacitance [caseText section370_extracted.spice] outp xbank_b_b0p}
} -result {no capacitor between outp and xbank_b_b0p in the extracted netlist}

test section370-2.4 {no capacitor from ep to vdd fails} -body {
    failure {antsix::section370::capacitance [caseText section370_no_ep.spice] ep vdd}
} -result {no capacitor between ep and vdd in the extracted netlist}

test section370-2.5 {a garbled value on ep fails} -body {
    failure {antsix::section370::capacitance [caseText section370_garbled.spice] ep vdd}
} -result {capacitor value "1.72O22e-14" is not a number}

test section370-2.6 {a capacitor line without its value fails} -body {
    failure {antsix::section370::capacitance "Cw13 ep vdd\nCw14 ep vdd 1f" ep vdd}
} -result {capacitor line "Cw13 ep vdd" is not "name node node value"}

test section370-2.7 {a capacitance that is not positive fails} -body {
    list [failure {antsix::section370::capacitance "Cw13 ep vdd 0" ep vdd}] \
        [failure {antsix::section370::capacitance "Cw13 ep vdd -17f" ep vdd}]
} -match glob -result {{capacitance between ep and vdd is 0.0 F} {capacitance between ep and vdd is -1.7e-14 F}}

test section370-2.8 {a missing netlist fails} -body {
    withSettings [list NETLIST [file join $cases no_such_netlist.spice]] {
        failure {antsix::bench::netlist}
    }
} -match glob -result {*no_such_netlist.spice can't be read}

test section370-2.9 {a coupling that may be absent reads 0, and a garbled one still fails} -body {
    list [antsix::section370::capacitance [caseText section370_extracted.spice] outp xbank_b_b0p 0] \
        [within [expr {1e15 * [antsix::section370::capacitance [caseText section370_extracted.spice] en vdd 0]}] 17.3803 1e-6] \
        [failure {antsix::section370::capacitance [caseText section370_garbled.spice] ep vdd 0}]
} -result {0.0 ok {capacitor value "1.72O22e-14" is not a number}}

# decks

test section370-3.1 {the extracted deck holds the extraction and takes off what the wells include says} -body {
    withSettings {HEADER /kit/header.spice NETLIST /run/cells.spice} {
        set deck [antsix::section370::extracted_deck]
    }
    list [lsearch -inline $deck {xloads *}] \
        [expr {".include /run/cells.spice" in $deck}] \
        [expr {".include [file join $cases section370_wells.spice]" in $deck}] \
        [llength [lsearch -all $deck {*cells/antsix_section_370.spice}]]
} -result {{xloads vp vn op on ep en tp tn vbn vdd 0 antsix_loads givenp={antsix_section_370_ep_vdd} givenn={antsix_section_370_en_vdd} wire=0} 1 1 0}

test section370-3.2 {the schematic deck has its own section, wire loads and the whole junction} -body {
    withSettings {HEADER /kit/header.spice NETLIST /run/cells.spice} {
        set deck [antsix::section370::schematic_deck]
    }
    list [lsearch -inline $deck {xloads *}] \
        [expr {".include /run/cells.spice" in $deck}] \
        [llength [lsearch -all $deck {.include *cells/antsix_section_370.spice}]] \
        [llength [lsearch -all $deck {.include *build/xschem/antsix_biquad.spice}]]
} -result {{xloads vp vn op on ep en tp tn vbn vdd 0 antsix_loads wire=1} 0 1 1}

test section370-3.3 {a deck outside signoff fails} -body {
    withSettings {} {
        failure {antsix::section370::schematic_deck}
    }
} -match glob -result {SIGNOFF_HEADER is not set*}

# f0 and Q

# Series RLC low-pass seen differentially on op and on, with 12 and 10 fF junctions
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
        ".subckt junction_only ep en" \
        "cjp ep 0 12f" \
        "cjn en 0 10f" \
        ".ends junction_only" \
        "xloads ep en junction_only" \
        "rep ep 0 1k" \
        "ren en 0 1k"]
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
    antsix::bench::figures $text {q f0_mhz added_p_ff added_n_ff}
}

test section370-4.1 {f0, Q and the junctions of an ideal section} -body {
    set result [measureSection 370e6 1.8]
    list [within [dict get $result f0_mhz] 370.0 0.5] [within [dict get $result q] 1.8 0.01] \
        [within [dict get $result added_p_ff] 12.0 1e-6] [within [dict get $result added_n_ff] 10.0 1e-6]
} -result {ok ok ok ok}

test section370-4.2 {a lower Q and f0 read as such} -body {
    set result [measureSection 185e6 0.9]
    list [within [dict get $result f0_mhz] 185.0 0.25] [within [dict get $result q] 0.9 0.01]
} -result {ok ok}

test section370-4.3 {a response that never reaches -90 degrees fails} -body {
    # first-order low-pass at 370 MHz
    set circuit [list "vin drive 0 ac 1" "rseries drive out 430" "cshunt out 0 1p" \
        "eop op 0 out 0 0.5" "eon on 0 out 0 -0.5" \
        ".subckt junction_only ep en" "cjp ep 0 12f" "cjn en 0 10f" ".ends junction_only" \
        "xloads ep en junction_only" "rep ep 0 1k" "ren en 0 1k"]
    withSettings [list DIR $scratch] {
        failure {antsix::bench::simulate first_order [list "* first order" {*}$circuit {*}[antsix::section370::control_lines]]}
    }
} -match glob -result {ngspice on first_order: *}

test section370-4.4 {the shift is extracted over schematic, in percent} -body {
    list [within [antsix::section370::shift_pct 2.1 2.0] 5.0 1e-9] \
        [within [antsix::section370::shift_pct 1.9 2.0] -5.0 1e-9] \
        [failure {antsix::section370::shift_pct 2.0 0}]
} -result {ok ok {schematic Q is 0}}

# the section_370 that the filter benches see

test section370-5.1 {the extraction is the drawn section, a section that calls the biquad is not} -body {
    list [antsix::bench::section370_drawn [caseText section370_merged.spice]] \
        [antsix::bench::section370_drawn ".subckt antsix_section_370 a\nxbiquad a b antsix_biquad\n.ends"] \
        [antsix::bench::section370_drawn ".subckt antsix_section_370 a\nxbiquad a b antsix_biquad k=1.5\n.ends"]
} -result {1 0 0}

test section370-5.2 {a netlist without the section fails} -body {
    failure {antsix::bench::section370_drawn ".subckt antsix_biquad a b\n.ends"}
} -result {the netlist holds no antsix_section_370}

test section370-5.3 {the filter takes the wells include and no wire estimates with the drawn section} -body {
    set netlist [file join $scratch cells.spice]
    set channel [open $netlist w]
    puts $channel [caseText section370_merged.spice]
    close $channel
    withSettings [list NETLIST $netlist] {
        set lines [antsix::bench::filter]
    }
    list [lindex $lines 0] [lindex $lines 1]
} -result [list ".include [file join $cases section370_wells.spice]" "xdut inp inn outp outn iref trim0 trim1 trim2 trim3 pd ref_int vdd 0 antsix_filter given370p={antsix_section_370_ep_vdd} given370n={antsix_section_370_en_vdd} wire370=0"]

test section370-5.4 {a missing wells include fails} -body {
    set saved $antsix::bench::wellsPath
    set antsix::bench::wellsPath [file join $cases no_such_wells.spice]
    set message [failure {antsix::bench::wells370}]
    set antsix::bench::wellsPath $saved
    set message
} -match glob -result {*no_such_wells.spice is missing; make layout writes it with the extracted netlist}

test section370-5.5 {each watched device is one merged device, with the sign of its VDS} -body {
    antsix::bench::watched370 [caseText section370_merged.spice]
} -result {xdut.xsection3.xm0 nfet_01v8 1 xdut.xsection3.xm3 nfet_01v8 1 xdut.xsection3.xm1 nfet_01v8_lvt -1 xdut.xsection3.xm4 nfet_01v8_lvt 1 xdut.xsection3.xm2 nfet_01v8_lvt 1 xdut.xsection3.xm5 nfet_01v8_lvt 1}

test section370-5.6 {a device missing from the extraction fails} -body {
    failure {antsix::bench::watched370 [string map {"XM4 vcn inn" "XM4 vcn vcn"} [caseText section370_merged.spice]]}
} -result {the extracted antsix_section_370 has 0 nfet_01v8_lvt devices with gate inn between vcn and sn, expected one merged device}

test section370-5.7 {fingers that were not merged fail} -body {
    failure {antsix::bench::watched370 [caseText section370_devices.spice]}
} -result {the extracted antsix_section_370 has 2 nfet_01v8 devices with gate vbn between sp and vss, expected one merged device}

test section370-5.8 {the schematic section is watched by its own device names} -body {
    lrange [antsix::bench::watched370 ".subckt antsix_section_370 a\nxbiquad a antsix_biquad\n.ends"] 0 5
} -result {xdut.xsection3.xbiquad.xtp nfet_01v8 1 xdut.xsection3.xbiquad.xtn nfet_01v8 1}

# A BSIM4 stand-in for the kit's nfet, once forward and once turned, at the same bias
test section370-5.9 {a turned device reads the margin of the same device forward} -body {
    set circuit {
        ".subckt sky130_fd_pr__nfet_01v8 d g s b"
        "msky130_fd_pr__nfet_01v8 d g s b standin w=20u l=0.5u"
        ".ends sky130_fd_pr__nfet_01v8"
        ".model standin nmos level=54"
        "vg g 0 0.6"
        "vd d 0 0.5"
        "xdut.xforward d g 0 0 sky130_fd_pr__nfet_01v8"
        "xdut.xturned 0 g d 0 sky130_fd_pr__nfet_01v8"
        "voutp outp 0 sin(0.9 0.1 40meg)"
        "voutn outn 0 0.9"
        "routp outp 0 1k"
        "routn outn 0 1k"
    }
    set deck [file join $scratch turned.sp]
    set channel [open $deck w]
    puts $channel [join [list "* turned device" {*}$circuit \
        {*}[antsix::bench::thd_lines {xdut.xforward nfet_01v8 1 xdut.xturned nfet_01v8 -1 xdut.xturned nfet_01v8 1}] .end] \n]
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} text]} {
        error "ngspice failed on the turned device: $text"
    }
    set margins [lmap {- value} [regexp -all -inline -line {^margin \S+ = (\S+)$} $text] {set value}]
    lassign $margins forward turned unturned
    list [within $turned $forward 1e-9] [expr {$forward > 0.1 && $forward < 0.5}] [expr {$unturned < -0.5}]
} -result {ok 1 1}

file delete -force $scratch
cleanupTests
