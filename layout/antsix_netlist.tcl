# antsix extracted netlist: Magic's capacitance-only extraction with parallel fingers merged

namespace eval antsix::netlist {
    variable mosModel {^sky130_fd_pr__[np]fet_\w+$}
    variable mosSizes {ad pd as ps w l}
}

proc antsix::netlist::Fail {message} {
    return -code error -errorcode {ANTSIX NETLIST} $message
}

# SPICE lines with continuations joined, comments and blank lines dropped. Magic marks a
# node's capacitor to the substrate with a trailing "$ **FLOATING" comment.
proc antsix::netlist::lines {text} {
    set result {}
    foreach line [split [regsub -all {\n[ \t]*\+} $text " "] \n] {
        set line [string trim [regsub {\s\$.*$} $line ""]]
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend result $line
        }
    }
    return $result
}

# A number as Magic writes it, with an optional scale letter
proc antsix::netlist::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$} $text -> value scale]} {
        Fail "\"$text\" is not a number"
    }
    if {$scale eq ""} {
        return [expr {double($value)}]
    }
    return [expr {double($value) * [dict get $scales [string tolower $scale]]}]
}

# One device line: name, nodes, model and its name=value sizes
proc antsix::netlist::device {line} {
    set words [regexp -all -inline {\S+} $line]
    set model [lsearch -regexp $words {^sky130_fd_pr__\w+$}]
    if {$model < 2} {
        Fail "device line \"$line\" names no kit model after its nodes"
    }
    set sizes [dict create]
    foreach word [lrange $words [expr {$model + 1}] end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            Fail "device line \"$line\" has \"$word\", not name=value"
        }
        dict set sizes [string tolower $key] [number $value]
    }
    return [dict create name [lindex $words 0] nodes [lrange $words 1 [expr {$model - 1}]] \
        model [lindex $words $model] sizes $sizes]
}

# The subcircuit's name, ports, transistors, other devices and capacitors
proc antsix::netlist::parse {text} {
    variable mosModel
    variable mosSizes
    set cell ""
    set ended 0
    set mos {}
    set others {}
    set capacitors {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                Fail "a second subcircuit \"[lindex $words 1]\""
            }
            set cell [lindex $words 1]
            set ports [lrange $words 2 end]
            if {$cell eq "" || [lsearch -glob $ports *=*] >= 0} {
                Fail "subcircuit line \"$line\" is not \".subckt name ports\""
            }
            continue
        }
        if {$cell eq "" || $ended} {
            Fail "line \"$line\" is outside the subcircuit"
        }
        switch -glob -- $first {
            .ends* {
                set ended 1
            }
            x* {
                set entry [device $line]
                if {![regexp $mosModel [dict get $entry model]]} {
                    lappend others $entry
                    continue
                }
                if {[llength [dict get $entry nodes]] != 4} {
                    Fail "transistor line \"$line\" does not have four nodes"
                }
                if {[lsort [dict keys [dict get $entry sizes]]] ne [lsort $mosSizes]} {
                    Fail "transistor line \"$line\" gives [lsort [dict keys [dict get $entry sizes]]], expected $mosSizes"
                }
                lappend mos $entry
            }
            c* {
                if {[llength $words] != 4 || [lindex $words 1] eq [lindex $words 2]} {
                    Fail "capacitor line \"$line\" is not \"name node node value\""
                }
                lassign $words name first second value
                lappend capacitors [list $name $first $second [number $value]]
            }
            default {
                Fail "line \"$line\" is not a device, a capacitor or a subcircuit line"
            }
        }
    }
    if {$cell eq "" || !$ended} {
        Fail "the netlist holds no whole subcircuit"
    }
    return [dict create cell $cell ports $ports mos $mos others $others capacitors $capacitors]
}

# Fingers with the same model, L, gate, bulk and unordered pair of diffusion nets become one
# device with W summed and nf the count. Each finger is turned to the merged device's drain
# before its areas are added, and a finger whose drain, gate and source are one net is a
# shorted dummy and goes.
proc antsix::netlist::merge {mos} {
    set groups [dict create]
    set dummies 0
    foreach finger $mos {
        lassign [dict get $finger nodes] drain gate source bulk
        if {$drain eq $source && $gate eq $drain} {
            incr dummies
            continue
        }
        set key [list [dict get $finger model] [dict get $finger sizes l] $gate $bulk \
            [lsort [list $drain $source]]]
        dict lappend groups $key $finger
    }

    set merged {}
    dict for {key fingers} $groups {
        lassign $key model length gate bulk pair
        set drain [merged_drain $fingers $pair $bulk]
        set sums [dict create w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        foreach finger $fingers {
            set sizes [dict get $finger sizes]
            set turned [expr {[lindex [dict get $finger nodes] 0] ne $drain}]
            foreach {drainKey sourceKey} {ad as pd ps} {
                set toDrain [dict get $sizes [expr {$turned ? $sourceKey : $drainKey}]]
                set toSource [dict get $sizes [expr {$turned ? $drainKey : $sourceKey}]]
                dict set sums $drainKey [expr {[dict get $sums $drainKey] + $toDrain}]
                dict set sums $sourceKey [expr {[dict get $sums $sourceKey] + $toSource}]
            }
            dict set sums w [expr {[dict get $sums w] + [dict get $sizes w]}]
        }
        set source [expr {[lindex $pair 0] eq $drain ? [lindex $pair 1] : [lindex $pair 0]}]
        lappend merged [dict create nodes [list $drain $gate $source $bulk] model $model \
            sizes [dict merge $sums [dict create l $length nf [llength $fingers]]]]
    }
    return [list $merged $dummies]
}

# The source is the bulk's net where it is one of the pair; otherwise the drain is the net
# that most fingers have as drain, and on a tie the first finger's.
proc antsix::netlist::merged_drain {fingers pair bulk} {
    if {$bulk in $pair && [lindex $pair 0] ne [lindex $pair 1]} {
        return [expr {[lindex $pair 0] eq $bulk ? [lindex $pair 1] : [lindex $pair 0]}]
    }
    set votes [dict create [lindex $pair 0] 0 [lindex $pair 1] 0]
    foreach finger $fingers {
        dict incr votes [lindex [dict get $finger nodes] 0]
    }
    set first [lindex [dict get [lindex $fingers 0] nodes] 0]
    set other [expr {[lindex $pair 0] eq $first ? [lindex $pair 1] : [lindex $pair 0]}]
    return [expr {[dict get $votes $other] > [dict get $votes $first] ? $other : $first}]
}

# Sum of the capacitors between two nets, in farads; none at all fails
proc antsix::netlist::coupling {capacitors net other} {
    set wanted [lsort [list $net $other]]
    set total 0.0
    set found 0
    foreach capacitor $capacitors {
        lassign $capacitor name first second value
        if {[lsort [list $first $second]] eq $wanted} {
            set total [expr {$total + $value}]
            incr found
        }
    }
    if {!$found} {
        Fail "no capacitor between $net and $other"
    }
    return $total
}

# Ports of the reference subcircuit, in its order
proc antsix::netlist::reference_ports {text cell} {
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
        }
    }
    Fail "the reference holds no subcircuit $cell"
}

proc antsix::netlist::format_sizes {sizes keys} {
    join [lmap key $keys {format %s=%.6g $key [dict get $sizes $key]}] " "
}

# The merged netlist under the reference's name and port order
proc antsix::netlist::write {parsed cell ports source} {
    set extracted [dict get $parsed ports]
    if {[lsort $extracted] ne [lsort $ports]} {
        Fail "the extraction's ports \"$extracted\" are not the reference's \"$ports\""
    }
    lassign [merge [dict get $parsed mos]] merged dummies

    set lines [list \
        "* $cell: Magic's capacitance-only extraction with parallel fingers merged" \
        "* written by layout/antsix_netlist.tcl from $source; do not edit" \
        ".subckt $cell $ports"]
    set index 0
    foreach device $merged {
        lappend lines "XM$index [join [dict get $device nodes]] [dict get $device model]\
            [format_sizes [dict get $device sizes] {ad pd as ps w l nf}]"
        incr index
    }
    foreach device [dict get $parsed others] {
        lappend lines "[dict get $device name] [join [dict get $device nodes]] [dict get $device model]\
            [format_sizes [dict get $device sizes] [dict keys [dict get $device sizes]]]"
    }
    foreach capacitor [dict get $parsed capacitors] {
        lassign $capacitor name first second value
        lappend lines [format "%s %s %s %.6g" $name $first $second $value]
    }
    lappend lines ".ends $cell"
    return [dict create text [join $lines \n]\n fingers [llength [dict get $parsed mos]] \
        devices [llength $merged] dummies $dummies]
}

# One .param for each well, named cell_net_other, with what the extraction gives it
proc antsix::netlist::wells {parsed cell pairs source} {
    set lines [list "* $cell: capacitance that the extraction gives each well, in F" \
        "* written by layout/antsix_netlist.tcl from $source; do not edit"]
    foreach pair $pairs {
        if {![regexp {^(\S+):(\S+)$} $pair -> net other]} {
            Fail "well \"$pair\" is not net:other"
        }
        set value [coupling [dict get $parsed capacitors] $net $other]
        lappend lines [format ".param %s_%s_%s=%.6g" $cell $net $other $value]
    }
    return [join $lines \n]\n
}

proc antsix::netlist::read_file {path} {
    if {![file readable $path]} {
        Fail "$path can't be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc antsix::netlist::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# script mode
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh [file tail [info script]] cell extraction reference netlist wells \[net:other ...\]"
        exit 1
    }
    lassign $argv cell extraction reference netlist wellsPath
    if {[catch {
        set parsed [antsix::netlist::parse [antsix::netlist::read_file $extraction]]
        set ports [antsix::netlist::reference_ports [antsix::netlist::read_file $reference] $cell]
        set result [antsix::netlist::write $parsed $cell $ports $extraction]
        set wells [antsix::netlist::wells $parsed $cell [lrange $argv 5 end] $extraction]
        antsix::netlist::write_file $netlist [dict get $result text]
        antsix::netlist::write_file $wellsPath $wells
    } message]} {
        puts stderr "antsix netlist: $message"
        exit 1
    }
    puts [format "%s: %d fingers merged into %d transistors, %d shorted dummies dropped" \
        $cell [dict get $result fingers] [dict get $result devices] [dict get $result dummies]]
    exit 0
}
