#!/usr/bin/env tclsh
# Trim register through the stock ORFS flow on sky130hd, then timed at its slow and fast corners

proc fail {message} {
    puts stderr "antsix_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# Folders
set project [file normalize [file join [file dirname [info script]] ..]]
set flow_home [require_env FLOW_HOME]
require_env PDK_ROOT

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $project build flow]
}
file mkdir $work

# A stale stage result would be taken as up to date, so every run starts from synthesis.
foreach folder {logs objects reports results home} {
    file delete -force [file join $work $folder]
}

# Environment
# yosys-abc hangs when TMPDIR is a long path. KLayout keeps its settings under HOME, so HOME
# moves into the run folder, where it is writable and nothing is left behind.
set env(TMPDIR) /tmp
set env(HOME) [file join $work home]
file mkdir $env(HOME)
set cores 2
if {![catch {exec nproc} available] && $available < $cores} {
    set cores $available
}

# Stock flow
set variant base
set platform sky130hd
set design antsix_trim_reg
set flow_log [file join $work flow.log]
set make_command [list make -C $work -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $project flow config.mk] \
    WORK_HOME=$work FLOW_VARIANT=$variant NUM_CORES=$cores]

set start [clock seconds]
if {[catch {exec {*}$make_command finish drc >& $flow_log}]} {
    catch {exec tail -n 30 $flow_log} tail
    fail "the flow stopped, see $flow_log\n$tail"
}
set flow_seconds [expr {[clock seconds] - $start}]

set results [file join $work results $platform $design $variant]
set reports [file join $work reports $platform $design $variant]
set logs [file join $work logs $platform $design $variant]

# Violations
# Counted from the detailed router's last report (5_route_drc.rpt, one "violation type" line each,
# checked against the router's log), the antenna check after routing (its count is logged in
# 5_2_route.log, and drt_antennas.log lists the nets) and the KLayout DRC of the final GDS (6_drc.lyrdb).
set route_drc [regexp -all -line {^\s*violation type:} [read_text [file join $reports 5_route_drc.rpt]]]

set route_log [read_text [file join $logs 5_2_route.log]]
set router_counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {[llength $router_counts] == 0} {
    fail "no violation count in 5_2_route.log"
}
if {[lindex $router_counts end] != $route_drc} {
    fail "5_route_drc.rpt lists $route_drc violations but the router counted [lindex $router_counts end]"
}

read_text [file join $reports drt_antennas.log]
set antenna_counts [regexp -all -inline {ANT-0002\] Found (\d+) net violations} $route_log]
if {[llength $antenna_counts] == 0} {
    fail "no antenna count in 5_2_route.log"
}
set antenna_nets [lindex $antenna_counts end]

set drc_text [read_text [file join $reports 6_drc.lyrdb]]
if {![string match "*<report-database>*</report-database>*" $drc_text]} {
    fail "6_drc.lyrdb is not a KLayout report"
}
set final_drc [regexp -all {<item>} $drc_text]

set violations [expr {$route_drc + $antenna_nets + $final_drc}]

# Corner timing
# Each corner is timed alone on 6_final.odb, with the final stage's 6_final.spef and the project SDC.
# The 5% derate is set again here, so the figures hold whatever the SDC says.
set sta_script {
    read_db $::env(FINAL_ODB)
    read_liberty $::env(CORNER_LIB)
    read_sdc $::env(FINAL_SDC)
    set_propagated_clock [all_clocks]
    read_spef $::env(FINAL_SPEF)
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05

    proc worst {delay args} {
        set paths [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1 {*}$args]
        if {[llength $paths] == 0} {
            puts "missing $delay $args"
            return
        }
        return [format %.4f [get_property [lindex $paths 0] slack]]
    }

    puts "setup_slack = [worst max]"
    puts "hold_slack = [worst min]"

    # With the input delays at zero, a port's slack gives its own setup and hold against the clk pin.
    # rst_n is a false path, released through the synchroniser.
    set_input_delay 0 -clock clk [get_ports {load data[*]}]
    foreach port {data load} {
        set pattern [expr {$port eq "data" ? "data\[*\]" : $port}]
        puts "${port}_setup = [expr {[get_property [get_clocks clk] period] - [worst max -from [get_ports $pattern]]}]"
        puts "${port}_hold = [expr {-[worst min -from [get_ports $pattern]]}]"
    }
}
set sta_file [file join $work corner_sta.tcl]
write_text $sta_file $sta_script

set env(FINAL_ODB) [file join $results 6_final.odb]
set env(FINAL_SPEF) [file join $results 6_final.spef]
set env(FINAL_SDC) [file join $project flow antsix_trim_reg.sdc]
foreach path [list $env(FINAL_ODB) $env(FINAL_SPEF)] {
    if {![file isfile $path]} {
        fail "missing flow result $path"
    }
}

# the corners' Liberty as config.mk gives it to the flow
set corner_libs [dict create]
foreach {corner variable} {slow SLOW_LIB_FILES fast FAST_LIB_FILES} {
    if {[catch {exec {*}$make_command print-$variable} printed]
            || ![regexp -line "^$variable: (\\S+)\\s*$" $printed -> library] || ![file isfile $library]} {
        fail "config.mk gives no readable $variable"
    }
    dict set corner_libs $corner $library
}

set figure_names {setup_slack hold_slack data_setup data_hold load_setup load_hold}
dict for {corner library} $corner_libs {
    set env(CORNER_LIB) $library
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $sta_file >& $sta_log}]} {
        fail "timing at the $corner corner stopped, see $sta_log"
    }
    set sta_text [read_text $sta_log]
    if {[regexp -line {^\[ERROR.*$} $sta_text line]} {
        fail "timing at the $corner corner: $line"
    }
    foreach name $figure_names {
        if {![regexp -line "^$name = (-?\[0-9.\]+(?:e-?\[0-9\]+)?)\\s*$" $sta_text -> value]} {
            fail "no $name at the $corner corner, see $sta_log"
        }
        dict set timing $corner $name $value
    }
}

# Size
set size_script {
    read_db $::env(FINAL_ODB)
    set block [ord::get_db_block]
    set cells 0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {![$master isFiller] && [$master getType] ni {CORE_WELLTAP CORE_SPACER}} {
            incr cells
        }
    }
    set micron [$block getDbUnitsPerMicron]
    set core [$block getCoreArea]
    set die [$block getDieArea]
    puts "cells = $cells"
    puts "core_area = [expr {double([$core dx]) * [$core dy] / $micron / $micron}]"
    puts "die = [expr {double([$die dx]) / $micron}] x [expr {double([$die dy]) / $micron}]"
}
set size_file [file join $work size.tcl]
write_text $size_file $size_script
set size_log [file join $work size.log]
if {[catch {exec openroad -no_init -no_splash -exit $size_file >& $size_log}]} {
    fail "size count stopped, see $size_log"
}
set size_text [read_text $size_log]
if {![regexp -line {^cells = (\d+)$} $size_text -> cells] || $cells == 0} {
    fail "no cell count, see $size_log"
}
if {![regexp -line {^core_area = ([0-9.]+)$} $size_text -> core_area]} {
    fail "no core area, see $size_log"
}
if {![regexp -line {^die = ([0-9.]+ x [0-9.]+)$} $size_text -> die]} {
    fail "no die size, see $size_log"
}

# Figures
puts "violations = $violations"
puts "setup_slack_ns = [dict get $timing slow setup_slack]"
puts "hold_slack_ns = [dict get $timing fast hold_slack]"
puts "cells = $cells"
puts "area_um2 = [format %.1f $core_area]"
puts "die $die um, core [format %.1f $core_area] um2"
puts "violations: routing $route_drc, antenna nets $antenna_nets, final DRC $final_drc"
foreach corner {slow fast} {
    set figures [dict map {name value} [dict get $timing $corner] {format %.3f $value}]
    dict with figures {
        puts "interface: data setup $data_setup ns, hold $data_hold ns at the $corner corner"
        puts "interface: load setup $load_setup ns, hold $load_hold ns at the $corner corner"
    }
}
puts "flow run time $flow_seconds s"
