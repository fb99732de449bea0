# antsix crossings: corner params of the benches, bench logs and tables

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases bench]
source [file join $root benches crossings antsix_crossings.tcl]

close [file tempfile scratch antsix_crossings]
file delete $scratch
file mkdir $scratch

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

# Runs a script with SIGNOFF_<name> set to each value given, or unset for {}
proc withSetting {name value script} {
    set saved [array get ::env SIGNOFF_$name]
    unset -nocomplain ::env(SIGNOFF_$name)
    if {$value ne {}} {
        set ::env(SIGNOFF_$name) $value
    }
    set status [catch {uplevel 1 $script} result options]
    unset -nocomplain ::env(SIGNOFF_$name)
    array set ::env $saved
    return -options $options $result
}

set trim [caseText crossing_trim.log]
set thd [caseText crossing_thd.log]
set blocks [caseText crossing_blocks.log]

# corner params

test crossings-1.1 {the specification's values when no param is set} -body {
    withSetting TIA_CM {} {withSetting IREF_PTAT {} {antsix::bench::conditions}}
} -result {conditions: TIA common mode 0.9 V, iref PTAT, bias from the iref pin}

test crossings-1.2 {params of a crossing} -body {
    withSetting TIA_CM 0.85 {withSetting IREF_PTAT 0 {
        list [antsix::bench::conditions] [antsix::bench::source_ac] [antsix::bench::iref_ptat]
    }}
} -result {{conditions: TIA common mode 0.85 V, iref constant 10 uA, bias from the iref pin} {{vsp sp 0 dc 0.85 ac 0.5} {vsn sn 0 dc 0.85 ac 0.5 180} {rsp sp inp 200} {rsn sn inn 200}} 0}

test crossings-1.2.1 {the internal reference selected by a param} -body {
    withSetting REF_INT 1.0 {
        list [antsix::bench::conditions] [antsix::bench::ref_int] [antsix::bench::reference_nodeset]
    }
} -result {{conditions: TIA common mode 0.9 V, iref PTAT, bias from antsix_iref, iref pin shunted} 1 {{.nodeset v(xdut.xbias.xiref.ng)=0.55}}}

test crossings-1.2.2 {the iref pin without the param, and a garbled one} -body {
    list [withSetting REF_INT {} {list [antsix::bench::ref_int] [antsix::bench::reference_nodeset]}] \
        [withSetting REF_INT 2 {failure {antsix::bench::ref_int}}] \
        [withSetting REF_INT x {failure {antsix::bench::ref_int}}]
} -result {{0 {}} {SIGNOFF_REF_INT = 2; expected 0 (the iref pin) or 1 (antsix_iref)} {SIGNOFF_REF_INT = "x" is not a number}}

test crossings-1.3 {step source at another common mode} -body {
    withSetting TIA_CM 0.95 {lrange [antsix::bench::source_step] 0 1}
} -result {{vsp sp 0 dc 0.95 ac 0.5 pwl(0 0.95 20n 0.95 20.1n 0.975)} {vsn sn 0 dc 0.95 ac 0.5 180 pwl(0 0.95 20n 0.95 20.1n 0.9249999999999999)}}

test crossings-1.4 {garbled params} -body {
    list [withSetting TIA_CM " " {failure {antsix::bench::tia_cm}}] \
        [withSetting TIA_CM nan {failure {antsix::bench::tia_cm}}] \
        [withSetting IREF_PTAT 0.5 {failure {antsix::bench::iref_ptat}}] \
        [withSetting IREF_PTAT ptat {failure {antsix::bench::iref_ptat}}]
} -result {{SIGNOFF_TIA_CM = " " is not a number} {SIGNOFF_TIA_CM = "nan" is not a number} {SIGNOFF_IREF_PTAT = 0.5; expected 1 (PTAT) or 0 (constant 10 uA)} {SIGNOFF_IREF_PTAT = "ptat" is not a number}}

# bench logs

test crossings-2.1 {one line of the crossing table} -body {
    antsix::crossings::crossing_cells $trim $thd $blocks
} -result {7 -39.3 119 xsection1.xbiquad.xtp 255.8 0.38 30.2 0.67 1.04 1.85}

test crossings-2.2 {thd log without the device} -body {
    regsub -line {^least VDS.*$} $thd {} text
    failure {antsix::crossings::crossing_cells $trim $text $blocks}
} -result {the thd bench named no device with the least headroom}

test crossings-2.3 {blocks log that stopped early} -body {
    regsub {f0_370_c0.*} $blocks {} text
    failure {antsix::crossings::crossing_cells $trim $thd $text}
} -result {q_370_c6 was not printed}

test crossings-2.4 {log of a failed bench} -body {
    failure {antsix::crossings::crossing_cells "antsix bench: ngspice failed on search" $thd $blocks}
} -result {trim_code was not printed}

test crossings-2.5 {conditions of the run} -body {
    list [antsix::crossings::check_conditions $trim 0.9 {constant 10 uA}] \
        [failure {antsix::crossings::check_conditions $trim 0.9 PTAT}] \
        [failure {antsix::crossings::check_conditions "trim_code = 7" 0.9 PTAT}]
} -result {{} {the bench ran at "conditions: TIA common mode 0.9 V, iref constant 10 uA, bias from the iref pin", expected "conditions: TIA common mode 0.9 V, iref PTAT, bias from the iref pin"} {the bench printed 0 conditions lines, expected one}}

test crossings-2.6 {a run folder holds exactly one log of the bench} -body {
    set out [file join $scratch run]
    set first [failure {antsix::crossings::bench_log $out trim}]
    foreach corner {tt tt_temp_85.0} {
        file mkdir [file join $out spec trim $corner]
        set channel [open [file join $out spec trim $corner command.log] w]
        puts $channel "trim_code = 6"
        close $channel
    }
    set second [failure {antsix::crossings::bench_log $out trim}]
    file delete -force [file join $out spec trim tt]
    list $first $second [antsix::crossings::bench_log $out trim]
} -result [list "[file join $scratch run] holds 0 logs of bench trim, expected one" \
    "[file join $scratch run] holds 2 logs of bench trim, expected one" "trim_code = 6\n"]

test crossings-2.7 {code of a part the trim procedure rejects} -body {
    list [antsix::crossings::code_cell "trim_code = 4" 4] \
        [antsix::crossings::code_cell "trim: best code 0 is 0.754 dB from -3 dB, outside the 0.48 dB cutoff window; the part cannot be trimmed\ntrim_code = 0" 0]
} -result {4 {0 (rejected)}}

test crossings-2.8 {a rejected trim in the crossing table} -body {
    set text "trim: best code 7 is 0.6 dB from -3 dB, outside the 0.48 dB cutoff window; the part cannot be trimmed\n$trim"
    lindex [antsix::crossings::crossing_cells $text $thd $blocks] 0
} -result {7 (rejected)}

# tables

test crossings-3.1 {RST simple table} -body {
    antsix::crossings::table {{Crossing Code {THD dBc}} {{tt, -40 C} 6 -35.3} {{ff, R and MIM high} 12 -41.0}}
} -result {==================  ====  =======
Crossing            Code  THD dBc
==================  ====  =======
tt, -40 C           6     -35.3
ff, R and MIM high  12    -41.0
==================  ====  =======}

test crossings-3.2 {ragged table} -body {
    failure {antsix::crossings::table {{a b c} {1 2}}}
} -result {table row "1 2" has 2 cells, expected 3}

test crossings-3.3 {folder names of the crossings} -body {
    lmap {label corner at tia law} $antsix::crossings::crossings {antsix::crossings::slug $label}
} -result {tt_m40_c tt_85_c ss_1_62_v_85_c ff_1_62_v_m40_c ff_1_62_v_85_c ss_r_and_mim_low ff_r_and_mim_high tt_tia_at_0_85_v tt_tia_at_0_95_v slow_cold_tia_at_0_85_v slow_cold_tia_at_0_95_v tt_constant_iref_m40_c tt_constant_iref_85_c}

# circuit held still

test crossings-4.1 {files changed, added or gone between two snapshots} -body {
    antsix::crossings::changed {cells/a.spice 1 cells/b.spice 2 cells/d.spice 5} {cells/a.spice 1 cells/b.spice 3 cells/c.spice 4}
} -result {cells/b.spice cells/c.spice cells/d.spice}

test crossings-4.2 {a snapshot holds the cells, the netlisted biquad and the benches} -body {
    set keys [dict keys [antsix::crossings::snapshot]]
    lmap path {cells/antsix_capbank.spice benches/antsix_bench.tcl benches/antsix_fixture.spice} {expr {$path in $keys}}
} -result {1 1 1}

file delete -force $scratch
cleanupTests
