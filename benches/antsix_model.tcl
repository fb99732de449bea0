# antsix model bench: block benches at the corner, a fit of the real-number model, and the model against the chain

source [file join [file dirname [file normalize [info script]]] antsix_blocks.tcl]

namespace eval antsix::model {
    # The fit takes codes 0, 6 and 15, where its quadratic in the code is exact, so the model is
    # also compared with the chain at two codes between them.
    variable codes {0 6 15}
    variable comparedCodes {0 3 6 10 15}
    variable toneHz 40e6
    variable toneAmplitude 0.2
    # Each fit stops below the dip that the next section's resonance puts in the follower's
    # load, which a real pole can't follow. That dip moves with the code, so the top of a
    # follower section's band is given at code 6 and scales with the section's f0.
    # Section_370 has no follower of its own.
    variable fitBands {195 {1e6 250e6} 262 {1e6 250e6} 370 {1e6 600e6}}
    # the ADC's Nyquist band, which the model's records count
    variable noiseMinHz 1e6
    variable noiseMaxHz 500e6
    # the model's step (STEP_NS of model/antsix_filter.sv)
    variable modelStep 0.125e-9

    # where each block's response is taken: the model's input is the TIA source, so
    # section_195 is measured from it, the others from their own input pins
    variable blocks {
        195 {v(sp)-v(sn) v(op,on)}
        262 {v(inp)-v(inn) v(op,on)}
        370 {v(inp)-v(inn) v(lp,ln)}
    }
}

# decks

proc antsix::model::stimulus {level} {
    variable toneHz
    variable toneAmplitude
    set half [expr {$toneAmplitude / 2.0}]
    return [list \
        "vsp sp 0 dc $level ac 0.5 sin($level $half $toneHz)" \
        "vsn sn 0 dc $level ac 0.5 180 sin($level -$half $toneHz)" \
        "rsp sp inp 200 noisy=0" \
        "rsn sn inn 200 noisy=0"]
}

# Each section's output is op and on in its deck, loaded by the stage that follows
# it, and its input sits at the common mode that the stage before it gives in the chain.
proc antsix::model::block_deck {section level} {
    set lines [antsix::bench::includes "antsix model, block bench of section $section"]
    lappend lines {} \
        ".param code=6" \
        "vdd vdd 0 {vdd}" \
        "xiref iref vdd 0 antsix_iref_gen ptat=[antsix::bench::iref_ptat]" \
        "xbias iref vbn pd ref_int vdd 0 antsix_bias" \
        "xmode pd ref_int vdd 0 antsix_mode_drive" \
        "xtrim t0 t1 t2 t3 0 antsix_trim_drive code={code}"
    switch -- $section {
        195 {
            lappend lines \
                "xdut inp inn op on t0 t1 t2 t3 vbn vdd 0 antsix_section_195" \
                "xload op on lp ln t0 t1 t2 t3 vbn vdd 0 antsix_section_262"
        }
        262 {
            lappend lines \
                "xdut inp inn op on t0 t1 t2 t3 vbn vdd 0 antsix_section_262" \
                "xload op on lp ln lvp lvn lep len lsp lsn t0 t1 t2 t3 vbn vdd 0 antsix_section_370" \
                {*}[antsix::bench::loads370 "lvp lvn lp ln lep len lsp lsn"]
        }
        370 {
            lappend lines {*}[antsix::blocks::section 370] \
                "xload op on lp ln vbn pd vdd 0 antsix_outbuf" \
                "cloadp lp 0 0.5p" \
                "cloadn ln 0 0.5p"
        }
    }
    lappend lines {*}[stimulus $level]
    return $lines
}

# AC at each code, then the 40 MHz tone and .noise at code 6
proc antsix::model::block_control {section} {
    variable codes
    variable blocks
    variable toneHz
    variable noiseMinHz
    variable noiseMaxHz
    lassign [dict get $blocks $section] input noiseNode
    set output "v(op)-v(on)"

    set lines [list .control "set num_threads=1" \
        "foreach code $codes" \
        "alterparam code=\$code" \
        reset \
        "ac dec 40 1e6 2e9" \
        "let response = ($output)/($input)" \
        "wrdata response_${section}_c\$code response"]
    if {$section == 370} {
        lappend lines \
            "let buffer = (v(lp)-v(ln))/($output)" \
            "wrdata buffer_c\$code buffer"
    }
    lappend lines end \
        "alterparam code=6" \
        reset \
        "tran 20p 250n 150n 20p" \
        "let wave_in = $input" \
        "let wave_out = $output" \
        "linearize wave_in wave_out" \
        "let points = length(wave_out) - 1" \
        "let moment = time\[0,points-1\]" \
        "let window_in = wave_in\[0,points-1\]" \
        "let window_out = wave_out\[0,points-1\]"
    foreach {name vector harmonic} {in1 window_in 1 out1 window_out 1 out3 window_out 3} {
        lappend lines \
            "let re = 2*mean($vector*cos(2*pi*$harmonic*$toneHz*moment))" \
            "let im = 2*mean($vector*sin(2*pi*$harmonic*$toneHz*moment))" \
            "let $name = sqrt(re*re + im*im)"
    }
    lappend lines \
        "print in1 out1 out3" \
        "noise $noiseNode vsp [antsix::bench::noise_sweep $noiseMinHz $noiseMaxHz]" \
        "let noise_vrms = onoise_total" \
        "print noise_vrms" \
        .endc
    return $lines
}

# the chain's own -3 dB point at each code, as the trim bench measures it
proc antsix::model::chain_lines {} {
    variable comparedCodes
    variable noiseMinHz
    variable noiseMaxHz
    return [list .control "set num_threads=1" \
        "foreach code $comparedCodes" \
        "alterparam code=\$code" \
        reset \
        {*}[antsix::bench::cutoff_lines] \
        "let f3db_mhz = f3db/1e6" \
        "echo \"chain_f3db_c\$code = \$&f3db_mhz\"" \
        end \
        "alterparam code=6" \
        reset \
        op \
        "let level_262 = (v(xdut.s1p)+v(xdut.s1n))/2" \
        "let level_370 = (v(xdut.s2p)+v(xdut.s2n))/2" \
        "print level_262 level_370" \
        "noise v(outp,outn) vsp [antsix::bench::noise_sweep $noiseMinHz $noiseMaxHz]" \
        "let chain_noise_mvrms = 1000*onoise_total" \
        "print chain_noise_mvrms" \
        .endc]
}

# responses

# frequency and magnitude of the complex rows inside the band
proc antsix::model::magnitudes {rows low high} {
    set points {}
    foreach row $rows {
        lassign $row frequency re im
        if {$frequency >= $low && $frequency <= $high} {
            lappend points $frequency [expr {hypot($re, $im)}]
        }
    }
    if {[llength $points] < 20} {
        antsix::bench::Fail "[expr {[llength $points] / 2}] points from $low to $high Hz are too few for a fit"
    }
    return $points
}

# model shapes, by their log parameters

# |A (1 + j w tz) / (1 - (f/f0)^2 + j f/(f0 Q)) / (1 + j w tp)|
proc antsix::model::magnitude {gain f0 q zero pole frequency} {
    set x [expr {$frequency / $f0}]
    set w [expr {2.0 * acos(-1) * $frequency}]
    return [expr {$gain * sqrt(1.0 + ($w * $zero)**2) / sqrt((1.0 - $x*$x)**2 + ($x / $q)**2) \
        / sqrt(1.0 + ($w * $pole)**2)}]
}

# a section with its follower: A, f0, Q and the follower's pole
proc antsix::model::with_follower {parameters frequency} {
    lassign $parameters logGain logF0 logQ logPole
    magnitude [expr {exp($logGain)}] [expr {exp($logF0)}] [expr {exp($logQ)}] 0.0 [expr {exp($logPole)}] $frequency
}

# the last section, whose x nodes drive the output buffer: A, f0, Q and the zero
proc antsix::model::with_zero {parameters frequency} {
    lassign $parameters logGain logF0 logQ logZero
    magnitude [expr {exp($logGain)}] [expr {exp($logF0)}] [expr {exp($logQ)}] [expr {exp($logZero)}] 0.0 $frequency
}

# a section with its follower's pole held at heldPole, which the fit at code 15 sets
proc antsix::model::with_held_pole {parameters frequency} {
    variable heldPole
    with_follower [list {*}$parameters $heldPole] $frequency
}

# A follower pole whose time constant is under T/pi lies above the model's Nyquist rate, so no
# pole is left in the model's band and it is written as zero.
proc antsix::model::representable_pole {seconds} {
    variable modelStep
    if {$seconds < $modelStep / acos(-1)} {
        return 0.0
    }
    return $seconds
}

proc antsix::model::pole {parameters frequency} {
    lassign $parameters logGain logPole
    return [expr {exp($logGain) / sqrt(1.0 + ($frequency / exp($logPole))**2)}]
}

# Levenberg-Marquardt on the error in dB
proc antsix::model::fit {shape start points} {
    set parameters $start
    set lambda 1e-3
    set cost [fit_cost $shape $parameters $points]
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        lassign [normal_equations $shape $parameters $points] matrix vector
        set size [llength $parameters]
        set damped $matrix
        for {set i 0} {$i < $size} {incr i} {
            # The added lambda keeps a parameter whose effect has vanished from making the
            # matrix singular.
            lset damped $i $i [expr {[lindex $matrix $i $i] * (1.0 + $lambda) + $lambda}]
        }
        set change [solve $damped $vector]
        set trial {}
        foreach value $parameters delta $change {
            lappend trial [expr {$value + $delta}]
        }
        set trialCost [fit_cost $shape $trial $points]
        if {$trialCost < $cost} {
            set done [expr {$cost - $trialCost < 1e-12 * (1.0 + $cost)}]
            set parameters $trial
            set cost $trialCost
            set lambda [expr {$lambda / 10.0}]
            if {$done} {
                break
            }
        } else {
            set lambda [expr {$lambda * 10.0}]
            if {$lambda > 1e10} {
                break
            }
        }
    }
    set count [expr {[llength $points] / 2}]
    return [list $parameters [expr {sqrt($cost / $count)}]]
}

proc antsix::model::fit_cost {shape parameters points} {
    set cost 0.0
    foreach {frequency magnitude} $points {
        set error [expr {20.0 * log10([$shape $parameters $frequency] / $magnitude)}]
        set cost [expr {$cost + $error * $error}]
    }
    return $cost
}

proc antsix::model::normal_equations {shape parameters points} {
    set size [llength $parameters]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach {frequency magnitude} $points {
        set base [$shape $parameters $frequency]
        set error [expr {20.0 * log10($base / $magnitude)}]
        set row {}
        for {set i 0} {$i < $size} {incr i} {
            set moved $parameters
            lset moved $i [expr {[lindex $parameters $i] + 1e-6}]
            lappend row [expr {20.0 * log10([$shape $moved $frequency] / $base) / 1e-6}]
        }
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] - [lindex $row $i] * $error}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [list $matrix $vector]
}

# Gaussian elimination with partial pivoting
proc antsix::model::solve {matrix vector} {
    set size [llength $vector]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [list {*}[lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set diagonal [lindex $matrix $column $column]
        if {$diagonal == 0.0} {
            antsix::bench::Fail "the fit's normal equations are singular"
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / $diagonal}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $result
}

# Start of a biquad fit: the gain at the lowest point, f0 where the phase
# passes -90 degrees and Q from the magnitude there.
proc antsix::model::biquad_start {rows} {
    lassign [lindex $rows 0] -> re im
    set gain [expr {hypot($re, $im)}]
    set previous {}
    foreach row $rows {
        lassign $row frequency re im
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne "" && $phase <= -90.0} {
            return [list [expr {log($gain)}] [expr {log($frequency)}] [expr {log(hypot($re, $im) / $gain)}]]
        }
        set previous $phase
    }
    antsix::bench::Fail "the section's phase never reaches -90 degrees"
}

# one section: A, f0, Q and its zero or pole at each code, the cubic term
# from HD3 and the input noise density from .noise
proc antsix::model::section_parameters {section text} {
    variable codes
    variable fitBands
    variable toneHz
    variable noiseMinHz
    variable noiseMaxHz
    variable modelStep

    set shape [expr {$section == 370 ? "with_zero" : "with_follower"}]

    # The follower's pole hardly moves with the code, and fitted at every code it trades
    # against Q. It is fitted at code 15, where the resonance lies furthest below it, and held
    # at the other codes.
    variable heldPole
    set dir [antsix::bench::setting DIR]
    set fits [dict create]
    set reference [lindex [biquad_start [antsix::bench::read_columns [file join $dir response_${section}_c6] 3]] 1]
    foreach code [list 15 {*}[lsearch -all -inline -not $codes 15]] {
        set rows [antsix::bench::read_columns [file join $dir response_${section}_c$code] 3]
        lassign [dict get $fitBands $section] low high
        if {$section != 370} {
            set high [expr {$high * exp([lindex [biquad_start $rows] 1] - $reference)}]
        }
        set points [magnitudes $rows $low $high]
        if {$section == 370} {
            set start [list {*}[biquad_start $rows] [expr {log(0.3e-9)}]]
            lassign [fit antsix::model::with_zero $start $points] parameters rms
        } elseif {$code == 15} {
            set start [list {*}[biquad_start $rows] [expr {log(0.3e-9)}]]
            lassign [fit antsix::model::with_follower $start $points] parameters rms
            set heldPole [lindex $parameters end]
        } else {
            lassign [fit antsix::model::with_held_pole [biquad_start $rows] $points] parameters rms
            lappend parameters $heldPole
        }
        set values {}
        foreach value $parameters {
            lappend values [expr {exp($value)}]
        }
        dict set fits $code $values
        lassign $values gain f0 q time
        puts [format "fit section_%s code %2d: A %.4f  f0 %.2f MHz  Q %.4f  %s %.1f ps  rms error %.3f dB" \
            $section $code $gain [expr {$f0 / 1e6}] $q [expr {$section == 370 ? "zero" : "pole"}] \
            [expr {$time * 1e12}] $rms]
    }

    set result [dict create]
    foreach code $codes {
        dict set result f0_code${code}_hz [lindex [dict get $fits $code] 1]
    }
    foreach code $codes {
        dict set result q_code$code [lindex [dict get $fits $code] 2]
    }
    set gain 0.0
    set zero 0.0
    foreach code $codes {
        lassign [dict get $fits $code] codeGain - - time
        set gain [expr {$gain + $codeGain / [llength $codes]}]
        if {$section == 370} {
            set zero [expr {$zero + $time / [llength $codes]}]
        }
    }
    dict set result zero_ns [expr {$zero * 1e9}]
    set dropped {}
    foreach code $codes {
        set time [expr {$section == 370 ? 0.0 : [lindex [dict get $fits $code] 3]}]
        set written [representable_pole $time]
        if {$written != $time} {
            lappend dropped $code [format %.3g [expr {$time * 1e12}]]
        }
        dict set result pole_code${code}_ns [expr {$written * 1e9}]
    }
    if {[llength $dropped]} {
        puts [format "section_%s: follower pole under T/pi = %.1f ps, above the model's Nyquist rate, written as no pole (code and ps: %s)" \
            $section [expr {$modelStep / acos(-1) * 1e12}] $dropped]
    }
    dict set result gain $gain

    # HD3 referred to a cubic input term: r = HD3 |H(f)|/|H(3f)|, c3 = 4 r / (A^2 (1 + 3 r))
    set figures [antsix::bench::figures $text {in1 out1 out3 noise_vrms}]
    dict with figures {}
    set atCode6 {}
    foreach value [dict get $fits 6] {
        lappend atCode6 [expr {log($value)}]
    }
    set ratio [expr {$out3 / $out1 * [$shape $atCode6 $toneHz] / [$shape $atCode6 [expr {3 * $toneHz}]]}]
    set cubic [expr {4.0 * $ratio / ($in1 * $in1 * (1.0 + 3.0 * $ratio))}]
    dict set result cubic $cubic
    puts [format "section_%s: HD3 %.1f dBc at %.0f mVpp, c3 %.4f /V^2" $section \
        [expr {20.0 * log10($out3 / $out1)}] [expr {2000.0 * $in1}] $cubic]

    # white input density that gives .noise's output noise through the fitted
    # response at code 6 (and, for section_370, the buffer's)
    set power 0.0
    set steps 2000
    set ratio [expr {pow($noiseMaxHz / $noiseMinHz, 1.0 / $steps)}]
    for {set i 0} {$i < $steps} {incr i} {
        set low [expr {$noiseMinHz * pow($ratio, $i)}]
        set high [expr {$low * $ratio}]
        set middle [expr {sqrt($low * $high)}]
        set response [$shape $atCode6 $middle]
        if {$section == 370} {
            variable bufferShape
            set response [expr {$response * [pole $bufferShape $middle]}]
        }
        set power [expr {$power + $response * $response * ($high - $low)}]
    }
    set density [expr {$noise_vrms / sqrt($power)}]
    dict set result noise_density $density
    puts [format "section_%s: %.3f mVrms at its output (.noise, %g to %g MHz), %.2f nV/rtHz at its input" \
        $section [expr {1000.0 * $noise_vrms}] [expr {$noiseMinHz / 1e6}] [expr {$noiseMaxHz / 1e6}] \
        [expr {1e9 * $density}]]
    return $result
}

proc antsix::model::buffer_parameters {} {
    variable bufferShape
    set rows [antsix::bench::read_columns [file join [antsix::bench::setting DIR] buffer_c6] 3]
    lassign [lindex $rows 0] -> re im
    set start [list [expr {log(hypot($re, $im))}] [expr {log(2e9)}]]
    lassign [fit antsix::model::pole $start [magnitudes $rows 1e6 2e9]] bufferShape rms
    lassign $bufferShape logGain logPole
    puts [format "fit buffer: gain %.4f  pole %.0f MHz  rms error %.3f dB" [expr {exp($logGain)}] \
        [expr {exp($logPole) / 1e6}] $rms]
    return [list buffer_gain [expr {exp($logGain)}] buffer_pole_hz [expr {exp($logPole)}]]
}

proc antsix::model::write_parameters {path sections buffer} {
    set lines [list "# antsix_filter model parameters, fitted by the model bench at corner [antsix::bench::setting CORNER]"]
    set index 1
    foreach section {195 262 370} {
        dict for {name value} [dict get $sections $section] {
            lappend lines [format "section%d_%s %.9g" $index $name $value]
        }
        incr index
    }
    dict for {name value} $buffer {
        lappend lines [format "%s %.9g" $name $value]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Verilator

# The records run in Verilator, because Icarus loads every real through VPI and takes minutes
# over them. The logic bench and the model's tests stay in Icarus. The build costs more than the
# records, so it is one translation unit at -O1 with loops left rolled. Fused multiply-adds are
# turned off to keep the figures equal to those of Icarus.
proc antsix::model::verilator_build {name sources top} {
    if {[auto_execok verilator] eq ""} {
        antsix::bench::Fail "Verilator is not installed"
    }
    set dir [antsix::bench::setting DIR]
    set files [lmap source $sources {file join $antsix::bench::root $source}]
    set build [file join $dir $name.verilator]
    set log [file join $dir $name.verilator.log]
    set options [list --binary --timing --unroll-count 1 --top-module $top \
        -I[file join $antsix::bench::root benches] --Mdir $build -o $name -CFLAGS -ffp-contract=off \
        -MAKEFLAGS VM_PARALLEL_BUILDS=0 -MAKEFLAGS OPT_FAST=-O1 -MAKEFLAGS OPT_GLOBAL=-O1]
    set status [catch {exec verilator {*}$options {*}$files >$log 2>@1} message]
    set binary [file join $build $name]
    if {$status || ![file executable $binary]} {
        set text [antsix::bench::read_text $log "was not written"]
        if {[regexp {(?m)^%Error[^\n]*} $text line]} {
            set message $line
        }
        antsix::bench::Fail "verilator failed on $name: $message"
    }
    return $binary
}

# $fatal and $error stop a Verilator binary with a non-zero exit and a %Fatal or %Error line.
proc antsix::model::run_verilated {binary arguments} {
    set name [file tail $binary]
    set status [catch {exec $binary +verilator+quiet {*}$arguments 2>@1} output]
    if {[regexp {(?m)^[^\n]*%(Fatal|Error)[^\n]*} $output line]} {
        antsix::bench::Fail "$name failed: [string trim $line]"
    }
    if {$status} {
        antsix::bench::Fail "$name failed: $output"
    }
    return $output
}

proc antsix::model::records {arguments} {
    variable binary
    if {![info exists binary]} {
        set binary [verilator_build antsix_model {model/antsix_filter.sv benches/antsix_model_tb.sv} antsix_model_tb]
    }
    run_verilated $binary $arguments
}

proc antsix::model::run {} {
    variable comparedCodes
    variable noiseMinHz
    variable noiseMaxHz
    set dir [antsix::bench::setting DIR]
    cd $dir
    puts [antsix::bench::conditions]

    # transistors
    set chain [antsix::bench::simulate chain [list \
        {*}[antsix::bench::circuit "antsix model, the chain's cutoff and noise" 6 [antsix::bench::source_ac 0]] \
        {*}[chain_lines]]]
    set names {}
    foreach code $comparedCodes {
        lappend names chain_f3db_c$code
    }
    set chainCutoffs [antsix::bench::figures $chain $names]
    set levels [antsix::bench::figures $chain {level_262 level_370}]
    set chainNoise [dict get [antsix::bench::figures $chain chain_noise_mvrms] chain_noise_mvrms]
    dict set levels level_195 [antsix::bench::tia_cm]

    set texts [dict create]
    foreach section {370 195 262} {
        set level [dict get $levels level_$section]
        puts [format "section_%s: input common mode %.3f V" $section $level]
        dict set texts $section [antsix::bench::simulate block_$section \
            [list {*}[block_deck $section $level] {*}[block_control $section]]]
    }

    # fit
    set buffer [buffer_parameters]
    set sections [dict create]
    foreach section {195 262 370} {
        dict set sections $section [section_parameters $section [dict get $texts $section]]
    }
    set path [file join $dir antsix_filter.params]
    write_parameters $path $sections $buffer

    # model
    set output [records [list +antsix_params=$path +antsix_noiseless +cutoff]]
    set worst 0.0
    foreach code $comparedCodes {
        set model [dict get [antsix::bench::figures $output [list model_f3db_c$code]] model_f3db_c$code]
        set transistors [dict get $chainCutoffs chain_f3db_c$code]
        set error [expr {100.0 * ($model - $transistors) / $transistors}]
        puts [format "code %2d: chain %.2f MHz, model %.2f MHz, %+.2f%%" $code $transistors $model $error]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    puts "model f3db by code:"
    foreach line [split $output \n] {
        if {[string match model_f3db_c* $line]} {
            puts "  $line"
        }
    }
    puts [format "cutoff_error_pct = %.3f" [expr {abs($worst)}]]

    set output [records [list +antsix_params=$path +antsix_seed=1 +sndr]]
    foreach line [split $output \n] {
        if {[string match model_sndr_* $line]} {
            puts $line
        }
    }
    puts [format "model noise: an estimate from .noise from %g to %g MHz, white at each section input" \
        [expr {$noiseMinHz / 1e6}] [expr {$noiseMaxHz / 1e6}]]
    set modelNoise [dict get [antsix::bench::figures $output model_noise_mvrms] model_noise_mvrms]
    puts [format "output noise at code 6: chain %.3f mVrms (.noise, %g to %g MHz), model %.3f mVrms (record at 1 GS/s)" \
        $chainNoise [expr {$noiseMinHz / 1e6}] [expr {$noiseMaxHz / 1e6}] $modelNoise]
    puts "dr_db = [dict get [antsix::bench::figures $output dr_db] dr_db]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {antsix::model::run} message]} {
        puts stderr "antsix model: $message"
        exit 1
    }
    exit 0
}
