# antsix example deck: plain ngspice with the kit's spinit alone

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set deck [file join $root benches antsix_example.sp]
set figureNames {cutoff_mhz atten500_db vout_mvpp thd_dbc}

# build folders and the make target that writes each
set builders {build/xschem make build/layout {make layout}}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Included files of the deck that are missing, each with the target that writes it
proc missingIncludes {} {
    set missing {}
    set folder [file dirname $::deck]
    foreach {line name} [regexp -all -inline -line -nocase {^\.include\s+(\S+)} [readText $::deck]] {
        set path [file normalize [file join $folder $name]]
        if {[file readable $path]} {
            continue
        }
        set relative [string range $path [string length $::root/] end]
        set message "$relative is missing"
        dict for {build target} $::builders {
            if {[string match $build/* $relative]} {
                append message "; `$target` writes it"
            }
        }
        lappend missing $message
    }
    return $missing
}

# The deck run from a fresh folder that holds only the kit's spinit as .spiceinit
proc runExample {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set spinit [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit]
    if {![file readable $spinit]} {
        error "$spinit is missing"
    }
    set missing [missingIncludes]
    if {[llength $missing]} {
        error [join $missing "\n"]
    }

    close [file tempfile scratch antsix_example]
    file delete $scratch
    file mkdir $scratch
    file copy $spinit [file join $scratch .spiceinit]

    set here [pwd]
    cd $scratch
    set status [catch {exec ngspice -b $::deck 2>@1} text]
    cd $here
    file delete -force $scratch

    if {$status} {
        error "ngspice failed on the example deck: [join [lrange [split $text \n] end-10 end] \n]"
    }
    return $text
}

# One run serves every test; its failure fails each of them.
proc exampleOutput {} {
    if {![info exists ::exampleResult]} {
        set status [catch runExample text]
        set ::exampleResult [list $status $text]
    }
    lassign $::exampleResult status text
    if {$status} {
        error $text
    }
    return $text
}

# "name = number" lines of the figures, each printed exactly once
proc exampleFigures {} {
    set found [dict create]
    foreach line [split [exampleOutput] \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $::figureNames} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$name printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$name = $value is not a number"
        }
        dict set found $name $value
    }
    foreach name $::figureNames {
        if {![dict exists $found $name]} {
            error "$name was not printed"
        }
    }
    return $found
}

test example-1.1 {every file the deck includes is built} -body {
    missingIncludes
} -result {}

test example-1.2 {ngspice exits 0 on the deck} -body {
    exampleOutput
    return ok
} -result ok

test example-1.3 {ngspice read the spinit and runs in HSPICE compatibility} -body {
    regexp -line {^Note: Compatibility modes selected: hs a\s*$} [exampleOutput]
} -result 1

test example-1.4 {the run prints no error} -body {
    regexp -all -inline -line -nocase {^.*\m(error|aborted|timestep too small|no such vector)\M.*$} [exampleOutput]
} -result {}

test example-1.5 {every figure is printed once as a number} -body {
    lsort [dict keys [exampleFigures]]
} -result [lsort $figureNames]

# a typical part at code 6, not the sign-off window
test example-1.6 {cutoff at code 6 lies within 230 to 270 MHz} -body {
    set cutoff [dict get [exampleFigures] cutoff_mhz]
    if {$cutoff < 230.0 || $cutoff > 270.0} {
        return "cutoff_mhz = $cutoff"
    }
    return ok
} -result ok

cleanupTests
