# antsix power-down: supply current and output leakage in power-down, wake-up in both reference modes, mode changes

source [file join [file dirname [file normalize [info script]]] antsix_bench.tcl]

namespace eval antsix::powerdown {
    # wake-up: pd falls at wakeAt and the run goes on for wakeSpan, the last
    # settleSpan of which gives the settled tone and common mode
    variable wakeAt 200e-9
    variable wakeSpan 2.5e-6
    variable settleSpan 100e-9
    variable sampleStep 0.1e-9
    variable toneHz 40e6
    variable windowStep 2.5e-9
    variable amplitudeTolerance 0.01
    variable commonTolerance 0.005

    # mode changes: pd rises, ref_int changes under pd, pd falls, and each wake runs
    # until the next pd or toggleEnd
    variable toggleEvents {
        0.3e-6 pd 1
        0.6e-6 ref_int 1
        0.9e-6 pd 0
        3.4e-6 pd 1
        3.7e-6 ref_int 0
        4.0e-6 pd 0
    }
    variable toggleEnd 6.5e-6
    variable wakeLimit 1e-6

    # power-down: static runs, outputs free and then held at each rail
    variable staticSpan 0.5e-6
    variable staticWindow 0.1e-6
    variable edge 1e-9
}

proc antsix::powerdown::Fail {message} {
    return -code error -errorcode {ANTSIX BENCH} $message
}

# A pwl through the pad driver's 1 kOhm, from a list of times and logic levels
proc antsix::powerdown::pin {name steps} {
    variable edge
    set points [list 0 "{vdd*[lindex $steps 1]}"]
    set level [lindex $steps 1]
    foreach {time next} [lrange $steps 2 end] {
        lappend points $time "{vdd*$level}" [format %.6g [expr {$time + $edge}]] "{vdd*$next}"
        set level $next
    }
    return [list "v$name level$name 0 pwl([join $points { }])" "r$name level$name $name 1k"]
}

# The macro on its own supply node, so that vmacro carries its current alone
proc antsix::powerdown::circuit {title pins stimulus {outputs {}}} {
    if {![llength $outputs]} {
        set outputs [list "cloadp outp 0 0.5p" "cloadn outn 0 0.5p"]
    }
    set lines [antsix::bench::includes $title]
    lappend lines {} \
        ".param code=6" \
        "vdd vdd 0 {vdd}" \
        "vmacro vdd vdda 0" \
        {*}[antsix::bench::filter vdda] \
        "xiref iref vdd 0 antsix_iref_gen ptat=[antsix::bench::iref_ptat]" \
        "xtrim trim0 trim1 trim2 trim3 0 antsix_trim_drive code={code}" \
        {*}$pins \
        {*}$outputs \
        {*}$stimulus
    return $lines
}

proc antsix::powerdown::idle_inputs {} {
    set level [antsix::bench::tia_cm]
    return [list "vsp sp 0 dc $level" "vsn sn 0 dc $level" "rsp sp inp 200" "rsn sn inn 200"]
}

# Largest magnitude of a list of figures
proc antsix::powerdown::largest {values} {
    if {![llength $values]} {
        Fail "no figure to take the largest of"
    }
    set worst 0.0
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            Fail "\"$value\" is not a number"
        }
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# power-down current and output leakage

# Supply current with pd high and every input idle, in uA
proc antsix::powerdown::supply_current {internal} {
    variable staticSpan
    variable staticWindow
    set pins [list {*}[pin pd {0 1}] {*}[pin ref_int [list 0 $internal]]]
    set from [expr {$staticSpan - $staticWindow}]
    set text [antsix::bench::simulate pd_current_ref$internal [list \
        {*}[circuit "antsix power-down current, ref_int $internal" $pins [idle_inputs]] \
        .control "set num_threads=1" "save i(vmacro)" \
        "tran 1n $staticSpan" \
        "meas tran supply avg i(vmacro) from=$from to=$staticSpan" \
        "let pd_current_ua = 1e6*supply" \
        "print pd_current_ua" .endc]]
    dict get [antsix::bench::figures $text pd_current_ua] pd_current_ua
}

# Current into each output, held at 0 V and then at vdd in power-down, in uA
proc antsix::powerdown::leakage {} {
    variable staticSpan
    variable staticWindow
    set rise [expr {$staticSpan + 1e-9}]
    set end [expr {2*$staticSpan}]
    set outputs {}
    foreach side {p n} {
        lappend outputs "vhold$side out$side 0 pwl(0 0 $staticSpan 0 $rise {vdd})" "cload$side out$side 0 0.5p"
    }
    set pins [list {*}[pin pd {0 1}] {*}[pin ref_int {0 0}]]
    set lines [list {*}[circuit "antsix output leakage in power-down" $pins [idle_inputs] $outputs] \
        .control "set num_threads=1" "save i(vholdp) i(vholdn)" "tran 1n $end"]
    set names {}
    foreach {window from to} [list low [expr {$staticSpan - $staticWindow}] $staticSpan \
            high [expr {$end - $staticWindow}] $end] {
        foreach side {p n} {
            set name leak_${side}_$window
            lappend lines "meas tran $name avg i(vhold$side) from=$from to=$to" \
                "let ${name}_ua = -1e6*$name" "print ${name}_ua"
            lappend names ${name}_ua
        }
    }
    lappend lines .endc
    set figures [antsix::bench::figures [antsix::bench::simulate leakage $lines] $names]
    dict for {name value} $figures {
        puts "$name = $value"
    }
    largest [dict values $figures]
}

# wake-up

# Amplitude of the tone and mean over samples from first to last, both included
proc antsix::powerdown::tone {times values first last} {
    variable toneHz
    set re 0.0
    set im 0.0
    set sum 0.0
    set count [expr {$last - $first + 1}]
    for {set index $first} {$index <= $last} {incr index} {
        set value [lindex $values $index]
        set phase [expr {2*acos(-1)*$toneHz*[lindex $times $index]}]
        set re [expr {$re + $value*cos($phase)}]
        set im [expr {$im + $value*sin($phase)}]
        set sum [expr {$sum + $value}]
    }
    return [list [expr {2.0*hypot($re, $im)/$count}] [expr {$sum/$count}]]
}

# Time from the pd edge until every one-period window of the output holds the
# settled tone within the amplitude tolerance and the settled common mode
# within its own. The settled values come from the run's last settleSpan.
proc antsix::powerdown::wake_time {rows} {
    variable wakeAt
    variable sampleStep
    variable toneHz
    variable windowStep
    variable settleSpan
    variable amplitudeTolerance
    variable commonTolerance

    set times {}
    set difference {}
    set common {}
    foreach row $rows {
        lassign $row time plus - minus
        lappend times $time
        lappend difference [expr {$plus - $minus}]
        lappend common [expr {($plus + $minus)/2.0}]
    }
    set last [expr {[llength $times] - 1}]
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {abs($span/$sampleStep - $last) > 0.5} {
        Fail "the wake-up data holds [llength $times] samples over $span s, not one each $sampleStep s"
    }

    set period [expr {int(round(1.0/$toneHz/$sampleStep))}]
    set settle [expr {int(round($settleSpan/$sampleStep))}]
    lassign [tone $times $difference [expr {$last - $settle + 1}] $last] amplitude -
    lassign [tone $times $common [expr {$last - $settle + 1}] $last] - level
    if {$amplitude < 0.01} {
        Fail "the settled tone is [format %.4f $amplitude] V, so the outputs never woke"
    }

    set step [expr {int(round($windowStep/$sampleStep))}]
    set edgeIndex [expr {int(round($wakeAt/$sampleStep))}]
    set latest ""
    set asleep 0
    for {set first 0} {$first + $period - 1 <= $last - $settle} {incr first $step} {
        set final [expr {$first + $period - 1}]
        lassign [tone $times $difference $first $final] windowAmplitude -
        lassign [tone $times $common $first $final] - windowLevel
        set settled [expr {abs($windowAmplitude/$amplitude - 1.0) <= $amplitudeTolerance
            && abs($windowLevel - $level) <= $commonTolerance}]
        if {$final < $edgeIndex && !$settled} {
            set asleep 1
        }
        if {!$settled} {
            set latest [lindex $times $final]
        }
    }
    if {!$asleep} {
        Fail "the outputs carried the settled tone before pd fell"
    }
    puts "settled tone [format %.4f $amplitude] V, common mode [format %.4f $level] V"
    return [expr {$latest - $wakeAt}]
}

proc antsix::powerdown::wake {internal} {
    variable wakeAt
    variable wakeSpan
    variable sampleStep
    set end [expr {$wakeAt + $wakeSpan}]
    set pins [list {*}[pin pd [list 0 1 $wakeAt 0]] {*}[pin ref_int [list 0 $internal]]]
    set data wake_ref$internal.dat
    antsix::bench::simulate wake_ref$internal [list \
        {*}[circuit "antsix wake-up, ref_int $internal" $pins [antsix::bench::source_tone 0.1]] \
        .control "set num_threads=1" "save v(outp) v(outn)" \
        "tran $sampleStep $end 0 [expr {2*$sampleStep}]" \
        "linearize v(outp) v(outn)" \
        "wrdata $data v(outp) v(outn)" .endc]
    wake_time [antsix::bench::read_columns [file join [antsix::bench::setting DIR] $data] 4]
}

# mode changes

# The six tails, as ngspice names their devices
proc antsix::powerdown::tails {} {
    set devices {}
    foreach section {1 2} {
        foreach side {tp tn} {
            lappend devices xdut.xsection$section.xbiquad.x$side nfet_01v8 1
        }
    }
    foreach {device model sign} [antsix::bench::watched370 [antsix::bench::netlist]] {
        if {$model eq "nfet_01v8"} {
            lappend devices $device $model $sign
        }
    }
    if {[llength $devices] != 18} {
        Fail "found [expr {[llength $devices] / 3}] tails, expected 6"
    }
    return $devices
}

# Output common mode after each wake against the settled value of that mode,
# and the largest tail current over its settled value at any time
proc antsix::powerdown::toggle {} {
    variable toggleEvents
    variable toggleEnd
    variable settleSpan
    variable wakeLimit

    set pd {0 0}
    set ref_int {0 0}
    foreach {time name level} $toggleEvents {
        lappend $name $time $level
    }
    set pins [list {*}[pin pd $pd] {*}[pin ref_int $ref_int]]

    # settled windows: before the first pd, and before each later pd or the end
    set wakes {}
    foreach {time name level} $toggleEvents {
        if {$name eq "pd" && $level == 0} {
            lappend wakes $time
        }
    }
    set sleeps {}
    foreach {time name level} $toggleEvents {
        if {$name eq "pd" && $level == 1} {
            lappend sleeps $time
        }
    }
    set ends [list {*}[lrange $sleeps 1 end] $toggleEnd]

    set lines [list {*}[circuit "antsix mode changes" $pins [idle_inputs]] .control "set num_threads=1"]
    set saves {v(outp) v(outn)}
    set index 0
    set tailNames {}
    foreach {device model sign} [tails] {
        set path "@m.$device.msky130_fd_pr__$model\[id\]"
        lappend saves $path
        lappend tailNames $path
    }
    # The boost's loop settles in a few ns, and with a 5 ns step the transient can end it early.
    lappend lines "save [join $saves]" "tran 1n $toggleEnd 0 1n" "let common = (v(outp)+v(outn))/2"

    # phase 0 runs from the operating point until the first pd
    set first [lindex $sleeps 0]
    set phases [list [list 0 [expr {$first - $settleSpan}] $first]]
    foreach wake $wakes end $ends {
        lappend phases [list $wake [expr {$end - $settleSpan}] $end]
    }
    set names {}
    set phase 0
    foreach item $phases {
        lassign $item start from to
        lappend lines "meas tran level$phase avg common from=$from to=$to"
        set tail 0
        foreach path $tailNames {
            lappend lines "meas tran tail${phase}_$tail avg $path from=$from to=$to"
            incr tail
        }
        if {$phase > 0} {
            set check [expr {$start + $wakeLimit}]
            lappend lines "let error$phase = abs(common - level$phase)" \
                "meas tran cm_error$phase max error$phase from=$check to=$to" \
                "let cm_error${phase}_mv = 1000*cm_error$phase" "print cm_error${phase}_mv"
            lappend names cm_error${phase}_mv
        }
        incr phase
    }

    # each tail against the settled current of the mode that the next wake brings
    set bounds [list 0 {*}$wakes $toggleEnd]
    set tail 0
    foreach path $tailNames {
        lappend lines "let ratio$tail = 0*time"
        for {set segment 0} {$segment < [llength $bounds] - 1} {incr segment} {
            set from [lindex $bounds $segment]
            set to [lindex $bounds [expr {$segment + 1}]]
            lappend lines "let inside = (time ge $from) * (time lt $to)" \
                "let ratio$tail = ratio$tail + inside*$path/tail${segment}_$tail"
        }
        lappend lines "let peak$tail = vecmax(ratio$tail)" "print peak$tail"
        lappend names peak$tail
        incr tail
    }
    set final [expr {[llength $phases] - 1}]
    lappend lines "let cm_return_mv = 1000*abs(level$final - level0)" "print cm_return_mv" .endc
    lappend names cm_return_mv

    set figures [antsix::bench::figures [antsix::bench::simulate toggle $lines] $names]
    set levels {}
    set peaks {}
    dict for {name value} $figures {
        puts "$name = $value"
        if {[string match peak* $name]} {
            lappend peaks $value
        } else {
            lappend levels $value
        }
    }
    return [list [largest $levels] [largest $peaks]]
}

proc antsix::powerdown::run {} {
    cd [antsix::bench::setting DIR]
    puts [antsix::bench::conditions]

    puts "pd_current_ua = [largest [list [supply_current 0] [supply_current 1]]]"
    puts "output_leakage_ua = [leakage]"
    foreach internal {0 1} name {wake_pin_us wake_internal_us} {
        puts "$name = [expr {1e6*[wake $internal]}]"
    }
    lassign [toggle] cm peak
    puts "toggle_cm_mv = $cm"
    puts "toggle_tail_ratio = $peak"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {antsix::powerdown::run} message]} {
        puts stderr "antsix powerdown: $message"
        exit 1
    }
    exit 0
}
