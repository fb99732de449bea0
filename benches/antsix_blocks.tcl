# antsix block benches: each section with its real load, f0 and Q at codes 0, 6 and 15, and distortion at 40 MHz

source [file join [file dirname [file normalize [info script]]] antsix_bench.tcl]

namespace eval antsix::blocks {
    # section, its output nodes inside the deck, and the stage that loads it
    variable sections {
        195 {v(xdut.xp) v(xdut.xn)} "xload op on lp ln t0 t1 t2 t3 vbn vdd 0 antsix_section_262"
        262 {v(xdut.xp) v(xdut.xn)} "xload op on lp ln lvp lvn lep len lsp lsn t0 t1 t2 t3 vbn vdd 0 antsix_section_370"
        370 {v(op) v(on)} "xload op on lp ln vbn pd vdd 0 antsix_outbuf\ncloadp lp 0 0.5p\ncloadn ln 0 0.5p"
    }
}

# section_370 brings vc, e and the tail nodes out to its estimated loads
proc antsix::blocks::section {section} {
    if {$section == 370} {
        return [list "xdut inp inn op on vp vn ep en tp tn t0 t1 t2 t3 vbn vdd 0 antsix_section_370" \
            {*}[antsix::bench::loads370 "vp vn op on ep en tp tn"]]
    }
    return [list "xdut inp inn op on t0 t1 t2 t3 vbn vdd 0 antsix_section_$section"]
}

proc antsix::blocks::deck {section load} {
    set level [antsix::bench::tia_cm]
    set lines [antsix::bench::includes "antsix block bench, section $section"]
    lappend lines {} \
        ".param code=6" \
        "vdd vdd 0 {vdd}" \
        "xiref iref vdd 0 antsix_iref_gen ptat=[antsix::bench::iref_ptat]" \
        "xbias iref vbn pd ref_int vdd 0 antsix_bias" \
        "xmode pd ref_int vdd 0 antsix_mode_drive" \
        "xtrim t0 t1 t2 t3 0 antsix_trim_drive code={code}" \
        {*}[section $section] \
        $load \
        "vsp sp 0 dc $level ac 0.5 sin($level 0.1 40meg)" \
        "vsn sn 0 dc $level ac 0.5 180 sin($level -0.1 40meg)" \
        "rsp sp inp 200" \
        "rsn sn inn 200"
    return $lines
}

proc antsix::blocks::control {section nodes} {
    lassign $nodes plus minus
    set lines [list .control "set num_threads=1" \
        "foreach code 0 6 15" \
        "alterparam code=\$code" \
        reset \
        "ac dec 100 1e6 3e9" \
        "let response = $plus - $minus" \
        "let magnitude = abs(response)" \
        "let phase = 180/pi*cph(response)" \
        "meas ac a0 find magnitude at=1e6" \
        "meas ac f0 when phase=-90" \
        "meas ac peak find magnitude when phase=-90" \
        "let f0_mhz = f0/1e6" \
        "let q = peak/a0" \
        "echo \"f0_${section}_c\$code = \$&f0_mhz\"" \
        "echo \"q_${section}_c\$code = \$&q\"" \
        "echo \"a0_${section}_c\$code = \$&a0\"" \
        end \
        "alterparam code=6" \
        reset \
        "tran 20p 250n 150n 20p" \
        "let vsection = $plus - $minus" \
        {*}[antsix::bench::spectrum_lines vsection 40e6] \
        "echo \"thd_${section} = \$&thd_dbc\"" \
        .endc]
    return $lines
}

proc antsix::blocks::run {} {
    variable sections
    cd [antsix::bench::setting DIR]
    puts [antsix::bench::conditions]
    foreach {section nodes load} $sections {
        set text [antsix::bench::simulate block_$section [list {*}[deck $section $load] {*}[control $section $nodes]]]
        set names [list thd_$section]
        foreach code {0 6 15} {
            lappend names f0_${section}_c$code q_${section}_c$code a0_${section}_c$code
        }
        dict for {name value} [antsix::bench::figures $text $names] {
            puts "$name = $value"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {antsix::blocks::run} message]} {
        puts stderr "antsix blocks: $message"
        exit 1
    }
    exit 0
}
