# antsix internal reference: start-up of antsix_iref from slow and fast supply ramps, in the whole macro

source [file join [file dirname [file normalize [info script]]] antsix_bench.tcl]

namespace eval antsix::reference {
    variable ramps {1e-6 100e-6}
    variable checkLevel 1.62
    variable checkDelay 10e-6
    variable settleSpan 2e-6
    variable runOn 5e-6

    # the output cascode of antsix_iref, whose drain current is the reference
    variable output xdut.xbias.xiref.xpco.msky130_fd_pr__pfet_01v8
}

proc antsix::reference::Fail {message} {
    return -code error -errorcode {ANTSIX BENCH} $message
}

# Every pin and input follows the supply as the chip's pads and TIA do, with ref_int high.
proc antsix::reference::circuit {ramp} {
    set level [antsix::bench::tia_cm]
    set lines [antsix::bench::includes "antsix reference start-up, [format %g [expr {$ramp*1e6}]] us supply ramp"]
    lappend lines {} \
        ".param code=6" \
        "vdd vdd 0 pwl(0 0 $ramp {vdd})" \
        {*}[antsix::bench::filter] \
        "xiref iref vdd 0 antsix_iref_gen ptat=[antsix::bench::iref_ptat]" \
        "xmode pd ref_int vdd 0 antsix_mode_drive internal=1"
    foreach bit {0 1 2 3} {
        set weight [expr {1 << $bit}]
        lappend lines \
            "etrim$bit level$bit 0 vdd 0 {floor(code/$weight)-2*floor(code/[expr {2*$weight}])}" \
            "rtrim$bit level$bit trim$bit 1k"
    }
    lappend lines \
        "ecmp sp 0 vdd 0 {$level/vdd}" \
        "ecmn sn 0 vdd 0 {$level/vdd}" \
        "rsp sp inp 200" \
        "rsn sn inn 200" \
        "cloadp outp 0 0.5p" \
        "cloadn outn 0 0.5p"
    return $lines
}

# Reference current at the check time against its settled value at the end, in percent
proc antsix::reference::ramp_run {ramp} {
    variable checkLevel
    variable checkDelay
    variable settleSpan
    variable runOn
    variable output

    set vdd [antsix::bench::setting VDD]
    if {![string is double -strict $vdd] || $vdd < $checkLevel} {
        Fail "SIGNOFF_VDD = $vdd, below the $checkLevel V that the check counts from"
    }
    set check [expr {$ramp*$checkLevel/$vdd + $checkDelay}]
    set end [expr {$check + $runOn}]
    set from [expr {$end - $settleSpan}]
    set step [expr {max($ramp/500.0, 20e-9)}]
    set name ramp_[format %g [expr {$ramp*1e6}]]us
    set text [antsix::bench::simulate $name [list {*}[circuit $ramp] \
        .control "set num_threads=1" "save @m.$output\[id\]" \
        "tran $step $end 0 $step" \
        "let current = abs(@m.$output\[id\])" \
        "meas tran settled avg current from=$from to=$end" \
        "meas tran checked find current at=$check" \
        "let iref_ua = 1e6*settled" \
        "print iref_ua" \
        "let error_pct = 100*abs(checked/max(settled, 1e-12) - 1)" \
        "print error_pct" .endc]]
    # A loop left at zero current has no settled value to compare with, so it reads as 100%.
    if {![regexp -line {^iref_ua\s*=\s*(\S+)$} $text -> settled] || ![string is double -strict $settled]} {
        Fail "the $name printed no settled current"
    }
    if {$settled < 1.0} {
        puts "antsix_iref never started after the $name: $settled uA"
        return [dict create iref_ua $settled error_pct 100.0]
    }
    return [antsix::bench::figures $text {iref_ua error_pct}]
}

proc antsix::reference::run {} {
    variable ramps
    cd [antsix::bench::setting DIR]
    puts "conditions: TIA common mode [antsix::bench::tia_cm] V, bias from antsix_iref, iref pin shunted"
    set worst 0.0
    foreach ramp $ramps {
        set figures [ramp_run $ramp]
        set label [format %g [expr {$ramp*1e6}]]
        puts "error_${label}us_pct = [dict get $figures error_pct]"
        puts "iref_${label}us_ua = [dict get $figures iref_ua]"
        set worst [expr {max($worst, [dict get $figures error_pct])}]
        if {$ramp == [lindex $ramps 0]} {
            set current [dict get $figures iref_ua]
        }
    }
    puts "ref_startup_pct = $worst"
    puts "iref_ua = $current"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {antsix::reference::run} message]} {
        puts stderr "antsix reference: $message"
        exit 1
    }
    exit 0
}
