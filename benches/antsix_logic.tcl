# antsix logic bench: the trim register's self-checking testbench around the model, and its reset test

source [file join [file dirname [file normalize [info script]]] antsix_bench.tcl]

namespace eval antsix::logic {
    # model parameters at tt, written by make model-params
    variable parameters model/antsix_filter_tt.params
}

proc antsix::logic::run {} {
    variable parameters
    cd [antsix::bench::setting DIR]

    set path [file join $antsix::bench::root $parameters]
    if {![file readable $path]} {
        antsix::bench::Fail "$parameters can't be read; make model-params writes it"
    }
    set image [antsix::bench::compile_verilog antsix_logic_tb \
        {rtl/antsix_trim_reg.sv model/antsix_filter.sv benches/antsix_logic_tb.sv}]
    set output [antsix::bench::run_vvp $image [list +antsix_params=$path +antsix_noiseless]]
    foreach line [split $output \n] {
        if {[string match "code *" $line] || [string match "FAIL*" $line]} {
            puts $line
        }
    }
    set model [antsix::bench::figures $output {checks failures}]

    set image [antsix::bench::compile_verilog antsix_reset_tb {rtl/antsix_trim_reg.sv benches/antsix_reset_tb.sv}]
    set output [antsix::bench::run_vvp $image {}]
    foreach line [split $output \n] {
        if {[string match "unknown output *" $line] || [string match "FAIL*" $line]} {
            puts $line
        }
    }
    set reset [antsix::bench::figures $output {release_phases samples checks failures unknown_outputs}]

    # A testbench that ran no checks has judged nothing, which is no pass.
    lassign [lmap name {checks failures} {dict get $model $name}] model_checks model_failures
    lassign [lmap name {release_phases samples checks failures unknown_outputs} {dict get $reset $name}] \
        phases samples reset_checks reset_failures unknown
    if {$model_checks == 0 || $reset_checks == 0 || $phases == 0 || $samples == 0} {
        antsix::bench::Fail "a testbench ran no checks"
    }
    puts "model test: $model_checks checks, $model_failures failed"
    puts "reset test: $phases release phases, $samples samples of trim, $reset_checks checks, $reset_failures failed"
    set failures [expr {$model_failures + $reset_failures}]

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {antsix::logic::run} message]} {
        puts stderr "antsix logic: $message"
        exit 1
    }
    exit 0
}
