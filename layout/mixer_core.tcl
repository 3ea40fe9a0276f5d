# ============================================================================
# mixer_core.tcl -- Magic layout of the mixer core, load and replica
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Widths are per finger, where the netlists give totals. Each PMOS source
# is drawn as source_rows devices of source_nf fingers, source_rows even.

set pair_w          12
set pair_l          0.25
set pair_fingers    8
set switch_n_w      6
set switch_n_l      0.15
set switch_n_nf     6
set switch_p_w      5.5
set switch_p_l      0.15
set switch_p_nf     4
set source_w        2
set source_l        1
set source_nf       10
set source_rows     4
set rcm_w           1.41
set rcm_l           5.6
set rd_w            1.41
set rd_l            1.65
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
set replica_rcm_count  8
set replica_source_nf  5
set replica_trim_w     1
set replica_filter_w   0.35
set replica_filter_l   20
set replica_cap_size   5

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
# Row 2: pairs A and B and the replica group
# ----------------------------------------------------------------------------
# One diffusion of interdigitated fingers, so every source strip is shared
# by two fingers of one pair and every drain strip by two fingers on one
# output. Each group of eight fingers holds two of each device about its
# own centre. Gates are contacted at both ends, so the generator's
# interleaved contacts are turned off.

set core_fingers  [expr {4 * $pair_fingers}]
set strip_period  {if_p src_a if_n src_b if_p src_b if_n src_a}
set gate_period   {gate_p gate_n gate_p gate_n gate_n gate_p gate_n gate_p}

device pair_row sky130_fd_pr__nfet_01v8_lvt \
    [list w $pair_w l $pair_l nf $core_fingers guard 0 min_allc 0]
device pair_dummy sky130_fd_pr__nfet_01v8_lvt \
    [list w $pair_w l $pair_l nf 2 guard 0 min_allc 0]
device replica_row sky130_fd_pr__nfet_01v8_lvt \
    [list w $pair_w l $pair_l nf 4 guard 0 min_allc 0]

set half_w   [expr {$pair_w / 2.0}]
set pad_y    [expr {$half_w + 0.275}]
set strip_dx [pitch $pair_l 2]

# half width of a diffusion of nf fingers, and the gap between diffusions
proc diff_half {nf} {
    global pair_l
    return [expr {$nf / 2.0 * [pitch $pair_l $nf] + 0.145}]
}
set diff_gap 0.3

set core_half   [diff_half $core_fingers]
set dummy_x     [expr {$core_half + $diff_gap + [diff_half 2]}]
set replica_x   [expr {$dummy_x + [diff_half 2] + $diff_gap + [diff_half 4]}]
set core_edge   [expr {[strip_x 0 $pair_l $core_fingers $core_fingers] + 0.4}]
set ring_left   [expr {-$dummy_x - $strip_dx - 0.57}]
set ring_right  [expr {$replica_x + 2 * $strip_dx + 0.57}]
set ring_half_y [expr {$half_w + 0.785}]

ring [expr {($ring_left + $ring_right) / 2.0}] 0 \
    [expr {$ring_right - $ring_left}] [expr {2 * $ring_half_y}]
place pair_row 0 0
place pair_dummy [expr {-$dummy_x}] 0
place pair_dummy $dummy_x 0
place replica_row $replica_x 0

# bands over the fingers, outputs between two vss shields
set band_y   [dict create shield_b 1.8 if_p 0.8 if_n -0.8 shield_a -1.8]
set band_h   [dict create shield_b 0.4 if_p 0.8 if_n 0.8 shield_a 0.4]
set gate_y   [dict create top [dict create gate_p [expr {$half_w + 1.0}] \
                  gate_n [expr {$half_w + 2.0}]] \
                  bottom [dict create gate_n [expr {-$half_w - 1.0}] \
                  gate_p [expr {-$half_w - 2.0}]]]

# Each source strip leaves at its outer end, src_b at the top and src_a at
# the bottom, through a via stack onto a metal 3 riser of its own.
set riser_w     0.4
set riser_foot  [expr {$half_w - 0.55}]
set source_side {src_a -1 src_b 1}
set riser_x     {src_a {} src_b {}}
set replica_riser {}

proc source_stack {x sign} {
    global riser_foot
    set y [expr {$sign * $riser_foot}]
    via1 $x $y 0.26 0.8
    via2 $x $y 0.4 0.8
}

# core strips
for {set j 0} {$j <= $core_fingers} {incr j} {
    set net [lindex $strip_period [expr {$j % 8}]]
    set x [strip_x 0 $pair_l $core_fingers $j]
    if {[string match if_* $net]} {
        via1 $x [dict get $band_y $net] 0.26 0.6
    } else {
        source_stack $x [dict get $source_side $net]
        dict lappend riser_x $net $x
    }
}

# core gates, each finger to its own bus at both ends
for {set i 0} {$i < $core_fingers} {incr i} {
    set gate [lindex $gate_period [expr {$i % 8}]]
    set x [finger_x 0 $pair_l $core_fingers $i]
    foreach end {top bottom} {
        set sign [expr {$end == "top" ? 1 : -1}]
        set bus [dict get [dict get $gate_y $end] $gate]
        vwire metal1 $x [expr {$sign * ($pad_y - 0.115)}] [expr {$bus + $sign * 0.18}] 0.26
        via1 $x $bus
    }
}

# end dummies: gates and strips on vss through the shields
foreach side {-1 1} {
    set x [expr {$side * $dummy_x}]
    foreach end {1 -1} {
        rect metal1 [expr {$x - 0.655}] [expr {$end * ($half_w - 0.1)}] \
            [expr {$x + 0.655}] [expr {$end * ($pad_y + 0.115)}]
    }
    foreach j {-1 0 1} {
        foreach shield {shield_a shield_b} {
            via1 [expr {$x + $j * $strip_dx}] [dict get $band_y $shield]
        }
    }
}

# Replica group: vss, src_a, rd, src_b, vss. The outer fingers are
# dummies with their gates on vss, so each replica finger has half a
# source strip and half a drain strip, exactly as a core finger has.
set x $replica_x
foreach {j net} {0 vss 1 src_a 2 rd 3 src_b 4 vss} {
    set xs [strip_x $x $pair_l 4 $j]
    switch $net {
        vss {
            foreach shield {shield_a shield_b} {
                via1 $xs [dict get $band_y $shield]
            }
        }
        rd {
            via1 $xs [dict get $band_y if_p] 0.26 0.6
        }
        default {
            source_stack $xs [dict get $source_side $net]
            dict set replica_riser $net $xs
        }
    }
}
foreach end {1 -1} {
    set y [expr {$end * $pad_y}]
    rect metal1 [expr {$x - 0.415}] [expr {$y - 0.115}] [expr {$x + 0.415}] [expr {$y + 0.115}]
    foreach side {-1 1} {
        set outer [expr {$x + $side * 1.195}]
        set inner [expr {$x + $side * 0.965}]
        rect metal1 $outer [expr {$end * ($half_w - 0.1)}] $inner [expr {$y + $end * 0.115}]
        rect metal1 $outer [expr {$y - 0.115}] [expr {$x + $side * 0.665}] [expr {$y + 0.115}]
    }
}

# shields across the row, the dummies and the replica group
foreach net {shield_a shield_b} {
    set y [dict get $band_y $net]
    hwire metal2 [expr {$ring_left - 0.2}] [expr {$replica_x + 2 * $strip_dx + 0.2}] \
        $y [dict get $band_h $net]
    ring_tap $ring_left $y 0.17 0.17
    via1 $ring_left $y
}

# output bands, carried out past the left end of the ring
set if_exit    [dict create if_p [expr {$ring_left - 3.2}] if_n [expr {$ring_left - 4.8}]]
foreach net {if_p if_n} {
    set x [dict get $if_exit $net]
    hwire metal2 [expr {$x - 0.5}] $core_edge [dict get $band_y $net] [dict get $band_h $net]
    via2 $x [dict get $band_y $net] 0.8 0.6
}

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
    set sign [expr {$end == "top" ? 1 : -1}]
    set y [dict get [dict get $gate_y $end] gate_p]
    vwire metal1 $replica_x [expr {$sign * ($pad_y - 0.115)}] [expr {$y + $sign * 0.18}] 0.3
    via1 $replica_x $y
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
# Row 3: source switch inverters, B above the row and A below
# ----------------------------------------------------------------------------
# Each switch stands over the middle of the row, so its collector is one
# metal 3 bar across the risers that runs on over the near halves of its
# devices. Drains are in the half nearest the row and sources in the far
# half, each strip with a full-length via column onto a metal 2 finger.
# The far ends meet on the vss and vsh straps.

device switch_n sky130_fd_pr__nfet_01v8_lvt \
    [list w $switch_n_w l $switch_n_l nf $switch_n_nf]
device switch_p sky130_fd_pr__pfet_01v8 \
    [list w $switch_p_w l $switch_p_l nf $switch_p_nf]

set switch_gap     [expr {$switch_n_nf / 2.0 * [pitch $switch_n_l $switch_n_nf] + \
                       $switch_p_nf / 2.0 * [pitch $switch_p_l $switch_p_nf] + 3.3}]
set switch_n_x     [expr {-$switch_gap / 2.0}]
set switch_p_x     [expr {$switch_gap / 2.0}]
set collector_gap  2.8
set collector_h    1.0
set collector_half [expr {[lindex [lsort -real [dict get $riser_x src_a]] end] + 0.5}]
set switch_y       [expr {$half_w + $collector_gap + $switch_n_w / 2.0 + 1.3}]
set plate_half     6.6
set finger_w       0.4

# One strip's via column and metal 2 finger; half is 1 for the far half
# and -1 for the near half, seen from the row.
proc strip_column {x y sign half w {finger_w 0.4}} {
    set inner [expr {$y + $sign * $half * 0.15}]
    set outer [expr {$y + $sign * $half * ($w / 2.0 - 0.15)}]
    via1 $x [expr {($inner + $outer) / 2.0}] 0.26 [expr {abs($outer - $inner)}]
    rect metal2 [expr {$x - $finger_w / 2.0}] $inner [expr {$x + $finger_w / 2.0}] $outer
}

set vss_strap {}
set collector_y {}

foreach {sign drive net} {1 drv_n src_b -1 drv_p src_a} {
    set y [expr {$sign * $switch_y}]
    set n_half [expr {$switch_n_w / 2.0}]
    set p_half [expr {$switch_p_w / 2.0}]
    set near [expr {$y - $sign * ($n_half + 0.9)}]
    set far [expr {$y + $sign * ($n_half + 0.9)}]
    set far_edge [expr {$y + $sign * ($n_half + 2.2)}]
    place switch_n $switch_n_x $y
    place switch_p $switch_p_x $y

    # risers and the collector bar
    set inner [expr {$sign * ($half_w + $collector_gap)}]
    set outer [expr {$sign * ($half_w + $collector_gap + $collector_h)}]
    dict set collector_y $net [expr {($inner + $outer) / 2.0}]
    rect metal3 [expr {-$collector_half}] $inner $collector_half $outer
    foreach x [dict get $riser_x $net] {
        vwire metal3 $x [expr {$sign * ($riser_foot - 0.4)}] $inner $riser_w
    }

    # replica riser, the bar run on just over it
    set x [dict get $replica_riser $net]
    vwire metal3 $x [expr {$sign * ($riser_foot - 0.4)}] $inner $riser_w
    rect metal3 $collector_half $inner [expr {$x + $riser_w / 2.0}] $outer

    # NMOS drains to the collector, sources to the vss strap
    for {set j 0} {$j <= $switch_n_nf} {incr j} {
        set x [strip_x $switch_n_x $switch_n_l $switch_n_nf $j]
        if {$j % 2} {
            strip_column $x $y $sign -1 $switch_n_w
            rect metal2 [expr {$x - $finger_w / 2.0}] [expr {$y - $sign * 0.15}] [expr {$x + $finger_w / 2.0}] $near
            via2 $x [expr {$y - $sign * ($n_half + 0.3) / 2.0}] 0.28 [expr {$n_half - 0.3}]
        } else {
            strip_column $x $y $sign 1 $switch_n_w
            rect metal2 [expr {$x - $finger_w / 2.0}] [expr {$y + $sign * 0.15}] [expr {$x + $finger_w / 2.0}] $far_edge
            via2 $x [expr {$y + $sign * ($n_half + 0.3) / 2.0}] 0.28 [expr {$n_half - 0.3}]
        }
    }
    set n_left [strip_x $switch_n_x $switch_n_l $switch_n_nf 0]
    set n_right [strip_x $switch_n_x $switch_n_l $switch_n_nf $switch_n_nf]
    rect metal2 [expr {$n_left - $finger_w / 2.0}] $far [expr {$n_right + $finger_w / 2.0}] $far_edge

    # PMOS drains to the collector, sources to the vsh strap
    for {set j 0} {$j <= $switch_p_nf} {incr j} {
        set x [strip_x $switch_p_x $switch_p_l $switch_p_nf $j]
        if {$j % 2} {
            strip_column $x $y $sign -1 $switch_p_w
            via2 $x [expr {$y - $sign * ($p_half + 0.3) / 2.0}] 0.28 [expr {$p_half - 0.3}]
        } else {
            strip_column $x $y $sign 1 $switch_p_w
            rect metal2 [expr {$x - $finger_w / 2.0}] [expr {$y + $sign * 0.15}] [expr {$x + $finger_w / 2.0}] $far_edge
            via2 $x [expr {$y + $sign * ($p_half + 0.3) / 2.0}] 0.28 [expr {$p_half - 0.3}]
        }
    }
    set p_left [strip_x $switch_p_x $switch_p_l $switch_p_nf 0]
    set p_right [strip_x $switch_p_x $switch_p_l $switch_p_nf $switch_p_nf]
    rect metal2 [expr {$p_left - $finger_w / 2.0}] $far [expr {$p_right + $finger_w / 2.0}] $far_edge

    # Collector over both near halves. It spans the inner risers whole, so
    # no riser lands beside its corner within the wide-metal halo.
    rect metal3 [expr {-$plate_half}] $outer $plate_half [expr {$y - $sign * 0.25}]

    # vss and vsh straps over the far halves
    rect metal3 [expr {$n_left - 0.5}] [expr {$y + $sign * 0.25}] \
        [expr {$n_right + 0.5}] $far_edge
    rect metal3 [expr {$p_left - 0.5}] [expr {$y + $sign * 0.25}] \
        [expr {$p_right + 0.5}] $far_edge
    dict set vss_strap $sign [list $n_left $n_right $far_edge]

    # substrate and well rings onto their straps
    set x [ring_x $switch_n_x $switch_n_l $switch_n_nf -1]
    ring_tap $x [expr {$y + $sign * 1.5}]
    via1 $x [expr {$y + $sign * 1.5}] 0.26 0.5
    rect metal2 [expr {$x - 0.13}] [expr {$y + $sign * 1.2}] $n_left $far
    set x [ring_x $switch_p_x $switch_p_l $switch_p_nf 1]
    ring_tap $x [expr {$y + $sign * 1.5}]
    via1 $x [expr {$y + $sign * 1.5}] 0.26 0.5
    rect metal2 $p_right [expr {$y + $sign * 1.2}] [expr {$x + 0.13}] $far

    # gate bars at both ends, each run to a strap between the devices
    set n_pad [expr {$n_half + 0.275}]
    set p_pad [expr {$p_half + 0.32}]
    set gate_x [expr {($n_right + $p_left) / 2.0}]
    foreach end {1 -1} {
        gate_bar $switch_n_x $y $switch_n_l $switch_n_nf [expr {$end * $n_pad}]
        gate_bar $switch_p_x $y $switch_p_l $switch_p_nf [expr {$end * $p_pad}]
        hwire metal1 [finger_x $switch_n_x $switch_n_l $switch_n_nf [expr {$switch_n_nf - 1}]] \
            [expr {$gate_x + 0.15}] [expr {$y + $end * $n_pad}] 0.23
        hwire metal1 [expr {$gate_x - 0.15}] [finger_x $switch_p_x $switch_p_l $switch_p_nf 0] \
            [expr {$y + $end * $p_pad}] 0.23
    }

    # drive strap and vsh rail beyond the straps
    set vsh_y [expr {$far_edge + $sign * 4.6}]
    set pad [expr {max($n_pad, $p_pad) + 0.115}]
    vwire metal1 $gate_x [expr {$y - $sign * $pad}] [expr {$y + $sign * $pad}] 0.3
    pin $drive metal1 $gate_x $y
    vwire metal3 [expr {($p_left + $p_right) / 2.0}] $far_edge [expr {$vsh_y - $sign * 0.5}] \
        [expr {$p_right - $p_left + 1.0}]
    via3 [expr {($p_left + $p_right) / 2.0}] $vsh_y [expr {$p_right - $p_left + 0.8}] 1.6
    dict set vsh_rail $sign $vsh_y
    dict set vss_far $sign [list $y $far_edge]
}
pin src_a metal3 0 [dict get $collector_y src_a]
pin src_b metal3 0 [dict get $collector_y src_b]

# ----------------------------------------------------------------------------
# Supply trunks and the switch straps
# ----------------------------------------------------------------------------
# vss runs down the left edge and vdd down the right, both on metal 4.
# Each vss strap leaves for the trunk from its left half. The rails beyond
# the switch rows carry vsh and meet on a trunk of their own.

set vss_x    -40.0
set vdd_x    [expr {$replica_x + 45.0}]
set vsh_x    [expr {$replica_x + 30.0}]
set supply_w 3.0
set rd_x     [expr {$replica_x + 40.0}]

dict for {sign edges} $vss_far {
    lassign $edges y far_edge
    set n_left [lindex [dict get $vss_strap $sign] 0]
    rect metal4 $vss_x [expr {$y + $sign * 0.3}] [expr {$switch_n_x - 0.8}] \
        [expr {$far_edge - $sign * 0.2}]
    via_rect via3 [expr {$n_left - 0.35}] [expr {$y + $sign * 0.4}] \
        [expr {$switch_n_x - 0.9}] [expr {$far_edge - $sign * 0.3}]
    hwire metal4 [expr {$switch_p_x - 1.4}] [expr {$vsh_x + 1.0}] [dict get $vsh_rail $sign] 2.0
}
vwire metal4 $vsh_x [dict get $vsh_rail -1] [dict get $vsh_rail 1] 2.0
pin vsh metal4 $vsh_x 0

# ----------------------------------------------------------------------------
# Output trunks into the load
# ----------------------------------------------------------------------------
# Both outputs leave the pair row at its left end. if_n crosses the if_p
# trunk on a short metal 2 bridge, then each runs down the axis to the
# filter capacitors.

set trunk_x     1.5
set trunk_w     1.2
set load_top    [expr {[dict get $vsh_rail -1] - 2.6}]
set if_turn     [dict create if_p $load_top if_n [expr {$load_top + 1.2}]]

foreach {net side} {if_p -1 if_n 1} {
    set x [dict get $if_exit $net]
    set y [dict get $if_turn $net]
    vwire metal3 $x [dict get $band_y $net] [expr {$y - 0.3}] 1.0
}
set x_p [dict get $if_exit if_p]
set x_n [dict get $if_exit if_n]
set y [dict get $if_turn if_n]
hwire metal3 [expr {$x_n - 0.5}] [expr {$x_p - 1.0}] $y 0.6
via2 [expr {$x_p - 1.2}] $y 0.4 0.4
hwire metal2 [expr {$x_p - 1.4}] [expr {$x_p + 1.4}] $y 0.6
via2 [expr {$x_p + 1.2}] $y 0.4 0.4
hwire metal3 [expr {$x_p + 1.0}] [expr {$trunk_x + $trunk_w / 2.0}] $y 0.6
hwire metal3 [expr {$x_p - 0.5}] [expr {-$trunk_x + $trunk_w / 2.0}] [dict get $if_turn if_p] 0.6

# ----------------------------------------------------------------------------
# Row 4: PMOS sources
# ----------------------------------------------------------------------------
# Rows alternate, so each bar between two rows serves both: vdd between
# rows 0 and 1, the output between rows 1 and 2, and so on. Drains are the
# odd strips, sources the even ones. The vdd bars meet the vdd plane
# through via arrays.

device source_p sky130_fd_pr__pfet_01v8_lvt \
    [list w $source_w l $source_l nf $source_nf]
device replica_source sky130_fd_pr__pfet_01v8_lvt \
    [list w $source_w l $source_l nf $replica_source_nf]

set source_pitch  [pitch $source_l $source_nf]
set source_half   [expr {$source_nf / 2.0 * $source_pitch + 0.9}]
set source_x      [expr {$source_half + $trunk_x + 1.5}]
set replica_source_half [expr {$replica_source_nf / 2.0 * $source_pitch}]
set replica_source_x [expr {$source_x + $source_half + 4.0 + $replica_source_half}]
set row_pitch     [expr {$source_w + 2.8}]
set source_top    [expr {$load_top - 4.0}]
set source_y      {}
for {set k 0} {$k < $source_rows} {incr k} {
    lappend source_y [expr {$source_top - $k * $row_pitch}]
}
set source_bottom [lindex $source_y end]
set vbp_line      [expr {$source_top + $source_w / 2.0 + 2.0}]
set source_pad    [expr {$source_w / 2.0 + 0.32}]
set bar_off       [expr {$source_w / 2.0 + 0.9}]
set inner_bar_h   [expr {$row_pitch - $source_w - 1.0}]

# bars: {y height net} from the top, net drain or vdd
set source_bars [list [list [expr {$source_top + $bar_off}] 0.8 drain]]
for {set k 0} {$k < $source_rows - 1} {incr k} {
    lappend source_bars [list [expr {[lindex $source_y $k] - $row_pitch / 2.0}] $inner_bar_h \
        [expr {$k % 2 ? "drain" : "vdd"}]]
}
lappend source_bars [list [expr {$source_bottom - $bar_off}] 0.8 drain]

proc source_device {name xc y nf drain_y vdd_y} {
    global source_l source_w source_pad
    place $name $xc $y
    set first [strip_x $xc $source_l $nf 0]
    set last [strip_x $xc $source_l $nf $nf]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [strip_x $xc $source_l $nf $j]
        via1 $x $y 0.26 [expr {$source_w - 0.3}]
        vwire metal2 $x $y [expr {$j % 2 ? $drain_y : $vdd_y}] 0.5
    }
    foreach end {1 -1} {
        gate_bar $xc $y $source_l $nf [expr {$end * $source_pad}]
    }

    # well ring onto the vdd bar
    set x [expr {$first + [pitch $source_l $nf] / 2.0}]
    set ring [expr {$y + ($vdd_y > $y ? 1 : -1) * ($source_w / 2.0 + 0.83)}]
    mcon $x $ring
    via1 $x $ring
}

proc source_column {name xc nf rows} {
    global source_y source_bars source_l
    set first [strip_x $xc $source_l $nf 0]
    set last [strip_x $xc $source_l $nf $nf]
    for {set k 0} {$k < $rows} {incr k} {
        set above [lindex [lindex $source_bars $k] 0]
        set below [lindex [lindex $source_bars [expr {$k + 1}]] 0]
        if {$k % 2} {
            source_device $name $xc [lindex $source_y $k] $nf $below $above
        } else {
            source_device $name $xc [lindex $source_y $k] $nf $above $below
        }
    }
    foreach bar [lrange $source_bars 0 $rows] {
        lassign $bar y h net
        hwire metal2 [expr {$first - 0.3}] [expr {$last + 0.3}] $y $h
    }
}

foreach {side net} {-1 if_p 1 if_n} {
    set xc [expr {$side * $source_x}]
    source_column source_p $xc $source_nf $source_rows

    # drains to the trunk on their side
    foreach bar $source_bars {
        lassign $bar y h kind
        if {$kind == "drain"} {
            hwire metal2 [expr {$side * ($trunk_x - 0.5)}] $xc $y 0.8
            via2 [expr {$side * $trunk_x}] $y 0.8 0.6
        }
    }

    # gates to vbp, every row joined to the next
    set xg [finger_x $xc $source_l $source_nf [expr {$source_nf / 2}]]
    vwire metal1 $xg [expr {$source_top + $source_pad}] [expr {$vbp_line + 0.18}] 0.3
    via1 $xg $vbp_line
    for {set k 0} {$k < $source_rows - 1} {incr k} {
        vwire metal1 $xg [expr {[lindex $source_y $k] - $source_pad}] \
            [expr {[lindex $source_y [expr {$k + 1}]] + $source_pad}] 0.3
    }

    # one well for every row
    rect nwell [expr {[ring_x $xc $source_l $source_nf -1] - 0.265}] [expr {$source_top + 1.5}] \
        [expr {[ring_x $xc $source_l $source_nf 1] + 0.265}] [expr {$source_bottom - 1.5}]
}

# replica source on the top row, drains to rd
source_column replica_source $replica_source_x $replica_source_nf 1
set rd_bar [expr {$source_top + $bar_off}]
hwire metal2 $replica_source_x [expr {$rd_x + 0.4}] $rd_bar 0.8
set xg [finger_x $replica_source_x $source_l $replica_source_nf 1]
vwire metal1 $xg [expr {$source_top + $source_pad}] [expr {$vbp_line + 0.18}] 0.3
via1 $xg $vbp_line

hwire metal2 [expr {-$source_x - $source_half}] [expr {$replica_source_x + 1.0}] $vbp_line 0.5
pin vbp metal2 [expr {-$source_x}] $vbp_line

# vdd bars into the plane, the replica's on the first only
proc bar_vias {x1 x2 bar} {
    lassign $bar y h kind
    set y1 [expr {$y - $h / 2.0 + 0.15}]
    set y2 [expr {$y + $h / 2.0 - 0.15}]
    via_rect via2 $x1 $y1 $x2 $y2
    via_rect via3 $x1 $y1 $x2 $y2
}

foreach bar $source_bars {
    if {[lindex $bar 2] != "vdd"} {continue}
    foreach side {-1 1} {
        set xc [expr {$side * $source_x}]
        bar_vias [expr {$xc - $source_half + 1.2}] [expr {$xc + $source_half - 1.2}] $bar
    }
}
bar_vias [expr {$replica_source_x - $replica_source_half + 0.2}] \
    [expr {$replica_source_x + $replica_source_half - 0.2}] [lindex $source_bars 1]

# ----------------------------------------------------------------------------
# Row 4: R_CM and the replica string
# ----------------------------------------------------------------------------
# One row of equal resistors with a dummy at each end: half the replica
# string, the two R_CM, then the other half. The heads of R_CM and of the
# string share one metal 2 bar, which meets the vdd plane through via
# arrays beside them.

resistor rcm $rcm_w $rcm_l
set res_pitch   3.0
set half_count  [expr {$replica_rcm_count / 2}]
set rcm_order   [list dummy]
for {set i 1} {$i <= $half_count} {incr i} {lappend rcm_order R$i}
lappend rcm_order if_p if_n
for {set i [expr {$half_count + 1}]} {$i <= $replica_rcm_count} {incr i} {lappend rcm_order R$i}
lappend rcm_order dummy

set rcm_count   [llength $rcm_order]
set rcm_span    [expr {($rcm_count - 1) * $res_pitch}]
set rcm_y       [expr {$source_bottom - 3.6 - ($rcm_l / 2.0 + 2.68)}]
set rcm_top     [expr {$rcm_y + [res_end $rcm_l]}]
set rcm_bottom  [expr {$rcm_y - [res_end $rcm_l]}]
set rcm_ring_x  [expr {$rcm_span / 2.0 + $rcm_w / 2.0 + 0.7}]
set rcm_ring_y  [expr {$rcm_l / 2.0 + 2.68}]
ring 0 $rcm_y [expr {2 * $rcm_ring_x}] [expr {2 * $rcm_ring_y}]

set rcm_x {}
for {set k 0} {$k < $rcm_count} {incr k} {
    set x [expr {($k - ($rcm_count - 1) / 2.0) * $res_pitch}]
    set name [lindex $rcm_order $k]
    place rcm $x $rcm_y
    dict set rcm_x $name $x
    if {$name == "dummy"} {
        set side [expr {$x < 0 ? -1 : 1}]
        foreach y [list $rcm_top $rcm_bottom] {
            ring_tap [expr {$side * $rcm_ring_x}] $y
            hwire metal1 $x [expr {$side * $rcm_ring_x}] $y 0.4
        }
    }
}

# heads on the vdd bar
set head_x [list [dict get $rcm_x R1] [dict get $rcm_x if_p] [dict get $rcm_x if_n]]
hwire metal2 [expr {[dict get $rcm_x R1] - 0.8}] [expr {[dict get $rcm_x if_n] + 0.8}] $rcm_top 1.8
foreach x $head_x {
    via_rect via1 [expr {$x - 0.55}] [expr {$rcm_top - 0.8}] [expr {$x + 0.55}] [expr {$rcm_top + 0.8}]
}
set x1 [expr {[dict get $rcm_x R1] - 0.6}]
set x2 [expr {-$trunk_x - $trunk_w / 2.0 - 0.5}]
via_rect via2 $x1 [expr {$rcm_top - 0.75}] $x2 [expr {$rcm_top + 0.75}]
via_rect via3 $x1 [expr {$rcm_top - 0.75}] $x2 [expr {$rcm_top + 0.75}]

# string links, bottoms after odd members and tops after even ones
for {set i 1} {$i < $replica_rcm_count} {incr i} {
    set xa [dict get $rcm_x R$i]
    set xb [dict get $rcm_x R[expr {$i + 1}]]
    if {$i % 2} {
        hwire metal1 $xa $xb $rcm_bottom 0.4
    } elseif {$i == $half_count} {
        set y [expr {$rcm_top + 1.55}]
        vwire metal1 $xa $rcm_top [expr {$y + 0.2}] 0.4
        vwire metal1 $xb $rcm_top [expr {$y + 0.2}] 0.4
        hwire metal1 $xa $xb $y 0.4
    } else {
        hwire metal1 $xa $xb $rcm_top 0.4
    }
}

# tail of the string to rd, R_CM feet onto the output trunks
set x [dict get $rcm_x R$replica_rcm_count]
via1 $x $rcm_top 0.6 0.6
hwire metal2 $x [expr {$rd_x + 0.4}] $rcm_top 0.8
foreach {net side} {if_p -1 if_n 1} {
    stack12 [dict get $rcm_x $net] $rcm_bottom 0.6 0.6
}

# ----------------------------------------------------------------------------
# Row 4: R_D, its switch and the mode inverter
# ----------------------------------------------------------------------------

resistor rd $rd_w $rd_l
device rd_switch sky130_fd_pr__nfet_01v8_lvt \
    [list w $rd_switch_w l $rd_switch_l nf $rd_switch_nf]
device mode_p sky130_fd_pr__pfet_01v8 [list w $mode_p_w l $mode_l nf 1]
device mode_n sky130_fd_pr__nfet_01v8 [list w $mode_n_w l $mode_l nf 1]

set rd_y       [expr {$rcm_y - $rcm_ring_y - 1.0 - ($rd_l / 2.0 + 2.68)}]
set rd_top     [expr {$rd_y + [res_end $rd_l]}]
set rd_bottom  [expr {$rd_y - [res_end $rd_l]}]
set rd_pos     {dummy -6.0 if_p -3.0 if_n 3.0 dummy_n 6.0}
set rd_ring_x  [expr {6.0 + $rd_w / 2.0 + 0.7}]
set rd_ring_y  [expr {$rd_l / 2.0 + 2.68}]
ring 0 $rd_y [expr {2 * $rd_ring_x}] [expr {2 * $rd_ring_y}]

dict for {name x} $rd_pos {
    place rd $x $rd_y
    if {[string match dummy* $name]} {
        set side [expr {$x < 0 ? -1 : 1}]
        foreach y [list $rd_top $rd_bottom] {
            ring_tap [expr {$side * $rd_ring_x}] $y
            hwire metal1 $x [expr {$side * $rd_ring_x}] $y 0.4
        }
    } else {
        set side [expr {$x < 0 ? -1 : 1}]
        stack13 $x $rd_top 0.5 0.5
        hwire metal3 $x [expr {$side * $trunk_x}] $rd_top 0.5
    }
}

# switch, rd_p band above and rd_n band below
set md_y      [expr {$rd_y - $rd_ring_y - 1.2 - ($rd_switch_w / 2.0 + 0.8)}]
place rd_switch 0 $md_y
set rd_pad    [expr {$rd_switch_w / 2.0 + 0.275}]
set band_half [expr {($rd_switch_w / 2.0 - 0.6) / 2.0}]
set band_off  [expr {$band_half + 0.2}]
set band_end  [expr {[dict get $rd_pos if_n] + 0.4}]
foreach sign {1 -1} {
    hwire metal2 [expr {-$band_end}] $band_end [expr {$md_y + $sign * $band_off}] [expr {2 * $band_half}]
}
for {set j 0} {$j <= $rd_switch_nf} {incr j} {
    set x [strip_x 0 $rd_switch_l $rd_switch_nf $j]
    set sign [expr {$j % 2 ? -1 : 1}]
    via1 $x [expr {$md_y + $sign * $band_off}] 0.26 [expr {2 * $band_half - 0.3}]
}
set x [dict get $rd_pos if_p]
via1 $x $rd_bottom 0.6 0.6
vwire metal2 $x $rd_bottom [expr {$md_y + $band_off}] 0.6
set x [dict get $rd_pos if_n]
stack12 $x $rd_bottom 0.5 0.5
vwire metal3 $x $rd_bottom [expr {$md_y - $band_off}] 0.5
via2 $x [expr {$md_y - $band_off}] 0.5 0.5

# switch gate, both rows of contacts joined on the left
set gate_half [expr {[pad_width $rd_switch_l] / 2.0}]
set top_first [finger_x 0 $rd_switch_l $rd_switch_nf 1]
set top_last [finger_x 0 $rd_switch_l $rd_switch_nf [expr {$rd_switch_nf - 2}]]
set bottom_first [finger_x 0 $rd_switch_l $rd_switch_nf 0]
set bottom_last [finger_x 0 $rd_switch_l $rd_switch_nf [expr {$rd_switch_nf - 1}]]
set gate_x [expr {[ring_x 0 $rd_switch_l $rd_switch_nf -1] - 1.5}]
rect metal1 $gate_x [expr {$md_y + $rd_pad - 0.115}] \
    [expr {$top_last + $gate_half}] [expr {$md_y + $rd_pad + 0.115}]
rect metal1 $gate_x [expr {$md_y - $rd_pad - 0.115}] \
    [expr {$bottom_last + $gate_half}] [expr {$md_y - $rd_pad + 0.115}]
vwire metal1 [expr {$gate_x + 0.15}] [expr {$md_y - $rd_pad - 0.115}] \
    [expr {$md_y + $rd_pad + 0.115}] 0.3
set x [ring_x 0 $rd_switch_l $rd_switch_nf 1]
ring_tap $x $md_y 0.17 1.0

# mode inverter to the left of the switch
set mode_x    [expr {$gate_x - 4.0}]
set mode_up   [expr {$md_y + 1.8}]
set mode_down [expr {$md_y - 1.8}]
place mode_p $mode_x $mode_up
place mode_n $mode_x $mode_down
set p_pad [expr {$mode_p_w / 2.0 + 0.32}]
set n_pad [expr {$mode_n_w / 2.0 + 0.275}]
set drain_x [strip_x $mode_x $mode_l 1 0]
set source_x_mode [strip_x $mode_x $mode_l 1 1]
vwire metal1 $mode_x [expr {$mode_up - $p_pad}] [expr {$mode_down + $n_pad}] 0.23
vwire metal1 $mode_x [expr {$mode_up + $p_pad}] [expr {$mode_up + $p_pad + 0.6}] 0.23
pin mode metal1 $mode_x [expr {$mode_up + $p_pad + 0.4}]
hwire metal1 [expr {$mode_x - 0.3}] [expr {$mode_x + 0.3}] [expr {$mode_down - $n_pad}] 0.23
via1 $drain_x $mode_up 0.26 [expr {max($mode_p_w - 0.2, 0.26)}]
via1 $drain_x $mode_down 0.26 0.26
vwire metal2 $drain_x $mode_down $mode_up 0.26
hwire metal2 $drain_x [expr {$gate_x + 0.3}] $md_y 0.3
via1 [expr {$gate_x + 0.15}] $md_y

# inverter sources and rings to the supplies on metal 4
set x [expr {$mode_x + 0.875 - 0.085}]
foreach {y supply} [list $mode_up vdd $mode_down vss] {
    mcon $x $y
    hwire metal1 $source_x_mode $x $y 0.3
    stack13 [expr {$x + 0.5}] $y 0.5 0.5
    hwire metal1 $x [expr {$x + 0.6}] $y 0.4
}
set mode_supply_x [expr {$x + 0.5}]

# ----------------------------------------------------------------------------
# Row 5: trim sink in unit devices
# ----------------------------------------------------------------------------
# One column per unit device over its own unit resistor, interleaved by bit
# and side about the replica's unit in the middle. Each drain rises on
# metal 1 to the track of its bit and side; the tracks meet the bit
# switches above them.

set sink_half_order {P3 N3 N2 P2 P3 N3 N1 P1 N3 P3 P2 N2 N3 P3 P0}
set sink_order [concat dummy $sink_half_order replica]
foreach unit [lreverse $sink_half_order] {
    if {$unit == "P0"} {set unit N0}
    lappend sink_order $unit
}
lappend sink_order dummy
set track_order {P3 N3 P2 N2 P1 N1 P0 N0 replica}
set switch_order {P3 N3 N2 P2 P1 N1 N0 P0}
set switch_x     {-21.0 -16.0 -11.0 -6.0 6.0 11.0 16.0 21.0}
set replica_trim_x 26.0

device sink_unit sky130_fd_pr__nfet_01v8 \
    [list w $sink_w l $sink_l nf 1 guard 0 topc 0]
device sink_dummy sky130_fd_pr__nfet_01v8 \
    [list w $sink_w l $sink_l nf 1 guard 0]
resistor sink_res $sink_res_w $sink_res_l
foreach w [lsort -unique [concat $trim_switch_w $replica_trim_w]] {
    device trim_switch_$w sky130_fd_pr__nfet_01v8 \
        [list w $w l $trim_l nf 1 guard 0 botc 0]
}

set column_pitch 2.2

# With one row of gate contacts the generator centres the whole cell, so
# the channel sits this far off the cell's origin.
set contact_shift 0.155
set columns     [llength $sink_order]
set column_half [expr {($columns - 1) / 2.0 * $column_pitch}]
set max_switch_w [lindex [lsort -real [concat $trim_switch_w $replica_trim_w]] end]

set if_line     [dict create if_p [expr {$md_y - $rd_switch_w / 2.0 - 2.4}]]
dict set if_line if_n [expr {[dict get $if_line if_p] - 0.9}]
set rd_line     [expr {[dict get $if_line if_n] - 0.9}]
set trim_line   {}
foreach bit {3 2 1 0} {
    dict set trim_line $bit [expr {$rd_line - 0.9 * (4 - $bit)}]
}
set trim_y      [expr {[dict get $trim_line 0] - 1.4 - ($max_switch_w / 2.0 + 0.5)}]
set track_top   [expr {$trim_y - $max_switch_w / 2.0 - 1.2}]
set track_y     {}
for {set k 0} {$k < [llength $track_order]} {incr k} {
    dict set track_y [lindex $track_order $k] [expr {$track_top - 0.8 * $k}]
}
set sink_y      [expr {$track_top - 0.8 * [llength $track_order] - $sink_w / 2.0 - 0.8}]
set gate_line   [expr {$sink_y - $sink_w / 2.0 - 0.275}]
set res_y       [expr {$sink_y - $sink_w / 2.0 - 4.3 - $sink_res_l / 2.0 - 2.08}]
set res_top     [expr {$res_y + [res_end $sink_res_l]}]
set res_bottom  [expr {$res_y - [res_end $sink_res_l]}]
set trim_ring_x [expr {$column_half + 1.4}]
set trim_ring_top    [expr {$trim_y + $max_switch_w / 2.0 + 1.0}]
set trim_ring_bottom [expr {$res_bottom - 1.68}]
ring 0 [expr {($trim_ring_top + $trim_ring_bottom) / 2.0}] \
    [expr {2 * $trim_ring_x}] [expr {$trim_ring_top - $trim_ring_bottom}]

# substrate taps above and below the sink devices
ring 0 $sink_y [expr {2 * $trim_ring_x}] [expr {$sink_w + 2.6}]

# lines above the switches
set line_left  [expr {[lindex $switch_x 0] - 1.5}]
set line_right [expr {[lindex $switch_x end] + 1.5}]
dict for {net y} $if_line {
    hwire metal2 $line_left $line_right $y 0.5
}
via2 [expr {-$trunk_x}] [dict get $if_line if_p] 0.8 0.4
via2 $trunk_x [dict get $if_line if_n] 0.8 0.4
hwire metal2 $replica_trim_x [expr {$rd_x + 0.4}] $rd_line 0.5
dict for {bit y} $trim_line {
    hwire metal2 $line_left $line_right $y 0.5
    pin trim$bit metal2 [expr {$line_left + 0.5}] $y
}

# tracks and the vss bar under the resistors
dict for {name y} $track_y {
    hwire metal2 [expr {-$column_half - 0.8}] [expr {$column_half + 0.8}] $y 0.4
}
hwire metal2 [expr {-$column_half - 1.2}] [expr {$column_half + 0.8}] $res_bottom 1.6

# bit switches and the replica's held-on switch
foreach name [concat $switch_order replica] x [concat $switch_x $replica_trim_x] {
    if {$name == "replica"} {
        set w $replica_trim_w
    } else {
        set w [lindex $trim_switch_w [string index $name 1]]
    }
    place trim_switch_$w $x [expr {$trim_y + $contact_shift}]
    set left [strip_x $x $trim_l 1 0]
    set right [strip_x $x $trim_l 1 1]
    set pad [expr {$w / 2.0 + 0.275}]

    # left strip down to its track
    set low [expr {$trim_y - 0.25}]
    set high [expr {$trim_y + 0.25}]
    via1 $left $low
    hwire metal2 [expr {$x - 1.0}] $left $low 0.3
    via2 [expr {$x - 0.9}] $low 0.3 0.3
    set y [dict get $track_y $name]
    vwire metal3 [expr {$x - 0.9}] $low $y 0.3
    via2 [expr {$x - 0.9}] $y 0.3 0.3

    # right strip up to its output, gate up to its bit
    via1 $right $high
    hwire metal2 $right [expr {$x + 1.0}] $high 0.3
    via2 [expr {$x + 0.9}] $high 0.3 0.3
    if {$name == "replica"} {
        set top $rd_line
        set gate_top [expr {$trim_ring_top + 0.6}]
    } else {
        set top [dict get $if_line if_[expr {[string index $name 0] == "P" ? "p" : "n"}]]
        set gate_top [dict get $trim_line [string index $name 1]]
    }
    vwire metal3 [expr {$x + 0.9}] $high $top 0.3
    via2 [expr {$x + 0.9}] $top 0.3 0.3
    vwire metal1 $x [expr {$trim_y + $pad}] [expr {$gate_top + 0.15}] 0.3
    if {$name == "replica"} {
        stack13 $x $gate_top 0.5 0.5
    } else {
        via1 $x $gate_top
    }
}

# columns
set replica_column 0
for {set k 0} {$k < $columns} {incr k} {
    set name [lindex $sink_order $k]
    set x [expr {($k - ($columns - 1) / 2.0) * $column_pitch}]
    set drain [expr {$x - [pitch $sink_l 1] / 2.0}]
    set source [expr {$x + [pitch $sink_l 1] / 2.0}]
    place sink_res $x $res_y
    via1 $x $res_bottom 0.26 0.6

    if {$name == "dummy"} {
        place sink_dummy $x $sink_y
        set side [expr {$x < 0 ? -1 : 1}]
        rect metal1 [expr {$x - 0.76}] [expr {$sink_y - $sink_w / 2.0 + 0.1}] \
            [expr {$x + 0.76}] [expr {$gate_line - 0.115}]
        rect metal1 [expr {$x - 0.76}] [expr {$sink_y + $sink_w / 2.0 - 0.1}] \
            [expr {$x + 0.76}] [expr {$sink_y + $sink_w / 2.0 + 0.39}]
        foreach y [list $sink_y $res_top] {
            ring_tap [expr {$side * $trim_ring_x}] $y
            hwire metal1 $x [expr {$side * $trim_ring_x}] $y 0.4
        }
        continue
    }
    if {$name == "replica"} {set replica_column $x}

    place sink_unit $x [expr {$sink_y - $contact_shift}]
    vwire metal1 $drain $sink_y [expr {[dict get $track_y $name] + 0.2}] 0.23
    via1 $drain [dict get $track_y $name] 0.26 0.26
    via1 $source $sink_y 0.26 [expr {$sink_w - 0.3}]
    vwire metal2 $source $sink_y [expr {$res_top - 0.3}] 0.3
    hwire metal2 $x $source [expr {$res_top - 0.3}] 0.4
    via1 $x [expr {$res_top - 0.3}] 0.26 0.6
}
set first_unit [expr {-$column_half + $column_pitch}]
hwire metal1 [expr {$first_unit - 0.48}] [expr {-$first_unit + 0.48}] $gate_line 0.23
pin vbn metal1 0 $gate_line

# vss bar onto metal 4, clear of the output trunks
foreach {x1 x2} [list [expr {-$column_half - 0.6}] [expr {-$trunk_x - $trunk_w / 2.0 - 0.5}] \
                      [expr {$trunk_x + $trunk_w / 2.0 + 0.5}] [expr {$column_half + 0.6}]] {
    via_rect via2 $x1 [expr {$res_bottom - 0.65}] $x2 [expr {$res_bottom + 0.65}]
    via_rect via3 $x1 [expr {$res_bottom - 0.65}] $x2 [expr {$res_bottom + 0.65}]
}
hwire metal4 [expr {$vss_x}] [expr {$column_half + 0.8}] $res_bottom 2.0

# ----------------------------------------------------------------------------
# Row 6: IF filter capacitors, mirrored
# ----------------------------------------------------------------------------
# Bottom-plate contacts face outwards, so the top plates meet the trunks
# on metal 4 at the axis.

device filter sky130_fd_pr__cap_mim_m3_1 [list w $filter_size l $filter_size]

set plate     [expr {$filter_size / 2.0 + 0.93}]
set cap_x     [expr {$trunk_x + $trunk_w / 2.0 + 1.6 + $plate}]
set cap_y     [expr {$res_bottom - 2.5 - $plate}]
set vss_rail  [expr {$cap_y - $plate - 2.0}]
hwire metal4 $vss_x [expr {$cap_x + $plate + 1.0}] $vss_rail 2.0
foreach {side orient net} {-1 h if_p 1 0 if_n} {
    set x [expr {$side * $cap_x}]
    place filter $x $cap_y $orient
    set xb [expr {$x + $side * ($plate - 0.26)}]
    vwire metal4 $xb [expr {$cap_y - $filter_size / 2.0 + 1.0}] $vss_rail 0.4
    set xt [expr {$side * $trunk_x}]
    vwire metal3 $xt [dict get $if_line $net] $cap_y $trunk_w
    via3 $xt $cap_y 0.8 0.8
    hwire metal4 $xt [expr {$x - $side * ($plate - 3.0)}] $cap_y 1.2
}
foreach side {-1 1} {
    set xt [expr {$side * $trunk_x}]
    vwire metal3 $xt [dict get $if_turn [expr {$side < 0 ? "if_p" : "if_n"}]] \
        [dict get $if_line [expr {$side < 0 ? "if_p" : "if_n"}]] $trunk_w
}

# ----------------------------------------------------------------------------
# Replica drain and its filter
# ----------------------------------------------------------------------------
# rd runs on metal 2 from the replica unit down the right-hand side to the
# string's tail, the replica's PMOS, its held-on trim switch and the filter.

hwire metal2 [expr {$replica_x - 0.3}] [expr {$rd_x + 0.3}] [dict get $band_y if_p] 0.8
vwire metal2 $rd_x $rd_line [dict get $band_y if_p] 0.6

resistor replica_filter $replica_filter_w $replica_filter_l
device replica_cap sky130_fd_pr__cap_mim_m3_1 [list w $replica_cap_size l $replica_cap_size]

set cap_plate  [expr {$replica_cap_size / 2.0 + 0.93}]
set rcap_x     [expr {$rd_x - $cap_plate - 1.6}]
set rcap_y     $md_y
set rdf_y      [expr {$rcap_y + $cap_plate + 1.2}]
set rf_x       [expr {$rd_x + 2.2}]
set rf_y       [expr {$rdf_y + [res_end $replica_filter_l]}]
place replica_filter $rf_x $rf_y
place replica_cap $rcap_x $rcap_y

set top [expr {$rf_y + [res_end $replica_filter_l]}]
via1 $rf_x $top 0.26 0.6
hwire metal2 [expr {$rd_x - 0.4}] [expr {$rf_x + 0.2}] $top 0.6
stack13 $rf_x $rdf_y 0.5 0.5
hwire metal4 [expr {$rcap_x - 1.0}] [expr {$rf_x + 0.3}] $rdf_y 0.6
vwire metal4 [expr {$rcap_x - 1.0}] $rcap_y [expr {$rdf_y + 0.3}] 0.6
pin rdf metal4 [expr {$rcap_x - 1.0}] $rdf_y
set xb [expr {$rcap_x + $cap_plate - 0.26}]
hwire metal4 [expr {$xb - 0.2}] $vdd_x $rcap_y 1.0

# ----------------------------------------------------------------------------
# Supply network
# ----------------------------------------------------------------------------
# The vdd plane carries the PMOS sources, the R_CM heads and the replica
# head from one sheet, and the vdd label sits on it between the heads.

set plane_left [expr {-$source_x - $source_half}]
set plane_bottom [expr {$rcm_top - 1.0}]
set plane_top [expr {[dict get $vsh_rail -1] - 1.5}]
rect metal4 $plane_left $plane_bottom [expr {$vdd_x + $supply_w / 2.0}] $plane_top
pin vdd metal4 -6.0 $rcm_top

set top_edge [expr {[lindex [dict get $vss_far 1] 1] + 0.2}]
vwire metal4 $vss_x $vss_rail $top_edge $supply_w
vwire metal4 $vdd_x $rcap_y $plane_top $supply_w
pin vss metal4 $vss_x [expr {([lindex [dict get $vss_far -1] 0] + [lindex [dict get $vss_far -1] 1]) / 2.0}]

# spurs to the mode inverter and the replica's held-on trim switch
vwire metal4 $mode_supply_x $mode_up $plane_bottom 0.6
hwire metal4 $vss_x $mode_supply_x $mode_down 0.6
vwire metal4 $replica_trim_x [expr {$trim_ring_top + 0.3}] $plane_bottom 0.6

# substrate rings to vss
set x [expr {$ring_left}]
set y -4.0
ring_tap $x $y 0.17 0.17
stack13 $x $y 0.5 0.5
hwire metal4 $vss_x $x $y 0.6
set x [expr {-$rcm_ring_x}]
ring_tap $x $rcm_y
stack13 $x $rcm_y 0.5 0.5
hwire metal4 $vss_x $x $rcm_y 0.6
set x [expr {-$rd_ring_x + 0.2}]
ring_tap $x [expr {$rd_y + $rd_ring_y}] 0.17 0.17
ring_tap $x [expr {$rcm_y - $rcm_ring_y}] 0.17 0.17
vwire metal1 $x [expr {$rd_y + $rd_ring_y}] [expr {$rcm_y - $rcm_ring_y}] 0.3
set x 2.4
set y [expr {$md_y + $rd_switch_w / 2.0 + 0.785}]
ring_tap $x $y 0.17 0.17
ring_tap $x [expr {$rd_y - $rd_ring_y}] 0.17 0.17
vwire metal1 $x $y [expr {$rd_y - $rd_ring_y}] 0.3
set x [expr {-$column_half - 1.0}]
ring_tap $x $trim_ring_bottom 0.17 0.17
vwire metal1 $x $trim_ring_bottom $res_bottom 0.3
via1 $x $res_bottom

# output labels
pin if_p metal3 [expr {-$trunk_x}] [expr {$cap_y + $plate + 1.0}]
pin if_n metal3 $trunk_x [expr {$cap_y + $plate + 1.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir build/gds
gds write build/gds/mixer_core.gds
quit -noprompt
