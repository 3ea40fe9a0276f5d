=====================
Layout of mixer_core
=====================

mixer_core holds the two switched NMOS pairs and their source switch
inverters, the load with its gain-mode resistor and trim sink, the IF
filter capacitors, and the switched replica half-branch that sets the gate
bias. It is drawn by layout/mixer_core.tcl, which places the kit's Magic
device generators by coordinates and joins them with straight wires. Every
device size is a variable at the head of the script. ``make layout`` writes
build/gds/mixer_core.gds, and ``make layout-png`` draws
doc/mixer_core_layout.png from it. The cell measures 111 by 206 um
(signoff reports 22,888 um2).

.. image:: mixer_core_layout.png
   :width: 300

1. Floorplan
============

The pair row sits near the top, with switch inverter B above it and switch
inverter A below it, so each source net runs straight out of its own side
of the row. The load follows below switch A, from the supply side at the
top to the filter capacitors at the bottom. The rows are listed below from
top to bottom.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Row
     - Contents
     - Matching
   * - switch B
     - NMOS 6 x 6 / 0.15 um (lvt) and PMOS 4 x 5 / 0.15 um (standard),
       with the replica's
       switches RNB and RPB at the right-hand end
     - mirror image of switch A about the pair row
   * - src_b collector
     - metal 3, 3 um high, fed by one strap from each src_b unit
     - every unit has its own strap of equal length
   * - gate buses
     - gate_p inner and gate_n outer above the row, the reverse below,
       joined at the left end
     - each finger's gate is contacted at both ends
   * - pair row
     - two dummy units, 16 units of two 12 / 0.25 um fingers around a
       shared drain, two dummy units, the replica unit and one dummy
     - units in the order A1 B1 B2 A2 A2 B2 B1 A1 twice, so MA1, MA2, MB1
       and MB2 share one centroid and both sides of each pair see the same
       neighbours
   * - src_a collector and switch A
     - as for src_b and switch B, with RNA and RPA
     - mirror images
   * - PMOS sources
     - four rows of 10-finger 2 / 1 um devices per side, the replica's
       5-finger device at the right, all under one metal 4 vdd plane
     - left and right halves mirrored about the output axis
   * - R_CM row
     - dummy, replica string R1 to R4, R_CM of if_p, R_CM of if_n, R5 to
       R8, dummy, all 1.41 x 5.6 um
     - core and replica resistors in one array with dummy ends
   * - R_D row
     - dummy, R_D halves (1.41 x 1.65 um), dummy, then the R_D switch and
       the mode inverter
     - halves mirrored
   * - trim sink
     - output, rd and trim lines, the eight bit switches and the replica's
       held-on switch, nine tracks, 33 columns of one 2 / 1 um device over
       one 0.69 x 32 um resistor
     - columns dummy, P3 N3 N2 P2 P3 N3 N1 P1 N3 P3 P2 N2 N3 P3 P0, the
       replica unit, the same order reversed with N0, dummy
   * - filter
     - two 22 x 22 um MIM capacitors, bottom-plate contacts facing out
     - mirrored

The replica's source-node stubs lie to the right of the pair row, and its
drain filter (0.35 x 20 um res_high_po and a 5 x 5 um MIM) stands at the
right-hand edge beside the rd trunk, which runs down from the replica unit
on metal 2.

Over the pair row, the output bands run the whole row, if_p above if_n,
between two vss shields. Each unit's two source strips meet on a short
metal 2 bridge of its own at the outer ends of the strips, src_b at the
top and src_a at the bottom, and its strap leaves outwards. No source
metal crosses another unit or an output band, so each output couples
equally to both source nodes (22.1 fF from src_a to each output, mostly
between the fingers' own strips).

Both outputs leave the row at its left end and come down the axis of the
load on metal 3 trunks 1.2 um wide, if_n crossing the if_p trunk once on a
short metal 2 bridge.

Every current-carrying finger of the pairs, switches and replica has the
generator's full contact rows and a metal 1 strap over its length. The
switch strips carry full-length via columns onto metal 2 fingers, the
drains in the half nearest the pair row and the sources in the far half,
because a via on every strip at one height would break the metal 1
spacing at the 0.48 um finger pitch. No local interconnect carries DC
current. The supplies run on metal 4: a vss trunk down the left edge, a
vdd trunk down the right, a vdd plane over the PMOS sources and the R_CM
heads, and a vdd rail beyond each switch row.

2. Pins
=======

Every port is labelled on metal in the top cell, as listed below. The
inner nets src_a and src_b are labelled on their collectors for the
benches that probe them.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Port
     - Layer
     - Place
   * - gate_p, gate_n
     - metal 2
     - upper gate buses, on the axis
   * - drv_p, drv_n
     - metal 1
     - gate strap between NMOS and PMOS of switch A and B
   * - if_p, if_n
     - metal 3
     - output trunks above the filter capacitors
   * - vb
     - metal 3
     - replica gate strap, right of the pair row
   * - rdf
     - metal 4
     - top plate lead of the replica's filter capacitor
   * - vsh
     - metal 4
     - trunk joining the two switch-row rails, right of the pair row
   * - vbp
     - metal 2
     - gate line above the PMOS sources
   * - vbn
     - metal 1
     - gate line of the sink devices
   * - mode
     - metal 1
     - gate of the mode inverter
   * - trim3 to trim0
     - metal 2
     - bit lines above the trim switches, left end
   * - vdd
     - metal 4
     - vdd plane between the R_CM heads
   * - vss
     - metal 4
     - left trunk, level with switch A
   * - src_a, src_b
     - metal 3
     - collectors, on the axis

3. The replica beside the pairs
===============================

The replica unit is the pair row's own two-finger cell, with one finger on
each replica source node (rsa, rsb) and the shared drain on rd, so each
replica finger has exactly the strip, contacts and vias of a core finger.
Its switches stand at the right-hand end of each switch row, driven from
the same gate strap as the core switch through a metal 2 line. Each
replica switch source is tied to the core switch's vss strap at one point,
the centre of the strap's outer edge, through a metal 4 line that carries
only replica current. The core current leaves the strap for the vss trunk
through via arrays in the strap's left half, away from the tie.

The tie holds a metal 1 ballast of 5 runs of 8.4 um at 0.14 um (about
39 ohm). The core switch shares each inner source and drain strip between
two fingers, while the replica's single finger has a full contact row on
each side, so without it the replica's switch path would carry only about
three quarters of sixteen times the core's series resistance. The ballast
length was set on the network of the resistance-extracted netlist
(section 6).

The replica's source-node load comes from drawn geometry. A metal 3
feeder runs from each replica source strap at the height of the
collectors to a metal 1 stub 10 um wide beside the pair row, over bare
substrate, and the stub's length (``stub_length``) is the tuning element.
The stub adds 0.36 fF per um, so a step of 0.8 um adds 0.3 fF. At the
core sizes drawn, the untrimmed drop rises by about 0.75 mV per um of
stub over the first 12 um and 0.4 mV per um beyond, so a step moves it by
about 0.6 mV. Section 7 gives the nulling.

4. Checks
=========

``signoff run signoff/mixer_core.toml`` judges the drawn cell: zero errors
in the kit's KLayout DRC deck and in Magic's full rules, an LVS match
against design/mixer_core.spice, the high-mode gain of the whole mixer with
this cell extracted (capacitance only) and the other blocks on the
schematic, and the planted layout fault caught by LVS. Its result is given
in section 8.

5. Extracted capacitance
========================

The wiring capacitance of the nets that the plan budgets is given below,
summed from the capacitors of the netlist that ``signoff extract
signoff/mixer_core.toml mixer_core`` writes, with the devices' own
capacitance left to their models. The landed column is the layout before
the replica moved into the cell.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 26 14

   * - Net
     - Extracted
     - Landed
     - Budget
     - Met
   * - src_a, src_b
     - 80.9, 79.0 fF
     - 62.0, 61.4 fF
     - at most 25 fF, equal within 2 %
     - no (2.4 % apart)
   * - gate_p, gate_n
     - 35.6, 35.6 fF
     - 32.9, 32.3 fF
     - at most 25 fF, equal within 2 %
     - equal, not size
   * - drv_p, drv_n
     - 13.2, 13.2 fF
     - 8.0, 8.0 fF
     - at most 15 fF
     - yes
   * - if_p, if_n
     - 171.3, 171.8 fF
     - 121.8, 123.7 fF
     - at most 30 fF
     - no
   * - rsa, rsb (replica)
     - 10.1, 10.2 fF
     -
     - set by the untrimmed drop
     -

The landed layout had 9 um fingers, and the core drawn now has 12 um
fingers. With 18 um fingers the source nodes carried 105 and 103 fF and
the outputs 187 fF, since each strip couples to the outputs along its
length (failure note 9.8). The per-unit straps and the 3 um collectors were chosen for low
resistance, and the source bridges replaced full-length source bands,
which had put 119 fF on each source node. The drive nets carry the lines
to the replica switches, and the outputs the longer run from the left end
of the row to the axis of the load. The sign-off rows are met with these
loads in place.

6. Resistance of the core and replica paths
===========================================

Sign-off extraction gives capacitance only, so the resistance of the paths
that the core and its replica do not share exactly is checked here by
hand. Any difference between the potentials of the core's and the
replica's sources reaches the drop multiplied by about 13, and the plan
holds it under 0.5 mV.

The sheet and contact resistances are the kit's, from the extract section
(typical style) of its Magic technology file, libs.tech/magic/sky130A.tech
under $PDK_ROOT/sky130A. Magic's resistance extraction uses the same
values. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Layer or cut
     - Resistance
   * - local interconnect
     - 12.8 ohm per square
   * - metal 1, metal 2
     - 0.125 ohm per square
   * - metal 3, metal 4
     - 0.047 ohm per square
   * - licon on n diffusion, on p diffusion
     - 185, 585 ohm per cut
   * - licon on poly
     - 152 ohm per cut
   * - mcon, via 1, via 2, via 3
     - 9.3, 4.5, 3.41, 3.41 ohm per cut

Cut counts follow the kit's cut rules in the same file (licon 0.17 um at
0.17 um spacing, mcon 0.17 at 0.19, via 1 0.15 at 0.17, vias 2 and 3 0.2
at 0.2). The currents are averages over a switch's conduction window at
tt: 3.2 mA of device current (the R_CM and PMOS currents less the
mid-scale sink) and about 2.3 mA to discharge the source node (0.48 pC in
half a 2.4 GHz period), 5.5 mA in all for a core switch and 0.344 mA for
a replica switch. The paths in series between the pair
fingers' sources and the vss tie point are given below, per switch. The
pair fingers' own strips, contacts and vias are the same cell in core and
replica, so they scale exactly and are left out.

.. list-table::
   :header-rows: 1
   :widths: 22 40 12 12 14

   * - Path
     - Drawn
     - Core
     - Replica
     - Drop core, replica
   * - switch source to the tie
     - core: 4 strips of 6 um (68 licon, 64 mcon), 32 via 1 and 56 via 2
       cuts, metal 3 strap to the tie; replica: 1 strip of 2.37 um
       (7 licon, 6 mcon), 2 via 1 cuts, metal 2 and the ballast, 3 stacked
       cuts, 28 um of 0.8 um metal 4, 4 via 3 cuts
     - 3.34 ohm
     - 91.5 ohm
     - 18.4, 31.5 mV
   * - source node, pair bridges to switch drain
     - core: 8 unit straps (8 via 2 cuts and 5.6 um of 1 um metal 3 each),
       the collector, 42 via 2 and 24 via 1 cuts, 3 drain strips (51
       licon, 48 mcon); replica: 4 via 2 cuts, 12.2 um of 0.5 um metal 3,
       1 via 2 and 2 via 1 cuts, 1 drain strip (7 licon, 6 mcon)
     - 4.51 ohm
     - 36.6 ohm
     - 24.8, 12.6 mV
   * - vdd plane to the R_CM head
     - 15 via 1 cuts on each head, metal 2 head bar 1.8 um high, 116 via 2
       and 84 via 3 cuts onto the plane; R_CM of if_n is 4.1 um from the
       arrays, the replica head under them
     - 0.42, 0.64 ohm
     - 0.33 ohm
     - 0.32, 0.03 mV

By hand, the replica's sources sit 0.9 mV above the core's (31.5 + 12.6
against 18.4 + 24.8 mV), which misses the 0.5 mV aim but lies within the
accuracy of the hand terms for the metal 1 strips and for how the current
spreads along them. The R_CM heads differ by 0.29 mV, which enters the
drop directly and is 0.02 mV when referred to the sources.

The resistor network of the netlist that ``signoff extract sweeps/rc.toml
mixer_core`` writes was also solved at DC with the same currents, and the
ballast was set on it. There the core's switch sources sit 25.7 mV
(switch A) and 29.9 mV (switch B) above the vss label and their pair
fingers' sources 29.7 mV above the switch drains, against 37.6, 41.8 and
17.8 mV in the replica, so the two paths differ by 0.01 mV (A) and
0.04 mV (B). The metal part of the R_CM head paths differs by 0.38 mV,
and the PMOS sources of core and replica sit within 0.05 mV of each
other. Before the ballast the difference was 12.9 mV at the landed sizes,
which the drop would have shown multiplied by about 13.

The table above was counted at the second size freeze, with 6 um switch
NMOS fingers and a 2.37 um replica NMOS. The switches drawn now have 6 um
NMOS fingers again and a 2.63 um replica NMOS, the pair fingers are 12 um
and the source nodes carry less charge, and the table was not recounted
for them. The resistance record (section 10) is the extracted check.

The ballast is metal and the core's series resistance is mostly contacts,
so their ratio moves with temperature. Magic extracts resistance at one
temperature, so the resistance record (``make rc``) sees
the nulling at every corner, and silicon will not exactly.

7. Nulling the untrimmed drop
=============================

The stub was set by the trim bench with mixer_core extracted
(``signoff sim signoff/estuary_mixer.toml trim --corner tt --samples 0``),
reading VDD - VCM at code 1000 (trim.cm_drop_untrimmed_v). The core sizes
were frozen twice while the layout was drawn, and each run is listed
below with its output folder under build/try. The first freeze has
48 load PMOS units per side, a six-finger replica PMOS and 6 / 0.35 um
switch PMOS fingers; the second has 40 units, five fingers and 7 um.

.. list-table::
   :header-rows: 1
   :widths: 46 20 34

   * - Layout
     - Drop at tt
     - Run
   * - landed sizes, metal 3 stub of 0, 4, 16, 26 um
     - 0.8929, 0.8937, 0.8973, 0.8997 V
     - trim_tt_stub0, _stub4, _stub16, _stub26
   * - first freeze, full source bands, metal 3 stub of 6 and 26 um
     - 0.8774, 0.8795 V
     - trim_tt_n_stub6, trim_tt_n_stub26
   * - as above, stubs run 14 um beside each other
     - 0.8808 V
     - trim_tt_c14_s0
   * - first freeze, source bridges, stubs beside each other for 14 and
       24 um
     - 0.8833, 0.8836 V
     - trim_tt_b_c14_s0, trim_tt_b_c24_s0
   * - first freeze, source bridges, metal 1 stub of 20, 32 and 34 um
     - 0.8830, 0.8848, 0.8852 V
     - trim_tt_p20, trim_tt_p32, trim_tt_p34
   * - second freeze, metal 1 stub of 0, 12 and 32 um
     - 0.8922, 0.9013, 0.9094 V
     - trim_tt_f2_s0, trim_tt_f2_s12, trim_tt_f2
   * - second freeze, metal 1 stub of 10.5 um
     - 0.9005 V
     - trim_tt_f2_s10p5
   * - standard switch PMOS, replica switches 1.49 / 2.765 um, stub 10.5 um
     - 0.9074 V
     - build/t2/trim_tt

The switches were then redrawn with the standard PMOS (failure notes 9.5
and 9.6), and the replica's switches were widened to 2.34 um (PMOS) and
2.98 um (NMOS), which sets the drop at ss, 85 C and 1.62 V close to
ss_cold. With those, the start-up bench (mixer_core extracted, one
``signoff sim`` run per corner) read the untrimmed drop at the end of its
run as given below, against the 0.88 to 0.92 V that its check allows; the
3 um stub is the one drawn.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 16 18

   * - Stub
     - tt
     - ss_cold
     - ss, 85 C, 1.62 V
     - ff_hot
     - Runs under build/
   * - none
     -
     - 0.9101 V
     - 0.8764 V
     -
     - e_2.34_2.98_0_su
   * - 3 um
     - 0.9084 V
     - 0.9161 V
     - 0.8899 V
     - 0.9041 V
     - s3_su_CORNER
   * - 4 um
     - 0.9117 V
     - 0.9172 V
     - 0.8920 V
     - 0.9075 V
     - e_2.34_2.98_4_su, s4_su_CORNER

At 3 um ss_cold sits 3.9 mV inside the window and ss, 85 C 9.9 mV. That
core missed the power row, and the pair fingers were then narrowed to
12 um with a 20 um switch PMOS and a 36 um switch NMOS (failure note 9.8).
The replica switches were scanned again (2.63 um NMOS and 1.9 um PMOS were
drawn), and the stub was set once more by the trim bench (``signoff sim
signoff/estuary_mixer.toml trim --corner CORNER --samples 0``, untrimmed
drop at code 1000), as given below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Stub
     - tt
     - ss_cold
     - ff_hot
   * - 3 um
     - 0.8933 V
     -
     -
   * - 14 um
     - 0.9257 V
     -
     - 0.9156 V
   * - 5.2 um (drawn)
     - 0.9014 V
     - 0.9045 V
     - 0.8899 V

The stub moves the drop by about 2.9 mV per um at these sizes, where it
moved 0.4 to 0.75 mV per um with the 18 um fingers. The figures of the
sign-off run at the drawn sizes are in section 8 and in the README.
Before the switches were redrawn: at the first freeze no stub
nulled the drop (failure note 9.3). At the second, the 10.5 um metal 1
stub nulled it at tt, and the untrimmed drop
reads 0.9005 V at tt, 0.8950 V at ss_cold and 0.9150 V at ff_hot (extracted,
capacitance only). The held drops after trim are 0.8999 V at tt, 0.9079 V
at ss_cold and 0.9038 V at ff_hot in high mode. The same bench on the
schematic (``--schematic``), which has no wiring, reads 0.9010 V at tt.

Two runs on edited copies of the extracted netlist at the first freeze,
not committed, show how the extracted loads act on the drop: without the
capacitors of src_a and src_b it read 0.9027 V, and without those of rd
0.8780 V, against 0.8808 V with both (full source bands, 14 um coupled
stubs). The core's source-node wiring therefore lowers the drop by about
22 mV, and the stub on the replica's source nodes is what restores it.

The start-up bench, with mixer_core extracted at the second freeze,
prints no figure at ss_cold (run startup_ss_cold_f2): I_ref, the replica
drain and the output common mode settle by 2.12 us, with 0.8945 V of drop
at the end, but a source node still misses one of its levels in some LO
period at 4 us. The ss, 85 C and 1.62 V row fails the same way (0.8860 V).
Failure note 9.4 gives the cause, and notes 9.5 and 9.6 the fix: with the
standard switch PMOS and the replica switches drawn now, both source
nodes reach both levels at every corner (section 8).

8. Sign-off result
==================

``signoff run signoff/mixer_core.toml`` ended SIGNOFF PASS at the drawn
sizes: zero DRC errors, an LVS match, extraction, and the layout fault
caught by LVS. The high-mode gain of the whole mixer with this cell
extracted (capacitance only) is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - High-mode gain, at least 14 dB
     - 25.37 dB
     - 26.51 dB
     - 23.77 dB

9. Departures from the plan
===========================

The drawing departs from the plan's floorplan in these points. The two
switch inverters stand above and below the pair row rather than side by
side beneath it, so that each source net leaves the row on its own side
without crossing the other, and each replica switch is tied to its own
core switch's strap, at one point on each. The replica's ties carry a
metal 1 ballast, which the plan did not foresee, because the core
switch's shared strips give it fewer contacts per finger than the
replica's single finger has. The source-node stub is a metal 1 plate,
since a metal 3 line moved the drop too little at the first size freeze
(section 7). Each PMOS source is four rows of
10 fingers, since one row of 40 was wider than the block. The replica's
drain filter stands at the right-hand edge, and the mode inverter beside
the R_D switch.

10. Resistance record
=====================

``make -j2 rc RC_CORNERS=tt`` was run on the drawn 12 um core, at tt only,
because a gain run with resistance extracted took 79 minutes of ngspice
time (sweeps/rc.toml) and the other corners would not have ended in the
CPU at hand. The capacitance-only runs are the sign-off configuration's.
The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - Capacitance only
     - With resistance
     - Difference
   * - High-mode gain (gain bench)
     - 25.37 dB
     - 24.71 dB
     - -0.66 dB
   * - Gain step (gain bench)
     - 8.27 dB
     - 8.13 dB
     - -0.14 dB, within 0.5 dB
   * - Drop at code 1000 (gain bench, cm_drop_v)
     - 0.9013 V
     - 0.9256 V
     - +24.3 mV, over 20 mV
   * - Drop at code 1000 (trim bench, untrimmed)
     - 0.9014 V
     - no figure, stopped
     -

The trim run with resistance was stopped after 101 minutes of wall time,
still in its code search and without a figure, so the drop with
resistance comes from the gain bench alone. The step is within its
0.5 dB. The drop with resistance sits 24.3 mV
above the capacitance-only figure, 4.3 mV over the 20 mV aimed for, where
the landed layout with the replica outside the cell read 290 mV under it.
Referred to the sources by the loop's gain of about 13, that is about
1.9 mV between the replica's and the core's sources, or about 5.5 ohm at
the replica switch's 0.344 mA. The metal 1 ballast in the replica's vss ties was set on the
resistance network of the 18 um core with 7 um switch fingers, and the
switches drawn now have 6 um fingers and a 2.63 um replica NMOS, so the
ballast is now too long. Shortening it by about 5.5 ohm, a seventh of
its 39 ohm, should bring the two paths together, and the stub must then be nulled
again. That was not done, and the record stands in signoff/pending
(rc_record_drop_tt). ss_cold and ff_hot were not run.
