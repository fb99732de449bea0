# antsix model bench: a failed Verilator build or run fails the bench

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches antsix_model.tcl]

close [file tempfile scratch antsix_records]
file delete $scratch
file mkdir $scratch
set savedDir [array get ::env SIGNOFF_DIR]
set ::env(SIGNOFF_DIR) $scratch

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure: $message"
    }
    return $message
}

# a stand-in for a built testbench, printing text and exiting with status
proc standIn {name text status} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "#!/bin/sh\ncat <<'END'\n$text\nEND\nexit $status"
    close $channel
    file attributes $path -permissions 0755
    return $path
}

test records-1.1 {a source that does not compile fails the bench} -body {
    set source [file join $scratch broken.sv]
    set channel [open $source w]
    puts $channel "module broken; initial x = ; endmodule"
    close $channel
    failure {antsix::model::verilator_build broken [list $source] broken}
} -match glob -result {verilator failed on broken: %Error: *}

test records-2.1 {$fatal in the model fails the bench with its message} -body {
    set binary [standIn fatal "\[0\] %Fatal: antsix_filter.sv:80: Assertion failed in tb.dut: antsix_filter model: section2's follower pole is -1 ns at code 7, below zero\n%Error: antsix_filter.sv:80: Verilog \$stop\nAborting..." 1]
    failure {antsix::model::run_verilated $binary {}}
} -match glob -result {fatal failed: *antsix_filter model: section2's follower pole is -1 ns at code 7, below zero}

test records-2.2 {an exit with an error status and no message fails the bench} -body {
    failure {antsix::model::run_verilated [standIn silent "model_f3db_c0 = 300.0" 2] {}}
} -match glob -result {silent failed: model_f3db_c0 = 300.0*}

test records-2.3 {an error line fails the bench whatever the exit status} -body {
    failure {antsix::model::run_verilated [standIn error "%Error: tb.sv:3: something" 0] {}}
} -result {error failed: %Error: tb.sv:3: something}

test records-2.4 {a clean run returns its output} -body {
    antsix::model::run_verilated [standIn clean "dr_db = 41.18" 0] {}
} -result {dr_db = 41.18}

unset ::env(SIGNOFF_DIR)
array set ::env $savedDir
file delete -force $scratch
cleanupTests
