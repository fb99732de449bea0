# Runs every *.test file under tests/, each in its own child interpreter

set testsDirectory [file dirname [file normalize [info script]]]

proc findTestFiles {directory} {
    set files [glob -nocomplain -types f -directory $directory *.test]
    foreach subdirectory [glob -nocomplain -types d -directory $directory *] {
        lappend files {*}[findTestFiles $subdirectory]
    }
    return [lsort $files]
}

proc readKnownMisses {path} {
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend names $line
        }
    }
    return $names
}

proc recordOutcome {file name outcome} {
    lappend ::outcomes [list $file $name $outcome]
}

proc testFileExit {{status 0}} {
    return -code error -errorcode [list TESTFILE EXIT $status] "test file called exit $status"
}

# Wraps tcltest's test so each outcome reaches the runner by name. Only
# top-level tests move the tcltest counters, so nested tests record nothing.
set counterHook {
    package require tcltest 2
    rename ::tcltest::test ::tcltest::UnhookedTest
    proc ::tcltest::test {name args} {
        variable numTests
        lassign [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)] passed failed skipped
        uplevel 1 [list ::tcltest::UnhookedTest $name {*}$args]
        if {$numTests(Failed) > $failed} {
            ::recordOutcome $name failed
        } elseif {$numTests(Passed) > $passed} {
            ::recordOutcome $name passed
        } elseif {$numTests(Skipped) > $skipped} {
            ::recordOutcome $name skipped
        }
    }
}

proc runTestFile {path name} {
    set child [interp create]
    interp alias $child ::recordOutcome {} recordOutcome $name
    interp alias $child ::exit {} testFileExit
    $child eval [list set argv0 $path]
    $child eval {set argv {}; set argc 0}

    set status [catch {
        $child eval $::counterHook
        $child eval [list source $path]
    } message options]
    interp delete $child

    if {$status && [dict get $options -errorcode] ne {TESTFILE EXIT 0}} {
        lappend ::fileErrors "$name: $message"
    }
}

set outcomes {}
set fileErrors {}
foreach path [findTestFiles $testsDirectory] {
    runTestFile $path [string range $path [string length $testsDirectory/] end]
}

# tally
set knownMisses [readKnownMisses [file join $testsDirectory known_misses.txt]]
array set count {passed 0 failed 0 skipped 0}
set blocking 0
set report {}
foreach outcome $outcomes {
    lassign $outcome file name result
    incr count($result)
    set listed [expr {$name in $knownMisses}]
    if {$result eq "failed" && $listed} {
        lappend report "listed miss: $name"
    } elseif {$result eq "failed"} {
        lappend report "failed: $name ($file)"
        incr blocking
    } elseif {$result eq "passed" && $listed} {
        lappend report "listed miss now passes: $name"
    }
}
set ran [expr {$count(passed) + $count(failed)}]
foreach fileError $fileErrors {
    lappend report "test file error: $fileError"
    incr count(failed)
    incr blocking
}

# summary
puts ""
foreach line $report {
    puts $line
}
if {$ran == 0} {
    puts "no tests ran"
    incr blocking
}
puts "$count(passed) passed, $count(failed) failed, $count(skipped) skipped"
exit [expr {$blocking > 0}]
