=====================
Layout of mixer_core
=====================

mixer_core holds the two switched NMOS pairs and their source switch
inverters, the load with its gain-mode resistor and trim sink, the IF
filter capacitors, and the replica half-branch that sets the gate bias. It
is drawn by layout/mixer_core.tcl, which places the kit's Magic device
generators by coordinates and joins them with straight wires. Every device
size is a variable at the head of the script, the pair-finger length
``pair_l`` among them. ``make layout`` writes build/gds/mixer_core.gds,
and ``make layout-png`` draws doc/mixer_core_layout.png from it. The cell
measures 100 by 196 um (signoff reports 19,597 um2).

.. image:: mixer_core_layout.png
   :width: 300

1. Floorplan
============

The pair row sits near the top, with switch inverter B above it and switch
inverter A below it. Each switch stands over the middle of the row, so its
source net runs straight out of its own side of the row onto a short
collector. The load follows below switch A, from the supply side at the
top to the filter capacitors at the bottom. The rows are listed below from
top to bottom.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Row
     - Contents
     - Matching
   * - vsh rail
     - metal 4, 2 um wide, beyond switch B
     - mirror image of the rail beyond switch A
   * - switch B
     - NMOS 6 x 6 / 0.15 um (lvt) and PMOS 4 x 5.5 / 0.15 um (standard)
       side by side over the middle of the row
     - mirror image of switch A about the pair row
   * - src_b collector
     - metal 3 bar 1 um high, 2.8 um beyond the fingers, across the eight
       src_b risers and on to the replica's src_b riser, continued over
       the near halves of both switch devices
     - core risers placed symmetrically about the axis
   * - gate buses
     - gate_p inner (1 um beyond the fingers) and gate_n outer (2 um)
       above the row, the reverse below, joined at the left end
     - each finger's gate is contacted at both ends
   * - pair row
     - one diffusion of 32 fingers of 12 / 0.25 um, the strips repeating
       if_p src_a if_n src_b if_p src_b if_n src_a, a dummy unit of two
       fingers on its own diffusion at each end, and the replica group
       (dummy, RA, RB, dummy) on a diffusion of its own at the right
     - every group of eight fingers holds two fingers each of MA1, MA2,
       MB2 and MB1 about its own centre, so the four devices share one
       centroid
   * - src_a collector and switch A
     - as for src_b and switch B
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

Every source strip of the row is shared by two fingers of one pair and
every drain strip by two fingers on one output, so each finger has half a
source strip and half a drain strip. Only the two MA1 fingers at the row
ends have a whole drain strip. Each source strip leaves at its outer end,
src_b at the top and src_a at the bottom, through a stack of two via 1
and two via 2 cuts onto a metal 3 riser 0.4 um wide of its own, which
crosses the gate buses to the collector bar. The replica's two source
strips leave in the same way, and each collector bar runs on past the row
just far enough to take the replica's riser (section 3). The output bands
run the whole row on metal 2, if_p above if_n, between two vss shields,
and no source metal crosses them except the fingers' own strips.

The replica's drain filter (0.35 x 20 um res_high_po and a 5 x 5 um MIM)
stands at the right-hand edge beside the rd trunk, which runs down from
the replica group on metal 2.

Both outputs leave the row at its left end and come down the axis of the
load on metal 3 trunks 1.2 um wide, if_n crossing the if_p trunk once on a
short metal 2 bridge.

Every current-carrying finger of the pairs, switches and replica has the
generator's full contact rows and a metal 1 strap over its length. The
switch strips carry full-length via columns onto metal 2 fingers 0.4 um
wide, the drains in the half nearest the pair row and the sources in the
far half, because a via on every strip at one height would break the metal
1 spacing at the 0.48 um finger pitch. No local interconnect carries DC
current. The supplies run on metal 4: a vss trunk down the left edge, a
vdd trunk down the right, a vdd plane over the PMOS sources and the R_CM
heads, and a vsh rail beyond each switch row. The two vsh rails meet on a
metal 4 trunk to the right of the row.

The switch PMOS take their sources and their n-wells from vsh. Each stands
in a well of its own, tied through its ring to its vsh strap. The nearest
vdd well, that of the load PMOS sources, lies 10.8 um below the wells of
switch A, against the kit's n-well spacing of 1.27 um.

The finger pitch of the row, its dummies and the replica group follows
``pair_l``. Below 0.25 um the poly contacts at both ends of every finger
no longer clear one another at the generator's pitch (at 0.15 um the poly,
local interconnect and metal 1 spacing rules fail), so a shorter pair needs
its gates contacted at alternate ends or a wider pitch.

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

The replica group is one diffusion of four fingers from the pair row's own
generator: a dummy, RA, RB and a dummy, over the strips vss, src_a, rd,
src_b and vss. RA and RB share the rd strip, and each shares its source
strip with a dummy finger whose gate and outer strip are on vss, so each
replica finger has half a source strip and half a drain strip, as a core
finger has, with the same contacts and the same via stack. The dummy
fingers are off devices with a drain on src_a or src_b, so LVS needs
them, and the replica netlist lists them (XRDA, XRDB).

RA and RB take their sources from the core's source nodes, so the replica
has no switch, vss tie or return path of its own. While switch A
conducts, the current of RA leaves through the same collector, switch and
vss strap as that of pair A. Each replica source strip leaves at its outer
end through the core strips' via stack onto a metal 3 riser of the core
risers' width and length, and the collector bar of its node runs on over
the riser. The two connections are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Drawn
     - RA to src_a
     - RB to src_b
   * - via stack at the strip's outer end
     - 2 via 1 and 2 via 2 cuts
     - 2 via 1 and 2 via 2 cuts
   * - metal 3 riser to the bar
     - 0.4 by 3.75 um
     - 0.4 by 3.75 um
   * - collector bar run past the core's, 1 um high
     - 3.04 um
     - 4.12 um

RB's source strip lies two strip pitches (1.08 um) further out than RA's,
so the src_b run is that much longer. The two nodes still match within
0.2 % (section 5).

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
capacitance left to their models. The column of the replica's own
switches is this row before the replica moved onto the core's source
nodes. The earlier column is the layout of the previous release, with
units of two fingers around a shared drain, extracted in the same way.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 19 14

   * - Net
     - Extracted
     - Replica's own switches
     - Earlier
     - Budget
     - Met
   * - src_a, src_b
     - 58.2, 58.4 fF
     - 53.6, 53.4 fF
     - 80.9, 79.0 fF
     - at most 25 fF, equal within 2 %
     - equal (0.2 % apart), not size
   * - gate_p, gate_n
     - 34.3, 34.2 fF
     - 34.3, 34.2 fF
     - 35.6, 35.6 fF
     - at most 25 fF, equal within 2 %
     - equal, not size
   * - drv_p, drv_n
     - 6.9, 6.9 fF
     - 12.3, 12.4 fF
     - 13.2, 13.2 fF
     - at most 15 fF
     - yes
   * - if_p, if_n
     - 166.2, 162.6 fF
     - 166.2, 162.6 fF
     - 171.3, 171.8 fF
     - at most 30 fF
     - no

Of src_a's 58.2 fF, 14.1 fF goes to if_p and 14.0 fF to if_n, 13.5 fF to
vss, 4.7 fF to vsh, 7.8 fF to the gates, 1.8 fF to drv_p, 1.7 fF to the
replica drain rd, 0.5 fF to vb and 0.3 fF to src_b. The replica's source
strip brings 4.6 fF to each node, by its coupling to rd, to its dummy's
vss strip and to vb. The replica's own source nodes (9.2 and 9.1 fF with
their switches, stub and feeders) are gone, and so are the drive lines to
the replica's switches, which held 5.4 fF of drv_p and drv_n. The fingers'
own strips set most of the source-node wiring. Each finger has one source
strip and one drain strip beside its gate, each with its local
interconnect and its metal 1 strap, so every micrometre of pair width
couples a source strip to an output strip however the fingers are
arranged: 24.7 fF per node by hand (sidewall terms of the technology file
at the 0.54 um strip pitch) and 28.0 fF extracted. The strips' fringe to
the gates adds 8.0 fF, and the switches' own strips 10.4 fF to vss, vsh
and drv. With every finger keeping its full contact rows and metal 1
strap, about 43 fF of the wiring is therefore fixed by the core's devices
and 4.6 fF by the replica finger's strip, and the routing drawn (risers,
collector bar and plate, shields) adds about 7 fF. The 25 fF budget leaves
no room for the strips' own coupling and cannot be met with this row
(failure note 9.10).

The whole load of a source node is split below for src_a, from the
extracted netlist (the area, perimeter and width of every device on the
node), with the kit's typical model coefficients: nfet_01v8_lvt junction
1.21 fF/um2, gate-edge sidewall 0.18 fF/um (the models count the gate
edge in ps), gate overlap and fringe 0.25 fF/um of width, and the
pfet_01v8 drain junctions of the switch PMOS against their well at vsh.
Junctions are given at zero bias and as their charge over the node's
swing divided by the swing. The swing at tt was read in the power bench's
own netlist with the source-node levels added to its measures: 0.05 to
0.75 V on the earlier geometry (run lev_vsh0) and 0.05 to 0.96 V on the
row with the replica's own switches (run lev_final), both rerun with the
run folder's own .spiceinit. The drawn column, which has the 20 um
switch PMOS, takes the latter swing. The wiring was
also counted by hand from the strips drawn, at 62 fF for the earlier
geometry and 48.5 fF for the row with the replica's own switches. src_b
differs only in its wiring.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - Earlier
     - Replica's own switches
     - Drawn
   * - wiring
     - 80.9 fF
     - 53.6 fF
     - 58.2 fF
   * - pair and replica source junctions at 0 V
     - 108.3 fF
     - 68.3 fF
     - 76.8 fF
   * - pair and replica source junctions over the swing
     - 88.8 fF
     - 51.7 fF
     - 58.2 fF
   * - pair and replica gate overlap and fringe
     - 46.0 fF
     - 46.0 fF
     - 51.8 fF
   * - pair and replica channel while on (two thirds of Cox W L)
     - 240 fF
     - 240 fF
     - 255 fF
   * - switch NMOS drains over the swing (13.7 fF at 0 V)
     - 10.9 fF
     - 10.4 fF
     - 10.4 fF
   * - switch PMOS drains over the swing
     - 4.9 fF
     - 5.1 fF
     - 5.1 fF
   * - switch gate-drain overlap
     - 9.7 fF
     - 9.7 fF
     - 9.7 fF
   * - all but the channel, over the swing
     - 241 fF
     - 177 fF
     - 193 fF

The pair's channel is there only while the pair conducts and leaves with
its charge as the source passes cut-off, near 0.5 V, so it is listed
apart. The shared source strips halve the junction area (55.7 to
27.8 um2), while the gate-edge sidewall, 16 fingers of 12 um either way,
stays, so the junctions fall by 42 % over the swing rather than by half.
RA and its dummy now add one source side each to src_a, as a core finger
does, so the junction and overlap terms rise by an eighth and the channel
by a sixteenth, since only RA conducts. Without the channel each node
carries 20 % less capacitance than on the earlier geometry and 9 % more
than with the replica's own switches.

With the switch PMOS at 22 um (failure note 11.6), the drawn core of this
release, the extracted wiring reads 58.7 and 58.8 fF, and by width the
switch PMOS drains grow from 5.1 to 5.6 fF and the switch gate-drain
overlap from 9.7 to 10.0 fF; the junction terms were not counted again.
The swing at tt is 0.052 to 1.007 V (power bench of the sign-off run of
commit 6054e17, lowest period minimum and highest period maximum), with
vb at 0.751 V.

The power bench at tt (``signoff sim signoff/estuary_mixer.toml power
--corner tt``, mixer_core extracted, the other blocks on their
schematics) gave the figures below on the earlier geometry with vsh drawn,
on the row with the replica's own switches, and on the drawn core of this
release (the power bench of the sign-off run of commit 6054e17, replica
fingers on the core's source nodes, 22 um switch PMOS).

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure at tt
     - Earlier geometry (power_tt_vsh0)
     - Replica's own switches (power_tt_final)
     - This release
   * - power_high_mw
     - 9.522 mW
     - 9.561 mW
     - 9.589 mW
   * - LO buffer
     - 3.063 mW
     - 3.063 mW
     - 2.950 mW
   * - mixer_core
     - 4.390 mW
     - 4.464 mW
     - 4.482 mW
   * - bias, with the vsh rail
     - 2.069 mW
     - 2.034 mW
     - 2.157 mW
   * - vsh rail alone
     - 1.652 mW
     - 1.618 mW
     - 1.711 mW
   * - vsh, source-node swing (lev_vsh0, lev_final, sign-off)
     - 1.337 V, 0.05 to 0.75 V
     - 1.343 V, 0.05 to 0.96 V
     - 1.358 V, 0.05 to 1.01 V

The rail delivers nearly the same charge as before. The switch PMOS, on a
rail of 1.34 V, is still charging its node at the end of the half period,
so with less capacitance each node rises further (0.96 V against 0.75 V)
on about the same charge. mixer_core drew 0.07 mW more because the
replica then held the drop 19 mV higher. A copy of an earlier power
netlist of that row (run power_tt_row1, 9.507 mW) with the switch PMOS of
core and replica narrowed by a quarter (15 um and 1.43 um) read 9.217 mW
with the nodes reaching 0.83 V (run lev_row1_p15), so the capacitance cut
becomes a saving once the switch PMOS or vsh is set for it (failure note
9.11). The switch PMOS now also charges the replica's source strip and
the channel of RA, 16 fF more over the swing without the channel, and
the 22 um switch PMOS lifts each node further in its half period, so the
rail carries 0.09 mW more than with the replica's own switches. The LO
buffer draws 0.11 mW less, since it no longer drives the replica's
switches.

6. Source potential of core and replica
=======================================

Any difference between the potentials of the core's and the replica's
sources reaches the drop multiplied by about 13, and the plan holds it
under 0.5 mV at every corner. Sign-off extraction gives capacitance only,
so the difference is counted here by hand and on the resistance network
that ``signoff extract sweeps/rc.toml mixer_core`` writes.

The replica shares the core's source node, switch and vss return, so no
part of the path beyond the collector bar differs between them, at any
temperature. A difference remains inside the node. A core source strip
carries the current of two conducting fingers, while the replica's strip
carries that of RA alone, because the dummy beside it is off. At equal
finger current the contacts, metal 1 strap, via stack and riser of a core
strip therefore carry twice the current of the replica's, and the
replica's source sits lower by one finger's current times their
resistance. The strips' junctions are equal, so their discharge currents
are too, and the pair's device current alone is counted: 3.2 mA in a
switch's conduction window at tt, 0.20 mA for each of the 16 fingers and
for RA.

The shared parts of one strip are counted below with the kit's
resistances at 27 C, from the extract section (typical style) of its
Magic technology file (libs.tech/magic/sky130A.tech under
$PDK_ROOT/sky130A), and the first-order temperature coefficients of its
ngspice resistor models. A metal 1 strap fed evenly along its length and
left at one via stack counts a third of its length.

.. list-table::
   :header-rows: 1
   :widths: 30 34 18 18

   * - Part
     - Drawn
     - Resistance at 27 C
     - Coefficient
   * - licons on n diffusion
     - 35 cuts of 185 ohm
     - 5.29 ohm
     - 0.23e-3 per K
   * - mcons
     - 33 cuts of 9.3 ohm
     - 0.28 ohm
     - 1.07e-3 per K
   * - metal 1 strap
     - 12 by 0.23 um at 0.125 ohm per square
     - 2.17 ohm
     - 3.18e-3 per K
   * - via 1
     - 2 cuts of 4.5 ohm
     - 2.25 ohm
     - 1.08e-3 per K
   * - via 2
     - 2 cuts of 3.41 ohm
     - 1.71 ohm
     - 2.37e-3 per K
   * - metal 3 riser
     - 3.35 by 0.4 um from the stack, 0.047 ohm per square
     - 0.39 ohm
     - 3.42e-3 per K
   * - all
     -
     - 12.09 ohm
     - 1.34e-3 per K

By hand the replica's source sits 2.42 mV below a core finger's, less
0.05 mV for the replica's current along the 5 to 6 um of collector bar
between its riser and the plate. The network was solved at DC with
0.20 mA into the source terminal of every conducting finger of pair A
and of RA, each switch NMOS finger returning to vss through an equal
66 ohm. It puts the replica's source 2.19 mV below the mean of the core
fingers' sources, which spread over 0.19 mV, and 2.20 mV for src_b and
RB. The network's figure, scaled by the hand count's coefficient, is
given below at the three temperatures of the corners.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Temperature
     - Shared parts, by hand
     - Replica minus core
     - Referred to the drop
   * - -40 C
     - 11.00 ohm
     - -1.99 mV
     - about -26 mV
   * - 27 C
     - 12.09 ohm
     - -2.19 mV
     - about -28 mV
   * - 85 C
     - 13.03 ohm
     - -2.36 mV
     - about -31 mV

The difference is four times the plan's 0.5 mV and moves by 0.37 mV from
-40 to 85 C. Capacitance-only extraction does not see it, so the
sign-off drop and the trim runs of section 7 leave it out, and the
resistance record (section 10) is the check. It would vanish if the
replica's source strip carried two conducting fingers, as a core strip
does.

Before this change the replica had switches of its own, and a contact
chain on n diffusion in each of their vss ties made its return path
sixteen times the core switch's, kind by kind. That hand count left
3.47 mV between the sources at 27 C, moving by 0.49 mV from -40 to 85 C,
and the network left 0.26 mV.

The R_CM heads and the load were not redrawn. Their metal paths from the
vdd plane differ by 0.29 mV, which enters the drop directly and is
0.02 mV when referred to the sources (earlier count).

7. Untrimmed drop
=================

The untrimmed drop is read on the trim bench with mixer_core extracted
(``signoff sim signoff/estuary_mixer.toml trim --corner CORNER --samples
0``), as VDD - VCM at code 1000 (trim.cm_drop_untrimmed_v). The replica
now takes its source waveform from the core's own nodes, so it has no
element of its own to null the drop with. The drawn core reads the
figures below (the trim runs of the sign-off of commit 6054e17, with the
22 um switch PMOS), with the code that the search finds at 27 C and
1.8 V and the drop held at the corner with that code.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - untrimmed, code 1000
     - 0.9056 V
     - 0.9080 V
     - 0.8933 V
   * - code found
     - 1000
     - 0111
     - 1000
   * - held, high mode
     - 0.9055 V
     - 0.8970 V
     - 0.8936 V
   * - held, low mode
     - 0.9054 V
     - 0.8969 V
     - 0.8933 V

ss_cold sits 2.4 mV over tt and ff_hot 12.3 mV under it. The start-up
bench allows 20 mV about 0.9 V at every corner, so ff_hot, the nearest,
has 13.3 mV left. With the 20 um switch PMOS the same bench read 0.9032,
0.9077 and 0.8919 V (runs trim_tt, trim_ss_cold and trim_ff_hot under
build, not kept). The figures leave out the source-potential difference
of section 6, which would lower the drop by about 28 mV at tt.

Until this change the replica had switches of its own, and the drop was
nulled by their NMOS width (2.55 um) with a metal 1 stub on each replica
source node as a fine trim. That core read 0.8997, 0.8872 and 0.8812 V at
tt, ss_cold and ff_hot (runs trim_tt_final, trim_ss_cold_final and
trim_ff_hot_final), with 18.5 mV between tt and ff_hot. The nulling of
the earlier layouts is recorded in failure notes 9.3, 9.6, 9.8 and 9.10.

8. Sign-off result
==================

``signoff run signoff/mixer_core.toml`` of ``.ci/run`` on a clean clone of
commit 6054e17 ended SIGNOFF PASS on the drawn core (area 19597 um2):
zero DRC errors in both decks, an LVS match, extraction, and the
planted layout fault caught by LVS (if_p short of the MB1 fingers). The
gain bench of that run, with this cell extracted (capacitance only) and
the other blocks on their schematics, gave the figures below. The row with
the replica's own switches read 24.86, 25.89 and 23.10 dB, the 20 um
switch PMOS on the shared-source replica 24.85, 26.33 and 23.00 dB, and the earlier
core, with its switch PMOS on vdd, 25.37, 26.51 and 23.77 dB.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - High-mode gain, at least 14 dB
     - 24.92 dB
     - 26.39 dB
     - 23.06 dB
   * - Gain step (printed)
     - 8.22 dB
     - 8.00 dB
     - 8.21 dB
   * - Drop at code 1000 (printed)
     - 0.9067 V
     - 0.9110 V
     - 0.8952 V

9. Departures from the plan
===========================

The drawing departs from the plan in these points. The two switch
inverters stand above and below the pair row rather than side by side
beneath it, so that each source net leaves the row on its own side
without crossing the other. The replica has no switches, vss ties or
source-node stub of its own. RA and RB take their sources from src_a and
src_b (section 3), so nothing is left to null the untrimmed drop with,
and the replica's source sits about 2.2 mV below the core's in the
resistance network, against the plan's 0.5 mV (section 6). The source
nodes' wiring is 58.2 and 58.4 fF against the 25 fF budget, because the
fingers' own strips hold about 48 fF of it (section 5). Each PMOS source
is four rows of 10 fingers, since one row of 40
was wider than the block. The replica's drain filter stands at the
right-hand edge, and the mode inverter beside the R_D switch.

10. Resistance record
=====================

``make -j4 rc RC_CORNERS=tt`` was run on the drawn core of this release
(commit 6054e17, replica fingers on the core's source nodes, 22 um switch
PMOS), at tt only. The gain run with resistance extracted (sweeps/rc.toml)
took 81.5 minutes of ngspice CPU time. The trim run with resistance was
stopped after 22 CPU minutes, still in its code search and without a
figure, so that the sign-off could be run on a quiet machine, and the
drop with resistance comes from the gain bench alone; the table script of
``make rc`` therefore stopped, and the table below was written from the
runs' logs (build/rc/rc/gain/tt and build/rc/c/gain/tt). The
capacitance-only runs are the sign-off configuration's, and read the same
figures as the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - Capacitance only
     - With resistance
     - Difference
   * - High-mode gain (gain bench)
     - 24.92 dB
     - 24.46 dB
     - -0.45 dB
   * - Gain step (gain bench)
     - 8.22 dB
     - 8.06 dB
     - -0.16 dB, within 0.5 dB
   * - Drop at code 1000 (gain bench, cm_drop_v)
     - 0.9067 V
     - 0.8834 V
     - -23.3 mV, over 20 mV
   * - Drop at code 1000 (trim bench, untrimmed)
     - 0.9056 V
     - no figure, stopped
     -

The step stays within its 0.5 dB. The drop with resistance sits 23.3 mV
under the capacitance-only figure, 3.3 mV over the 20 mV aimed for, and
in the direction and near the size of section 6, where the replica's
source sits 2.19 mV below the core's at 27 C, about 28 mV at the drop.
The earlier layout, with the replica's own switches and a metal 1 ballast
in their vss ties, read +24.3 mV on the same record, and the layout before
it, with the replica outside the cell, 290 mV under. By the hand count of
section 6 the difference would
vanish if the replica's source strip carried two conducting fingers, as a
core strip does, or if the replica's strip had half the contacts and via
cuts of a core strip; neither was drawn, and the record stands in
signoff/pending (rc_record_drop_tt). ss_cold and ff_hot were not run.
