# antsix_section_370 layout, drawn from the kit's device generators

set section_path cells/antsix_section_370.spice
set biquad_path build/xschem/antsix_biquad.spice
set capbank_path cells/antsix_capbank.spice
set out_dir build/layout
set top antsix_section_370

# Netlist reading

proc spice_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    split [regsub -all {\n\+} $text " "] \n
}

proc spice_line {lines pattern path} {
    set line [lsearch -inline -nocase -regexp $lines $pattern]
    if {$line eq ""} {
        error "$path has no line matching '$pattern'"
    }
    return $line
}

# name=value pairs of one line, names in lower case
proc spice_parameters {line} {
    set result [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)=('[^']*'|\S+)} $line] {
        dict set result [string tolower $name] [string trim $value ']
    }
    return $result
}

# w, l and nf of a biquad device line, evaluated at the scale k
proc scaled {line} {
    global k
    set size [dict create]
    dict for {key value} [spice_parameters $line] {
        if {$key in {w l nf}} {
            dict set size $key [expr [regsub -all {\mk\M} $value $k]]
        }
    }
    return $size
}

# Sizes

set section [spice_lines $section_path]
set biquad [spice_lines $biquad_path]

# the section's call may set k; otherwise the biquad's default holds
set call [dict merge \
    [spice_parameters [spice_line $biquad {^\.subckt\s+antsix_biquad\s} $biquad_path]] \
    [spice_parameters [spice_line $section {^xbiquad\s} $section_path]]]
if {![dict exists $call k] || ![string is double -strict [dict get $call k]]} {
    error "no numeric k for antsix_biquad in $section_path or $biquad_path"
}
set k [dict get $call k]

foreach {name device} {m1 xm1p m2 xm2p tail xtp} {
    set size [scaled [spice_line $biquad "^$device\\s" $biquad_path]]
    set twin [scaled [spice_line $biquad "^[string range $device 0 end-1]n\\s" $biquad_path]]
    if {$size ne $twin} {
        error "$device and its twin differ in $biquad_path: $size, $twin"
    }
    set nf [dict get $size nf]
    if {$nf != round($nf)} {
        error "$device has $nf fingers at k = $k"
    }
    set ${name}_l [dict get $size l]
    set ${name}_nf [expr {int(round($nf))}]
    set ${name}_fw [expr {double([dict get $size w]) / round($nf)}]
}

# one resistor unit for the whole array
set units [lsort -unique [lmap line \
    [lsearch -all -inline -nocase -regexp $biquad {\ssky130_fd_pr__res_high_po\s}] {scaled $line}]]
if {[llength $units] != 1} {
    error "$biquad_path has [llength $units] res_high_po unit sizes, the array draws one: $units"
}
set res_w [dict get [lindex $units 0] w]
set res_l [dict get [lindex $units 0] l]

# Bank sizes are refitted often, so they are read from the section at every run
set bank_defaults [spice_parameters [spice_line [spice_lines $capbank_path] \
    {^\.subckt\s+antsix_capbank\s} $capbank_path]]
foreach bank {bank_a bank_b} {
    set given [spice_parameters [spice_line $section "^x$bank\\s" $section_path]]
    foreach key {wf lf wu lu} {
        if {![dict exists $given $key] || ![string is double -strict [dict get $given $key]]} {
            error "x$bank in $section_path gives no number for $key"
        }
    }
    set $bank [dict filter [dict merge $bank_defaults $given] key wf lf wu lu ws]
}

# Drawing primitives, in microns

proc um {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# One cut layer between two routing layers. The metal pads are 0.06 um larger than
# Magic's contact on every side, which covers the one-direction enclosure rules.
set cuts {
    mcon {locali metal1 0.17 0.17}
    via1 {metal1 metal2 0.26 0.32}
    via2 {metal2 metal3 0.28 0.5}
    via3 {metal3 metal4 0.32 0.5}
}
set layers {locali metal1 metal2 metal3 metal4}

proc via {cut x y {width 0} {height 0}} {
    global cuts
    lassign [dict get $cuts $cut] lower upper size pad
    # on the grid first, or a cut centred half a grid step off can round below its size
    set x [um $x]
    set y [um $y]
    set hw [expr {max($width, $size) / 2.0}]
    set hh [expr {max($height, $size) / 2.0}]
    foreach layer [list $lower $upper] {
        if {$layer eq "locali"} {
            rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
            continue
        }
        set px [expr {max($hw + 0.06, $pad / 2.0)}]
        set py [expr {max($hh + 0.06, $pad / 2.0)}]
        rect $layer [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    }
    rect $cut [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Vias from one routing layer up to another, at one point
proc stack {x y from to} {
    global layers
    set names {mcon via1 via2 via3}
    for {set i [lsearch $layers $from]} {$i < [lsearch $layers $to]} {incr i} {
        via [lindex $names $i] $x $y
    }
}

proc port_label {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

# Places a kit device centred on (x, y) and returns its bounding box
proc device {name type x y parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [um [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [um [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx != 0} {move e $dx}
    if {$dy != 0} {move n $dy}
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# Tap along a horizontal or vertical centre line: diffusion, local interconnect and
# metal1 over contacts. kind is p (substrate) or n (n-well).
proc tap_line {kind x1 y1 x2 y2 {metal 0.29}} {
    lassign [expr {$kind eq "p" ? "psd psc" : "nsd nsc"}] diffusion contact
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    set along_x [expr {$y1 == $y2}]
    foreach layer [list $diffusion locali] {
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
    set ix [expr {$along_x ? 0.3 : -0.085}]
    set iy [expr {$along_x ? -0.085 : 0.3}]
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + $ix}] [expr {$y1 + $iy}] [expr {$x2 - $ix}] [expr {$y2 - $iy}]
    }
    if {$along_x} {
        hwire metal1 $y1 $x1 $x2 $metal
    } else {
        vwire metal1 $x1 $y1 $y2 $metal
    }
}

proc tap_ring {kind x1 y1 x2 y2} {
    tap_line $kind $x1 $y1 $x2 $y1
    tap_line $kind $x1 $y2 $x2 $y2
    tap_line $kind $x1 $y1 $x1 $y2
    tap_line $kind $x2 $y1 $x2 $y2
}

# Transistor rigging. The kit's generator leaves each finger's gate contact and each
# source and drain stripe separate; these procs join them.

# The generator's finger pitch is L + 0.29 um, but at least 0.48 um where the gate
# contacts of neighbouring fingers alternate.
proc finger_pitch {nf length} {
    expr {$nf == 1 ? $length + 0.29 : max($length + 0.29, 0.48)}
}

proc mos_half {nf length} {
    expr {$nf * [finger_pitch $nf $length] / 2.0 + 0.145}
}

# x of every source and drain stripe, from the left; even ones are sources
proc stripes {bbox nf length} {
    set cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    set pitch [finger_pitch $nf $length]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    return $result
}

# Poly bar and metal1 strap over the gate contacts at both ends of the fingers; returns
# their left and right ends
proc gate_bars {bbox nf length finger} {
    set xs [stripes $bbox $nf $length]
    set cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    set half [expr {max($length / 2.0, 0.165)}]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set left [expr {min([lindex $xs 0] + $pitch / 2.0 - $half, $cx - 0.225)}]
    set right [expr {max([lindex $xs end] - $pitch / 2.0 + $half, $cx + 0.225)}]
    foreach side {1 -1} {
        set inner [expr {$cy + $side * ($finger / 2.0 + 0.11)}]
        set outer [expr {$cy + $side * ($finger / 2.0 + 0.44)}]
        rect poly $left $inner $right $outer
        rect metal1 $left [expr {$cy + $side * ($finger / 2.0 + 0.16)}] \
            $right [expr {$cy + $side * ($finger / 2.0 + 0.39)}]
    }
    list $left $right
}

# Gate tap: a metal1 tab out of the strap with a via1 on it; side 1 is the top
proc gate_tap {bbox finger x side} {
    set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    set y [expr {$cy + $side * ($finger / 2.0 + 0.6)}]
    rect metal1 [expr {$x - 0.19}] [expr {$cy + $side * ($finger / 2.0 + 0.3)}] \
        [expr {$x + 0.19}] $y
    via via1 $x $y
    return $y
}

# Joins the stripes of one parity (0 sources, 1 drains) to a metal2 bus at y
proc stripe_bus {bbox nf length parity y {extend {}}} {
    set xs {}
    set k 0
    foreach x [stripes $bbox $nf $length] {
        if {$k % 2 == $parity} {
            # metal1 enclosure only along the stripe, which keeps clear of its neighbours
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
            rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            lappend xs $x
        }
        incr k
    }
    lappend xs {*}$extend
    hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.6
}

# Capacitor bank: 15 unit MIMs and one fixed MIM per side, switches of width ws in a row
# along vss. v runs from the anchor y0 (the top plates' bus) towards the switches, in the
# direction dir. Returns the y of its far edge, of its vss rail and of its trim lines.
proc bank {name y0 dir sizes} {
    dict with sizes {}
    set Y [list apply {{y0 dir v} {expr {$y0 + $dir * $v}}} $y0 $dir]

    set unit_w [expr {$wu + 1.86}]
    set unit_h [expr {$lu + 0.4}]
    set pitch_x [expr {$unit_w + 2.4}]
    set pitch_y [expr {$unit_h + 1.2}]
    set fixed_w [expr {$wf + 1.86}]

    # rows and columns; column 0 is next to the axis
    set bus_v 1.0
    set grid_v 2.5
    set grid_end [expr {$grid_v + 4 * $pitch_y - 1.2}]
    # metal3 keeps 1.34 um from the MIM of another net
    set b_v {}
    for {set i 0} {$i < 4} {incr i} {
        lappend b_v [expr {$grid_end + 2.0 + (3 - $i) * 0.9}]
    }
    set fw $ws
    set switch_v [expr {$grid_end + 2.0 + 3 * 0.9 + 1.3 + $fw / 2.0 + 0.44}]
    set rail_v [expr {$switch_v + $fw / 2.0 + 1.3}]
    set t_v {}
    for {set i 0} {$i < 4} {incr i} {
        lappend t_v [expr {$rail_v + 1.1 + $i * 0.9}]
    }

    # unit columns: bit of each row (row 0 next to the bus), -1 for an empty place
    set columns {{-1 0 1 1} {2 2 2 2} {3 3 3 3} {3 3 3 3}}
    set inner [expr {$unit_w / 2.0 + 1.6}]

    foreach side {-1 1} suffix {p n} {
        set strips {}
        set top_lines {}
        for {set j 0} {$j < 4} {incr j} {
            set x [expr {$side * ($inner + $j * $pitch_x)}]
            set cap_x [expr {$x - 0.73}]
            set strip_x [expr {$cap_x + $wu / 2.0 + 1.4}]
            set rows [lindex $columns $j]
            set used {}
            for {set k 0} {$k < 4} {incr k} {
                set bit [lindex $rows $k]
                if {$bit < 0} continue
                set v [expr {$grid_v + $k * $pitch_y + $unit_h / 2.0}]
                device ${name}_c${bit}_${suffix}_${j}_${k} sky130_fd_pr__cap_mim_m3_1 \
                    $x [{*}$Y $v] [list w $wu l $lu]
                lappend used $k
            }
            # top plates to the bus
            set far [expr {$grid_v + [lindex $used end] * $pitch_y + $unit_h / 2.0}]
            vwire metal4 $cap_x [{*}$Y $bus_v] [{*}$Y $far] 1.0
            lappend top_lines $cap_x
            # bottom plates to their bit line
            set runs {}
            foreach k $used {
                dict lappend runs [lindex $rows $k] $k
            }
            dict for {bit ks} $runs {
                set near [expr {$grid_v + [lindex $ks 0] * $pitch_y + $unit_h / 2.0}]
                set line_x $strip_x
                if {[lindex $ks end] < 3} {
                    # a unit with others beyond it steps aside in the next gap
                    set line_x [expr {$strip_x + 1.0}]
                    set gap_v [expr {$grid_v + ([lindex $ks end] + 1) * $pitch_y - 0.6}]
                    vwire metal4 $strip_x [{*}$Y $near] [{*}$Y $gap_v] 0.48
                    hwire metal4 [{*}$Y $gap_v] $strip_x $line_x 0.4
                    set near $gap_v
                }
                vwire metal4 $line_x [{*}$Y $near] [{*}$Y [lindex $b_v $bit]] 0.48
                stack $line_x [{*}$Y [lindex $b_v $bit]] metal2 metal4
                dict lappend strips $bit $line_x
            }
        }

        # fixed plate beyond the last column, bottom plate to vss
        set x [expr {$side * ($inner + 3 * $pitch_x + $unit_w / 2.0 + 2.4 + $fixed_w / 2.0)}]
        set v [expr {$grid_v + 2 * $pitch_y - 0.6}]
        device ${name}_cf_${suffix} sky130_fd_pr__cap_mim_m3_1 $x [{*}$Y $v] [list w $wf l $lf]
        set cap_x [expr {$x - 0.73}]
        set strip_x [expr {$cap_x + $wf / 2.0 + 1.4}]
        vwire metal4 $cap_x [{*}$Y $bus_v] [{*}$Y $v] 1.0
        lappend top_lines $cap_x
        vwire metal4 $strip_x [{*}$Y $v] [{*}$Y $rail_v] 0.48
        stack $strip_x [{*}$Y $rail_v] metal1 metal4

        # top plate bus
        set ends [list {*}$top_lines [expr {$side * 2.5}]]
        hwire metal4 [{*}$Y $bus_v] [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 1.0

        # switches, one under each column
        for {set bit 0} {$bit < 4} {incr bit} {
            set nf [expr {1 << $bit}]
            set x [expr {$side * ($inner + $bit * $pitch_x) - 0.73}]
            set y [{*}$Y $switch_v]
            set bbox [device ${name}_s${bit}_${suffix} sky130_fd_pr__nfet_01v8 $x $y \
                [list w $fw l 0.15 nf $nf guard 0]]
            gate_bars $bbox $nf 0.15 $fw
            set xs [stripes $bbox $nf 0.15]
            # drain to the bit line
            set drain_y [{*}$Y [expr {$switch_v - $fw / 4.0}]]
            stripe_bus $bbox $nf 0.15 1 $drain_y [list $x]
            via via2 $x $drain_y
            vwire metal3 $x $drain_y [{*}$Y [lindex $b_v $bit]]
            via via2 $x [{*}$Y [lindex $b_v $bit]]
            dict lappend strips $bit $x
            # source to the rail
            set source_y [{*}$Y [expr {$switch_v + $fw / 4.0}]]
            stripe_bus $bbox $nf 0.15 0 $source_y
            vwire metal2 [lindex $xs 0] $source_y [{*}$Y $rail_v] 0.4
            via via1 [lindex $xs 0] [{*}$Y $rail_v]
            # gate to its trim line
            set gate_x [expr {[lindex $bbox 2] + 0.5}]
            set strap_y [expr {$y + $dir * ($fw / 2.0 + 0.275)}]
            hwire metal1 $strap_y [expr {[lindex $bbox 2] - 0.4}] $gate_x 0.23
            stack $gate_x $strap_y metal1 metal3
            vwire metal3 $gate_x $strap_y [{*}$Y [lindex $t_v $bit]]
            via via2 $gate_x [{*}$Y [lindex $t_v $bit]]
        }

        # bit lines
        dict for {bit xs} $strips {
            hwire metal2 [{*}$Y [lindex $b_v $bit]] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }

    set t_y {}
    foreach v $t_v {lappend t_y [{*}$Y $v]}
    return [list [{*}$Y [expr {[lindex $t_v end] + 0.5}]] [{*}$Y $rail_v] $t_y]
}

# Section

drc off
units microns
cellname create $top
load $top
cellname delete (UNNAMED)

lassign [bank bank_a 0 -1 $bank_a] a_edge a_rail a_trims

# x of M1's groups and of the risers through them. M1 is dummy, A, B, B, A, dummy, with A on
# inp. vc rises in the gaps between A and B and the tail nodes over the dummies, so each riser
# passes one source stripe of each side or none.
if {$m1_nf % 2} {
    error "M1 needs an even number of fingers, half in each of its two groups"
}
set group_nf [expr {$m1_nf / 2}]
set group_half [mos_half $group_nf $m1_l]
set m1_dummy_half [mos_half 2 $m1_l]
set groups [list dummy [expr {-1.5 - 4 * $group_half - $m1_dummy_half}] \
    p [expr {-0.9 - 3 * $group_half}] n [expr {-0.3 - $group_half}] \
    n [expr {0.3 + $group_half}] p [expr {0.9 + 3 * $group_half}] \
    dummy [expr {1.5 + 4 * $group_half + $m1_dummy_half}]]
set m1_ring_x [expr {1.5 + 4 * $group_half + 2 * $m1_dummy_half + 0.9}]
set vc_inner_x [expr {0.6 + 2 * $group_half}]
set s_x [lindex $groups end]

# Tails in two rows. Each tail is the centre group of one row and the side groups of the
# other, so both centroids sit on the axis. With an odd finger count their heights differ by
# the row pitch over nf.

set side_nf [expr {$tail_nf / 4}]
set centre_nf [expr {$tail_nf - 2 * $side_nf}]
set centre_half [mos_half $centre_nf $tail_l]
set side_half [mos_half $side_nf $tail_l]
set tail_dummy_half [mos_half 2 $tail_l]
set side_x [expr {$centre_half + 0.6 + $side_half}]
set tail_edge [expr {$side_x + $side_half}]
set tail_dummy_x [expr {$tail_edge + 0.6 + $tail_dummy_half}]
set tail_ring_x [expr {$tail_dummy_x + $tail_dummy_half + 0.9}]
set vc_x [expr {$tail_ring_x + 1.5}]

set vbn_y 1.2
set tail_ring_bottom 2.6
set row_y [expr {$tail_ring_bottom + $tail_fw / 2.0 + 1.3}]
set row_y [list $row_y [expr {$row_y + $tail_fw + 2.6}]]
set tail_ring_top [expr {[lindex $row_y 1] + $tail_fw / 2.0 + 1.3}]
tap_ring p -$tail_ring_x $tail_ring_bottom $tail_ring_x $tail_ring_top
# a tap between the rows keeps every finger within 15 um of one (LU.2)
set tail_tap_y [expr {[lindex $row_y 0] + $tail_fw / 2.0 + 1.3}]
tap_line p -$tail_ring_x $tail_tap_y $tail_ring_x $tail_tap_y

# sources in the outer half of each row, drains in the inner half
set quarter [expr {$tail_fw / 4.0}]
set reach [dict create p [list -$s_x $tail_edge] n [list -$tail_edge $s_x]]
set tail_bus [dict create p {} n {}]
foreach row {0 1} centre {p n} outer {n p} flip {1 -1} {
    set y [lindex $row_y $row]
    set source_y [expr {$y - $flip * $quarter}]
    set band {}
    foreach suffix [list $outer $centre $outer] x [list -$side_x 0 $side_x] \
            nf [list $side_nf $centre_nf $side_nf] index {1 2 3} {
        set bbox [device xt${suffix}_${row}_$index sky130_fd_pr__nfet_01v8 $x $y \
            [list w $tail_fw l $tail_l nf $nf guard 0]]
        lappend band {*}[gate_bars $bbox $nf $tail_l $tail_fw]
        set drain_y [expr {$y + $flip * ($suffix eq $centre ? $quarter + 0.7 : $quarter - 0.7)}]
        stripe_bus $bbox $nf $tail_l 1 $drain_y [dict get $reach $suffix]
        if {$index < 3} {
            dict lappend tail_bus $suffix $drain_y
        }
        stripe_bus $bbox $nf $tail_l 0 $source_y [list -$tail_ring_x $tail_ring_x]
        if {$suffix eq $centre} {
            lappend gate_taps [gate_tap $bbox $tail_fw 0 $flip]
            if {$row == 0} {
                set vbn_tap [gate_tap $bbox $tail_fw 0 -1]
            }
        }
    }
    # the groups' gates joined along the inner ends
    set inner [expr {$y + $flip * $tail_fw / 2.0}]
    set left [tcl::mathfunc::min {*}$band]
    set right [tcl::mathfunc::max {*}$band]
    rect poly $left [expr {$inner + $flip * 0.11}] $right [expr {$inner + $flip * 0.44}]
    rect metal1 $left [expr {$inner + $flip * 0.16}] $right [expr {$inner + $flip * 0.39}]
    foreach x [list -$tail_ring_x $tail_ring_x] {
        via via1 $x $source_y
    }
    foreach side {-1 1} end {left right} {
        set bbox [device xt_dummy_${row}_$end sky130_fd_pr__nfet_01v8 \
            [expr {$side * $tail_dummy_x}] $y [list w $tail_fw l $tail_l nf 2 guard 0]]
        rect metal1 [expr {$side > 0 ? [lindex $bbox 0] : [lindex $bbox 2]}] [lindex $bbox 1] \
            [expr {$side * $tail_ring_x}] [lindex $bbox 3]
    }
}

# rows joined over the middle tap, the lower one tapped to vbn
vwire metal2 0 {*}$gate_taps
via via2 0 $vbn_tap
vwire metal3 0 $vbn_tap $vbn_y
via via2 0 $vbn_y

# M1 pair. The buses run vcp, sp, sn, vcn from the top, all out to the tail-node risers, so
# each riser crosses the other three; inp is tapped below, inn above.

set low_jog_y [expr {$tail_ring_top + 1.0}]
set inp_y [expr {$low_jog_y + 0.9}]
set m1_ring_bottom [expr {$inp_y + 1.0}]
set m1_y [expr {$m1_ring_bottom + $m1_fw / 2.0 + 1.3}]
set m1_ring_top [expr {$m1_y + $m1_fw / 2.0 + 1.3}]
set inn_y [expr {$m1_ring_top + 1.0}]
set high_jog_y [expr {$inn_y + 0.9}]
tap_ring p -$m1_ring_x $m1_ring_bottom $m1_ring_x $m1_ring_top

set bus_y [dict create]
foreach net {vcp sp sn vcn} share {0.375 0.125 -0.125 -0.375} {
    dict set bus_y $net [expr {$m1_y + $share * $m1_fw}]
}
set index 0
foreach {kind x} $groups {
    set name xm1_[incr index]
    if {$kind eq "dummy"} {
        set bbox [device $name sky130_fd_pr__nfet_01v8_lvt $x $m1_y \
            [list w $m1_fw l $m1_l nf 2 guard 0]]
        # gate, source and drain all on the ring
        set outer [expr {$x > 0 ? $m1_ring_x : -$m1_ring_x}]
        rect metal1 [expr {$x > 0 ? [lindex $bbox 0] : [lindex $bbox 2]}] [lindex $bbox 1] \
            $outer [lindex $bbox 3]
        continue
    }
    set bbox [device $name sky130_fd_pr__nfet_01v8_lvt $x $m1_y \
        [list w $m1_fw l $m1_l nf $group_nf guard 0]]
    gate_bars $bbox $group_nf $m1_l $m1_fw
    stripe_bus $bbox $group_nf $m1_l 1 [dict get $bus_y vc$kind] [list -$s_x $s_x]
    stripe_bus $bbox $group_nf $m1_l 0 [dict get $bus_y s$kind] [list -$s_x $s_x]
    if {$kind eq "p"} {
        set tap_y [gate_tap $bbox $m1_fw $x -1]
        vwire metal2 $x $tap_y $inp_y
    } else {
        set tap_y [gate_tap $bbox $m1_fw $x 1]
        vwire metal2 $x $tap_y $inn_y
    }
}

# vc: through M1, out past the tails and down to the CA bank's top plates
foreach side {-1 1} suffix {p n} {
    set x [expr {$side * $vc_inner_x}]
    vwire metal3 $x $low_jog_y $high_jog_y
    via via2 $x [dict get $bus_y vc$suffix]
    hwire metal3 $low_jog_y $x [expr {$side * $vc_x}]
    vwire metal3 [expr {$side * $vc_x}] $low_jog_y -1.0
    via via3 [expr {$side * $vc_x}] -1.0
}

# tail nodes: one riser each over the M1 dummies, down to both tail rows
foreach side {-1 1} suffix {p n} {
    set x [expr {$side * $s_x}]
    set ys [dict get $tail_bus $suffix]
    vwire metal3 $x [tcl::mathfunc::min {*}$ys] $high_jog_y
    foreach y [list {*}$ys [dict get $bus_y s$suffix]] {
        via via2 $x $y
    }
}

# Resistor array, mirrored about the axis with p and n exchanged. In units from the centre, RC
# of side p sits at -4, 1 and 3 and of side n at -3, -1 and 4, both centred on 0; RD at -2 and
# 2; RS at both ends. The centre unit is a dummy shorted on vdd.
# res_high_po has no generator of its own at this width; the 2.85 um one draws any width once
# its limits are opened.

set track_y [dict create]
set y [expr {$high_jog_y + 0.9}]
foreach net {vdd rp2 rn2} {
    dict set track_y $net $y
    set y [expr {$y + 0.9}]
}
set res_ring_bottom [expr {$y + 0.1}]
set res_count 17
set bbox [device xres sky130_fd_pr__res_high_po_2p85 0 0 \
    [list w $res_w l $res_l nx $res_count guard 0 wmin $res_w wmax $res_w]]
# The generator rounds the width to its grid, so the pitch is taken from what it drew.
set res_pitch [expr {([lindex $bbox 2] - [lindex $bbox 0] + 0.48) / $res_count}]
set res_drawn_w [expr {$res_pitch - 0.48}]
set res_x0 [expr {-($res_count - 1) / 2.0 * $res_pitch}]
set res_half [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]
set res_y [expr {$res_ring_bottom + 0.9 + $res_half}]
select cell xres
move n [um $res_y]
select clear
set res_ring_top [expr {$res_y + $res_half + 0.9}]
set res_ring_left [expr {$res_x0 - $res_drawn_w / 2.0 - 0.9}]
set res_ring_right [expr {-$res_ring_left}]
tap_ring p $res_ring_left $res_ring_bottom $res_ring_right $res_ring_top
set y [expr {$res_ring_top + 1.0}]
foreach net {rp1 s3} {
    dict set track_y $net $y
    set y [expr {$y + 0.9}]
}
dict set track_y rn1 [dict get $track_y rp1]

set bottom_nets {vss s2 s2 sp rp2 rn2 vcp vdd vdd vdd vcn rp2 rn2 sn sn s3 vss}
set top_nets {vss s3 s1 s1 outn rn1 ep rn1 vdd rp1 en rp1 outp s4 s4 s4 vss}

set head_half [expr {$res_drawn_w / 2.0 - 0.02}]
proc head {i side} {
    global res_x0 res_pitch res_y res_half
    list [expr {$res_x0 + $i * $res_pitch}] [expr {$res_y + $side * ($res_half - 1.0825)}]
}

foreach side {-1 1} nets [list $bottom_nets $top_nets] {
    set y1 [expr {$res_y + $side * ($res_half - 2.105)}]
    set y2 [expr {$res_y + $side * ($res_half - 0.06)}]
    # neighbours on the same net are bridged in metal1
    for {set i 0} {$i < $res_count - 1} {incr i} {
        if {[lindex $nets $i] eq [lindex $nets $i+1]} {
            set x [lindex [head $i $side] 0]
            rect metal1 [expr {$x + $head_half - 0.1}] $y1 [expr {$x + $res_pitch - $head_half + 0.1}] $y2
        }
    }
    # dummies on the ring
    rect metal1 $res_ring_left $y1 [expr {[lindex [head 0 $side] 0] - $head_half + 0.1}] $y2
    rect metal1 [expr {[lindex [head 16 $side] 0] + $head_half - 0.1}] $y1 $res_ring_right $y2
}

# heads to their tracks: metal2 to the nearest, metal3 over the others
proc head_to_track {i side y} {
    lassign [head $i $side] x head_y
    via via1 $x $head_y
    vwire metal2 $x $head_y $y
}
proc head_riser {i side y} {
    lassign [head $i $side] x head_y
    stack $x $head_y metal1 metal3
    vwire metal3 $x $head_y $y
    return $x
}
proc head_over {i side y} {
    via via2 [head_riser $i $side $y] $y
}
foreach i {5 12} {head_to_track $i -1 [dict get $track_y rn2]}
foreach i {4 11} {head_over $i -1 [dict get $track_y rp2]}
foreach i {9 11} {head_to_track $i 1 [dict get $track_y rp1]}
foreach i {5 7} {head_to_track $i 1 [dict get $track_y rn1]}
head_to_track 1 1 [dict get $track_y s3]
head_over 15 -1 [dict get $track_y s3]
foreach {net a b} {rp2 4 11 rn2 5 12 rp1 9 11 rn1 5 7 s3 1 15} {
    hwire metal2 [dict get $track_y $net] [lindex [head $a 1] 0] [lindex [head $b 1] 0]
}

# vc and the tail nodes down to their risers through M1
foreach {i side x} [list 6 -1 -$vc_inner_x 10 -1 $vc_inner_x 3 -1 -$s_x 13 -1 $s_x] {
    hwire metal3 $high_jog_y [head_riser $i $side $high_jog_y] $x
}

# M2 pair: two isolated p-wells in one deep n-well, body on the source

set m2_half [mos_half $m2_nf $m2_l]
set well_half [expr {$m2_half + 0.6 + 0.785}]
set m2_x [expr {max([lindex [head 10 1] 0], $well_half + 1.0)}]
set jog [expr {min(2.0, $m2_half / 2.0)}]
set dnw_bottom [expr {[dict get $track_y s3] + 3.0}]
set well_bottom [expr {$dnw_bottom + 1.03}]
set m2_y [expr {$well_bottom + 0.785 + 1.3 + $m2_fw / 2.0}]
set well_top [expr {$m2_y + $m2_fw / 2.0 + 1.3 + 0.785}]
set dnw_top [expr {$well_top + 1.03}]
set dnw_x [expr {$m2_x + $well_half + 1.03}]

rect dnwell -$dnw_x $dnw_bottom $dnw_x $dnw_top
foreach {x1 y1 x2 y2} [list \
        [expr {-$dnw_x - 0.4}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_x + 0.4}] $well_bottom \
        [expr {-$dnw_x - 0.4}] $well_top [expr {$dnw_x + 0.4}] [expr {$dnw_top + 0.4}] \
        [expr {-$dnw_x - 0.4}] $well_bottom [expr {-$dnw_x + 1.03}] $well_top \
        [expr {$dnw_x - 1.03}] $well_bottom [expr {$dnw_x + 0.4}] $well_top \
        [expr {-$m2_x + $well_half}] $well_bottom [expr {$m2_x - $well_half}] $well_top] {
    rect nwell $x1 $y1 $x2 $y2
}
set tap_inset 0.3
tap_ring n [expr {-$dnw_x + $tap_inset}] [expr {$dnw_bottom + $tap_inset}] \
    [expr {$dnw_x - $tap_inset}] [expr {$dnw_top - $tap_inset}]
tap_line n 0 [expr {$dnw_bottom + $tap_inset}] 0 [expr {$dnw_top - $tap_inset}]

# vdd up the axis: from its track through the centre dummy to the well ring
set y [expr {$dnw_bottom + $tap_inset}]
via via2 0 [dict get $track_y vdd]
vwire metal3 0 [dict get $track_y vdd] $y
stack 0 $y metal1 metal3
foreach side {-1 1} {
    stack {*}[head 8 $side] metal1 metal3
}

set outn_y [expr {$dnw_top + 1.4}]
set outp_y [expr {$outn_y + 0.9}]
set m2_drain_y [expr {$m2_y + $m2_fw / 4.0}]
set m2_source_y [expr {$m2_y - $m2_fw / 4.0}]
foreach side {-1 1} suffix {p n} {
    set x [expr {$side * $m2_x}]
    rect pwell [expr {$x - $well_half}] $well_bottom [expr {$x + $well_half}] $well_top
    set ring_x [expr {$m2_half + 0.6}]
    tap_ring p [expr {$x - $ring_x}] [expr {$m2_y - $m2_fw / 2.0 - 1.3}] \
        [expr {$x + $ring_x}] [expr {$m2_y + $m2_fw / 2.0 + 1.3}]
    set bbox [device xm2$suffix sky130_fd_pr__nfet_01v8_lvt $x $m2_y \
        [list w $m2_fw l $m2_l nf $m2_nf guard 0]]
    dict set m2_bbox $suffix $bbox
    gate_bars $bbox $m2_nf $m2_l $m2_fw
    stripe_bus $bbox $m2_nf $m2_l 1 $m2_drain_y
    stripe_bus $bbox $m2_nf $m2_l 0 $m2_source_y [list [expr {$x - $ring_x}] [expr {$x + $ring_x}]]
    via via1 [expr {$x - $ring_x}] $m2_source_y
    via via1 [expr {$x + $ring_x}] $m2_source_y
}

# Cross-coupling: each drain rises on the outer side of its M2 to its own line, each gate
# on the inner side to the other line. outn runs left of the axis, outp right.
foreach side {-1 1} suffix {p n} own [list $outn_y $outp_y] other [list $outp_y $outn_y] {
    set x [expr {$side * ($m2_x + $jog)}]
    via via2 $x $m2_drain_y
    vwire metal3 $x $m2_drain_y $own
    via via2 $x $own
    set x [expr {$side * ($m2_x - $jog)}]
    set tap_y [gate_tap [dict get $m2_bbox $suffix] $m2_fw $x 1]
    via via2 $x $tap_y
    vwire metal3 $x $tap_y $other
    via via2 $x $other
}
set rc_x [expr {-[lindex [head 4 1] 0]}]
hwire metal2 $outn_y -$rc_x [expr {$m2_x - $jog}]
hwire metal2 $outp_y [expr {-$m2_x + $jog}] $rc_x

# e from the RD heads to the sources, x from the RC heads to the output lines
foreach {i net_y} [list 6 $m2_source_y 10 $m2_source_y 4 $outn_y 12 $outp_y] {
    head_over $i 1 $net_y
}

# Bank B above, its top plates on the outputs
set bank_b_y [expr {$outp_y + 1.5}]
lassign [bank bank_b $bank_b_y 1 $bank_b] b_edge b_rail b_trims
foreach side {-1 1} from [list $outn_y $outp_y] {
    set x [expr {$side * 3.0}]
    via via2 $x $from
    vwire metal3 $x $from [expr {$bank_b_y + 1.0}]
    via via3 $x [expr {$bank_b_y + 1.0}]
}

# Supplies and trim lines along the sides

select top cell
lassign [box values] left bottom right top_edge
set vss_x [expr {$left - 2.0}]
set vdd_x [expr {$right + 2.0}]
set trim_x {}
for {set bit 0} {$bit < 4} {incr bit} {
    lappend trim_x [expr {$vss_x - 1.2 - $bit * 0.9}]
}
vwire metal3 $vss_x $a_edge $b_edge 1.0
vwire metal3 $vdd_x $a_edge $b_edge 1.0

foreach rail [list $a_rail $b_rail] {
    tap_line p $vss_x $rail $right $rail 0.6
    stack $vss_x $rail metal1 metal3
}
# M1's ring at mid-height, as far from inp as from inn
foreach {x y} [list -$m1_ring_x $m1_y $res_ring_left $res_ring_bottom] {
    via via1 $x $y
    hwire metal2 $y $vss_x $x
    via via2 $vss_x $y
}
# The tails' ring strap runs on past vcn, so that both vc risers cross it.
foreach x [list -$tail_ring_x $tail_ring_x $vss_x] cut {via1 via1 via2} {
    via $cut $x $tail_ring_bottom
}
hwire metal2 $tail_ring_bottom $vss_x [expr {$vc_x + 1.0}]

# vdd reaches as far left as right, so that both sides' risers cross it
hwire metal2 [dict get $track_y vdd] [expr {-$s_x - 0.8}] $vdd_x
via via2 $vdd_x [dict get $track_y vdd]

foreach trims [list $a_trims $b_trims] {
    foreach x $trim_x y $trims {
        hwire metal2 $y $x $right
        via via2 $x $y
    }
}
foreach x $trim_x y1 $a_trims y2 $b_trims {
    vwire metal3 $x $y1 $y2
}

# inputs and bias from the left, each across both sides' risers
set edge_left [lindex $trim_x end]
hwire metal2 $inp_y $edge_left [expr {$s_x + 0.8}]
hwire metal2 $inn_y $edge_left [expr {$s_x + 0.8}]
hwire metal2 $vbn_y $edge_left [expr {$vc_x + 1.0}]

# Ports, in the order of the schematic

foreach {name layer x y} [list \
        inp metal2 [expr {$edge_left + 0.1}] $inp_y \
        inn metal2 [expr {$edge_left + 0.1}] $inn_y \
        outp metal2 $m2_x $outp_y \
        outn metal2 -$m2_x $outn_y \
        vcp metal3 -$vc_x $tail_ring_bottom \
        vcn metal3 $vc_x $tail_ring_bottom \
        ep metal3 [lindex [head 6 1] 0] $well_bottom \
        en metal3 [lindex [head 10 1] 0] $well_bottom \
        sp metal3 -$s_x $tail_ring_top \
        sn metal3 $s_x $tail_ring_top \
        t0 metal2 [expr {[lindex $trim_x 0] + 0.6}] [lindex $a_trims 0] \
        t1 metal2 [expr {[lindex $trim_x 1] + 0.6}] [lindex $a_trims 1] \
        t2 metal2 [expr {[lindex $trim_x 2] + 0.6}] [lindex $a_trims 2] \
        t3 metal2 [expr {[lindex $trim_x 3] + 0.6}] [lindex $a_trims 3] \
        vbn metal2 [expr {$edge_left + 0.1}] $vbn_y \
        vdd metal3 $vdd_x [expr {$a_edge + 0.1}] \
        vss metal3 $vss_x [expr {$a_edge + 0.1}]] {
    port_label $name $layer $x $y
}

# Well figures for the junction at e, which Magic extracts as area only; the names are those
# of antsix_loads
set well_w [expr {2 * $well_half}]
set well_h [expr {$well_top - $well_bottom}]
set dnw_w [expr {2 * $dnw_x}]
set dnw_h [expr {$dnw_top - $dnw_bottom}]
puts [format "p-well of each M2: well=%.2f um2, wellper=%.2f um" \
    [expr {$well_w * $well_h}] [expr {2 * ($well_w + $well_h)}]]
puts [format "deep n-well: dnw=%.2f um2, dnwper=%.2f um" \
    [expr {$dnw_w * $dnw_h}] [expr {2 * ($dnw_w + $dnw_h)}]]

# Magic writes the generated device cells next to the top cell
cd $out_dir
writeall force
gds write $top.gds
quit -noprompt
