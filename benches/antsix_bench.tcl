# antsix command benches: trim search at the corner, then the measurement at the trimmed code

namespace eval antsix::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable parents {
        cells/antsix_section_195.spice
        cells/antsix_section_262.spice
        cells/antsix_section_370.spice
        cells/antsix_filter.spice
        benches/antsix_fixture.spice
    }
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # transistors whose VDS - VDSAT is watched over the tone
    variable watched {}
    foreach section {1 2 3} {
        foreach device {m1p m1n tp tn m2p m2n} {
            set model [expr {[string match t* $device] ? "nfet_01v8" : "nfet_01v8_lvt"}]
            lappend watched xdut.xsection$section.xbiquad.x$device $model
        }
    }
    foreach stage {xsection1.xfollower xsection2.xfollower xoutbuf} {
        lappend watched xdut.$stage.xsp nfet_01v8 xdut.$stage.xsn nfet_01v8
    }

    # A stable chain is past -400 degrees at 1 GHz. A right-half-plane pair
    # turns its 180 degrees the other way, which leaves the chain above -360.
    variable rhpPhaseDeg -360.0

    # cutoff window and passband limit that count a part as trimmed
    variable cutoffMinMhz 240.0
    variable cutoffMaxMhz 260.0
    variable rippleMaxDb 1.0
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

proc antsix::bench::circuit {title code stimulus} {
    set lines [includes $title]
    lappend lines {} \
        ".param code=$code" \
        "vdd vdd 0 {vdd}" \
        "xdut inp inn outp outn iref trim0 trim1 trim2 trim3 vdd 0 antsix_filter" \
        "xiref iref vdd 0 antsix_iref_gen" \
        "xtrim trim0 trim1 trim2 trim3 0 antsix_trim_drive code={code}" \
        "cloadp outp 0 0.5p" \
        "cloadn outn 0 0.5p" \
        {*}$stimulus
    return $lines
}

proc antsix::bench::source_ac {{noisy 1}} {
    set flag [expr {$noisy ? "" : " noisy=0"}]
    return [list \
        "vsp sp 0 dc 0.9 ac 0.5" \
        "vsn sn 0 dc 0.9 ac 0.5 180" \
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

proc antsix::bench::read_csv {path} {
    if {![file exists $path]} {
        Fail "$path was not written"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# trim search

proc antsix::bench::search_lines {} {
    variable codes
    set lines [list .control "set num_threads=1" \
        {echo "code,gain25_db,gain250_db" > table.csv} \
        {echo "code,phase1g_deg" > phase.csv} \
        "foreach code $codes" \
        "alterparam code=\$code" \
        reset \
        "ac dec 100 1e6 2e9" \
        "let gain = db(v(outp)-v(outn))" \
        "let phase = 180/pi*cph(v(outp)-v(outn))" \
        "meas ac g25 find gain at=25e6" \
        "meas ac g250 find gain at=250e6" \
        "meas ac p1g find phase at=1e9" \
        {echo "$code,$&g25,$&g250" >> table.csv} \
        {echo "$code,$&p1g" >> phase.csv} \
        end .endc]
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
proc antsix::bench::search {} {
    simulate search [list {*}[circuit "antsix trim search" 6 [source_ac]] {*}[search_lines]]
    set directory [setting DIR]
    set table [read_csv [file join $directory table.csv]]
    set rhp [rhp_codes [read_csv [file join $directory phase.csv]]]

    if {[catch {antsix::trim::pick $table} code options]} {
        if {[lrange [dict get $options -errorcode] 0 2] ne {ANTSIX TRIM RANGE}} {
            return -options $options $code
        }
        puts stderr "trim: $code"
        lassign [antsix::trim::nearest [antsix::trim::parse $table]] code
        return [list $code 0 $rhp]
    }
    return [list $code 1 $rhp]
}

# measurements at one code

proc antsix::bench::response_lines {} {
    return {
        .control
        "set num_threads=1"
        "ac dec 200 1e5 2e9"
        "let gain = db(v(outp)-v(outn))"
        "meas ac dc_db find gain at=1e5"
        "let relative = gain - dc_db"
        "meas ac f3db when relative=-3 fall=1"
        "meas ac pass_max max relative from=1e6 to=150e6"
        "meas ac pass_min min relative from=1e6 to=150e6"
        "meas ac gain500 find relative at=500e6"
        "let f3db_mhz = f3db/1e6"
        "let ripple_db = pass_max - pass_min"
        "let atten500_db = -gain500"
        "print f3db_mhz ripple_db atten500_db"
        .endc
    }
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

proc antsix::bench::thd_lines {} {
    variable watched
    set saves {}
    set margins {}
    set index 0
    foreach {device model} $watched {
        set path "@m.$device.msky130_fd_pr__$model"
        lappend saves "save $path\[vds\] $path\[vdsat\]"
        lappend margins "let margin = $path\[vds\] - $path\[vdsat\]" \
            "meas tran margin$index min margin" \
            "echo \"margin $device = \$&margin$index\""
        incr index
    }
    return [list .control "set num_threads=1" \
        "save v(outp) v(outn)" {*}$saves \
        "tran 20p 250n 150n 20p" \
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

proc antsix::bench::noise_lines {} {
    return {
        .control
        "set num_threads=1"
        "noise v(outp,outn) vsp dec 50 1e6 250e6"
        "let noise_mvrms = 1000*onoise_total"
        "print noise_mvrms"
        .endc
    }
}

# Held differential step; the error is taken against the settled value that
# the small-signal gain predicts, so a section that latches cannot pass.
proc antsix::bench::decay_lines {} {
    return {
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
        .endc
    }
}

proc antsix::bench::source_step {} {
    return {
        "vsp sp 0 dc 0.9 ac 0.5 pwl(0 0.9 20n 0.9 20.1n 0.925)"
        "vsn sn 0 dc 0.9 ac 0.5 180 pwl(0 0.9 20n 0.9 20.1n 0.875)"
        "rsp sp inp 200"
        "rsn sn inn 200"
    }
}

# the benches

proc antsix::bench::run {bench} {
    cd [setting DIR]
    lassign [search] code accepted rhp
    puts "trim_code = $code"

    switch -- $bench {
        trim {
            set text [simulate response [list {*}[circuit "antsix response at code $code" $code [source_ac]] {*}[response_lines]]]
            set result [figures $text {f3db_mhz ripple_db atten500_db}]
            dict set result in_window [in_window $result $accepted $rhp]
        }
        thd {
            set stimulus {
                "vsp sp 0 dc 0.9 sin(0.9 0.1 40meg)"
                "vsn sn 0 dc 0.9 sin(0.9 -0.1 40meg)"
                "rsp sp inp 200"
                "rsn sn inn 200"
            }
            set text [simulate thd [list {*}[circuit "antsix thd at code $code" $code $stimulus] {*}[thd_lines]]]
            set result [figures $text {thd_dbc spur_dbc}]
            lassign [headroom $text] least device
            puts "least VDS - VDSAT over the tone: $device"
            dict set result headroom_mv $least
        }
        noise {
            set text [simulate noise [list {*}[circuit "antsix noise at code $code" $code [source_ac 0]] {*}[noise_lines]]]
            set result [figures $text {noise_mvrms}]
        }
        stability {
            set decays {}
            foreach kick [lsort -unique -integer [list 0 15 $code]] {
                set text [simulate stability_$kick [list {*}[circuit "antsix kick at code $kick" $kick [source_step]] {*}[decay_lines]]]
                set decay [dict get [figures $text {decay_db}] decay_db]
                puts "decay_code$kick = $decay"
                lappend decays $decay
            }
            set result [dict create decay_db [worst_decay $decays]]
        }
        default {
            Fail "unknown bench \"$bench\"; expected trim, thd, noise or stability"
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

proc antsix::bench::worst_decay {decays} {
    if {![llength $decays]} {
        Fail "no decay was measured"
    }
    return [lindex [lsort -real -increasing $decays] 0]
}

# script mode
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh [file tail [info script]] trim|thd|noise|stability"
        exit 1
    }
    if {[catch {antsix::bench::run [lindex $argv 0]} message]} {
        puts stderr "antsix bench: $message"
        exit 1
    }
    exit 0
}
