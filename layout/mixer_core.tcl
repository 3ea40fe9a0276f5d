# ============================================================================
# mixer_core.tcl -- Magic layout of the mixer core, load and replica
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Widths are per finger, where the netlists give totals. Each PMOS source
# is drawn as source_rows devices of source_nf fingers.

set pair_w          9
set pair_l          0.25
set pair_fingers    8
set switch_n_w      6
set switch_n_l      0.15
set switch_n_nf     6
set switch_p_w      6
set switch_p_l      0.35
set switch_p_nf     2
set source_w        2
set source_l        1
set source_nf       12
set source_rows     2
set rcm_w           1.41
set rcm_l           5.6
set rd_w            1.41
set rd_l            2.05
set rd_switch_w     10
set rd_switch_l     0.15
set rd_switch_nf    9
set mode_n_w        0.5
set mode_p_w        1
set mode_l          0.15
set sink_w          2
set sink_l          1
set sink_res_w      0.69
set sink_res_l      32
set trim_l          0.15
set trim_switch_w   {1 1 2 4}
set filter_size     22

# replica half-branch
set replica_n_w        2.37
set replica_p_w        0.75
set replica_rcm_count  8
set replica_source_nf  3
set replica_trim_w     1
set replica_filter_w   0.35
set replica_filter_l   20
set replica_cap_size   5

# Length of the metal 3 stub on each replica source node, which sets its
# load against the core's. It is nulled on the extracted core at tt.
set stub_length     4.0

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# Coordinates are snapped to the 5 nm grid before the box is set, so a
# minimum-size via keeps its width after rounding.
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc box_at {x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

proc rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc centred {x y width height} {
    set xa [grid [expr {$x - $width / 2.0}]]
    set ya [grid [expr {$y - $height / 2.0}]]
    set xb [expr {$xa + [grid $width]}]
    set yb [expr {$ya + [grid $height]}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

proc mcon {x y {width 0.17} {height 0.17}} {
    centred $x $y $width $height
    sky130::mcon_draw
}

proc via1 {x y {width 0.26} {height 0.26}} {
    centred $x $y $width $height
    sky130::via1_draw
}

proc via2 {x y {width 0.28} {height 0.28}} {
    centred $x $y $width $height
    sky130::via2_draw
}

proc via3 {x y {width 0.32} {height 0.32}} {
    centred $x $y $width $height
    sky130::via3_draw
}

proc via4 {x y {width 1.18} {height 1.18}} {
    centred $x $y $width $height
    sky130::via4_draw
}

# via array filling a rectangle, type one of via1 via2 via3
proc via_rect {type x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    sky130::${type}_draw
}

proc stack12 {x y {width 0.3} {height 0.3}} {
    via1 $x $y $width $height
    via2 $x $y [expr {max($width, 0.3)}] [expr {max($height, 0.3)}]
}

proc stack23 {x y {width 0.4} {height 0.4}} {
    via2 $x $y $width $height
    via3 $x $y $width $height
}

proc stack13 {x y {width 0.4} {height 0.4}} {
    via1 $x $y $width $height
    stack23 $x $y $width $height
}

proc pin {net layer x y} {
    centred $x $y 0.1 0.1
    label $net c $layer
}

# substrate ring around a group of devices, centred on x y
proc ring {x y width height} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    sky130::guard_ring $width $height \
        [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc \
            sub_type psub full_metal 1}]
}

# one contact from a ring's local interconnect up to metal 1
proc ring_tap {x y {width 0.17} {height 0.6}} {
    mcon $x $y $width $height
}

# ----------------------------------------------------------------------------
# Kit device generators
# ----------------------------------------------------------------------------

proc device {name type params} {
    if {[cellname list exists $name] != 0} {return}
    set merged [dict merge [sky130::${type}_defaults] $params]
    set merged [sky130::${type}_check $merged]
    cellname create $name
    pushstack $name
    sky130::${type}_draw $merged
    popstack
}

proc place {name x y {orient 0}} {
    set x [grid $x]
    set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient == 0} {
        getcell $name child 0 0
    } else {
        getcell $name $orient child 0 0
    }
}

# finger pitch of the kit's MOS generator
proc pitch {l nf} {
    if {$nf == 1} {return [expr {$l + 0.29}]}
    return [expr {max($l, 0.19) + 0.29}]
}

proc strip_x {xc l nf j} {
    return [expr {$xc + ($j - $nf / 2.0) * [pitch $l $nf]}]
}

proc finger_x {xc l nf i} {
    return [expr {$xc + ($i - ($nf - 1) / 2.0) * [pitch $l $nf]}]
}

proc pad_width {l} {
    return [expr {max($l - 0.16, 0.17) + 0.12}]
}

# A guard ring side sits 0.57 um past the outer strip.
proc ring_x {xc l nf side} {
    return [expr {$xc + $side * ($nf / 2.0 * [pitch $l $nf] + 0.57)}]
}

# metal 1 bar over the gate contacts of every finger at one end
proc gate_bar {xc y l nf pad} {
    set half [expr {[pad_width $l] / 2.0}]
    rect metal1 [expr {[finger_x $xc $l $nf 0] - $half}] [expr {$y + $pad - 0.115}] \
        [expr {[finger_x $xc $l $nf [expr {$nf - 1}]] + $half}] [expr {$y + $pad + 0.115}]
}

set res_type {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}

proc resistor {name w l} {
    global res_type
    device $name sky130_fd_pr__res_high_po_[dict get $res_type $w] \
        [list w $w l $l guard 0]
}

# half length of a resistor cell, to its end contact centre
proc res_end {l} {
    return [expr {$l / 2.0 + 1.0}]
}

# ============================================================================
# Cell
# ============================================================================

# The kit's via procedures read the box in internal units.
load mixer_core
units internal
snap internal

# ----------------------------------------------------------------------------
# Row 2: pairs A and B and the replica unit
# ----------------------------------------------------------------------------
# Units of two fingers around a shared drain, two dummy units at each end.
# The replica unit is the same cell, one finger on each replica source
# node, beyond the right-hand dummies. Gates are contacted at both ends, so
# the generator's interleaved contacts are turned off.

device pair_unit sky130_fd_pr__nfet_01v8_lvt \
    [list w $pair_w l $pair_l nf 2 guard 0 min_allc 0]

set pattern     {A1 B1 B2 A2 A2 B2 B1 A1}
set core_order  {}
for {set i 0} {$i < $pair_fingers / 4} {incr i} {
    set core_order [concat $core_order $pattern]
}
set unit_order  [concat {dummy dummy} $core_order {dummy dummy replica dummy}]
set core_units  [expr {[llength $core_order] + 4}]
set unit_pitch  2.2
set unit_gate   {A1 gate_p A2 gate_n B1 gate_n B2 gate_p replica vb}
set unit_drain  {A1 if_p A2 if_n B1 if_p B2 if_n}
set unit_source {A1 src_a A2 src_a B1 src_b B2 src_b}

set half_w   [expr {$pair_w / 2.0}]
set pad_y    [expr {$half_w + 0.275}]
set strip_dx [pitch $pair_l 2]

# bands over the fingers, sources outermost, vss shields between
set band_y   [dict create src_b [expr {$half_w - 1.1}] shield_b 1.8 if_p 0.8 \
                  if_n -0.8 shield_a -1.8 src_a [expr {1.1 - $half_w}]]
set band_h   {src_b 2.0 shield_b 0.4 if_p 0.8 if_n 0.8 shield_a 0.4 src_a 2.0}
set gate_y   [dict create top [dict create gate_p [expr {$half_w + 1.9}] \
                  gate_n [expr {$half_w + 3.4}]] \
                  bottom [dict create gate_n [expr {-$half_w - 1.9}] \
                  gate_p [expr {-$half_w - 3.4}]]]

proc unit_x {index} {
    global unit_pitch core_units
    return [expr {($index - ($core_units - 1) / 2.0) * $unit_pitch}]
}

set units       [llength $unit_order]
set left_unit   [unit_x 0]
set right_unit  [unit_x [expr {$units - 1}]]
set core_edge   [expr {[unit_x [expr {$core_units - 3}]] + $strip_dx + 0.4}]
set ring_left   [expr {$left_unit - $strip_dx - 0.57}]
set ring_right  [expr {$right_unit + $strip_dx + 0.57}]
set ring_half_y [expr {$half_w + 0.785}]
set replica_x   [unit_x [expr {$units - 2}]]

ring [expr {($ring_left + $ring_right) / 2.0}] 0 \
    [expr {$ring_right - $ring_left}] [expr {2 * $ring_half_y}]

set strap_w     1.0
set strap_x     {src_a {} src_b {}}

for {set index 0} {$index < $units} {incr index} {
    set device [lindex $unit_order $index]
    set x [unit_x $index]
    place pair_unit $x 0

    # gate pads joined at each end
    foreach end {1 -1} {
        set y [expr {$end * $pad_y}]
        rect metal1 [expr {$x - 0.415}] [expr {$y - 0.115}] \
            [expr {$x + 0.415}] [expr {$y + 0.115}]
    }

    # dummies: gate and strips on vss through the shields
    if {$device == "dummy"} {
        foreach end {1 -1} {
            rect metal1 [expr {$x - 0.655}] [expr {$end * ($half_w - 0.1)}] \
                [expr {$x + 0.655}] [expr {$end * ($pad_y + 0.115)}]
        }
        if {$index == $units - 1} {
            ring_tap $ring_right 0
            rect metal1 [expr {$ring_right + 0.1}] -0.3 [expr {$x + 0.655}] 0.3
        } else {
            foreach j {-1 0 1} {
                foreach shield {shield_a shield_b} {
                    via1 [expr {$x + $j * $strip_dx}] [dict get $band_y $shield]
                }
            }
        }
        continue
    }

    # gate straps above and below the row
    set gate [dict get $unit_gate $device]
    foreach end {top bottom} {
        set sign [expr {$end == "top" ? 1 : -1}]
        if {$device == "replica"} {
            set bus [dict get [dict get $gate_y $end] gate_p]
        } else {
            set bus [dict get [dict get $gate_y $end] $gate]
        }
        vwire metal1 $x [expr {$sign * ($pad_y - 0.115)}] \
            [expr {$bus + $sign * 0.18}] 0.3
        via1 $x $bus
    }

    if {$device == "replica"} {
        via1 $x [dict get $band_y if_p] 0.26 0.6
        foreach {side net band} {-1 rsa src_a 1 rsb src_b} {
            set xs [expr {$x + $side * $strip_dx}]
            set y [dict get $band_y $band]
            via1 $xs $y 0.26 [expr {[dict get $band_h $band] - 0.1}]
            via2 $xs $y 0.4 [expr {[dict get $band_h $band] - 0.2}]
        }
        continue
    }

    # drain onto its output band, both sources onto the source band and
    # a metal 3 strap from the unit's centre
    set drain [dict get $unit_drain $device]
    set source [dict get $unit_source $device]
    via1 $x [dict get $band_y $drain] 0.26 0.6
    set y [dict get $band_y $source]
    set h [dict get $band_h $source]
    foreach side {-1 1} {
        via1 [expr {$x + $side * $strip_dx}] $y 0.26 [expr {$h - 0.1}]
    }
    via2 $x $y 0.8 [expr {$h - 0.2}]
    dict lappend strap_x $source $x
}

# bands, the outputs carried out past the left end of the ring
set band_left  [expr {$ring_left - 3.6}]
foreach net {src_b src_a} {
    hwire metal2 [expr {-$core_edge}] $core_edge [dict get $band_y $net] [dict get $band_h $net]
}
foreach net {if_p if_n} {
    hwire metal2 $band_left $core_edge [dict get $band_y $net] [dict get $band_h $net]
}
set shield_right [expr {[unit_x [expr {$core_units - 1}]] + $strip_dx + 0.2}]
foreach net {shield_a shield_b} {
    set y [dict get $band_y $net]
    hwire metal2 [expr {$ring_left - 0.2}] $shield_right $y [dict get $band_h $net]
    ring_tap $ring_left $y 0.17 0.17
    via1 $ring_left $y
}

# replica drain band
hwire metal2 [expr {$replica_x - 0.3}] [expr {$ring_right + 1.5}] [dict get $band_y if_p] 0.8

# gate buses, each net once inner and once outer, joined at the left end
set gate_bus_left [expr {$ring_left - 2.0}]
set gate_bus_right [expr {$core_edge + 0.2}]
foreach end {top bottom} {
    dict for {net y} [dict get $gate_y $end] {
        hwire metal2 $gate_bus_left $gate_bus_right $y 0.6
    }
}
foreach {x net} [list [expr {$ring_left - 1.0}] gate_p [expr {$ring_left - 1.8}] gate_n] {
    set top [dict get [dict get $gate_y top] $net]
    set bottom [dict get [dict get $gate_y bottom] $net]
    vwire metal3 $x $bottom $top 0.5
    via2 $x $top
    via2 $x $bottom
}
pin gate_p metal2 0 [dict get [dict get $gate_y top] gate_p]
pin gate_n metal2 0 [dict get [dict get $gate_y top] gate_n]

# replica gate bus
foreach end {top bottom} {
    set y [dict get [dict get $gate_y $end] gate_p]
    hwire metal2 [expr {$replica_x - 0.5}] [expr {$ring_right + 1.5}] $y 0.6
}
set x [expr {$ring_right + 1.2}]
set top [dict get [dict get $gate_y top] gate_p]
set bottom [dict get [dict get $gate_y bottom] gate_p]
vwire metal3 $x $bottom $top 0.5
via2 $x $top
via2 $x $bottom
pin vb metal3 $x 3.0

# ----------------------------------------------------------------------------
# Collectors and source straps
# ----------------------------------------------------------------------------
# Each unit drops its own strap to a wide metal 3 collector, src_b above
# the row and src_a below, so no source strap crosses an output band.

set collector_gap   4.5
set collector_h     3.0
set collector_half  [expr {[lindex [lsort -real [dict get $strap_x src_a]] end] + 1.0}]
set collector_y     {}

foreach {net sign} {src_b 1 src_a -1} {
    set inner [expr {$sign * ($half_w + $collector_gap)}]
    set outer [expr {$sign * ($half_w + $collector_gap + $collector_h)}]
    dict set collector_y $net $outer
    rect metal3 [expr {-$collector_half}] $inner $collector_half $outer
    foreach x [dict get $strap_x $net] {
        vwire metal3 $x [dict get $band_y $net] $inner $strap_w
    }
}
pin src_a metal3 0 [expr {[dict get $collector_y src_a] + 1.0}]
pin src_b metal3 0 [expr {[dict get $collector_y src_b] - 1.0}]

# ----------------------------------------------------------------------------
# Row 3: source switch inverters, B above the row and A below
# ----------------------------------------------------------------------------
# Drains in the half nearest the row, sources in the far half, each strip
# with a full-length via column onto a metal 2 finger. The far ends meet
# on the vss strap, which is tapped at its centre for the replica.

device switch_n sky130_fd_pr__nfet_01v8_lvt \
    [list w $switch_n_w l $switch_n_l nf $switch_n_nf]
device switch_p sky130_fd_pr__pfet_01v8_lvt \
    [list w $switch_p_w l $switch_p_l nf $switch_p_nf]
device replica_n sky130_fd_pr__nfet_01v8_lvt \
    [list w $replica_n_w l $switch_n_l nf 1]
device replica_p sky130_fd_pr__pfet_01v8_lvt \
    [list w $replica_p_w l $switch_p_l nf 1]

set switch_p_x     [expr {$switch_n_nf / 2.0 * [pitch $switch_n_l $switch_n_nf] + \
                       $switch_p_nf / 2.0 * [pitch $switch_p_l $switch_p_nf] + 3.3}]
set replica_n_x    [expr {$replica_x - 1.6}]
set replica_p_x    [expr {$replica_x + 1.6}]
set column_w       0.76

# One strip's via column and metal 2 finger; half is 1 for the far half
# and -1 for the near half, seen from the row.
proc strip_column {x y sign half w {finger_w 0.76}} {
    set inner [expr {$y + $sign * $half * 0.15}]
    set outer [expr {$y + $sign * $half * ($w / 2.0 - 0.15)}]
    via1 $x [expr {($inner + $outer) / 2.0}] 0.26 [expr {abs($outer - $inner)}]
    rect metal2 [expr {$x - $finger_w / 2.0}] $inner [expr {$x + $finger_w / 2.0}] $outer
}

set vss_strap {}
set vdd_strap {}

foreach {sign drive net} {1 drv_n src_b -1 drv_p src_a} {
    set y [expr {$sign * ($half_w + $collector_gap + $collector_h + $switch_n_w / 2.0 + 1.6)}]
    set n_half [expr {$switch_n_w / 2.0}]
    set p_half [expr {$switch_p_w / 2.0}]
    set near [expr {$y - $sign * ($n_half + 0.9)}]
    set far [expr {$y + $sign * ($n_half + 0.9)}]
    set far_edge [expr {$y + $sign * ($n_half + 2.2)}]
    place switch_n 0 $y
    place switch_p $switch_p_x $y

    # NMOS drains to the collector, sources to the vss strap
    for {set j 0} {$j <= $switch_n_nf} {incr j} {
        set x [strip_x 0 $switch_n_l $switch_n_nf $j]
        if {$j % 2} {
            strip_column $x $y $sign -1 $switch_n_w
            rect metal2 [expr {$x - 0.38}] $y [expr {$x + 0.38}] $near
            via2 $x [expr {$y - $sign * ($n_half + 0.3) / 2.0}] 0.68 [expr {$n_half - 0.3}]
        } else {
            strip_column $x $y $sign 1 $switch_n_w
            rect metal2 [expr {$x - 0.38}] $y [expr {$x + 0.38}] $far_edge
            via2 $x [expr {$y + $sign * ($n_half + 0.3) / 2.0}] 0.68 [expr {$n_half - 0.3}]
        }
    }
    set n_left [strip_x 0 $switch_n_l $switch_n_nf 0]
    set n_right [strip_x 0 $switch_n_l $switch_n_nf $switch_n_nf]
    rect metal2 [expr {$n_left - 0.38}] $far [expr {$n_right + 0.38}] $far_edge

    # PMOS drains to the collector, sources to the vdd strap
    for {set j 0} {$j <= $switch_p_nf} {incr j} {
        set x [strip_x $switch_p_x $switch_p_l $switch_p_nf $j]
        if {$j % 2} {
            strip_column $x $y $sign -1 $switch_p_w
            via2 $x [expr {$y - $sign * ($p_half + 0.3) / 2.0}] 0.68 [expr {$p_half - 0.3}]
        } else {
            strip_column $x $y $sign 1 $switch_p_w
            rect metal2 [expr {$x - 0.38}] $y [expr {$x + 0.38}] $far_edge
            via2 $x [expr {$y + $sign * ($p_half + 0.3) / 2.0}] 0.68 [expr {$p_half - 0.3}]
        }
    }
    set p_left [strip_x $switch_p_x $switch_p_l $switch_p_nf 0]
    set p_right [strip_x $switch_p_x $switch_p_l $switch_p_nf $switch_p_nf]
    rect metal2 [expr {$p_left - 0.38}] $far [expr {$p_right + 0.38}] $far_edge

    # collector over both near halves
    rect metal3 [expr {-$collector_half}] [dict get $collector_y $net] \
        [expr {$p_right + 0.5}] [expr {$y - $sign * 0.25}]

    # vss and vdd straps over the far halves
    rect metal3 [expr {$n_left - 0.5}] [expr {$y + $sign * 0.25}] \
        [expr {$n_right + 0.5}] $far_edge
    rect metal3 [expr {$p_left - 0.5}] [expr {$y + $sign * 0.25}] \
        [expr {$p_right + 0.5}] $far_edge
    dict set vss_strap $sign [list $n_left $n_right $far_edge]
    dict set vdd_strap $sign [list $p_left $p_right $far_edge]

    # substrate and well rings onto their straps
    set x [ring_x 0 $switch_n_l $switch_n_nf -1]
    ring_tap $x [expr {$y + $sign * 1.5}]
    via1 $x [expr {$y + $sign * 1.5}] 0.26 0.5
    rect metal2 [expr {$x - 0.13}] [expr {$y + $sign * 1.2}] $n_left $far
    set x [ring_x $switch_p_x $switch_p_l $switch_p_nf 1]
    ring_tap $x [expr {$y + $sign * 1.5}]
    via1 $x [expr {$y + $sign * 1.5}] 0.26 0.5
    rect metal2 $p_right [expr {$y + $sign * 1.2}] [expr {$x + 0.13}] $far

    # gate bars at both ends, joined between the devices
    set n_pad [expr {$n_half + 0.275}]
    set p_pad [expr {$p_half + 0.32}]
    foreach end {1 -1} {
        gate_bar 0 $y $switch_n_l $switch_n_nf [expr {$end * $n_pad}]
        gate_bar $switch_p_x $y $switch_p_l $switch_p_nf [expr {$end * $p_pad}]
        rect metal1 [finger_x 0 $switch_n_l $switch_n_nf [expr {$switch_n_nf - 1}]] \
            [expr {$y + $end * $n_pad - 0.115}] \
            [finger_x $switch_p_x $switch_p_l $switch_p_nf 0] \
            [expr {$y + $end * $p_pad + 0.115}]
    }
    set gate_x [expr {($n_right + $p_left) / 2.0}]
    set drive_y [expr {$far_edge + $sign * 1.2}]
    vwire metal1 $gate_x [expr {$y - $sign * $n_pad}] [expr {$drive_y + $sign * 0.2}] 0.3
    via1 $gate_x $drive_y
    pin $drive metal1 $gate_x $y

    # vss tie, drive line and vdd rail beyond the straps
    set tie_y [expr {$far_edge + $sign * 1.3}]
    set drive_line [expr {$far_edge + $sign * 2.7}]
    set vdd_y [expr {$far_edge + $sign * 4.6}]
    vwire metal3 0 $far_edge [expr {$tie_y + $sign * 0.5}] 0.8
    via3 0 $tie_y 0.8 0.8
    hwire metal2 $gate_x [expr {$replica_p_x + 0.3}] $drive_line 0.4
    via1 $gate_x $drive_line
    vwire metal3 [expr {($p_left + $p_right) / 2.0}] $far_edge [expr {$vdd_y - $sign * 0.5}] \
        [expr {$p_right - $p_left + 1.0}]
    via3 [expr {($p_left + $p_right) / 2.0}] $vdd_y [expr {$p_right - $p_left + 0.8}] 1.6
    dict set vdd_rail $sign $vdd_y
    dict set vss_far $sign [list $y $far_edge]

    # replica switches
    place replica_n $replica_n_x $y
    place replica_p $replica_p_x $y
    set rn_half [expr {$replica_n_w / 2.0}]
    set rp_half [expr {$replica_p_w / 2.0}]
    set rn_drain [strip_x $replica_n_x $switch_n_l 1 0]
    set rn_source [strip_x $replica_n_x $switch_n_l 1 1]
    set rp_source [strip_x $replica_p_x $switch_p_l 1 0]
    set rp_drain [strip_x $replica_p_x $switch_p_l 1 1]
    set link_y [expr {$y - $sign * 1.0}]

    # drains to the replica source node
    strip_column $rn_drain $y $sign -1 $replica_n_w 0.26
    via2 $rn_drain $link_y 0.28 0.4
    via1 $rp_drain $y 0.26 [expr {$replica_p_w - 0.1}]
    vwire metal2 $rp_drain $y [expr {$link_y - $sign * 0.2}] 0.28
    via2 $rp_drain $link_y 0.28 0.4
    hwire metal3 [expr {$rn_drain - 0.2}] [expr {$rp_drain + 0.2}] $link_y 0.4

    # NMOS source to the tie, one point on the vss strap
    strip_column $rn_source $y $sign 1 $replica_n_w 0.26
    vwire metal2 $rn_source $y [expr {$tie_y + $sign * 0.3}] 0.3
    stack23 $rn_source $tie_y 0.5 0.5
    hwire metal4 -0.4 [expr {$rn_source + 0.3}] $tie_y 0.8
    set x [ring_x $replica_n_x $switch_n_l 1 -1]
    ring_tap $x [expr {$y + $sign * 0.6}]
    vwire metal1 $x [expr {$y + $sign * 0.3}] [expr {$tie_y + $sign * 0.3}] 0.3
    stack13 $x $tie_y 0.5 0.5

    # PMOS source and well to the vdd rail
    via1 $rp_source $y 0.26 [expr {$replica_p_w - 0.1}]
    via2 $rp_source $y 0.28 [expr {$replica_p_w - 0.1}]
    vwire metal3 $rp_source $y $vdd_y 0.4
    via3 $rp_source $vdd_y 0.4 0.8
    set x [ring_x $replica_p_x $switch_p_l 1 1]
    ring_tap $x [expr {$y + $sign * 0.3}] 0.17 0.4
    vwire metal1 $x $y [expr {$vdd_y - $sign * 0.3}] 0.3
    stack13 $x $vdd_y 0.4 0.8

    # gates from their far pads to the drive line
    foreach {xc half pad} [list $replica_n_x $rn_half 0.275 $replica_p_x $rp_half 0.32] {
        set top [expr {$y + $sign * ($half + $pad)}]
        hwire metal1 [expr {$xc - 0.3}] [expr {$xc + 0.3}] [expr {$y - $sign * ($half + $pad)}] 0.23
        vwire metal1 $xc $top [expr {$drive_line + $sign * 0.2}] 0.3
        via1 $xc $drive_line
    }
}

# replica source straps from the pair row, with their stubs
set stub_y [expr {$half_w + $collector_gap + $collector_h / 2.0}]
foreach {net sign band} {rsb 1 src_b rsa -1 src_a} {
    set x [expr {$replica_x + $sign * $strip_dx}]
    set y [expr {$sign * ($half_w + $collector_gap + $collector_h + $switch_n_w / 2.0 + 1.6)}]
    vwire metal3 $x [dict get $band_y $band] [expr {$y - $sign * 0.8}] 0.5
    hwire metal3 [expr {$x - 0.25}] [expr {$x + $stub_length}] [expr {$sign * $stub_y}] 0.5
}

# ----------------------------------------------------------------------------
# Supply trunks and the switch straps
# ----------------------------------------------------------------------------
# vss runs down the left edge and vdd down the right, both on metal 4.
# Each vss strap leaves for the trunk from its left half, so the replica
# tie at its centre carries no core current.

set vss_x    -40.0
set vdd_x    48.0
set trunk_w  3.0
set rd_x     [expr {$replica_x + 20.0}]

dict for {sign edges} $vss_far {
    lassign $edges y far_edge
    set n_left [lindex [dict get $vss_strap $sign] 0]
    rect metal4 $vss_x [expr {$y + $sign * 0.3}] -0.8 [expr {$far_edge - $sign * 0.2}]
    via_rect via3 [expr {$n_left - 0.35}] [expr {$y + $sign * 0.4}] \
        -0.9 [expr {$far_edge - $sign * 0.3}]
    hwire metal4 [expr {$switch_p_x - 1.4}] $vdd_x [dict get $vdd_rail $sign] 2.0
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir build/gds
gds write build/gds/mixer_core.gds
quit -noprompt
