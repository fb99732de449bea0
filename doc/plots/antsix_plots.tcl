# antsix datasheet plots, drawn by gnuplot from the benches' own runs

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches antsix_drift.tcl]
source [file join $antsix::bench::root benches plots antsix_thd_levels.tcl]
source [file join $antsix::bench::root benches antsix_powerdown.tcl]

namespace eval antsix::plots {
    variable corners {tt slow_cold fast_hot}
    variable colors {tt #1f4e9c slow_cold #2e8b57 fast_hot #c0392b}
    variable processes {tt tt slow_cold {ss, R and MIM high} fast_hot {ff, R and MIM low}}
    variable temps {-40 27 85}
    variable supplies {1.62 1.8 1.98}

    # limits drawn on the plots
    variable cutoffMinMhz 240.0
    variable cutoffMaxMhz 260.0
    variable rippleMaxDb 1.0
    variable rippleEndHz 150e6
    variable attenuationDb 24.0
    variable attenuationHz 500e6
    variable thdMaxDbc -36.0

    # the stability bench steps its source at 20 ns and takes v0 before it
    variable stepAt 20e-9
    variable settledFrom 5e-9
    variable settledTo 19e-9

    # the wake-up plot: from just before pd falls, every fourth sample of the tone, and
    # the common mode over one period of it in steps of a tenth
    variable wakeFrom -0.1e-6
    variable wakeTo 1.2e-6
    variable wakeThin 4

    variable terminal {set terminal pngcairo noenhanced size 640,400 font "sans,10" linewidth 1.2}
}

proc antsix::plots::Fail {message} {
    return -code error -errorcode {ANTSIX PLOTS} $message
}

# reading the runs

# Folder and log of one bench at one corner, as signoff lays out its runs
proc antsix::plots::run_folder {runs bench corner} {
    set folder [file join $runs spec $bench $corner]
    if {![file isdirectory $folder]} {
        Fail "no run of bench $bench at $corner: $folder is missing"
    }
    return $folder
}

proc antsix::plots::log {folder} {
    antsix::bench::read_text [file join $folder command.log] "is missing"
}

proc antsix::plots::figure {text name} {
    dict get [antsix::bench::figures $text [list $name]] $name
}

proc antsix::plots::trim_code {text} {
    set code [figure $text trim_code]
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        Fail "trim_code = $code is not a code"
    }
    return $code
}

# What a bench simulated, from the line that the chain's builder prints
proc antsix::plots::source {text} {
    set kinds [lsort -unique [regexp -all -inline -line {^section_370: [a-z]+} $text]]
    if {[llength $kinds] == 1} {
        switch -- [lindex $kinds 0] {
            {section_370: extracted} {
                return "transistors, section_370 extracted and the other cells from their schematics"
            }
            {section_370: schematic} {
                return "transistors, every cell from its schematic"
            }
        }
    }
    Fail "the log names no single netlist of section_370"
}

# SNDR of the model bench by level in dBFS
proc antsix::plots::model_sndr {text} {
    set found [dict create]
    foreach {line level} [regexp -all -inline -line {^model_sndr_(\d+)_dbfs\s*=.*$} $text] {
        set name model_sndr_${level}_dbfs
        dict set found [expr {-$level}] [figure $text $name]
    }
    if {[dict size $found] < 2} {
        Fail "the model bench printed [dict size $found] SNDR figures"
    }
    return [lsort -stride 2 -integer -index 0 $found]
}

# response arithmetic

# dB relative to the first row, from frequency and dB rows
proc antsix::plots::relative {rows} {
    set reference [lindex $rows 0 1]
    lmap row $rows {
        lassign $row frequency gain
        list $frequency [expr {$gain - $reference}]
    }
}

proc antsix::plots::magnitude_db {rows} {
    lmap row $rows {
        lassign $row frequency real imaginary
        set size [expr {hypot($real, $imaginary)}]
        if {$size <= 0} {
            Fail "the response is zero at $frequency Hz"
        }
        list $frequency [expr {20.0*log10($size)}]
    }
}

# First fall through -3 dB, interpolated in log frequency, in MHz
proc antsix::plots::cutoff_mhz {rows} {
    set previous {}
    foreach row [relative $rows] {
        lassign $row frequency gain
        if {$gain <= -3.0 && [llength $previous]} {
            lassign $previous lastFrequency lastGain
            set fraction [expr {($lastGain + 3.0)/($lastGain - $gain)}]
            set logFrequency [expr {log($lastFrequency) + $fraction*(log($frequency) - log($lastFrequency))}]
            return [expr {exp($logFrequency)/1e6}]
        }
        set previous $row
    }
    Fail "the response never falls 3 dB below its first point"
}

# Highest point from the first row up to the end frequency
proc antsix::plots::peak_db {rows end} {
    set peak ""
    foreach row [relative $rows] {
        lassign $row frequency gain
        if {$frequency > $end} {
            break
        }
        if {$peak eq "" || $gain > $peak} {
            set peak $gain
        }
    }
    return $peak
}

# Group delay in ns from the unwrapped phase, by central differences
proc antsix::plots::group_delay {rows} {
    set pi [expr {acos(-1)}]
    set phases {}
    set last ""
    set turns 0.0
    foreach row $rows {
        lassign $row frequency real imaginary
        set phase [expr {atan2($imaginary, $real)}]
        if {$last ne ""} {
            while {$phase + $turns - $last > $pi} {
                set turns [expr {$turns - 2*$pi}]
            }
            while {$phase + $turns - $last < -$pi} {
                set turns [expr {$turns + 2*$pi}]
            }
        }
        set last [expr {$phase + $turns}]
        lappend phases $last
    }
    set delays {}
    for {set index 1} {$index < [llength $rows] - 1} {incr index} {
        set low [lindex $rows [expr {$index - 1}] 0]
        set high [lindex $rows [expr {$index + 1}] 0]
        set turn [expr {[lindex $phases [expr {$index + 1}]] - [lindex $phases [expr {$index - 1}]]}]
        lappend delays [list [lindex $rows $index 0] [expr {-1e9*$turn/(2*$pi*($high - $low))}]]
    }
    return $delays
}

# Output against time from the step, in mV from the level held before it
proc antsix::plots::step_mv {rows} {
    variable stepAt
    variable settledFrom
    variable settledTo
    set sum 0.0
    set count 0
    foreach row $rows {
        lassign $row time value
        if {$time >= $settledFrom && $time <= $settledTo} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {!$count} {
        Fail "the step waveform has no point before the step"
    }
    set held [expr {$sum/$count}]
    lmap row $rows {
        lassign $row time value
        list [expr {1e9*($time - $stepAt)}] [expr {1e3*($value - $held)}]
    }
}

# Differential output in mV and common mode in V against time from the pd edge in us,
# from the wrdata rows of a wake-up run
proc antsix::plots::wake_traces {rows} {
    variable wakeFrom
    variable wakeTo
    variable wakeThin
    set step $antsix::powerdown::sampleStep
    set edge $antsix::powerdown::wakeAt
    set period [expr {int(round(1.0/$antsix::powerdown::toneHz/$step))}]
    set times {}
    set commons {}
    set output {}
    set index 0
    foreach row $rows {
        lassign $row time plus - minus
        lappend times $time
        lappend commons [expr {($plus + $minus)/2.0}]
        set from [expr {$time - $edge}]
        if {$index % $wakeThin == 0 && $from >= $wakeFrom && $from <= $wakeTo} {
            lappend output [list [expr {1e6*$from}] [expr {1e3*($plus - $minus)}]]
        }
        incr index
    }
    set common {}
    for {set first 0} {$first + $period <= [llength $times]} {incr first [expr {$period/10}]} {
        set middle [expr {[lindex $times [expr {$first + $period/2}]] - $edge}]
        if {$middle < $wakeFrom || $middle > $wakeTo} {
            continue
        }
        lassign [antsix::powerdown::tone $times $commons $first [expr {$first + $period - 1}]] - level
        lappend common [list [expr {1e6*$middle}] $level]
    }
    if {[llength $output] < 2 || [llength $common] < 2} {
        Fail "the wake-up data hold no samples around the pd edge"
    }
    return [list $output $common]
}

# gathering

# Every input the plots read, and the folders and sources for sources.txt.
# Each corner's failure is kept, so one message lists all that is missing.
proc antsix::plots::gather {runs levelRuns production} {
    variable corners
    variable temps
    variable supplies
    set data [dict create]
    set problems {}

    foreach corner $corners {
        if {[catch {
            set folder [run_folder $runs trim $corner]
            set text [log $folder]
            set code [trim_code $text]
            set response [antsix::bench::read_columns [file join $folder response_c$code] 3]
            set cutoffs {}
            foreach each $antsix::bench::codes {
                lappend cutoffs $each [cutoff_mhz [antsix::bench::read_columns [file join $folder magnitude_c$each] 2]]
            }
            dict set data trim $corner [dict create folder $folder source [source $text] code $code \
                f3db [figure $text f3db_mhz] ripple [figure $text ripple_db] \
                response $response cutoffs $cutoffs]
        } message]} {
            lappend problems "trim, $corner: $message (make signoff, or PLOT_RUNS)"
        }

        if {[catch {
            set folder [run_folder $runs noise $corner]
            set text [log $folder]
            dict set data noise $corner [dict create folder $folder source [source $text] \
                code [trim_code $text] total [figure $text noise_mvrms] \
                density [antsix::bench::read_columns [file join $folder noise_density] 2]]
        } message]} {
            lappend problems "noise, $corner: $message (make signoff, or PLOT_RUNS)"
        }

        if {[catch {
            set folder [run_folder $runs stability $corner]
            set text [log $folder]
            set code [trim_code $text]
            dict set data stability $corner [dict create folder $folder source [source $text] \
                code $code step [antsix::bench::read_columns [file join $folder step_c$code] 2]]
        } message]} {
            lappend problems "stability, $corner: $message (make signoff, or PLOT_RUNS)"
        }

        if {[catch {
            set folder [run_folder $runs powerdown $corner]
            set text [log $folder]
            set entry [dict create folder $folder source [source $text]]
            foreach internal {0 1} name {wake_pin_us wake_internal_us} {
                lassign [wake_traces [antsix::bench::read_columns [file join $folder wake_ref$internal.dat] 4]] output common
                dict set entry output$internal $output
                dict set entry common$internal $common
                dict set entry time$internal [figure $text $name]
            }
            dict set data powerdown $corner $entry
        } message]} {
            lappend problems "powerdown, $corner: $message (make signoff, or PLOT_RUNS)"
        }

        if {[catch {
            set folder [run_folder $runs model $corner]
            dict set data model $corner [dict create folder $folder sndr [model_sndr [log $folder]]]
        } message]} {
            lappend problems "model, $corner: $message (make signoff, or PLOT_RUNS)"
        }

        if {[catch {
            set folder [run_folder [file join $levelRuns $corner] thd_levels $corner]
            set text [log $folder]
            set thd {}
            foreach level $antsix::levels::levels {
                lappend thd $level [figure $text [antsix::levels::name $level]]
            }
            dict set data levels $corner [dict create folder $folder source [source $text] \
                code [trim_code $text] thd $thd]
        } message]} {
            lappend problems "thd levels, $corner: $message (make thd-levels)"
        }

        if {[catch {
            set folder [run_folder [file join $production runs $corner] production $corner]
            set text [log $folder]
            set cutoffs {}
            foreach temp $temps {
                foreach vdd $supplies {
                    lappend cutoffs [list $temp $vdd] [figure $text [antsix::drift::name f3db $temp $vdd]]
                }
            }
            dict set data production $corner [dict create folder $folder source [source $text] \
                code [trim_code $text] cutoffs $cutoffs]
        } message]} {
            lappend problems "production trim, $corner: $message (make production-trim)"
        }
    }

    if {[llength $problems]} {
        Fail "inputs missing or unreadable, so no plot was drawn:\n  [join $problems "\n  "]"
    }
    return $data
}

# drawing

proc antsix::plots::block {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

proc antsix::plots::color {corner} {
    variable colors
    dict get $colors $corner
}

# Anything gnuplot writes to stderr, a warning included, fails the plot.
proc antsix::plots::draw {path script {size 640,400}} {
    variable terminal
    file delete $path
    set text [join [list [string map [list 640,400 $size] $terminal] "set output \"$path\"" $script "unset output"] \n]
    if {[catch {exec gnuplot << $text} message]} {
        Fail "gnuplot failed on $path: $message"
    }
    if {![file exists $path] || [file size $path] == 0} {
        Fail "gnuplot wrote no $path"
    }
}

proc antsix::plots::magnitude {data path} {
    variable corners
    variable cutoffMinMhz
    variable cutoffMaxMhz
    variable attenuationDb
    variable attenuationHz
    set blocks {}
    set plots {}
    foreach corner $corners {
        set trim [dict get $data trim $corner]
        lappend blocks [block $corner [relative [magnitude_db [dict get $trim response]]]]
        lappend plots [format {$%s using 1:2 with lines lw 1.5 lc rgb "%s" title "%s, code %d, %.1f MHz"} \
            $corner [color $corner] $corner [dict get $trim code] [dict get $trim f3db]]
    }
    set window [format {set object 1 rectangle from %g,-5 to %g,-1 fillcolor rgb "#555555" fillstyle solid noborder front} \
        [expr {$cutoffMinMhz*1e6}] [expr {$cutoffMaxMhz*1e6}]]
    set mask [format {set arrow 1 from %g,%g to %g,5 nohead lw 2 lc rgb "#555555"} $attenuationHz -$attenuationDb $attenuationHz]
    set tick [format {set arrow 2 from %g,%g to %g,%g nohead lw 2 lc rgb "#555555"} \
        [expr {$attenuationHz*0.85}] -$attenuationDb [expr {$attenuationHz/0.85}] -$attenuationDb]
    set label [format {set label 1 "at least %g dB\nat 500 MHz" at %g,%g right offset -1,0 font "sans,9"} \
        $attenuationDb [expr {$attenuationHz*0.85}] -$attenuationDb]
    draw $path [join [list {*}$blocks \
        "set logscale x" "set xrange \[1e6:1e9\]" "set yrange \[-60:5\]" \
        {set format x "%.0s %cHz"} {set xlabel "Frequency"} {set ylabel "Gain relative to DC (dB)"} \
        {set grid xtics ytics mxtics lc rgb "#e0e0e0"} {set key bottom left} \
        $window {set label 3 "-3 dB window,\n240 to 260 MHz" at 240e6,-8 right font "sans,9"} \
        {set arrow 3 from 242e6,-7.5 to 248e6,-4 lw 1 lc rgb "#555555"} \
        $mask $tick $label \
        "plot [join $plots {, }]"] \n]
}

# Passband in detail: each corner's ripple limit is drawn 1 dB under its own peak
proc antsix::plots::passband {data path} {
    variable corners
    variable cutoffMinMhz
    variable cutoffMaxMhz
    variable rippleMaxDb
    variable rippleEndHz
    set blocks {}
    set plots {}
    set index 10
    set arrows {}
    foreach corner $corners {
        set trim [dict get $data trim $corner]
        set rows [magnitude_db [dict get $trim response]]
        lappend blocks [block $corner [relative $rows]]
        lappend plots [format {$%s using 1:2 with lines lw 1.5 lc rgb "%s" title "%s, ripple %.2f dB"} \
            $corner [color $corner] $corner [dict get $trim ripple]]
        set floor [expr {[peak_db $rows $rippleEndHz] - $rippleMaxDb}]
        lappend arrows [format {set arrow %d from 1e6,%g to %g,%g nohead dt 2 lw 1.5 lc rgb "%s"} \
            [incr index] $floor $rippleEndHz $floor [color $corner]]
    }
    set window [format {set object 1 rectangle from %g,-3.25 to %g,-2.75 fillcolor rgb "#bdbdbd" fillstyle solid noborder behind} \
        [expr {$cutoffMinMhz*1e6}] [expr {$cutoffMaxMhz*1e6}]]
    draw $path [join [list {*}$blocks \
        "set logscale x" "set xrange \[1e6:4e8\]" "set yrange \[-4:1.5\]" "set ytics 0.5" \
        {set format x "%.0s %cHz"} {set xlabel "Frequency"} {set ylabel "Gain relative to DC (dB)"} \
        {set grid xtics ytics mxtics lc rgb "#e0e0e0"} {set key bottom left} \
        $window {*}$arrows \
        {set label 1 "-3 dB, 240 to 260 MHz" at 240e6,-3 right offset -1,0 font "sans,9"} \
        {set label 2 "dashed: ripple limit, 1 dB under each\ncorner's peak from 1 to 150 MHz" at 1.2e6,1.1 font "sans,9"} \
        "plot [join $plots {, }]"] \n]
}

proc antsix::plots::cutoff_code {data path} {
    variable corners
    variable cutoffMinMhz
    variable cutoffMaxMhz
    set blocks {}
    set plots {}
    foreach corner $corners {
        set trim [dict get $data trim $corner]
        set code [dict get $trim code]
        set cutoffs [dict get $trim cutoffs]
        lappend blocks [block $corner [lmap {each f3db} $cutoffs {list $each $f3db}]]
        lappend blocks [block ${corner}_trim [list [list $code [dict get $cutoffs $code]]]]
        lappend plots [format {$%s using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb "%s" title "%s"} \
            $corner [color $corner] $corner] \
            [format {$%s_trim using 1:2 with points pt 6 ps 2 lw 2 lc rgb "%s" title "%s, trimmed (code %d)"} \
            $corner [color $corner] $corner $code]
    }
    draw $path [join [list {*}$blocks \
        "set xrange \[-0.5:15.5\]" "set xtics 1" {set xlabel "Trim code"} {set ylabel "-3 dB cutoff (MHz)"} \
        {set grid xtics ytics lc rgb "#e0e0e0"} {set key top right font "sans,9"} \
        [format {set object 1 rectangle from graph 0, first %g to graph 1, first %g fillcolor rgb "#d9d9d9" fillstyle solid noborder behind} \
            $cutoffMinMhz $cutoffMaxMhz] \
        "plot [join $plots {, }]"] \n]
}

proc antsix::plots::thd_levels {data path} {
    variable corners
    variable thdMaxDbc
    set blocks {}
    set plots {}
    foreach corner $corners {
        set levels [dict get $data levels $corner]
        lappend blocks [block $corner [lmap {level thd} [dict get $levels thd] {list $level $thd}]]
        lappend plots [format {$%s using 1:2 with linespoints pt 7 ps 0.8 lw 1.5 lc rgb "%s" title "%s, code %d"} \
            $corner [color $corner] $corner [dict get $levels code]]
    }
    draw $path [join [list {*}$blocks \
        "set xrange \[-21:1\]" "set yrange \[-90:-30\]" "set xtics (-20, -12, -6, -3, 0)" \
        {set xlabel "Input level (dBFS, 0 dBFS = 400 mVpp differential)"} {set ylabel "THD at 40 MHz (dBc)"} \
        {set grid xtics ytics lc rgb "#e0e0e0"} {set key top left} \
        [format {set arrow 1 from -1.5,%g to 1,%g nohead lw 2 lc rgb "#555555"} $thdMaxDbc $thdMaxDbc] \
        [format {set label 1 "limit at full scale, %g dBc" at -1.5,%g right offset -0.5,0 font "sans,9"} $thdMaxDbc $thdMaxDbc] \
        "plot [join $plots {, }]"] \n]
}

proc antsix::plots::model_sndr_plot {data path} {
    variable corners
    set blocks {}
    set plots {}
    foreach corner $corners {
        set model [dict get $data model $corner]
        lappend blocks [block $corner [lmap {level sndr} [dict get $model sndr] {list $level $sndr}]]
        lappend plots [format {$%s using 1:2 with linespoints pt 7 ps 0.8 lw 1.5 lc rgb "%s" title "%s"} \
            $corner [color $corner] $corner]
    }
    draw $path [join [list {*}$blocks "set xrange \[-62:2\]" \
        {set xlabel "Input level (dBFS, 0 dBFS = 400 mVpp differential)"} {set ylabel "SNDR at 40 MHz (dB)"} \
        {set grid xtics ytics lc rgb "#e0e0e0"} {set key top left} \
        {set title "Real-number model, code 6" font "sans,10"} \
        "plot [join $plots {, }]"] \n]
}

proc antsix::plots::noise {data path} {
    variable corners
    set blocks {}
    set plots {}
    foreach corner $corners {
        set noise [dict get $data noise $corner]
        lappend blocks [block $corner [lmap row [dict get $noise density] {
            lassign $row frequency density
            list $frequency [expr {1e9*$density}]
        }]]
        lappend plots [format {$%s using 1:2 with lines lw 1.5 lc rgb "%s" title "%s, %.2f mVrms from 1 to 250 MHz"} \
            $corner [color $corner] $corner [dict get $noise total]]
    }
    draw $path [join [list {*}$blocks \
        "set logscale x" "set xrange \[1e6:250e6\]" "set yrange \[0:*\]" \
        {set format x "%.0s %cHz"} {set xlabel "Frequency"} {set ylabel "Output noise density (nV/sqrt(Hz))"} \
        {set grid xtics ytics mxtics lc rgb "#e0e0e0"} {set key bottom left} \
        "plot [join $plots {, }]"] \n]
}

proc antsix::plots::step {data path} {
    variable corners
    set blocks {}
    set plots {}
    foreach corner $corners {
        set stability [dict get $data stability $corner]
        lappend blocks [block $corner [step_mv [dict get $stability step]]]
        lappend plots [format {$%s using 1:2 with lines lw 1.5 lc rgb "%s" title "%s, code %d"} \
            $corner [color $corner] $corner [dict get $stability code]]
    }
    draw $path [join [list {*}$blocks \
        "set xrange \[-2:30\]" {set xlabel "Time from the input step (ns)"} \
        {set ylabel "Differential output (mV)"} \
        {set grid xtics ytics lc rgb "#e0e0e0"} {set key bottom right} \
        {set title "50 mV differential step at the source" font "sans,10"} \
        "plot [join $plots {, }]"] \n]
}

proc antsix::plots::delay {data path} {
    variable corners
    set blocks {}
    set plots {}
    foreach corner $corners {
        set trim [dict get $data trim $corner]
        lappend blocks [block $corner [group_delay [dict get $trim response]]]
        lappend plots [format {$%s using 1:2 with lines lw 1.5 lc rgb "%s" title "%s, code %d"} \
            $corner [color $corner] $corner [dict get $trim code]]
    }
    draw $path [join [list {*}$blocks \
        "set logscale x" "set xrange \[1e6:5e8\]" "set yrange \[0:*\]" \
        {set format x "%.0s %cHz"} {set xlabel "Frequency"} {set ylabel "Group delay (ns)"} \
        {set grid xtics ytics mxtics lc rgb "#e0e0e0"} {set key top left} \
        "plot [join $plots {, }]"] \n]
}

# Wake-up from pd: the tone at tt in both reference modes, and the common mode at every corner
proc antsix::plots::wake {data path} {
    variable corners
    set tt [dict get $data powerdown tt]
    set blocks [list [block out0 [dict get $tt output0]] [block out1 [dict get $tt output1]]]
    set plots {}
    foreach corner $corners {
        set entry [dict get $data powerdown $corner]
        foreach internal {0 1} style {{dt 1} {dt 2}} {
            lappend blocks [block ${corner}_$internal [dict get $entry common$internal]]
            set mode [expr {$internal ? "antsix_iref" : "iref pin"}]
            lappend plots [format {$%s_%d using 1:2 with lines lw 1.5 %s lc rgb "%s" title "%s, %s, %.2f us"} \
                $corner $internal $style [color $corner] $corner $mode [dict get $entry time$internal]]
        }
    }
    draw $path [join [list {*}$blocks \
        "set multiplot layout 2,1" \
        "set xrange \[-0.1:1.2\]" {set grid xtics ytics lc rgb "#e0e0e0"} \
        {set ylabel "Differential output (mV)"} {set format x ""} {set key bottom right font "sans,9"} \
        {set title "Full-scale 40 MHz tone, pd falling at 0 through 1 kOhm" font "sans,10"} \
        [format {plot $out0 using 1:2 with lines lw 0.8 lc rgb "%s" title "tt, iref pin", $out1 using 1:2 with lines lw 0.8 lc rgb "#e08e0b" title "tt, antsix_iref"} [color tt]] \
        {unset title} {set format x "%g"} {set xlabel "Time from pd falling (us)"} \
        {set ylabel "Output common mode (V)"} {set key top right font "sans,8" maxrows 3} \
        "plot [join $plots {, }]" \
        "unset multiplot"] \n] 640,560
}

# Cutoff after the one-time trim at 27 C and 1.8 V, every process and supply
proc antsix::plots::drift {data path} {
    variable corners
    variable processes
    variable temps
    variable supplies
    variable cutoffMinMhz
    variable cutoffMaxMhz
    set blocks {}
    set plots {}
    set styles {1.62 {dt 2 lw 1} 1.8 {dt 1 lw 1.8} 1.98 {dt 3 lw 1}}
    foreach corner $corners {
        set production [dict get $data production $corner]
        set cutoffs [dict get $production cutoffs]
        foreach vdd $supplies {
            set name ${corner}_[string map {. v} $vdd]
            lappend blocks [block $name [lmap temp $temps {list $temp [dict get $cutoffs [list $temp $vdd]]}]]
            set title [expr {$vdd == 1.8 ? [format "%s, code %d" [dict get $processes $corner] [dict get $production code]] : ""}]
            lappend plots [format {$%s using 1:2 with linespoints pt 7 ps 0.6 %s lc rgb "%s" %s} \
                $name [dict get $styles $vdd] [color $corner] [expr {$title eq "" ? "notitle" : "title \"$title\""}]]
        }
    }
    lappend plots {keyentry with lines dt 1 lw 1.8 lc rgb "black" title "1.80 V"} \
        {keyentry with lines dt 2 lw 1 lc rgb "black" title "1.62 V"} \
        {keyentry with lines dt 3 lw 1 lc rgb "black" title "1.98 V"}
    draw $path [join [list {*}$blocks \
        "set xrange \[-50:95\]" "set yrange \[222:270\]" "set xtics (-40, 27, 85)" \
        {set xlabel "Temperature (C)"} {set ylabel "-3 dB cutoff (MHz)"} \
        {set grid xtics ytics lc rgb "#e0e0e0"} {set key inside bottom left maxrows 3 samplen 3 font "sans,9" opaque} \
        {set title "Trimmed once at 27 C and 1.8 V" font "sans,10"} \
        [format {set object 1 rectangle from graph 0, first %g to graph 1, first %g fillcolor rgb "#d9d9d9" fillstyle solid noborder behind} \
            $cutoffMinMhz $cutoffMaxMhz] \
        "plot [join $plots {, }]"] \n]
}

# sources.txt

proc antsix::plots::stamp {folder} {
    clock format [file mtime [file join $folder command.log]] -format "%Y-%m-%d %H:%M UTC" -gmt 1
}

proc antsix::plots::sources {data path plots} {
    variable corners
    set lines [list \
        "# antsix datasheet plots: the run folder and the source of every plot" \
        "# Generated by doc/plots/antsix_plots.tcl (make plots); do not edit." \
        ""]
    foreach {file drawer group what} $plots {
        lappend lines "$file: $what"
        foreach corner $corners {
            set entry [dict get $data $group $corner]
            if {[dict exists $entry source]} {
                set source [dict get $entry source]
            } else {
                set source "real-number model at code 6, fitted at the corner by the model bench"
            }
            set folder [dict get $entry folder]
            lappend lines [format "  %-10s %s" $corner $folder] [format "  %-10s %s, run %s" "" $source [stamp $folder]]
        }
        lappend lines ""
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc antsix::plots::run {runs levelRuns production out} {
    if {[auto_execok gnuplot] eq ""} {
        Fail "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    set data [gather $runs $levelRuns $production]
    file mkdir $out

    set plots {
        magnitude.png     magnitude       trim       {magnitude response after trim, trim bench}
        passband.png      passband        trim       {passband and cutoff after trim, trim bench}
        cutoff_code.png   cutoff_code     trim       {cutoff against code, every code of the trim search}
        thd_levels.png    thd_levels      levels     {THD against input level at the trimmed code, thd_levels bench}
        model_sndr.png    model_sndr_plot model      {SNDR of the real-number model against input level, model bench}
        noise_density.png noise           noise      {output noise density at the trimmed code, noise bench}
        step.png          step            stability  {held step at the trimmed code, stability bench}
        group_delay.png   delay           trim       {group delay at the trimmed code, trim bench}
        trim_drift.png    drift           production {cutoff after the one-time trim at 27 C and 1.8 V, production trim}
        wake.png          wake            powerdown  {wake-up from pd in both reference modes, powerdown bench}
    }
    foreach {file drawer group what} $plots {
        $drawer $data [file join $out $file]
        puts [format "%-18s %6.1f kB" $file [expr {[file size [file join $out $file]]/1024.0}]]
    }
    sources $data [file join $out sources.txt] $plots
    puts "sources.txt"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh [file tail [info script]] RUNS THD_LEVELS PRODUCTION OUT"
        exit 1
    }
    if {[catch {antsix::plots::run {*}$argv} message]} {
        puts stderr "antsix plots: $message"
        exit 1
    }
    exit 0
}
