# antsix section_370 as drawn against its schematic: f0 and Q at code 6, and the p-well junction at e

source [file join [file dirname [file normalize [info script]]] antsix_bench.tcl]

namespace eval antsix::section370 {
    variable schematicCells {
        build/xschem/antsix_biquad.spice
        cells/antsix_capbank.spice
        cells/antsix_section_370.spice
    }
    variable sharedCells {
        cells/antsix_outbuf.spice
        cells/antsix_bias.spice
        cells/antsix_iref.spice
        cells/antsix_loads.spice
        benches/antsix_fixture.spice
    }

    variable code 6
}

proc antsix::section370::Fail {message} {
    return -code error -errorcode {ANTSIX BENCH} $message
}

# extracted couplings

# A SPICE number with its scale letter. A trailing F after the scale is read
# as farads (17.2fF), while a lone F is femto, as SPICE reads it.
proc antsix::section370::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?$} $text -> number scale]} {
        Fail "capacitor value \"$text\" is not a number"
    }
    set factor 1.0
    if {$scale ne ""} {
        set factor [dict get $scales [string tolower $scale]]
    }
    return [expr {double($number) * $factor}]
}

# Sum of every capacitor between two nets, in farads, in either node order.
# With required 0, nets that share no capacitor give 0.
proc antsix::section370::capacitance {text net other {required 1}} {
    regsub -all {\n[ \t]*\+} $text " " text
    set wanted [lsort [list [string tolower $net] [string tolower $other]]]
    set total 0.0
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase {c*} [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4} {
            Fail "capacitor line \"[string trim $line]\" is not \"name node node value\""
        }
        lassign $words name first second value
        if {[lsort [list [string tolower $first] [string tolower $second]]] ne $wanted} {
            continue
        }
        set total [expr {$total + [spice_value $value]}]
        incr count
    }
    if {$count == 0} {
        if {!$required} {
            return 0.0
        }
        Fail "no capacitor between $net and $other in the extracted netlist"
    }
    if {$total <= 0} {
        Fail "capacitance between $net and $other is $total F"
    }
    return $total
}

# decks

# The section at the trim code, driven and loaded as in the block bench
proc antsix::section370::deck {title includes loads} {
    variable code
    set level [antsix::bench::tia_cm]
    set lines [list "* $title" ".include [antsix::bench::setting HEADER]"]
    foreach file $includes {
        lappend lines ".include $file"
    }
    lappend lines {} \
        ".param code=$code" \
        "vdd vdd 0 {vdd}" \
        "xiref iref vdd 0 antsix_iref_gen ptat=[antsix::bench::iref_ptat]" \
        "xbias iref vbn pd ref_int vdd 0 antsix_bias" \
        "xmode pd ref_int vdd 0 antsix_mode_drive" \
        "xtrim t0 t1 t2 t3 0 antsix_trim_drive code={code}" \
        "xdut inp inn op on vp vn ep en tp tn t0 t1 t2 t3 vbn vdd 0 antsix_section_370" \
        "xloads vp vn op on ep en tp tn vbn vdd 0 antsix_loads $loads" \
        "xload op on lp ln vbn pd vdd 0 antsix_outbuf" \
        "cloadp lp 0 0.5p" \
        "cloadn ln 0 0.5p" \
        "vsp sp 0 dc $level ac 0.5" \
        "vsn sn 0 dc $level ac 0.5 180" \
        "rsp sp inp 200" \
        "rsn sn inn 200"
    return $lines
}

# f0 at the -90 degree point of x, Q as |H(f0)| over |H(1 MHz)|, and the
# junction capacitor that antsix_loads put on ep
proc antsix::section370::control_lines {} {
    return {
        .control
        "set num_threads=1"
        "ac dec 100 1e6 3e9"
        "let response = v(op) - v(on)"
        "let magnitude = abs(response)"
        "let phase = 180/pi*cph(response)"
        "meas ac a0 find magnitude at=1e6"
        "meas ac f0 when phase=-90"
        "meas ac peak find magnitude when phase=-90"
        "let f0_mhz = f0/1e6"
        "let q = peak/a0"
        "let added_p_ff = @c.xloads.cjp[capacitance]*1e15"
        "let added_n_ff = @c.xloads.cjn[capacitance]*1e15"
        "print q f0_mhz added_p_ff added_n_ff"
        .endc
    }
}

proc antsix::section370::root_paths {files} {
    lmap file $files {file join $antsix::bench::root $file}
}

proc antsix::section370::extracted_deck {} {
    variable code
    variable sharedCells
    set includes [list [antsix::bench::setting NETLIST] [antsix::bench::wells370] {*}[root_paths $sharedCells]]
    set loads [antsix::bench::drawn370 given wire]
    return [list {*}[deck "antsix section_370 extracted, code $code" $includes $loads] {*}[control_lines]]
}

proc antsix::section370::schematic_deck {} {
    variable code
    variable schematicCells
    variable sharedCells
    set includes [root_paths [list {*}$schematicCells {*}$sharedCells]]
    set loads "wire=1"
    return [list {*}[deck "antsix section_370 schematic, code $code" $includes $loads] {*}[control_lines]]
}

# Wiring of the drawn section that the schematic estimates, on both sides.
# M2 of the p side has its drain on outn and its source on ep.
proc antsix::section370::couplings {} {
    return {
        vcp vss  vcn vss
        vcp sp   vcn sn
        vcp sn   vcn sp
        sp vss   sn vss
        sp vbn   sn vbn
        sp sn
        outn vss outp vss
        outn ep  outp en
        outp ep  outn en
        outp outn
        ep vdd   en vdd
    }
}

proc antsix::section370::shift_pct {extracted schematic} {
    if {$schematic <= 0} {
        Fail "schematic Q is $schematic"
    }
    return [expr {100.0 * ($extracted / $schematic - 1.0)}]
}

# bench

proc antsix::section370::run {} {
    cd [antsix::bench::setting DIR]
    puts [antsix::bench::conditions]

    set netlist [antsix::bench::netlist]
    if {![antsix::bench::section370_drawn $netlist]} {
        Fail "signoff supplied the schematic antsix_section_370, which this bench compares the drawing with"
    }
    foreach {net other} [couplings] {
        puts [format "c_%s_%s_ff = %.3f" $net $other [expr {1e15 * [capacitance $netlist $net $other 0]}]]
    }

    set figures {q f0_mhz added_p_ff added_n_ff}
    set extracted [antsix::bench::figures [antsix::bench::simulate q370_extracted [extracted_deck]] $figures]
    set schematic [antsix::bench::figures [antsix::bench::simulate q370_schematic [schematic_deck]] $figures]

    # The schematic deck adds the whole junction, the extracted one the junction less what
    # the wells include says Magic gave, which must be what the netlist holds.
    set given {}
    foreach side {p n} {
        set junction [dict get $schematic added_${side}_ff]
        set taken [expr {$junction - [dict get $extracted added_${side}_ff]}]
        set held [expr {1e15 * [capacitance $netlist e$side vdd]}]
        if {abs($taken - $held) > 0.01} {
            Fail [format "the wells include takes %.3f fF off e%s, where the netlist holds %.3f fF; make layout again" \
                $taken $side $held]
        }
        lappend given $taken
    }
    puts [format "extracted e to vdd: ep %.3f fF, en %.3f fF" {*}$given]

    set result [dict create \
        q_schematic [dict get $schematic q] \
        q_extracted [dict get $extracted q] \
        f0_schematic_mhz [dict get $schematic f0_mhz] \
        f0_extracted_mhz [dict get $extracted f0_mhz] \
        q_shift_pct [shift_pct [dict get $extracted q] [dict get $schematic q]] \
        junction_ff [dict get $schematic added_p_ff] \
        extracted_e_ff [expr {([lindex $given 0] + [lindex $given 1]) / 2.0}]]
    dict for {name value} $result {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {antsix::section370::run} message]} {
        puts stderr "antsix section_370: $message"
        exit 1
    }
    exit 0
}
