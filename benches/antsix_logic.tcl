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
    set failures [dict get [antsix::bench::figures $output failures] failures]

    set image [antsix::bench::compile_verilog antsix_reset_tb {rtl/antsix_trim_reg.sv benches/antsix_reset_tb.sv}]
    set output [antsix::bench::run_vvp $image {}]
    foreach line [split $output \n] {
        if {[string match "unknown output *" $line] || [string match "reset test:*" $line]} {
            puts $line
        }
    }
    set unknown [dict get [antsix::bench::figures $output unknown_outputs] unknown_outputs]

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
