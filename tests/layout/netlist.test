# antsix netlist writer: parallel fingers merged, dummies dropped, garbled extractions refused

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases layout]
source [file join $root layout antsix_netlist.tcl]

proc caseText {name} {
    antsix::netlist::read_file [file join $::cases $name]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, returned \"$message\""
    }
    set errorCode [dict get $options -errorcode]
    if {$errorCode ne {ANTSIX NETLIST}} {
        return "not a netlist error ($errorCode): $message"
    }
    return $message
}

# Each merged device as nodes, model and sizes, sizes rounded to 1e-6
proc merged {name} {
    lassign [antsix::netlist::merge [dict get [antsix::netlist::parse [caseText $name]] mos]] devices dummies
    set rows {}
    foreach device $devices {
        set sizes [dict get $device sizes]
        lappend rows [list {*}[dict get $device nodes] [dict get $device model] \
            {*}[lmap key {w l nf ad as pd ps} {format %s=%.6g $key [dict get $sizes $key]}]]
    }
    return [list $rows $dummies]
}

# merging

test netlist-1.1 {fingers of one device merge into W summed, nf the count and each net's areas} -body {
    lindex [merged fingers.spice] 0 0
} -result {vcp inp sp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=3.2 as=1.125 pd=21.28 ps=7.33}

test netlist-1.2 {a finger turned the other way puts its areas on the right nets} -body {
    lindex [merged fingers.spice] 0 1
} -result {sp vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=2 ad=12 as=21 pd=34 ps=43}

test netlist-1.3 {another L or another gate keeps a finger apart} -body {
    lmap row [lrange [lindex [merged fingers.spice] 0] 2 end] {lrange $row 0 7}
} -result {{vcp inp sp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 nf=1} {vcp inn sp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1}}

test netlist-1.4 {a dummy with drain, gate and source on one net drops} -body {
    lassign [merged fingers.spice] rows dummies
    list [llength $rows] $dummies
} -result {4 1}

test netlist-1.5 {on a tie the first finger's drain is the drain, and the areas follow each finger} -body {
    lindex [merged tie.spice] 0 0
} -result {a g b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=31 as=13 pd=42 ps=24}

test netlist-1.6 {the drain most fingers have wins over the first finger's} -body {
    lindex [merged tie.spice] 0 1
} -result {a g b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3 ad=113 as=331 pd=224 ps=442}

# the written netlist

test netlist-2.1 {the netlist takes the reference's name and port order, and never m} -body {
    set parsed [antsix::netlist::parse [caseText fingers.spice]]
    set ports [antsix::netlist::reference_ports [caseText reference.spice] cell]
    set text [dict get [antsix::netlist::write $parsed cell $ports fingers.spice] text]
    list [lsearch -inline -regexp [split $text \n] {^\.subckt}] \
        [regexp -line {^X\S+ .*\mm=} $text] \
        [llength [regexp -all -inline -line {^XM\d+ } $text]] \
        [lsearch -inline -regexp [split $text \n] {^X8 }] \
        [lsearch -inline -regexp [split $text \n] {^C2 }]
} -result {{.subckt cell vdd vss inp inn vcp sp vbn} 0 4 {X8 vcp a_10_20# sky130_fd_pr__cap_mim_m3_1 l=5.12 w=5.12} {C2 a_10_20# vss 1.33315e-14}}

test netlist-2.3 {ports that differ from the reference's fail} -body {
    set parsed [antsix::netlist::parse [caseText fingers.spice]]
    failure {antsix::netlist::write $parsed cell {vdd vss inp inn vcp sp vbn out} fingers.spice}
} -result {the extraction's ports "inp inn vcp sp vbn vdd vss" are not the reference's "vdd vss inp inn vcp sp vbn out"}

test netlist-2.4 {a reference without the cell fails} -body {
    failure {antsix::netlist::reference_ports [caseText reference.spice] other}
} -result {the reference holds no subcircuit other}

test netlist-2.5 {each well gets the sum of its capacitors as a parameter} -body {
    set parsed [antsix::netlist::parse [caseText fingers.spice]]
    lrange [split [antsix::netlist::wells $parsed cell {sp:vcp vcp:vdd} fingers.spice] \n] 2 3
} -result {{.param cell_sp_vcp=2e-15} {.param cell_vcp_vdd=2.5e-16}}

test netlist-2.6 {a well with no capacitor fails} -body {
    set parsed [antsix::netlist::parse [caseText fingers.spice]]
    failure {antsix::netlist::wells $parsed cell {sp:vdd} fingers.spice}
} -result {no capacitor between sp and vdd}

# refused extractions

test netlist-3.1 {a device line without a model fails} -body {
    failure {antsix::netlist::parse [caseText garbled_device.spice]}
} -result {device line "X1 a b" names no kit model after its nodes}

test netlist-3.2 {a capacitor without a value fails} -body {
    failure {antsix::netlist::parse [caseText garbled_capacitor.spice]}
} -result {capacitor line "C0 a b" is not "name node node value"}

test netlist-3.3 {a value that is no number fails} -body {
    failure {antsix::netlist::parse [caseText garbled_value.spice]}
} -result {"1.2x" is not a number}

test netlist-3.4 {a transistor without its drain area fails} -body {
    failure {antsix::netlist::parse [caseText missing_area.spice]}
} -result {transistor line "X0 a b a vss sky130_fd_pr__nfet_01v8 pd=2 as=1 ps=2 w=1 l=0.15" gives as l pd ps w, expected ad pd as ps w l}

test netlist-3.5 {a transistor with a multiplier fails} -body {
    failure {antsix::netlist::parse [caseText multiplier.spice]}
} -match glob -result {transistor line "X0 a b a vss * m=2" gives ad as l m pd ps w, expected ad pd as ps w l}

test netlist-3.6 {a line of another kind fails} -body {
    failure {antsix::netlist::parse [caseText unknown_line.spice]}
} -result {line "R0 a b 1k" is not a device, a capacitor or a subcircuit line}

test netlist-3.7 {a subcircuit without .ends fails} -body {
    failure {antsix::netlist::parse [caseText no_ends.spice]}
} -result {the netlist holds no whole subcircuit}

test netlist-3.8 {a device after .ends fails} -body {
    failure {antsix::netlist::parse [caseText outside.spice]}
} -match glob -result {line "X0 a b a vss *" is outside the subcircuit}

test netlist-3.9 {a missing extraction fails} -body {
    failure {antsix::netlist::read_file [file join $cases none.spice]}
} -match glob -result {*none.spice can't be read}

cleanupTests
