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
        cells/antsix_loads.spice
        benches/antsix_fixture.spice
    }

    variable code 6
}

proc antsix::section370::Fail {message} {
    return -code error -errorcode {ANTSIX BENCH} $message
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
        "xbias iref vbn 0 antsix_bias" \
        "xtrim t0 t1 t2 t3 0 antsix_trim_drive code={code}" \
        "xdut inp inn op on vp vn ep en tp tn t0 t1 t2 t3 vbn vdd 0 antsix_section_370" \
        "xloads vp vn op on ep en tp tn vbn vdd 0 antsix_loads $loads" \
        "xload op on lp ln vbn vdd 0 antsix_outbuf" \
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
        "let added_ff = @c.xloads.cjp[capacitance]*1e15"
        "print q f0_mhz added_ff"
        .endc
    }
}

proc antsix::section370::root_paths {files} {
    lmap file $files {file join $antsix::bench::root $file}
}

proc antsix::section370::extracted_deck {given} {
    variable code
    variable sharedCells
    set includes [list [antsix::bench::setting NETLIST] {*}[root_paths $sharedCells]]
    set loads "wire=0 given=$given"
    return [list {*}[deck "antsix section_370 extracted, code $code" $includes $loads] {*}[control_lines]]
}

proc antsix::section370::schematic_deck {} {
    variable code
    variable schematicCells
    variable sharedCells
    set includes [root_paths [list {*}$schematicCells {*}$sharedCells]]
    set loads "wire=1 given=0"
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

    # One given serves both sides in antsix_loads, so it takes their mean.
    set netlist [antsix::bench::netlist]
    set plus [antsix::bench::capacitance $netlist ep vdd]
    set minus [antsix::bench::capacitance $netlist en vdd]
    set given [expr {($plus + $minus) / 2.0}]
    puts [format "extracted e to vdd: ep %.3f fF, en %.3f fF" [expr {$plus * 1e15}] [expr {$minus * 1e15}]]

    foreach {net other} [couplings] {
        puts [format "c_%s_%s_ff = %.3f" $net $other [expr {1e15 * [antsix::bench::capacitance $netlist $net $other 0]}]]
    }

    set extracted [antsix::bench::figures \
        [antsix::bench::simulate q370_extracted [extracted_deck [format %.6g $given]]] {q f0_mhz added_ff}]
    set schematic [antsix::bench::figures \
        [antsix::bench::simulate q370_schematic [schematic_deck]] {q f0_mhz added_ff}]

    # The schematic deck adds the whole junction, the extracted one the junction less what Magic gave.
    set junction [dict get $schematic added_ff]
    set rest [expr {$junction - $given * 1e15}]
    if {abs([dict get $extracted added_ff] - $rest) > 0.01} {
        Fail "extracted deck added [dict get $extracted added_ff] fF at ep, expected $rest fF"
    }

    set result [dict create \
        q_schematic [dict get $schematic q] \
        q_extracted [dict get $extracted q] \
        f0_schematic_mhz [dict get $schematic f0_mhz] \
        f0_extracted_mhz [dict get $extracted f0_mhz] \
        q_shift_pct [shift_pct [dict get $extracted q] [dict get $schematic q]] \
        junction_ff $junction \
        extracted_e_ff [expr {$given * 1e15}]]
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
