# antsix crossings and production trim: runs the benches through signoff and prints their tables

source [file join [file dirname [file dirname [file normalize [info script]]]] antsix_drift.tcl]

namespace eval antsix::crossings {
    variable config benches/crossings/antsix_crossings.toml

    # label, corner, --at settings, TIA common mode and iref law the benches must report
    variable crossings {
        {tt, -40 C}                   tt                 {temp=-40}            0.9  PTAT
        {tt, 85 C}                    tt                 {temp=85}             0.9  PTAT
        {ss, 1.62 V, 85 C}            slow_cold          {temp=85}             0.9  PTAT
        {ff, 1.62 V, -40 C}           fast_hot           {vdd=1.62 temp=-40}   0.9  PTAT
        {ff, 1.62 V, 85 C}            fast_hot           {vdd=1.62}            0.9  PTAT
        {ss, R and MIM low}           ss_passives_low    {}                    0.9  PTAT
        {ff, R and MIM high}          ff_passives_high   {}                    0.9  PTAT
        {tt, TIA at 0.85 V}           tt_tia_0v85        {}                    0.85 PTAT
        {tt, TIA at 0.95 V}           tt_tia_0v95        {}                    0.95 PTAT
        {slow_cold, TIA at 0.85 V}    slow_cold_tia_0v85 {}                    0.85 PTAT
        {slow_cold, TIA at 0.95 V}    slow_cold_tia_0v95 {}                    0.95 PTAT
        {tt, constant iref, -40 C}    tt_iref_constant   {temp=-40}            0.9  {constant 10 uA}
        {tt, constant iref, 85 C}     tt_iref_constant   {temp=85}             0.9  {constant 10 uA}
    }
    variable benches {trim thd blocks}

    # process with its CI passives, as the locked corners hold them
    variable processes {
        tt  {tt}                  tt
        ss  {ss, R and MIM high}  slow_cold
        ff  {ff, R and MIM low}   fast_hot
    }
    variable temps {-40 27 85}
    variable supplies {1.62 1.8 1.98}

    # what the runs read, compared before and after
    variable sources {
        cells/*.spice
        build/xschem/*.spice
        build/layout/*.gds
        benches/antsix_bench.tcl
        benches/antsix_blocks.tcl
        benches/antsix_drift.tcl
        benches/antsix_fixture.spice
        benches/crossings/antsix_crossings.toml
        signoff/antsix.toml
        signoff/antsix.limits.toml
        trim/antsix_trim.tcl
    }

    # schematic, or extracted wherever a block has its layout
    variable netlist schematic
}

proc antsix::crossings::Fail {message} {
    return -code error -errorcode {ANTSIX BENCH} $message
}

# reading the runs

proc antsix::crossings::bench_log {out bench} {
    set logs [glob -nocomplain [file join $out spec $bench * command.log]]
    if {[llength $logs] != 1} {
        Fail "$out holds [llength $logs] logs of bench $bench, expected one"
    }
    set channel [open [lindex $logs 0] r]
    set text [read $channel]
    close $channel
    return $text
}

proc antsix::crossings::check_conditions {text tia law} {
    set lines [regexp -all -inline -line {^conditions: .*$} $text]
    if {[llength $lines] != 1} {
        Fail "the bench printed [llength $lines] conditions lines, expected one"
    }
    set expected "conditions: TIA common mode $tia V, iref $law, bias from the iref pin"
    if {[lindex $lines 0] ne $expected} {
        Fail "the bench ran at \"[lindex $lines 0]\", expected \"$expected\""
    }
}

proc antsix::crossings::least_device {text} {
    if {![regexp -line {^least VDS - VDSAT over the tone: (\S+)$} $text -> device]} {
        Fail "the thd bench named no device with the least headroom"
    }
    return [regsub {^xdut\.} $device ""]
}

# The trimmed code, marked where the trim procedure found no code near enough
# to -3 dB and would reject the part
proc antsix::crossings::code_cell {text code} {
    if {[regexp -line {^trim: } $text]} {
        return "$code (rejected)"
    }
    return $code
}

# One line of the crossing table from the logs of the trim, thd and blocks benches
proc antsix::crossings::crossing_cells {trim thd blocks} {
    set figures [antsix::bench::figures $trim {trim_code f3db_mhz ripple_db atten500_db}]
    set figures [dict merge $figures [antsix::bench::figures $thd {thd_dbc headroom_mv}]]
    set figures [dict merge $figures [antsix::bench::figures $blocks {q_195_c6 q_262_c6 q_370_c6}]]
    dict with figures {
        return [list [code_cell $trim [expr {int($trim_code)}]] \
            [format %.1f $thd_dbc] [format %.0f $headroom_mv] [least_device $thd] \
            [format %.1f $f3db_mhz] [format %.2f $ripple_db] [format %.1f $atten500_db] \
            [format %.2f $q_195_c6] [format %.2f $q_262_c6] [format %.2f $q_370_c6]]
    }
}

# RST simple table; the first row is the header
proc antsix::crossings::table {rows} {
    set widths {}
    foreach row $rows {
        foreach cell $row index [lsearch -all $row *] {
            set length [string length $cell]
            if {$index >= [llength $widths]} {
                lappend widths $length
            } elseif {$length > [lindex $widths $index]} {
                lset widths $index $length
            }
        }
    }
    foreach row $rows {
        if {[llength $row] != [llength $widths]} {
            Fail "table row \"$row\" has [llength $row] cells, expected [llength $widths]"
        }
    }

    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row $rows index [lsearch -all $rows *] {
        set cells [lmap cell $row width $widths {format %-*s $width $cell}]
        lappend lines [string trimright [join $cells "  "]]
        if {$index == 0} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

# running signoff

# Runs the benches side by side at one corner and returns their logs in order
proc antsix::crossings::simulate {out benches corner at} {
    variable config
    variable netlist
    set command [list signoff sim $config {*}$benches --corner $corner --samples 0 \
        -j [llength $benches] --out $out]
    if {$netlist eq "schematic"} {
        lappend command --schematic
    }
    foreach setting $at {
        lappend command --at $setting
    }
    # signoff wants an --out that holds only its own files
    file delete -force $out $out.log
    file mkdir [file dirname $out]
    puts stderr [join $command]
    catch {exec {*}$command > $out.log 2>@1}
    return [lmap bench $benches {
        if {[catch {bench_log $out $bench} text]} {
            Fail "$text; see $out.log"
        }
        set text
    }]
}

proc antsix::crossings::slug {label} {
    set label [regsub -all -- {-(\d)} [string tolower $label] {m\1}]
    return [string trim [regsub -all {[^a-z0-9]+} $label _] _]
}

proc antsix::crossings::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc antsix::crossings::crossings {out} {
    variable crossings
    variable benches
    set rows [list {Crossing Code {THD dBc} {Headroom mV} {Least headroom} {Cutoff MHz} {Ripple dB} {Atten. dB} Q195 Q262 Q370}]
    set errors {}
    foreach {label corner at tia law} $crossings {
        if {[catch {
            # ref_int held low, so the rows with ref_int high share the runs from the pin
            set logs [simulate [file join $out runs [slug $label]] $benches $corner [list {*}$at ref_int=0]]
            foreach text $logs {
                check_conditions $text $tia $law
            }
            lappend rows [list $label {*}[crossing_cells {*}$logs]]
        } message]} {
            lappend errors "$label: $message (runs in [file join $out runs [slug $label]])"
            lappend rows [list $label {*}[lrepeat 10 failed]]
        }
    }
    report [file join $out table.rst] [table $rows] $errors
}

proc antsix::crossings::production {out} {
    variable processes
    variable temps
    variable supplies
    set over [list [list Process {Temp. C} Code {*}[lmap vdd $supplies {format "%.2f V" $vdd}]]]
    set header Code
    foreach {process label corner} $processes {
        foreach temp $temps {
            lappend header "$process $temp C"
        }
    }
    set codes [list $header]
    set errors {}
    set columns {}
    foreach {process label corner} $processes {
        if {[catch {
            set text [lindex [simulate [file join $out runs $corner] production $corner {}] 0]
            check_conditions $text 0.9 PTAT
            set names {trim_code}
            foreach temp $temps {
                foreach vdd $supplies {
                    lappend names [antsix::drift::name f3db $temp $vdd]
                }
                foreach code $antsix::bench::codes {
                    lappend names [antsix::drift::name f3db_code[format %02d $code] $temp 1.8]
                }
            }
            set figures [antsix::bench::figures $text $names]
            set code [code_cell $text [expr {int([dict get $figures trim_code])}]]
            foreach temp $temps {
                lappend over [list $label $temp $code {*}[lmap vdd $supplies {
                    format %.1f [dict get $figures [antsix::drift::name f3db $temp $vdd]]
                }]]
                lappend columns [lmap each $antsix::bench::codes {
                    format %.1f [dict get $figures [antsix::drift::name f3db_code[format %02d $each] $temp 1.8]]
                }]
            }
        } message]} {
            lappend errors "$label: $message"
            foreach temp $temps {
                lappend over [list $label $temp failed {*}[lrepeat [llength $supplies] failed]]
                lappend columns [lrepeat [llength $antsix::bench::codes] failed]
            }
        }
    }
    foreach each $antsix::bench::codes {
        lappend codes [list $each {*}[lmap column $columns {lindex $column $each}]]
    }
    report [file join $out table.rst] "[table $over]\n\n[table $codes]" $errors
}

# Contents of every file the runs read, so a table can't mix two circuits
proc antsix::crossings::snapshot {} {
    variable sources
    set contents [dict create]
    foreach pattern $sources {
        foreach path [lsort [glob -nocomplain -directory $antsix::bench::root $pattern]] {
            set channel [open $path rb]
            dict set contents [string range $path [string length $antsix::bench::root/] end] [read $channel]
            close $channel
        }
    }
    return $contents
}

proc antsix::crossings::changed {before after} {
    set paths [lsort -unique [concat [dict keys $before] [dict keys $after]]]
    return [lmap path $paths {
        if {[dict exists $before $path] && [dict exists $after $path]
                && [dict get $before $path] eq [dict get $after $path]} {
            continue
        }
        set path
    }]
}

proc antsix::crossings::report {path text errors} {
    variable started
    set moved [changed $started [snapshot]]
    if {[llength $moved]} {
        lappend errors "these files changed during the run, so the table mixes circuits: [join $moved {, }]"
    }
    write $path $text
    puts $text
    if {[llength $errors]} {
        puts stderr [join $errors \n]
        Fail "the table is incomplete or mixed, as listed above"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv target out netlist
    if {[llength $argv] ni {2 3} || $target ni {crossings production} || $netlist ni {{} schematic extracted}} {
        puts stderr "usage: tclsh [file tail [info script]] crossings|production OUT ?schematic|extracted?"
        exit 1
    }
    if {$netlist ne ""} {
        set antsix::crossings::netlist $netlist
    }
    cd $antsix::bench::root
    set antsix::crossings::started [antsix::crossings::snapshot]
    if {[catch {antsix::crossings::$target $out} message]} {
        puts stderr "antsix crossings: $message"
        exit 1
    }
    exit 0
}
