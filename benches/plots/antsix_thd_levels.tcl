# antsix THD against input level: trim search at the corner, then the thd bench's tone at each level

source [file join [file dirname [file dirname [file normalize [info script]]]] antsix_bench.tcl]

namespace eval antsix::levels {
    # 0 dBFS is 400 mVpp differential, the amplitude of the thd bench
    variable fullScale 0.1
    variable levels {-20 -12 -6 -3 0}
}

# thd_12_dbfs for -12 dBFS, as the model bench names its SNDR figures
proc antsix::levels::name {level} {
    return "thd_[expr {-$level}]_dbfs"
}

proc antsix::levels::amplitude {level} {
    variable fullScale
    return [format %.6g [expr {$fullScale * 10 ** ($level / 20.0)}]]
}

proc antsix::levels::run {} {
    variable levels
    cd [antsix::bench::setting DIR]
    puts [antsix::bench::conditions]

    lassign [antsix::bench::search] code
    puts "trim_code = $code"

    foreach level $levels {
        set amplitude [amplitude $level]
        set deck "thd_level[expr {-$level}]"
        set circuit [antsix::bench::circuit "antsix thd at code $code, $level dBFS" $code [antsix::bench::source_tone $amplitude]]
        set text [antsix::bench::simulate $deck [list {*}$circuit {*}[antsix::bench::thd_lines]]]
        set thd [dict get [antsix::bench::figures $text {thd_dbc}] thd_dbc]
        puts "[name $level] = $thd"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh [file tail [info script]]"
        exit 1
    }
    if {[catch {antsix::levels::run} message]} {
        puts stderr "antsix thd levels: $message"
        exit 1
    }
    exit 0
}
