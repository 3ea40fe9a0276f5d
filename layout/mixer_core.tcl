# ============================================================================
# mixer_core.tcl -- Magic layout of the mixer core and load
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Widths are per finger, where the netlists give totals. Each PMOS source
# is drawn as two devices of source_nf fingers.

set pair_w          9
set pair_l          0.25
set switch_n_w      6
set switch_n_l      0.15
set switch_n_nf     6
set switch_p_w      6
set switch_p_l      0.35
set switch_p_nf     2
set source_w        2
set source_l        1
set source_nf       12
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
set trim_l          0.15
set trim_switch_w   {1 1 2 4}
set trim_res_w      {0.69 1.41 2.85 5.73}
set trim_res_l      {32 32.6 33.0 33.1}
set filter_size     22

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

proc stack12 {x y {width 0.3} {height 0.3}} {
    via1 $x $y $width $height
    via2 $x $y [expr {max($width, 0.3)}] [expr {max($height, 0.3)}]
}

proc stack23 {x y {width 0.4} {height 0.4}} {
    via2 $x $y $width $height
    via3 $x $y $width $height
}

proc pin {net layer x y} {
    centred $x $y 0.1 0.1
    label $net c $layer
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

set res_type {0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}

proc resistor {name w l} {
    global res_type
    device $name sky130_fd_pr__res_high_po_[dict get $res_type $w] [list w $w l $l]
}

# ============================================================================
# Cell
# ============================================================================

# The kit's via procedures read the box in internal units.
load mixer_core
units internal
snap internal

# ----------------------------------------------------------------------------
# Row 2: pairs A and B
# ----------------------------------------------------------------------------
# Units of two fingers with the drain in the middle. Gates are contacted at
# both ends, so the generator's interleaved contacts are turned off.

device pair_unit sky130_fd_pr__nfet_01v8_lvt \
    [list w $pair_w l $pair_l nf 2 guard 0 min_allc 0]

set unit_pitch  2.2
set unit_order  {dummy A1 B1 B2 A2 A2 B2 B1 A1 A1 B1 B2 A2 A2 B2 B1 A1 dummy}
set unit_gate   {A1 gate_p A2 gate_n B1 gate_n B2 gate_p}
set unit_drain  {A1 if_p A2 if_n B1 if_p B2 if_n}
set unit_source {A1 src_a A2 src_a B1 src_b B2 src_b}

set half_w   [expr {$pair_w / 2.0}]
set pad_y    [expr {$half_w + 0.275}]
set strip_dx [pitch $pair_l 2]
set units    [llength $unit_order]

set band_y  {if_p 3.4 src_a 1.2 src_b -1.2 if_n -3.4}
set band_h  0.8
set gate_y  {top {gate_p 6.4 gate_n 7.9} bottom {gate_n -6.4 gate_p -7.9}}

set last_unit [expr {($units - 1) / 2.0 * $unit_pitch}]
set ring_half_x [expr {$last_unit + $strip_dx + 0.57}]
set ring_half_y [expr {$half_w + 0.785}]
set band_half_x [expr {$last_unit - $unit_pitch + $strip_dx + 0.26}]

# substrate ring
box values 0 0 0 0
sky130::guard_ring [expr {2 * $ring_half_x}] [expr {2 * $ring_half_y}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc \
        sub_type psub full_metal 1}]

for {set index 0} {$index < $units} {incr index} {
    set device [lindex $unit_order $index]
    set x [expr {($index - ($units - 1) / 2.0) * $unit_pitch}]
    place pair_unit $x 0

    # gate pads joined at each end
    foreach end {1 -1} {
        set y [expr {$end * $pad_y}]
        rect metal1 [expr {$x - 0.415}] [expr {$y - 0.115}] \
            [expr {$x + 0.415}] [expr {$y + 0.115}]
    }

    if {$device == "dummy"} {
        foreach end {1 -1} {
            rect metal1 [expr {$x - 0.655}] [expr {$end * ($half_w - 0.1)}] \
                [expr {$x + 0.655}] [expr {$end * ($pad_y + 0.115)}]
        }
        set side [expr {$x < 0 ? -1 : 1}]
        mcon [expr {$side * $ring_half_x}] 0 0.17 0.6
        rect metal1 [expr {$side * ($ring_half_x + 0.1)}] -0.3 \
            [expr {$x - $side * 0.655}] 0.3
        continue
    }

    # gate straps above and below the row
    set gate [dict get $unit_gate $device]
    foreach end {top bottom} {
        set sign [expr {$end == "top" ? 1 : -1}]
        set bus [dict get [dict get $gate_y $end] $gate]
        vwire metal1 $x [expr {$sign * ($pad_y - 0.115)}] \
            [expr {$bus + $sign * 0.18}] 0.3
        via1 $x $bus
    }

    # drain and sources onto their bands
    set drain [dict get $unit_drain $device]
    set source [dict get $unit_source $device]
    via1 $x [dict get $band_y $drain] 0.26 0.5
    foreach side {-1 1} {
        via1 [expr {$x + $side * $strip_dx}] [dict get $band_y $source] 0.26 0.5
    }
}

foreach {net y} $band_y {
    hwire metal2 [expr {-$band_half_x}] $band_half_x $y $band_h
}

# gate buses, each net once inner and once outer
set gate_bus_x 22.4
foreach end {top bottom} {
    foreach {net y} [dict get $gate_y $end] {
        hwire metal2 [expr {-$gate_bus_x}] $gate_bus_x $y 0.6
    }
}
foreach side {-1 1} {
    set x [expr {$side * 21.0}]
    vwire metal3 $x -7.9 6.4 0.6
    via2 $x 6.4
    via2 $x -7.9
    set x [expr {$side * 22.0}]
    vwire metal3 $x -6.4 7.9 0.6
    via2 $x 7.9
    via2 $x -6.4
}
pin gate_p metal2 0 6.4
pin gate_n metal2 0 7.9

# ----------------------------------------------------------------------------
# Source and output straps
# ----------------------------------------------------------------------------
# Every strap starts at the top of the src_a band, so src_a and src_b carry
# equal lengths of metal 3 over the pair.

set switch_y     -14.0
set strap_w      1.6
set strap_x      {6.6 13.2}
set trunk_x      4.4
set trunk_w      1.2

foreach {net side} {src_a -1 src_b 1} {
    foreach offset $strap_x {
        set x [expr {$side * $offset}]
        vwire metal3 $x 2.0 [expr {$switch_y + 0.6}] $strap_w
        via2 $x [dict get $band_y $net] 1.2 0.6
        via2 $x [expr {$switch_y + 1.6}] 1.2 1.2
    }
    pin $net metal3 [expr {$side * 13.2}] 0
}

foreach {net side line} {if_p -1 -47.5 if_n 1 -48.5} {
    set x [expr {$side * $trunk_x}]
    vwire metal3 $x 4.2 [expr {$line - 0.3}] $trunk_w
    via2 $x [dict get $band_y $net] 0.8 0.6
    pin $net metal3 $x -6.0
}

# ----------------------------------------------------------------------------
# Supply trunks
# ----------------------------------------------------------------------------

set vss_x   30.5
set vdd_x   33.0
set trunk_top    -9.0
foreach side {-1 1} {
    vwire metal4 [expr {$side * $vss_x}] $trunk_top -129.4 2.0
    vwire metal4 [expr {$side * $vdd_x}] $trunk_top -44.0 2.0
}
pin vss metal4 [expr {-$vss_x}] -60
pin vdd metal4 [expr {-$vdd_x}] -30

proc to_trunk {x y {height 0.8}} {
    stack23 $x $y 1.2 $height
}

# ----------------------------------------------------------------------------
# Row 3: source switch inverters, mirrored
# ----------------------------------------------------------------------------

device switch_n sky130_fd_pr__nfet_01v8_lvt \
    [list w $switch_n_w l $switch_n_l nf $switch_n_nf]
device switch_p sky130_fd_pr__pfet_01v8_lvt \
    [list w $switch_p_w l $switch_p_l nf $switch_p_nf]

set y $switch_y
foreach {side drive} {-1 drv_p 1 drv_n} {
    set xn [expr {$side * 9.9}]
    set xp [expr {$side * 15.8}]
    place switch_n $xn $y
    place switch_p $xp $y

    # src band over both drains
    hwire metal2 [expr {$side * 5.7}] [expr {$side * 16.8}] [expr {$y + 1.6}] 2.0
    for {set j 1} {$j < $switch_n_nf} {incr j 2} {
        via1 [strip_x $xn $switch_n_l $switch_n_nf $j] [expr {$y + 1.6}] 0.26 1.6
    }
    via1 $xp [expr {$y + 1.6}] 0.26 1.6

    # vdd band over the PMOS sources and well ring
    hwire metal2 [expr {$side * 14.0}] [expr {$side * $vdd_x}] [expr {$y - 1.0}] 1.0
    foreach j {0 2} {
        via1 [strip_x $xp $switch_p_l $switch_p_nf $j] [expr {$y - 1.0}] 0.26 0.6
    }
    foreach ring {-1 1} {
        set x [ring_x $xp $switch_p_l $switch_p_nf $ring]
        mcon $x [expr {$y - 1.0}] 0.17 0.8
        via1 $x [expr {$y - 1.0}] 0.26 0.6
    }
    to_trunk [expr {$side * $vdd_x}] [expr {$y - 1.0}]

    # vss band over the NMOS sources and substrate ring
    hwire metal2 [expr {$side * 8.2}] [expr {$side * $vss_x}] [expr {$y - 2.4}] 1.0
    for {set j 0} {$j <= $switch_n_nf} {incr j 2} {
        via1 [strip_x $xn $switch_n_l $switch_n_nf $j] [expr {$y - 2.4}] 0.26 0.6
    }
    set x [ring_x $xn $switch_n_l $switch_n_nf $side]
    mcon $x [expr {$y - 2.4}] 0.17 0.8
    via1 $x [expr {$y - 2.4}] 0.26 0.6
    to_trunk [expr {$side * $vss_x}] [expr {$y - 2.4}]

    # gate bars, NMOS contacts alternate between the ends
    set n_pad [expr {$switch_n_w / 2.0 + 0.275}]
    set p_pad [expr {$switch_p_w / 2.0 + 0.32}]
    set n_half [expr {[pad_width $switch_n_l] / 2.0}]
    set p_half [expr {[pad_width $switch_p_l] / 2.0}]
    set n_first [finger_x $xn $switch_n_l $switch_n_nf 0]
    set n_last [finger_x $xn $switch_n_l $switch_n_nf [expr {$switch_n_nf - 1}]]
    set n_second [finger_x $xn $switch_n_l $switch_n_nf 1]
    set n_before [finger_x $xn $switch_n_l $switch_n_nf [expr {$switch_n_nf - 2}]]
    rect metal1 [expr {min($n_second, $n_last) - $n_half}] [expr {$y + $n_pad - 0.115}] \
        [expr {max($n_second, $n_last) + $n_half}] [expr {$y + $n_pad + 0.115}]
    rect metal1 [expr {min($n_first, $n_before) - $n_half}] [expr {$y - $n_pad - 0.115}] \
        [expr {max($n_first, $n_before) + $n_half}] [expr {$y - $n_pad + 0.115}]
    set p_first [finger_x $xp $switch_p_l $switch_p_nf 0]
    set p_last [finger_x $xp $switch_p_l $switch_p_nf [expr {$switch_p_nf - 1}]]
    foreach end {1 -1} {
        rect metal1 [expr {$p_first - $p_half}] [expr {$y + $end * $p_pad - 0.115}] \
            [expr {$p_last + $p_half}] [expr {$y + $end * $p_pad + 0.115}]
    }

    # drive lines above and below, joined outside the PMOS
    set top_line [expr {$y + 4.7}]
    set bottom_line [expr {$y - 4.7}]
    foreach line [list $top_line $bottom_line] {
        hwire metal2 [expr {$side * 8.0}] [expr {$side * 18.6}] $line 0.5
    }
    set xg [finger_x $xn $switch_n_l $switch_n_nf 3]
    vwire metal1 $xg [expr {$y + $n_pad}] [expr {$top_line + 0.18}] 0.3
    via1 $xg $top_line
    set xg [finger_x $xn $switch_n_l $switch_n_nf 2]
    vwire metal1 $xg [expr {$y - $n_pad}] [expr {$bottom_line - 0.18}] 0.3
    via1 $xg $bottom_line
    vwire metal1 $xp [expr {$y + $p_pad}] [expr {$top_line + 0.18}] 0.3
    via1 $xp $top_line
    set x [expr {$side * 18.2}]
    vwire metal3 $x $bottom_line $top_line 0.5
    via2 $x $top_line
    via2 $x $bottom_line
    pin $drive metal2 [expr {$side * 12.0}] $top_line
}

# ----------------------------------------------------------------------------
# Row 4: PMOS sources and mode inverter
# ----------------------------------------------------------------------------

device source_p sky130_fd_pr__pfet_01v8_lvt \
    [list w $source_w l $source_l nf $source_nf]
device mode_p sky130_fd_pr__pfet_01v8 [list w $mode_p_w l $mode_l nf 1]
device mode_n sky130_fd_pr__nfet_01v8 [list w $mode_n_w l $mode_l nf 1]

set source_y   {-23.0 -27.4}
set source_xc  12.0
set vbp_line   -20.3
set source_pad [expr {$source_w / 2.0 + 0.32}]
set source_half [expr {[pad_width $source_l] / 2.0}]

foreach {side net} {-1 if_p 1 if_n} {
    set xc [expr {$side * $source_xc}]
    set first [finger_x $xc $source_l $source_nf 0]
    set last [finger_x $xc $source_l $source_nf [expr {$source_nf - 1}]]
    foreach y $source_y {
        place source_p $xc $y

        # drains to the output trunk, sources to vdd
        hwire metal2 [expr {$side * 3.6}] [expr {$side * 19.0}] [expr {$y + 0.5}] 0.7
        hwire metal2 [expr {$side * 4.0}] [expr {$side * $vdd_x}] [expr {$y - 0.5}] 0.7
        for {set j 0} {$j <= $source_nf} {incr j} {
            set x [strip_x $xc $source_l $source_nf $j]
            if {$j % 2} {
                via1 $x [expr {$y + 0.5}] 0.26 0.5
            } else {
                via1 $x [expr {$y - 0.5}] 0.26 0.5
            }
        }
        via2 [expr {$side * $trunk_x}] [expr {$y + 0.5}] 0.8 0.5
        set x [ring_x $xc $source_l $source_nf $side]
        mcon $x [expr {$y - 0.5}] 0.17 0.6
        via1 $x [expr {$y - 0.5}] 0.26 0.5
        to_trunk [expr {$side * $vdd_x}] [expr {$y - 0.5}] 0.7

        foreach end {1 -1} {
            rect metal1 [expr {min($first, $last) - $source_half}] \
                [expr {$y + $end * $source_pad - 0.115}] \
                [expr {max($first, $last) + $source_half}] \
                [expr {$y + $end * $source_pad + 0.115}]
        }
    }

    # gates to vbp, both devices joined between them
    set upper [lindex $source_y 0]
    set lower [lindex $source_y 1]
    set xg [finger_x $xc $source_l $source_nf 5]
    vwire metal1 $xg [expr {$upper + $source_pad}] [expr {$vbp_line + 0.18}] 0.3
    via1 $xg $vbp_line
    vwire metal1 $xg [expr {$upper - $source_pad}] [expr {$lower + $source_pad}] 0.3

    # one well for both devices
    rect nwell [expr {[ring_x $xc $source_l $source_nf -1] - 0.265}] [expr {$upper - 1.5}] \
        [expr {[ring_x $xc $source_l $source_nf 1] + 0.265}] [expr {$lower + 1.5}]
}
hwire metal2 [expr {-$source_xc - 1.0}] [expr {$source_xc + 1.0}] $vbp_line 0.5
pin vbp metal2 -8.0 $vbp_line

# vdd band carried across the axis for the inverter
set upper [lindex $source_y 0]
set lower [lindex $source_y 1]
hwire metal2 -4.0 4.0 [expr {$upper - 0.5}] 0.6

# mode inverter
place mode_p 0 $upper
place mode_n 0 $lower
set p_pad [expr {$mode_p_w / 2.0 + 0.32}]
set n_pad [expr {$mode_n_w / 2.0 + 0.275}]
set dx [expr {[pitch $mode_l 1] / 2.0}]
via1 [expr {-$dx}] [expr {$upper - 0.3}] 0.26 0.4
set x [ring_x 0 $mode_l 1 -1]
mcon $x [expr {$upper - 0.3}] 0.17 0.6
via1 $x [expr {$upper - 0.3}] 0.26 0.4

rect metal1 -0.18 [expr {$upper + $p_pad - 0.115}] 0.18 [expr {$upper + $p_pad + 0.7}]
stack12 0 [expr {$upper + $p_pad + 0.45}]
vwire metal3 0 [expr {$upper + $p_pad + 0.3}] -17.0 0.4
pin mode metal3 0 -17.5
vwire metal1 0 [expr {$upper - $p_pad}] [expr {$lower + $n_pad}] 0.23
rect metal1 -0.145 [expr {$lower - $n_pad + 0.115}] 0.145 [expr {$lower - $n_pad - 0.3}]

# NMOS source down to the bottom plate strip of the filter capacitor,
# which is the nearest vss metal
set x [ring_x 0 $mode_l 1 -1]
mcon $x $lower 0.17 0.4
rect metal1 -1.2 [expr {$lower - 0.15}] [expr {-$dx}] [expr {$lower + 0.15}]
via1 -1.0 $lower
stack23 -1.0 $lower 0.5 0.5
set mode_vss_x -1.0

set mode_b_x $dx
stack12 $mode_b_x [expr {$upper + 0.25}] 0.26 0.4
stack12 $mode_b_x $lower 0.26 0.3

# ----------------------------------------------------------------------------
# Row 4: R_CM, R_D and the R_D switch
# ----------------------------------------------------------------------------

device rd_switch sky130_fd_pr__nfet_01v8_lvt \
    [list w $rd_switch_w l $rd_switch_l nf $rd_switch_nf]
resistor rcm $rcm_w $rcm_l
resistor rd $rd_w $rd_l

set resistor_top -31.0
set md_half_h [expr {$rd_switch_w / 2.0 + 0.785 + 0.27}]
set md_y [expr {$resistor_top - $md_half_h + 0.4}]
place rd_switch 0 $md_y

set rd_pad [expr {$rd_switch_w / 2.0 + 0.275}]
set rd_half [expr {[pad_width $rd_switch_l] / 2.0}]
set band_half [expr {($rd_switch_w / 2.0 - 0.6) / 2.0}]
set band_off [expr {$band_half + 0.2}]
foreach {net sign} {rd_p 1 rd_n -1} {
    set y [expr {$md_y + $sign * $band_off}]
    hwire metal2 -2.6 2.6 $y [expr {2 * $band_half}]
}
for {set j 0} {$j <= $rd_switch_nf} {incr j} {
    set x [strip_x 0 $rd_switch_l $rd_switch_nf $j]
    set sign [expr {$j % 2 ? -1 : 1}]
    via1 $x [expr {$md_y + $sign * $band_off}] 0.26 [expr {2 * $band_half - 0.3}]
}

# switch gate, both rows of contacts onto mode_b
set top_first [finger_x 0 $rd_switch_l $rd_switch_nf 1]
set top_last [finger_x 0 $rd_switch_l $rd_switch_nf [expr {$rd_switch_nf - 2}]]
set bottom_last [finger_x 0 $rd_switch_l $rd_switch_nf [expr {$rd_switch_nf - 1}]]
set bottom_first [finger_x 0 $rd_switch_l $rd_switch_nf 0]
rect metal1 [expr {$top_first - $rd_half}] [expr {$md_y + $rd_pad - 0.115}] \
    [expr {$top_last + $rd_half}] [expr {$md_y + $rd_pad + 0.115}]
rect metal1 [expr {$bottom_first - $rd_half}] [expr {$md_y - $rd_pad - 0.115}] \
    [expr {$bottom_last + $rd_half}] [expr {$md_y - $rd_pad + 0.115}]
set top_via [expr {$md_y + $rd_pad + 0.7}]
set bottom_via [expr {$md_y - $rd_pad - 0.7}]
vwire metal1 $mode_b_x [expr {$md_y + $rd_pad}] [expr {$top_via + 0.18}] 0.3
stack12 $mode_b_x $top_via
vwire metal3 $mode_b_x [expr {$upper + 0.25}] $top_via 0.4
vwire metal1 0 [expr {$md_y - $rd_pad}] [expr {$bottom_via - 0.18}] 0.3
stack12 0 $bottom_via
hwire metal3 0 3.1 $bottom_via 0.4
vwire metal3 2.9 [expr {$bottom_via - 0.2}] [expr {$top_via + 0.2}] 0.4
hwire metal3 $mode_b_x 3.1 $top_via 0.4

foreach side {-1 1} {
    # R_D half, top end to the output and bottom end to the switch
    set x [expr {$side * 6.2}]
    set yc [expr {$resistor_top - ($rd_l / 2.0 + 2.645)}]
    place rd $x $yc
    set top [expr {$yc + $rd_l / 2.0 + 1.0}]
    set bottom [expr {$yc - $rd_l / 2.0 - 1.0}]
    set band [expr {$md_y - $side * $band_off}]
    set link [expr {$band + $side * 0.9}]
    hwire metal2 [expr {$side * 2.4}] $x $link 1.0
    via1 $x $bottom 0.8 0.8
    vwire metal2 $x $bottom $link 1.0
    via1 $x $top 0.8 0.8
    hwire metal2 $x [expr {$side * $trunk_x}] $top 0.8
    via2 [expr {$side * $trunk_x}] $top 0.8 0.6

    # R_CM from vdd
    set x [expr {$side * 9.4}]
    set yc [expr {$resistor_top - ($rcm_l / 2.0 + 2.645)}]
    place rcm $x $yc
    set top [expr {$yc + $rcm_l / 2.0 + 1.0}]
    set bottom [expr {$yc - $rcm_l / 2.0 - 1.0}]
    via1 $x $top 0.8 0.8
    hwire metal2 $x [expr {$side * $vdd_x}] $top 0.8
    to_trunk [expr {$side * $vdd_x}] $top
    via1 $x $bottom 0.8 0.8
    hwire metal2 $x [expr {$side * $trunk_x}] $bottom 0.8
    via2 [expr {$side * $trunk_x}] $bottom 0.8 0.6
}

# ----------------------------------------------------------------------------
# Row 5: trim sink, P N N P
# ----------------------------------------------------------------------------

set if_line   {if_p -47.5 if_n -48.5}
set trim_line -49.6
set switch_top -50.6
set sink_y    -58.5
set vbn_line  -61.1
set res_top   -61.8
set vss_line  -101.2

set columns {{3 p} {3 n} {2 n} {2 p} {1 p} {1 n} {0 n} {0 p}}

proc column_half {bit} {
    global trim_res_w
    set nf [expr {1 << $bit}]
    set sink [expr {$nf * 0.645 + 0.835}]
    set res [expr {[lindex $trim_res_w $bit] / 2.0 + 0.83}]
    return [expr {max($sink, $res, 1.25) + 0.25}]
}

set total 0
foreach column $columns {
    set total [expr {$total + 2 * [column_half [lindex $column 0]]}]
}

foreach {net y} $if_line {
    hwire metal2 [expr {-$total / 2.0 - 0.2}] [expr {$total / 2.0 + 0.2}] $y 0.6
}
via2 [expr {-$trunk_x}] [dict get $if_line if_p] 0.8 0.4
via2 $trunk_x [dict get $if_line if_n] 0.8 0.4
hwire metal3 [expr {-$total / 2.0 - 0.2}] [expr {$total / 2.0 + 0.2}] $vbn_line 0.4
pin vbn metal3 0 $vbn_line
hwire metal2 [expr {-$vss_x}] $vss_x $vss_line 0.8
foreach side {-1 1} {
    to_trunk [expr {$side * $vss_x}] $vss_line
}

set left [expr {-$total / 2.0}]
set trim_x {}
foreach column $columns {
    lassign $column bit polarity
    set half [column_half $bit]
    set xc [expr {$left + $half}]
    set left [expr {$left + 2 * $half}]
    dict lappend trim_x $bit $xc
    set nf [expr {1 << $bit}]
    set switch_w [lindex $trim_switch_w $bit]
    set res_w [lindex $trim_res_w $bit]
    set res_l [lindex $trim_res_l $bit]

    device trim_switch_$switch_w sky130_fd_pr__nfet_01v8 \
        [list w $switch_w l $trim_l nf 1]
    device sink_$nf sky130_fd_pr__nfet_01v8 [list w $sink_w l $sink_l nf $nf]
    resistor trim_res_$bit $res_w $res_l

    # switch, trim gate on top and output on the right
    set y [expr {$switch_top - ($switch_w / 2.0 + 0.785)}]
    place trim_switch_$switch_w $xc $y
    set pad [expr {$switch_w / 2.0 + 0.275}]
    set dx [expr {[pitch $trim_l 1] / 2.0}]
    rect metal1 [expr {$xc - 0.145}] [expr {$y + $pad - 0.115}] \
        [expr {$xc + 0.145}] [expr {$trim_line + 0.13}]
    via1 $xc $trim_line
    rect metal1 [expr {$xc - 0.145}] [expr {$y - $pad + 0.115}] \
        [expr {$xc + 0.145}] [expr {$y - $pad - 0.3}]
    set line [dict get $if_line if_$polarity]
    hwire metal1 [expr {$xc + $dx}] [expr {$xc + 1.2}] $y 0.3
    vwire metal1 [expr {$xc + 1.05}] $y [expr {$line + 0.18}] 0.3
    via1 [expr {$xc + 1.05}] $line

    # switch to sink drain
    via1 [expr {$xc - $dx}] $y 0.26 [expr {min($switch_w - 0.2, 0.6)}]
    vwire metal2 [expr {$xc - $dx}] $y [expr {$sink_y + 0.475}] 0.4

    # sink unit, drains above and sources below
    place sink_$nf $xc $sink_y
    set first [strip_x $xc $sink_l $nf 0]
    set last [strip_x $xc $sink_l $nf $nf]
    hwire metal2 [expr {$first - 0.3}] [expr {$last + 0.3}] [expr {$sink_y + 0.475}] 0.75
    hwire metal2 [expr {$first - 0.3}] [expr {$last + 0.3}] [expr {$sink_y - 0.475}] 0.75
    for {set j 0} {$j <= $nf} {incr j} {
        set x [strip_x $xc $sink_l $nf $j]
        set sign [expr {$j % 2 ? 1 : -1}]
        via1 $x [expr {$sink_y + $sign * 0.475}] 0.26 0.5
    }
    set gate_pad [expr {$sink_w / 2.0 + 0.275}]
    set gate_first [finger_x $xc $sink_l $nf 0]
    set gate_last [finger_x $xc $sink_l $nf [expr {$nf - 1}]]
    set gate_half [expr {[pad_width $sink_l] / 2.0}]
    rect metal1 [expr {$gate_first - $gate_half}] [expr {$sink_y - $gate_pad - 0.115}] \
        [expr {$gate_last + $gate_half}] [expr {$sink_y - $gate_pad + 0.115}]
    vwire metal1 $gate_first [expr {$sink_y - $gate_pad}] [expr {$vbn_line - 0.18}] 0.3
    stack12 $gate_first $vbn_line

    # unit resistor, top to the sink source, bottom to vss
    set yr [expr {$res_top - ($res_l / 2.0 + 2.645)}]
    place trim_res_$bit $xc $yr
    set top [expr {$yr + $res_l / 2.0 + 1.0}]
    set bottom [expr {$yr - $res_l / 2.0 - 1.0}]
    set via_w [expr {max(0.26, min($res_w - 0.4, 2.0))}]
    vwire metal2 $first [expr {$sink_y - 0.475}] $top 0.4
    hwire metal2 $first $xc $top 0.8
    via1 $xc $top $via_w 0.8
    via1 $xc $bottom $via_w 0.8
    vwire metal2 $xc $bottom $vss_line 0.8
}

foreach bit {3 2 1 0} {
    lassign [dict get $trim_x $bit] x1 x2
    hwire metal2 $x1 $x2 $trim_line 0.5
    pin trim$bit metal2 [expr {($x1 + $x2) / 2.0}] $trim_line
}

# ----------------------------------------------------------------------------
# Row 6: IF filter capacitors, mirrored
# ----------------------------------------------------------------------------

device filter sky130_fd_pr__cap_mim_m3_1 [list w $filter_size l $filter_size]

set cap_x  12.5
set cap_y  -115.0
set plate  [expr {$filter_size / 2.0 + 0.93}]
set vss_rail [expr {$cap_y - $plate - 1.5}]
hwire metal4 [expr {-$vss_x}] $vss_x $vss_rail 2.0
foreach {side orient net} {-1 0 if_p 1 h if_n} {
    set x [expr {$side * $cap_x}]
    place filter $x $cap_y $orient

    # bottom plate from its own metal 4 strip near the axis
    set xb [expr {$x - $side * ($plate - 0.26)}]
    vwire metal4 $xb [expr {$cap_y - 10.0}] $vss_rail 0.4
    if {$side == -1} {
        vwire metal4 $mode_vss_x $lower [expr {$cap_y + 5.0}] 0.4
    }

    # top plate from the output trunk
    set xt [expr {$side * $trunk_x}]
    set line [dict get $if_line $net]
    via3 $xt $line 0.8 0.4
    vwire metal4 $xt $line [expr {$cap_y + 2.0}] 1.2
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir build/gds
gds write build/gds/mixer_core.gds
quit -noprompt
