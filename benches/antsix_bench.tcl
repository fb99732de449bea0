# antsix command benches: trim search at the corner, then the measurement at the trimmed code

namespace eval antsix::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable parents {
        cells/antsix_loads.spice
        cells/antsix_section_195.spice
        cells/antsix_section_262.spice
        cells/antsix_filter.spice
        benches/antsix_fixture.spice
    }
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # what the extraction gives each p-well of section_370, written by make layout
    variable wellsPath [file join $root build layout antsix_section_370_wells.spice]

    # transistors whose VDS - VDSAT is watched over the tone, less those of section_370,
    # each with the sign of its VDS in the forward direction
    variable watched {}
    foreach section {1 2} {
        foreach device {m1p m1n tp tn m2p m2n} {
            set model [expr {[string match t* $device] ? "nfet_01v8" : "nfet_01v8_lvt"}]
            lappend watched xdut.xsection$section.xbiquad.x$device $model 1
        }
    }
    foreach stage {xsection1.xfollower xsection2.xfollower xoutbuf} {
        lappend watched xdut.$stage.xsp nfet_01v8 1 xdut.$stage.xsn nfet_01v8 1
    }

    # section_370 roles by drain, gate and source, as Magic names the nets
    variable roles370 {
        tp {sp vbn vss nfet_01v8}
        tn {sn vbn vss nfet_01v8}
        m1p {vcp inp sp nfet_01v8_lvt}
        m1n {vcn inn sn nfet_01v8_lvt}
        m2p {outn outp ep nfet_01v8_lvt}
        m2n {outp outn en nfet_01v8_lvt}
    }

    # tails and sinks held against the bias diode's current per width. Section_370 is drawn,
    # and its tails are those of section_262 at nearly the same VDS.
    variable mirrors {
        tail xsection1.xbiquad.xtp
        tail xsection1.xbiquad.xtn
        tail xsection2.xbiquad.xtp
        tail xsection2.xbiquad.xtn
        sink xsection1.xfollower.xsp
        sink xsection1.xfollower.xsn
        sink xsection2.xfollower.xsp
        sink xsection2.xfollower.xsn
        sink xoutbuf.xsp
        sink xoutbuf.xsn
    }

    # A stable chain is past -400 degrees at 1 GHz. A right-half-plane pair
    # turns its 180 degrees the other way, which leaves the chain above -360.
    variable rhpPhaseDeg -360.0

    # cutoff window and passband limit that count a part as trimmed
    variable cutoffMinMhz 240.0
    variable cutoffMaxMhz 260.0
    variable rippleMaxDb 1.0

    # The slow process trims to the lowest codes, so the stop band is judged there.
    variable stopbandCodes {0 1}

    # The TIA's common mode over the ports table's input range, for a part trimmed at one of them
    variable tiaLevels {0.85 0.90 0.95}

    # A slow part trims to the lowest codes, where the tone is judged without a trim.
    variable thdLowCodes {0 1 2}

    # the specification's band of integrated output noise
    variable noiseStartHz 1e6
    variable noiseStopHz 250e6
}

source [file join $antsix::bench::root trim antsix_trim.tcl]

proc antsix::bench::Fail {message} {
    return -code error -errorcode {ANTSIX BENCH} $message
}

proc antsix::bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        Fail "SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# Corner params of the crossings; a corner without them runs the specification's own values.
proc antsix::bench::parameter {name default} {
    if {![info exists ::env(SIGNOFF_$name)]} {
        return $default
    }
    set value $::env(SIGNOFF_$name)
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        Fail "SIGNOFF_$name = \"$value\" is not a number"
    }
    return $value
}

proc antsix::bench::tia_cm {} {
    return [parameter TIA_CM 0.9]
}

proc antsix::bench::iref_ptat {} {
    set value [parameter IREF_PTAT 1]
    if {$value != 0 && $value != 1} {
        Fail "SIGNOFF_IREF_PTAT = $value; expected 1 (PTAT) or 0 (constant 10 uA)"
    }
    return [expr {int($value)}]
}

# 1 runs the macro from its own reference, with the iref pin shunted
proc antsix::bench::ref_int {} {
    set value [parameter REF_INT 0]
    if {$value != 0 && $value != 1} {
        Fail "SIGNOFF_REF_INT = $value; expected 0 (the iref pin) or 1 (antsix_iref)"
    }
    return [expr {int($value)}]
}

proc antsix::bench::conditions {} {
    set law [expr {[iref_ptat] ? "PTAT" : "constant 10 uA"}]
    set reference [expr {[ref_int] ? "antsix_iref, iref pin shunted" : "the iref pin"}]
    return "conditions: TIA common mode [tia_cm] V, iref $law, bias from $reference"
}

# circuit

# title, corner models, the configured cells and the levels above them
proc antsix::bench::includes {title} {
    variable root
    variable parents

    set lines [list "* $title" \
        ".include [setting HEADER]" \
        ".include [setting NETLIST]"]
    foreach file $parents {
        lappend lines ".include [file join $root $file]"
    }
    return $lines
}

# Lines of the subcircuit antsix_section_370, continuations joined
proc antsix::bench::section370_body {text} {
    if {![regexp -indices -nocase {(?n)^\.subckt\s+antsix_section_370\s} $text start]} {
        Fail "the netlist holds no antsix_section_370"
    }
    set from [lindex $start 1]
    if {![regexp -indices -nocase -start $from {(?n)^\.ends} $text end]} {
        Fail "antsix_section_370 has no .ends"
    }
    return [string map [list "\n+" " "] [string range $text $from [expr {[lindex $end 0] - 1}]]]
}

# The drawn section is the flat subcircuit of its extraction; the schematic calls the biquad.
proc antsix::bench::section370_drawn {text} {
    expr {![regexp -nocase -line {^\s*x\S*\s.*\santsix_biquad(\s.*)?$} [section370_body $text]]}
}

# the cells that signoff supplies to this run
proc antsix::bench::netlist {} {
    read_text [setting NETLIST] "can't be read"
}

# the wells include, which must exist once the section is drawn
proc antsix::bench::wells370 {} {
    variable wellsPath
    if {![file readable $wellsPath]} {
        Fail "$wellsPath is missing; make layout writes it with the extracted netlist"
    }
    return $wellsPath
}

# Parameters that take the drawn section's wiring estimates away and add only the rest of
# each p-well junction, named as the subcircuit that receives them names them
proc antsix::bench::drawn370 {given wire} {
    return "${given}p={antsix_section_370_ep_vdd} ${given}n={antsix_section_370_en_vdd} $wire=0"
}

# antsix_filter with the loads of section_370 that the netlist leaves out
proc antsix::bench::filter {{supply vdd}} {
    set instance "xdut inp inn outp outn iref trim0 trim1 trim2 trim3 pd ref_int $supply 0 antsix_filter"
    if {![section370_drawn [netlist]]} {
        puts "section_370: schematic, estimated wire and well loads"
        return [list $instance]
    }
    puts "section_370: extracted, the rest of each p-well junction added"
    return [list ".include [wells370]" "$instance [drawn370 given370 wire370]"]
}

# antsix_loads on the nodes of a section_370 placed by itself
proc antsix::bench::loads370 {nodes} {
    set instance "xloads $nodes vbn vdd 0 antsix_loads"
    if {![section370_drawn [netlist]]} {
        return [list $instance]
    }
    return [list ".include [wells370]" "$instance [drawn370 given wire]"]
}

proc antsix::bench::circuit {title code stimulus {supply "vdd vdd 0 {vdd}"} {drive {}}} {
    if {![llength $drive]} {
        set drive [list "xtrim trim0 trim1 trim2 trim3 0 antsix_trim_drive code={code}"]
    }
    set lines [includes $title]
    lappend lines {} \
        ".param code=$code" \
        $supply \
        {*}[filter] \
        "xiref iref vdd 0 antsix_iref_gen ptat=[iref_ptat]" \
        "xmode pd ref_int vdd 0 antsix_mode_drive internal=[ref_int]" \
        {*}$drive \
        "cloadp outp 0 0.5p" \
        "cloadn outn 0 0.5p" \
        {*}$stimulus
    return [list {*}$lines {*}[reference_nodeset]]
}

# A self-biased loop has a second operating point at zero current, and the solver can land
# there at fast_hot. Decks that start from an operating point with antsix_iref selected
# therefore start its gate line near its running value. The reference and powerdown benches
# show its start-up from supply ramps and from pd in transients instead.
proc antsix::bench::reference_nodeset {} {
    if {![ref_int]} {
        return {}
    }
    return [list ".nodeset v(xdut.xbias.xiref.ng)=0.55"]
}

proc antsix::bench::source_ac {{noisy 1}} {
    set flag [expr {$noisy ? "" : " noisy=0"}]
    set level [tia_cm]
    return [list \
        "vsp sp 0 dc $level ac 0.5" \
        "vsn sn 0 dc $level ac 0.5 180" \
        "rsp sp inp 200$flag" \
        "rsn sn inn 200$flag"]
}

# simulation

proc antsix::bench::simulate {name lines} {
    set directory [setting DIR]
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]

    set channel [open $deck w]
    puts $channel [join [list {*}$lines .end] \n]
    close $channel

    set status [catch {exec ngspice -b $deck >$log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel

    if {$status} {
        Fail "ngspice failed on $name: $message"
    }
    foreach pattern {
        {(?m)^Error\M[^\n]*}
        {(?m)^[^\n]*simulation\(s\) aborted[^\n]*}
        {(?m)^[^\n]*Timestep too small[^\n]*}
        {(?m)^[^\n]*failed![^\n]*}
        {(?m)^[^\n]*no such vector[^\n]*}
    } {
        if {[regexp $pattern $text line]} {
            Fail "ngspice on $name: [string trim $line]"
        }
    }
    return $text
}

# Reads "name = number" lines; each name wanted must appear exactly once.
proc antsix::bench::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name in $names} {
                if {[dict exists $found $name]} {
                    Fail "$name printed twice"
                }
                if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                    Fail "$name = $value is not a number"
                }
                dict set found $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            Fail "$name was not printed"
        }
    }
    return $found
}

# A file's text; a missing file fails with the problem given
proc antsix::bench::read_text {path problem} {
    if {![file readable $path]} {
        Fail "$path $problem"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a wrdata file, each of exactly count numbers
proc antsix::bench::read_columns {path count} {
    set rows {}
    set number 0
    foreach line [split [read_text $path "is missing"] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $count} {
            Fail "line $number of $path has [llength $fields] columns, expected $count"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                Fail "line $number of $path holds \"$field\", not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        Fail "$path holds [llength $rows] rows of data"
    }
    return $rows
}

proc antsix::bench::read_csv {path} {
    read_text $path "was not written"
}

# trim search

# The lines in setup run once before the codes; a search at other conditions than
# the corner's sets them there. Each code is set by altering the trim drive's four
# sources to 0 or the supply, which keeps the circuit built: a reset for each code
# would parse the whole deck again and take twice the time of the code's sweep.
# The lines in record run after each code's sweep, with the code in $code. The sweep
# has 20 points a decade from 2.5 MHz, so 25 and 250 MHz fall on it, and the phase
# at 1 GHz is unwrapped from there.
proc antsix::bench::search_lines {{setup {}} {record {}}} {
    variable codes
    set lines [list .control "set num_threads=1" \
        {echo "code,gain25_db,gain250_db" > table.csv} \
        {echo "code,phase1g_deg" > phase.csv} \
        {*}$setup \
        "let supply_level = @vdd\[dc\]" \
        {set trim_high = "$&supply_level"}]
    foreach code $codes {
        lappend lines "set code = $code"
        foreach bit {0 1 2 3} {
            set level [expr {($code >> $bit) & 1 ? {$trim_high} : 0}]
            lappend lines "alter @v.xtrim.vbit$bit\[dc\] = $level"
        }
        lappend lines \
            "ac dec 20 2.5e6 2.5e9" \
            "let gain = db(v(outp)-v(outn))" \
            "let phase = 180/pi*cph(v(outp)-v(outn))" \
            "meas ac g25 find gain at=25e6" \
            "meas ac g250 find gain at=250e6" \
            "meas ac p1g find phase at=1e9" \
            {echo "$code,$&g25,$&g250" >> table.csv} \
            {echo "$code,$&p1g" >> phase.csv} \
            {*}$record
    }
    lappend lines .endc
    return $lines
}

# Codes whose phase at 1 GHz shows a right-half-plane pair
proc antsix::bench::rhp_codes {text} {
    variable rhpPhaseDeg
    variable codes
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    if {[lindex $lines 0] ne "code,phase1g_deg"} {
        Fail "phase table has no header"
    }

    # Tcl reads nan and inf as doubles, so a plain decimal is required.
    set found [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(0|[1-9]\d*),([+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?)$} $line -> code phase]} {
            Fail "phase table line \"$line\" is not code,phase"
        }
        if {$code ni $codes || [dict exists $found $code]} {
            Fail "phase table has code $code out of range or twice"
        }
        dict set found $code $phase
    }
    if {[dict size $found] != [llength $codes]} {
        Fail "phase table has [dict size $found] rows, expected [llength $codes]"
    }

    set unstable {}
    dict for {code phase} $found {
        if {$phase > $rhpPhaseDeg} {
            lappend unstable $code
        }
    }
    return [lsort -integer $unstable]
}

# Returns code, whether the procedure accepted it, and the codes with a right-half-plane pair.
proc antsix::bench::search {{setup {}} {record {}}} {
    set text [simulate search [list {*}[circuit "antsix trim search" 6 [source_ac]] {*}[search_lines $setup $record]]]
    set directory [setting DIR]
    set table [read_csv [file join $directory table.csv]]
    set rhp [rhp_codes [read_csv [file join $directory phase.csv]]]

    if {[catch {antsix::trim::pick $table} code options]} {
        if {[lrange [dict get $options -errorcode] 0 2] ne {ANTSIX TRIM RANGE}} {
            return -options $options $code
        }
        puts stderr "trim: $code"
        lassign [antsix::trim::nearest [antsix::trim::parse $table]] code
        return [list $code 0 $rhp $text]
    }
    return [list $code 1 $rhp $text]
}

# measurements at one code

# The chain's sweep and its -3 dB point against the gain at 100 kHz
proc antsix::bench::cutoff_lines {} {
    return {
        "ac dec 200 1e5 2e9"
        "let gain = db(v(outp)-v(outn))"
        "meas ac dc_db find gain at=1e5"
        "let relative = gain - dc_db"
        "meas ac f3db when relative=-3 fall=1"
    }
}

# With a data file named, the complex response over the source is written
# there as frequency, real and imaginary.
proc antsix::bench::response_lines {{data ""}} {
    set lines [list .control "set num_threads=1" {*}[cutoff_lines]]
    lappend lines {*}{
        "meas ac pass_max max relative from=1e6 to=150e6"
        "meas ac pass_min min relative from=1e6 to=150e6"
        "meas ac gain500 find relative at=500e6"
        "let f3db_mhz = f3db/1e6"
        "let ripple_db = pass_max - pass_min"
        "let atten500_db = -gain500"
        "print f3db_mhz ripple_db atten500_db"
    }
    if {$data ne ""} {
        lappend lines "let response = (v(outp)-v(outn))/(v(sp)-v(sn))" "wrdata $data response"
    }
    lappend lines .endc
    return $lines
}

# Attenuation at twice each code's own -3 dB point, code by code without a trim
proc antsix::bench::stopband_lines {codes} {
    return [list .control "set num_threads=1" \
        "foreach code $codes" \
        "alterparam code=\$code" \
        reset \
        {*}[cutoff_lines] \
        "let twice = 2*f3db" \
        "meas ac gain2x find relative at=\$&twice" \
        "let atten2x = -gain2x" \
        {echo "stopband code $code = $&atten2x"} \
        end .endc]
}

# Attenuation of each code asked for, and the least of them
proc antsix::bench::stopband_figures {text codes} {
    set found [dict create]
    foreach {line code value} [regexp -all -inline -line {^stopband code (\S+) = (\S*)$} $text] {
        if {$code ni $codes || [dict exists $found $code]} {
            Fail "stop band of code $code printed, expected each of $codes once"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            Fail "stop band of code $code is \"$value\""
        }
        dict set found $code $value
    }
    set result [dict create]
    set least ""
    foreach code $codes {
        if {![dict exists $found $code]} {
            Fail "no stop band was printed for code $code"
        }
        set value [dict get $found $code]
        dict set result atten2x_code${code}_db $value
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    dict set result atten2x_db $least
    return $result
}

# Harmonics 2 to 9 and every other bin of a four-period window, by direct DFT.
# The transient must store exactly that window (its tstart).
proc antsix::bench::spectrum_lines {node frequency} {
    set lines [list \
        "linearize $node" \
        "let wave = $node" \
        "let points = length(wave) - 1" \
        "let window = wave\[0,points-1\]" \
        "let moment = time\[0,points-1\]" \
        "let bins = 4*9" \
        "let fundamental = 0" \
        "let harmonics = 0" \
        "let spur = 0" \
        "let bin = 1" \
        "while bin <= bins" \
        "let tone = bin*$frequency/4" \
        "let re = 2*mean(window*cos(2*pi*tone*moment))" \
        "let im = 2*mean(window*sin(2*pi*tone*moment))" \
        "let power = re*re + im*im" \
        "if bin = 4" \
        "let fundamental = power" \
        "else" \
        "if bin % 4 = 0" \
        "let harmonics = harmonics + power" \
        "else" \
        "if power > spur" \
        "let spur = power" \
        "end" \
        "end" \
        "end" \
        "let bin = bin + 1" \
        "end" \
        "let thd_dbc = 10*log10(harmonics/fundamental)" \
        "let spur_dbc = 10*log10(spur/fundamental + 1e-30)" \
        "print thd_dbc spur_dbc"]
    return $lines
}

# Devices of section_370 to watch, each with its model and the sign of its VDS in the
# forward direction. signoff renumbers the devices of an extracted netlist, so each role is
# found there by its gate and diffusion nets, as one merged device in either direction.
proc antsix::bench::watched370 {text} {
    variable roles370
    if {![section370_drawn $text]} {
        set devices {}
        dict for {role terminals} $roles370 {
            lappend devices xdut.xsection3.xbiquad.x$role [lindex $terminals 3] 1
        }
        return $devices
    }
    set body [string tolower [section370_body $text]]
    set devices {}
    dict for {role terminals} $roles370 {
        lassign $terminals drain gate source model
        set found {}
        foreach line [split $body \n] {
            lassign [regexp -all -inline {\S+} $line] name first middle second bulk kind
            if {![string match x* $name] || $middle ne $gate || $kind ne "sky130_fd_pr__$model"} {
                continue
            }
            if {$first eq $drain && $second eq $source} {
                lappend found $name 1
            } elseif {$first eq $source && $second eq $drain} {
                lappend found $name -1
            }
        }
        if {[llength $found] != 2} {
            Fail "the extracted antsix_section_370 has [expr {[llength $found] / 2}] $model devices\
                with gate $gate between $drain and $source, expected one merged device"
        }
        lappend devices xdut.xsection3.[lindex $found 0] $model [lindex $found 1]
    }
    return $devices
}

# Four periods of the tone from 50 to 150 ns. The tone starts at 0 and the chain rings down by
# 40 dB in 10 ns (stability rows). Opening the window at 150 ns instead moved THD by at most
# 0.005 dB (higher from 50 ns at slow_cold, 0.001 dB lower at fast_hot) and the headroom by 0.04 mV.
proc antsix::bench::thd_lines {{devices {}}} {
    set saves {}
    set margins {}
    set index 0
    foreach {device model sign} $devices {
        set path "@m.$device.msky130_fd_pr__$model"
        lappend saves "save $path\[vds\] $path\[vdsat\]"
        lappend margins "let margin = $sign*$path\[vds\] - $path\[vdsat\]" \
            "meas tran margin$index min margin" \
            "echo \"margin $device = \$&margin$index\""
        incr index
    }
    return [list .control "set num_threads=1" \
        "save v(outp) v(outn)" {*}$saves \
        "tran 50p 150n 50n 50p" \
        {*}$margins \
        "let vout = v(outp)-v(outn)" \
        {*}[spectrum_lines vout 40e6] \
        .endc]
}

# Least VDS - VDSAT over the tone, in mV, and the transistor that has it
proc antsix::bench::headroom {text} {
    set least ""
    foreach {line device value} [regexp -all -inline -line {^margin (\S+) = (\S+)$} $text] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            Fail "VDS - VDSAT of $device is $value"
        }
        if {$least eq "" || $value < $least} {
            set least $value
            set worst $device
        }
    }
    if {$least eq ""} {
        Fail "no VDS - VDSAT was printed"
    }
    return [list [expr {1000.0*$least}] $worst]
}

# A .noise sweep whose integral runs over exactly start to stop. A decade sweep stops
# at its last point under the stop frequency (239.9 MHz for 1 to 250 MHz at 50 points a
# decade), so the sweep is linear in 1 MHz steps and ends on the stop frequency.
proc antsix::bench::noise_sweep {start stop} {
    return "lin [expr {int(round(($stop - $start)/1e6)) + 1}] $start $stop"
}

# The specification integrates from 1 to 250 MHz; noise_span checks the file for that.
# The density is in the plot before the integrated noise, so the data file
# is written from there.
proc antsix::bench::noise_lines {{data ""}} {
    variable noiseStartHz
    variable noiseStopHz
    set lines [list .control "set num_threads=1" \
        "noise v(outp,outn) vsp [noise_sweep $noiseStartHz $noiseStopHz]" \
        "let noise_mvrms = 1000*onoise_total" \
        "print noise_mvrms"]
    if {$data ne ""} {
        lappend lines "setplot previous" "wrdata $data onoise_spectrum"
    }
    lappend lines .endc
    return $lines
}

# The density file's rows must run from 1 MHz to exactly 250 MHz.
proc antsix::bench::noise_span {rows} {
    variable noiseStartHz
    variable noiseStopHz
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {abs($first - $noiseStartHz) > 1.0 || abs($last - $noiseStopHz) > 1.0} {
        Fail "noise density runs from $first to $last Hz, not from $noiseStartHz to $noiseStopHz Hz"
    }
}

# Held differential step; the error is taken against the settled value that
# the small-signal gain predicts, so a section that latches cannot pass.
proc antsix::bench::decay_lines {{data ""}} {
    set lines {
        .control
        "set num_threads=1"
        "ac lin 1 1e5 1e5"
        "let dc_gain = real(v(outp)-v(outn))"
        "set gain_value = \"$&dc_gain\""
        "tran 10p 80n 0 20p"
        "let vout = v(outp)-v(outn)"
        "meas tran v0 avg vout from=5n to=19n"
        "let final = v0 + $gain_value*0.05"
        "let half = v0 + $gain_value*0.025"
        "meas tran t_half when vout=$&half cross=1"
        "let start = t_half + 10n"
        "let error = abs(vout - final)"
        "meas tran error_max max error from=$&start to=80n"
        "let decay_db = 20*log10(abs(final - v0)/error_max)"
        "print decay_db"
    }
    if {$data ne ""} {
        lappend lines "wrdata $data vout"
    }
    lappend lines .endc
    return $lines
}

# Differential tone at 40 MHz, amplitude in volts on each side
proc antsix::bench::source_tone {amplitude {level ""}} {
    if {$level eq ""} {
        set level [tia_cm]
    }
    return [list \
        "vsp sp 0 dc $level sin($level $amplitude 40meg)" \
        "vsn sn 0 dc $level sin($level -$amplitude 40meg)" \
        "rsp sp inp 200" \
        "rsn sn inn 200"]
}

proc antsix::bench::source_step {} {
    set level [tia_cm]
    set high [expr {$level + 0.025}]
    set low [expr {$level - 0.025}]
    return [list \
        "vsp sp 0 dc $level ac 0.5 pwl(0 $level 20n $level 20.1n $high)" \
        "vsn sn 0 dc $level ac 0.5 180 pwl(0 $level 20n $level 20.1n $low)" \
        "rsp sp inp 200" \
        "rsn sn inn 200"]
}

# whole chain at the reset code, no trim

# Current per width of each mirror over the diode's, at the operating point
proc antsix::bench::mirror_lines {} {
    variable mirrors
    set device "@m.xdut.xbias.xmd.msky130_fd_pr__nfet_01v8"
    set lines [list op "let diode = $device\[id\]/$device\[w\]"]
    foreach {kind name} $mirrors {
        set device "@m.xdut.$name.msky130_fd_pr__nfet_01v8"
        lappend lines "let ratio = $device\[id\]/$device\[w\]/diode" \
            "echo \"mirror $kind $name = \$&ratio\""
    }
    return $lines
}

# Worst departure of the tails from the diode's density, in percent, and the
# smallest and largest density ratio of the sinks
proc antsix::bench::mirror_figures {text} {
    set tails {}
    set sinks {}
    foreach {line kind name value} [regexp -all -inline -line {^mirror (tail|sink) (\S+) = (\S+)$} $text] {
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
            Fail "mirror ratio of $name is $value"
        }
        lappend ${kind}s $value
    }
    if {[llength $tails] != 4 || [llength $sinks] != 6} {
        Fail "[llength $tails] tail and [llength $sinks] sink ratios were printed, expected 4 and 6"
    }
    set worst 0.0
    foreach ratio $tails {
        set worst [expr {max($worst, abs($ratio - 1.0))}]
    }
    set sinks [lsort -real $sinks]
    return [dict create \
        tail_mirror_pct [expr {100.0 * $worst}] \
        sink_ratio_min [lindex $sinks 0] \
        sink_ratio_max [lindex $sinks end]]
}

proc antsix::bench::function_lines {} {
    return [list \
        .control \
        "set num_threads=1" \
        {*}[mirror_lines] \
        "save v(sp) v(sn) v(outp) v(outn)" \
        "tran 100p 400n" \
        "let vin = v(sp)-v(sn)" \
        "let vout = v(outp)-v(outn)" \
        "meas tran vin_pp pp vin from=250n to=400n" \
        "meas tran vout_pp pp vout from=250n to=400n" \
        "meas tran vout_avg avg vout from=250n to=400n" \
        "let common = (v(outp)+v(outn))/2" \
        "meas tran output_cm_v avg common from=250n to=400n" \
        "let gain_db = 20*log10(vout_pp/vin_pp)" \
        "let offset_mv = 1000*vout_avg" \
        "print gain_db offset_mv output_cm_v" \
        .endc]
}

# The TIA rises with the supply and holds full scale until 1.5 us, in each
# polarity, so a section that latches keeps its state through the ramp.
proc antsix::bench::startup_lines {} {
    set lines {
        .control
        "set num_threads=1"
        "save v(outp) v(outn) i(vdd) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3)"
        "tran 1n 3u 0 2n"
        "let vout = v(outp)-v(outn)"
        "meas tran vod_v avg vout from=2.8u to=3u"
        "meas tran idd_a avg i(vdd) from=2.8u to=3u"
        "meas tran supply avg v(vdd) from=2.8u to=3u"
    }
    set sum {}
    foreach bit {0 1 2 3} {
        lappend lines "meas tran level$bit avg v(trim$bit) from=2.8u to=3u"
        lappend sum "[expr {1 << $bit}]*(level$bit gt supply/2)"
    }
    lappend lines "let trim_code = [join $sum { + }]" \
        "print vod_v idd_a trim_code" \
        .endc
    return $lines
}

# Icarus

# Compiles SystemVerilog sources of the project into DIR/name.vvp
proc antsix::bench::compile_verilog {name sources {top ""}} {
    variable root
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        Fail "Icarus Verilog (iverilog, vvp) is not installed"
    }
    set image [file join [setting DIR] $name.vvp]
    set files [lmap source $sources {file join $root $source}]
    set options [list -g2012 -I [file join $root benches]]
    if {$top ne ""} {
        lappend options -s $top
    }
    if {[catch {exec iverilog {*}$options -o $image {*}$files 2>@1} message]} {
        Fail "iverilog failed on $name: $message"
    }
    return $image
}

# Runs a compiled testbench; $fatal, $error and a non-zero exit fail the bench.
proc antsix::bench::run_vvp {image arguments} {
    set name [file rootname [file tail $image]]
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        Fail "$name failed: $output"
    }
    if {[regexp {(?m)^(FATAL|ERROR)[^\n]*} $output line]} {
        Fail "$name failed: $line"
    }
    return $output
}

proc antsix::bench::trim_register {} {
    compile_verilog antsix_trim_cosim {rtl/antsix_trim_reg.sv benches/antsix_trim_cosim.sv} antsix_trim_cosim
}

# Power-on reset with a 1 ns edge at 1.2 us, the register's code on d_cosim's
# outputs, and a pad driver on each trim pin. d_cosim lists a vector's bits
# from the most significant one. ngspice lowercases the model line, so the compiled
# register is named relative to the run folder, where ngspice runs, and a capital
# letter higher up the path can't hide it.
proc antsix::bench::trim_drive {compiled} {
    set lines [list \
        "vreset reset 0 pwl(0 0 1.2u 0 1.201u {vdd} 10u {vdd})" \
        "areset \[reset\] \[rst_n\] antsix_reset_sense" \
        ".model antsix_reset_sense adc_bridge in_low={vdd/2} in_high={vdd/2}" \
        "aregister \[rst_n\] \[code3 code2 code1 code0\] antsix_trim_cosim" \
        ".model antsix_trim_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $compiled]\"\]"]
    foreach bit {0 1 2 3} {
        lappend lines "xpad$bit code$bit trim$bit vdd 0 antsix_trim_pad"
    }
    return $lines
}

# d_cosim reports a missing library or a port count that does not fit as a
# message only, and the run goes on with every output low.
proc antsix::bench::check_cosim {name text} {
    foreach pattern {
        {(?m)^[^\n]*d_cosim failed[^\n]*}
        {(?m)^[^\n]*Cannot open[^\n]*}
        {(?m)^[^\n]*mismatched XSPICE/co-simulator[^\n]*}
        {(?m)^[^\n]*can not be reused[^\n]*}
    } {
        if {[regexp $pattern $text line]} {
            Fail "d_cosim on $name: [string trim $line]"
        }
    }
}

proc antsix::bench::untrimmed {bench} {
    variable stopbandCodes
    set level [tia_cm]
    switch -- $bench {
        stopband {
            set text [simulate stopband [list {*}[circuit "antsix stop band at codes $stopbandCodes" [lindex $stopbandCodes 0] [source_ac]] {*}[stopband_lines $stopbandCodes]]]
            return [stopband_figures $text $stopbandCodes]
        }
        thd_low {
            variable thdLowCodes
            set runs {}
            foreach code $thdLowCodes {
                lappend runs thd_code$code $code [tia_cm]
            }
            return [tone_runs $runs]
        }
        function {
            set stimulus [list \
                "vsp sp 0 dc $level sin($level 25m 20meg)" \
                "vsn sn 0 dc $level sin($level -25m 20meg)" \
                "rsp sp inp 200" \
                "rsn sn inn 200"]
            set text [simulate function [list {*}[circuit "antsix function" 6 $stimulus] {*}[function_lines]]]
            return [dict merge [figures $text {gain_db offset_mv output_cm_v}] [mirror_figures $text]]
        }
        startup {
            set high "{$level+0.1*polarity}"
            set low "{$level-0.1*polarity}"
            set stimulus [list \
                "vsp sp 0 pwl(0 0 1u $high 1.5u $high 1.6u $level 10u $level)" \
                "vsn sn 0 pwl(0 0 1u $low 1.5u $low 1.6u $level 10u $level)" \
                "rsp sp inp 200" \
                "rsn sn inn 200"]
            set supply "vdd vdd 0 pwl(0 0 1u {vdd} 10u {vdd})"
            set lines [circuit "antsix startup" 6 $stimulus $supply [trim_drive [trim_register]]]

            # libvvp refuses a second run in one ngspice process, and the run hangs
            # after a reset. Each polarity is therefore a deck by itself.
            set runs [dict create]
            foreach {name polarity} {positive 1 negative -1} {
                set text [simulate startup_$name [list {*}$lines ".param polarity=$polarity" {*}[startup_lines]]]
                check_cosim startup_$name $text
                dict set runs $name [figures $text {vod_v idd_a trim_code}]
            }

            set codes [lmap name {positive negative} {dict get $runs $name trim_code}]
            if {[lindex $codes 0] != [lindex $codes 1]} {
                Fail "the trim pins end at code [lindex $codes 0] in the positive run and [lindex $codes 1] in the negative one"
            }
            lassign [lmap name {positive negative} {dict get $runs $name vod_v}] first second
            return [dict create \
                vod_mv [format %.10e [expr {1000.0*max(abs($first), abs($second))}]] \
                idd_ma [format %.10e [expr {-1000.0*[dict get $runs positive idd_a]}]] \
                trim_code [expr {int([lindex $codes 0])}]]
        }
    }
}

# the benches

proc antsix::bench::run {bench} {
    cd [setting DIR]
    puts [conditions]
    if {$bench in {function startup stopband thd_low}} {
        dict for {name value} [untrimmed $bench] {
            puts "$name = $value"
        }
        return
    }
    # Only the trim bench keeps each code's response, for the plot of cutoff against code.
    set record {}
    if {$bench eq "trim"} {
        set record [list "wrdata magnitude_c\$code gain"]
    }
    lassign [search {} $record] code accepted rhp
    puts "trim_code = $code"

    switch -- $bench {
        trim {
            set text [simulate response [list {*}[circuit "antsix response at code $code" $code [source_ac]] {*}[response_lines response_c$code]]]
            set result [figures $text {f3db_mhz ripple_db atten500_db}]
            dict set result in_window [in_window $result $accepted $rhp]
        }
        thd {
            set stimulus [source_tone 0.1]
            variable watched
            set devices [list {*}$watched {*}[watched370 [netlist]]]
            set text [simulate thd [list {*}[circuit "antsix thd at code $code" $code $stimulus] {*}[thd_lines $devices]]]
            set result [figures $text {thd_dbc spur_dbc}]
            lassign [headroom $text] least device
            puts "least VDS - VDSAT over the tone: $device"
            dict set result headroom_mv $least
        }
        noise {
            set text [simulate noise [list {*}[circuit "antsix noise at code $code" $code [source_ac 0]] {*}[noise_lines noise_density]]]
            noise_span [read_columns noise_density 2]
            set result [figures $text {noise_mvrms}]
        }
        stability {
            set decays {}
            foreach kick [lsort -unique -integer [list 0 15 $code]] {
                set data [expr {$kick == $code ? "step_c$code" : ""}]
                set text [simulate stability_$kick [list {*}[circuit "antsix kick at code $kick" $kick [source_step]] {*}[decay_lines $data]]]
                set decay [dict get [figures $text {decay_db}] decay_db]
                puts "decay_code$kick = $decay"
                lappend decays $decay
            }
            set result [dict create decay_db [worst_decay $decays]]
        }
        default {
            Fail "unknown bench \"$bench\"; expected function, startup, stopband, thd_low, trim, thd, noise or stability"
        }
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}

proc antsix::bench::in_window {result accepted rhp} {
    variable cutoffMinMhz
    variable cutoffMaxMhz
    variable rippleMaxDb
    set f3db [dict get $result f3db_mhz]
    set ripple [dict get $result ripple_db]
    if {!$accepted || [llength $rhp] || $f3db < $cutoffMinMhz || $f3db > $cutoffMaxMhz || $ripple >= $rippleMaxDb} {
        return 0
    }
    return 1
}

# The full-scale tone at each name, code and TIA common mode: each run's THD as
# name_dbc, and the worst of them under the name worst
proc antsix::bench::tone_runs {runs {worst thd_dbc}} {
    set result [dict create]
    set thds {}
    foreach {name code level} $runs {
        set title "antsix thd at code $code, TIA common mode $level V"
        set text [simulate $name [list {*}[circuit $title $code [source_tone 0.1 $level]] {*}[thd_lines]]]
        set thd [dict get [figures $text {thd_dbc}] thd_dbc]
        dict set result ${name}_dbc $thd
        lappend thds $thd
    }
    dict set result $worst [worst_thd $thds]
    return $result
}

proc antsix::bench::worst_thd {thds} {
    if {![llength $thds]} {
        Fail "no THD was measured"
    }
    return [lindex [lsort -real -decreasing $thds] 0]
}

proc antsix::bench::worst_decay {decays} {
    if {![llength $decays]} {
        Fail "no decay was measured"
    }
    return [lindex [lsort -real -increasing $decays] 0]
}

# script mode
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh [file tail [info script]] function|startup|stopband|thd_low|trim|thd|noise|stability"
        exit 1
    }
    if {[catch {antsix::bench::run [lindex $argv 0]} message]} {
        puts stderr "antsix bench: $message"
        exit 1
    }
    exit 0
}
