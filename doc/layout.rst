=====================
Layout of mixer_core
=====================

mixer_core holds the two switched NMOS pairs and their source switch
inverters, the load with its gain-mode resistor and trim sink, the IF
filter capacitors, and the switched replica half-branch that sets the gate
bias. It is drawn by layout/mixer_core.tcl, which places the kit's Magic
device generators by coordinates and joins them with straight wires. Every
device size is a variable at the head of the script, the pair-finger
length ``pair_l`` among them. ``make layout`` writes
build/gds/mixer_core.gds, and ``make layout-png`` draws
doc/mixer_core_layout.png from it. The cell measures 100 by 196 um
(signoff reports 19,597 um2).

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
     - NMOS 6 x 6 / 0.15 um (lvt) and PMOS 4 x 5 / 0.15 um (standard)
       side by side over the middle of the row, the replica's switches
       RNB (2.55 um) and RPB (1.9 um) at the right-hand end, level with
       the rsb riser, and the replica's contact chain beyond them
     - mirror image of switch A about the pair row
   * - src_b collector
     - metal 3 bar 1 um high, 2.8 um beyond the fingers, across the eight
       src_b risers, continued over the near halves of both switch
       devices
     - risers placed symmetrically about the axis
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

Every source strip of the row is shared by two fingers of one pair and
every drain strip by two fingers on one output, so each finger has half a
source strip and half a drain strip. Only the two MA1 fingers at the row
ends have a whole drain strip. Each source strip leaves at its outer end,
src_b at the top and src_a at the bottom, through a stack of two via 1
and two via 2 cuts onto a metal 3 riser 0.4 um wide of its own, which
crosses the gate buses to the collector bar. The output bands run the
whole row on metal 2, if_p above if_n, between two vss shields, and no
source metal crosses them except the fingers' own strips.

The replica's source-node stubs lie to the right of the pair row, and its
drain filter (0.35 x 20 um res_high_po and a 5 x 5 um MIM) stands at the
right-hand edge beside the rd trunk, which runs down from the replica
group on metal 2.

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

The switch PMOS of the core and of the replica take their sources and
their n-wells from vsh. Each stands in a well of its own, tied through its
ring to its vsh strap. The nearest vdd well, that of the load PMOS
sources, lies 10.8 um below the wells of switch A, against the kit's
n-well spacing of 1.27 um.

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
generator: a dummy, RA, RB and a dummy, over the strips vss, rsa, rd, rsb
and vss. RA and RB share the rd strip, and each shares its source strip
with a dummy finger whose gate and outer strip are on vss, so each replica
finger has half a source strip and half a drain strip, as a core finger
has, with the same contacts, the same via stack and a riser of the same
width. The dummy fingers are off devices with a drain on rsa or rsb, so
LVS needs them, and the replica netlist lists them (XRDA, XRDB). Each
replica riser runs out to its switches at the right-hand end of its switch
row, which stand level with the riser, so the links of A and B are equal
(1.7 um).

Each replica switch source returns to vss at one point, the centre of the
outer edge of its core switch's vss strap, where a metal 3 stub and four
via 3 cuts take it onto a metal 4 tie line 1.4 um wide. The core current
leaves the strap for the vss trunk through via arrays in the strap's left
half, away from the tie. Between the replica NMOS source and the tie line
lies a contact chain. It is listed below in the order the current meets
it.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Step
     - Drawn
   * - 1
     - metal 2 from the NMOS source strip, 0.4 um wide for 5.0 um and
       0.6 um wide for 4.9 um
   * - 2
     - two via 1 cuts onto a metal 1 row
   * - 3
     - five mcons and six licons in that row on an n diffusion
   * - 4
     - six licons and five mcons in a second row 0.37 um away on the same
       diffusion
   * - 5
     - two via 1 cuts, then three via 2 and three via 3 cuts onto the tie
       line

With the replica's own strips the chain makes the replica's return path
sixteen times the core switch's in licons, in mcons and vias and in
metal, each kind within 7 % by hand, since the replica switch carries a
sixteenth of the core switch's current. Only n diffusion, which the
chain's rows need between them, is in excess. Section 6 gives the counts. The chain replaces the
metal 1 ballast of the earlier layout, whose resistance followed metal's
temperature coefficient while the core's path is mostly contacts.

The replica's source-node load comes from drawn geometry. A metal 3 feeder
runs from each replica riser, just beyond the collector bars, to a metal 1
stub 10 um wide beside the pair row over bare substrate, and the stub's
length (``stub_length``) is the fine tuning element. With the switch PMOS
on vsh the stub moves the untrimmed drop by only 0.2 mV per um at tt,
while the replica NMOS width moves it by about 25 mV per 0.1 um, so the
NMOS width sets the drop and the stub trims it (section 7).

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
capacitance left to their models. The earlier column is the layout of the
previous release, with units of two fingers around a shared drain,
extracted in the same way.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 26 14

   * - Net
     - Extracted
     - Earlier
     - Budget
     - Met
   * - src_a, src_b
     - 53.6, 53.4 fF
     - 80.9, 79.0 fF
     - at most 25 fF, equal within 2 %
     - equal (0.3 % apart), not size
   * - gate_p, gate_n
     - 34.3, 34.2 fF
     - 35.6, 35.6 fF
     - at most 25 fF, equal within 2 %
     - equal, not size
   * - drv_p, drv_n
     - 12.3, 12.4 fF
     - 13.2, 13.2 fF
     - at most 15 fF
     - yes
   * - if_p, if_n
     - 166.2, 162.6 fF
     - 171.3, 171.8 fF
     - at most 30 fF
     - no
   * - rsa, rsb (replica)
     - 9.2, 9.1 fF
     - 10.1, 10.2 fF
     - set by the untrimmed drop
     -

Of src_a's 53.6 fF, 14.0 fF goes to each output, 10.8 fF to vss, 4.7 fF to
vsh, 7.8 fF to the gates, 1.8 fF to drv_p and 0.2 fF to src_b. The
fingers' own strips set most of it. Each finger has one source strip and
one drain strip beside its gate, each with its local interconnect and its
metal 1 strap, so every micrometre of pair width couples a source strip
to an output strip however the fingers are arranged: 24.7 fF per node by
hand (sidewall terms of the technology file at the 0.54 um strip pitch)
and 28.0 fF extracted. The strips' fringe to the gates adds 8.0 fF, and
the switches' own strips 10.4 fF to vss, vsh and drv. With every finger
keeping its full contact rows and metal 1 strap, about 43 fF of the
wiring is therefore fixed by the devices, and the routing drawn (risers,
collector bar and plate, shields) adds about 7 fF. The 25 fF budget
leaves no room for the strips' own coupling and cannot be met with this
row (failure note 9.10).

The whole load of a source node is split below for src_a, by hand from
the strips drawn and from the extracted netlist (the area, perimeter and
width of every device on the node), with the kit's typical model
coefficients: nfet_01v8_lvt junction 1.21 fF/um2, gate-edge sidewall
0.18 fF/um (the models count the gate edge in ps), gate overlap and
fringe 0.25 fF/um of width, and the pfet_01v8 drain junctions of the
switch PMOS against their well at vsh. Junctions are given at zero bias
and as their charge over the node's swing divided by the swing. The swing
at tt was read in the power bench's own netlist with the source-node
levels added to its measures: 0.05 to 0.75 V on the earlier geometry
(run lev_vsh0) and 0.05 to 0.96 V on this one (run lev_final), both rerun
with the run folder's own .spiceinit. src_b differs only in its wiring.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Term
     - Earlier, by hand
     - Earlier, extracted
     - Drawn, by hand
     - Drawn, extracted
   * - wiring
     - 62 fF
     - 80.9 fF
     - 48.5 fF
     - 53.6 fF
   * - pair source junctions at 0 V
     - 108.3 fF
     - 108.3 fF
     - 68.3 fF
     - 68.3 fF
   * - pair source junctions over the swing
     - 88.8 fF
     - 88.8 fF
     - 51.7 fF
     - 51.7 fF
   * - pair gate overlap and fringe
     - 46.0 fF
     - 46.0 fF
     - 46.0 fF
     - 46.0 fF
   * - pair channel while on (two thirds of Cox W L)
     - 240 fF
     - 240 fF
     - 240 fF
     - 240 fF
   * - switch NMOS drains over the swing (13.7 fF at 0 V)
     - 10.9 fF
     - 10.9 fF
     - 10.4 fF
     - 10.4 fF
   * - switch PMOS drains over the swing
     - 4.9 fF
     - 4.9 fF
     - 5.1 fF
     - 5.1 fF
   * - switch gate-drain overlap
     - 9.7 fF
     - 9.7 fF
     - 9.7 fF
     - 9.7 fF
   * - all but the channel, over the swing
     - 222 fF
     - 241 fF
     - 171 fF
     - 177 fF

The pair's channel is there only while the pair conducts and leaves with
its charge as the source passes cut-off, near 0.5 V, so it is listed
apart. The shared source strips halve the junction area (55.7 to
27.8 um2), while the gate-edge sidewall, 16 fingers of 12 um either way,
stays, so the junctions fall by 42 % over the swing rather than by half.
Without the channel each node carries 27 % less capacitance than before.

The power bench at tt (``signoff sim signoff/estuary_mixer.toml power
--corner tt``, mixer_core extracted, the other blocks on their
schematics) gave the figures below, before on the earlier geometry with
vsh drawn and after on the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at tt
     - Earlier geometry (power_tt_vsh0)
     - Drawn core (power_tt_final)
   * - power_high_mw
     - 9.522 mW
     - 9.561 mW
   * - LO buffer
     - 3.063 mW
     - 3.063 mW
   * - mixer_core
     - 4.390 mW
     - 4.464 mW
   * - bias, with the vsh rail
     - 2.069 mW
     - 2.034 mW
   * - vsh rail alone
     - 1.652 mW
     - 1.618 mW
   * - vsh, source-node swing (lev_vsh0, lev_final)
     - 1.337 V, 0.05 to 0.75 V
     - 1.343 V, 0.05 to 0.96 V

The rail delivers nearly the same charge as before. The switch PMOS, on a
rail of 1.34 V, is still charging its node at the end of the half period,
so with less capacitance each node rises further (0.96 V against 0.75 V)
on about the same charge. mixer_core draws 0.07 mW more because the
replica now holds the drop 19 mV higher (section 7). The power netlist
of this row before the replica was nulled again (run power_tt_row1,
9.507 mW) was copied with the switch PMOS of core and replica narrowed by
a quarter (15 um and 1.43 um), not committed, and read 9.217 mW with the
nodes reaching 0.83 V (run lev_row1_p15), so the capacitance cut becomes
a saving once the switch PMOS or vsh is set for it (failure note 9.11).

6. Resistance of the core and replica paths
===========================================

Sign-off extraction gives capacitance only, so the resistance of the paths
that the core and its replica do not share exactly is checked here by
hand. Any difference between the potentials of the core's and the
replica's sources reaches the drop multiplied by about 13, and the plan
holds it under 0.5 mV.

The sheet and contact resistances at 27 C are the kit's, from the extract
section (typical style) of its Magic technology file
(libs.tech/magic/sky130A.tech under $PDK_ROOT/sky130A), which Magic's
resistance extraction also uses. The first-order temperature coefficients come from the kit's
ngspice resistor models, by the parameter named. Both are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 24 18 18

   * - Layer or cut
     - Resistance at 27 C
     - Coefficient
     - Kit parameter
   * - n diffusion
     - 120 ohm per square
     - 1.42e-3 per K
     - tc1rsn
   * - local interconnect
     - 12.8 ohm per square
     - 0.60e-3 per K
     - tc1rl1
   * - metal 1, metal 2
     - 0.125 ohm per square
     - 3.18e-3, 3.16e-3 per K
     - tc1rm1, tc1rm2
   * - metal 3, metal 4
     - 0.047 ohm per square
     - 3.42e-3 per K
     - tc1rm3, tc1rm4
   * - licon on n diffusion
     - 185 ohm per cut
     - 0.23e-3 per K
     - tc1rcn
   * - mcon
     - 9.3 ohm per cut
     - 1.07e-3 per K
     - tc1rcl1
   * - via 1
     - 4.5 ohm per cut
     - 1.08e-3 per K
     - tc1rvia
   * - via 2, via 3
     - 3.41 ohm per cut
     - 2.37e-3 per K
     - tc1rvia2, tc1rvia3

The resistance of each path is given as the potential of the pair
fingers' sources over the tie point, divided by the path's current. Cut
counts were read from the drawn GDS. A term carried by several strips is
weighted by the current of each: the core's eight source strips carry an
eighth each, its three switch drain strips a third each, and its switch
source strips a sixth (end strips) or a third (inner strips), which
weights a strip's resistance by 10/36. A metal 1 strip fed evenly along
its length and left at one via stack counts a third of its length, as the
fingers' average sees it. The n diffusion of a finger is counted from the
gate edge to the centre of its contact row (0.145 um), as Magic's
resistance extraction counts it. The paths are split below by segment, at
27 C.

.. list-table::
   :header-rows: 1
   :widths: 36 48 16

   * - Segment
     - Drawn
     - Resistance
   * - core, pair source strips
     - 8 strips of 12 um, each 35 licons, 33 mcons, 2 via 1 and 2 via 2
       cuts at its outer end
     - 1.51 ohm
   * - core, risers and collector
     - 8 metal 3 risers of 3.35 by 0.4 um, the bar and the plate
     - 0.10 ohm
   * - core, switch drain strips
     - 3 strips of 6 um, each 17 licons, 16 mcons, 8 via 1 and 7 via 2
       cuts
     - 4.75 ohm
   * - core, switch source strips
     - 4 strips of 6 um, as the drain strips, onto the vss strap
     - 4.05 ohm
   * - replica, pair source strip
     - 1 strip, as a core strip, carrying one finger's current
     - 12.80 ohm
   * - replica, riser and link
     - metal 3 of 6.65 by 0.4 um and 1.72 by 0.4 um, one via 2 cut
     - 4.39 ohm
   * - replica, switch drain strip
     - 1 strip of 2.55 um, 7 licons, 7 mcons, 3 via 1 cuts
     - 36.2 ohm
   * - replica, switch source strip
     - as the drain strip
     - 36.2 ohm
   * - replica, metal 2 to the chain
     - 5.0 by 0.4 um and 4.9 by 0.6 um
     - 2.57 ohm
   * - replica, contact chain
     - 2 via 1, 5 mcons, 6 licons, 0.2 um of n diffusion 1.9 um wide,
       6 licons, 5 mcons, 2 via 1 cuts and the metal 1 of its rows
     - 83.8 ohm
   * - replica, stack and tie
     - 3 via 2 and 3 via 3 cuts, 21.9 um of metal 4 1.4 um wide, 4 via 3
       cuts and the metal 3 stub
     - 4.0 ohm

Grouped by kind, so that kinds of nearly the same coefficient go together,
the two paths compare as given below. The replica column aims at sixteen
times the core's.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Kind
     - Core
     - 16 x core
     - Replica
   * - licon
     - 7.31 ohm
     - 117.0 ohm
     - 119.8 ohm
   * - mcon and via 1
     - 1.02 ohm
     - 16.2 ohm
     - 16.4 ohm
   * - via 2 and via 3
     - 0.51 ohm
     - 8.2 ohm
     - 8.2 ohm
   * - metal 1 and metal 2
     - 0.40 ohm
     - 6.4 ohm
     - 6.0 ohm
   * - metal 3 and metal 4
     - 0.11 ohm
     - 1.7 ohm
     - 1.8 ohm
   * - n diffusion
     - 1.06 ohm
     - 16.9 ohm
     - 27.7 ohm
   * - all
     - 10.41 ohm
     - 166.5 ohm
     - 180.0 ohm

The n diffusion is the one kind the replica holds in excess, because the
chain's licons need 12.6 ohm of diffusion between their rows, for which
the core path has no counterpart. The currents are those of a switch's conduction window at tt:
3.2 mA of device current and 0.9 mA to discharge its source node (the rail
current of run power_tt_final, 0.90 mA for two nodes, over half a period),
4.1 mA in all for a core switch and 0.256 mA for a replica switch. The
paths at the three temperatures of the corners are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 16 20 18

   * - Temperature
     - Core
     - Replica
     - 16 x core
     - Sources, core and replica
     - Replica minus core
   * - -40 C
     - 9.93 ohm
     - 171.4 ohm
     - 158.9 ohm
     - 40.72, 43.92 mV
     - 3.20 mV
   * - 27 C
     - 10.41 ohm
     - 180.0 ohm
     - 166.5 ohm
     - 42.67, 46.13 mV
     - 3.47 mV
   * - 85 C
     - 10.82 ohm
     - 187.5 ohm
     - 173.1 ohm
     - 44.36, 48.05 mV
     - 3.69 mV

From -40 to 85 C the difference moves by 0.49 mV, about 6 mV of drop,
nearly all of it from the replica's excess n diffusion (1.42e-3 per K
against 0.23e-3 for the licons it stands beside). A metal 1 ballast of
the chain's resistance would move it by 3.3 mV more at 85 C.

The resistor network of the netlist that ``signoff extract sweeps/rc.toml
mixer_core`` writes was solved at DC with the same currents, each pair
finger and each switch finger feeding its share at its own terminal, and
each path's potential taken against the tie point with the other path's
current off. It gives 10.63 ohm for the core path (6.46 ohm to the switch
drains and 4.17 ohm from the switch sources to the tie) and 169.1 ohm for
the replica (53.7 and 115.4 ohm), so the replica's sources sit 0.26 mV
below the core's at 27 C for switch A and 0.25 mV for switch B. The hand
count and the network agree on the core path to 0.22 ohm and on the
replica's side of the source node to 0.3 ohm, and part on the replica's
switch source and contact chain, where the hand count is 11 ohm higher.
The chain was sized on the network, as the earlier ballast was, which puts
the hand count 3.5 mV over at 27 C. The resistance record (section 10)
will show which of the two holds. The network is extracted at one
temperature, so the drift above rests on the hand count alone.

The R_CM heads and the load were not redrawn. Their metal paths from the
vdd plane differ by 0.29 mV, which enters the drop directly and is
0.02 mV when referred to the sources (earlier count).

7. Nulling the untrimmed drop
=============================

The replica is nulled on the trim bench with mixer_core extracted
(``signoff sim signoff/estuary_mixer.toml trim --corner CORNER --samples
0``), reading VDD - VCM at code 1000 (trim.cm_drop_untrimmed_v). The runs
made on this core are listed below in order, each with its output folder
under build/runs. All are on the extracted layout, with the switch PMOS
on vsh and the bias block's first-cut regulator on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 16 20

   * - Layout
     - Replica NMOS
     - Stub
     - Drop at tt
     - Run
   * - interdigitated row, metal 1 ballast
     - 2.63 um
     - 5.2 um
     - 0.8807 V
     - trim_tt_row1
   * - contact chain
     - 2.63 um
     - 5.2 um
     - 0.8806 V
     - trim_tt_chain_s5p2
   * - contact chain
     - 2.63 um
     - 12 um
     - 0.8819 V
     - trim_tt_s12
   * - contact chain
     - 2.55 um
     - 12 um
     - 0.9019 V
     - trim_tt_n255_s12
   * - contact chain, rows of 7 and 6 licons
     - 2.55 um
     - 2 um
     - 0.8997 V
     - trim_tt_n255_s2
   * - drawn (rows of 6 licons)
     - 2.55 um
     - 2 um
     - 0.8997 V
     - trim_tt_final

Capacitance-only extraction gives the ballast and the chain the same
drop, as it should. The stub moves the drop by 0.19 mV per um at
2.63 um (5.2 to 12 um) and 0.22 mV per um at 2.55 um (12 to 2 um), where
it moved 2.9 mV per um with the switch PMOS on vdd. The replica NMOS
moves it by 25 mV per 0.1 um (2.63 to 2.55 um with a 12 um stub), that is
1.25 mV for each 5 nm step of the drawing grid. The NMOS width therefore
sets the drop and the stub trims it: when the bias regulator changes, a
step of the NMOS width and then the stub, within 0.2 mV per um, null it
again.

The drawn core reads the untrimmed drop given below at the three corners
(runs trim_tt_final, trim_ss_cold_final and trim_ff_hot_final under
build/runs), with the code that the search finds at 27 C and 1.8 V and
the drop held at the corner with that code.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - untrimmed, code 1000
     - 0.8997 V
     - 0.8872 V
     - 0.8812 V
   * - code found
     - 1000
     - 1000
     - 1000
   * - held, high mode
     - 0.8996 V
     - 0.8870 V
     - 0.8809 V
   * - held, low mode
     - 0.8990 V
     - 0.8864 V
     - 0.8803 V

Both corners sit under tt, ss_cold by 12.5 mV and ff_hot by 18.5 mV,
where the earlier core with the switch PMOS on vdd read 0.901, 0.905 and
0.890 V. The start-up bench allows 20 mV at every corner, so ff_hot has
1.5 mV left, and the mismatch record has less room at 0.86 V than before.
The nulling of the earlier layouts, with unshared source strips and the
metal 1 ballast, is recorded in failure notes 9.3, 9.6 and 9.8.

8. Sign-off result
==================

``signoff run signoff/mixer_core.toml`` ended SIGNOFF PASS on the drawn
core: zero DRC errors in both decks, an LVS match, extraction, and the
planted layout fault caught by LVS (if_p short of the MB1 fingers). The
gain bench of that run, with this cell extracted (capacitance only), the
other blocks on their schematics and the switch PMOS on vsh, gave the
figures below. The earlier core, with its switch PMOS on vdd, read 25.37,
26.51 and 23.77 dB.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - High-mode gain, at least 14 dB
     - 24.86 dB
     - 25.89 dB
     - 23.10 dB
   * - Gain step (printed)
     - 8.22 dB
     - 7.95 dB
     - 8.21 dB
   * - Drop at code 1000 (printed)
     - 0.9008 V
     - 0.8882 V
     - 0.8826 V

9. Departures from the plan
===========================

The drawing departs from the plan in these points. The two switch
inverters stand above and below the pair row rather than side by side
beneath it, so that each source net leaves the row on its own side
without crossing the other, and each replica switch is tied to its own
core switch's strap, at one point on each. The replica's ties carry a
contact chain on n diffusion, which the plan did not foresee, because the
core switch's shared strips give it fewer contacts per unit of current
than the replica's single fingers have. The source nodes' wiring is
53.6 and 53.4 fF against the 25 fF budget, because the fingers' own
strips hold about 43 fF of it (section 5). The untrimmed drop is nulled
by the replica NMOS width, with the stub as a fine trim, since the stub
moves the drop by only 0.2 mV per um with the switch PMOS on vsh
(section 7). The source-node stub is a metal 1 plate, since a metal 3
line moved the drop too little at the first size freeze (failure note
9.3). Each PMOS source is four rows of 10 fingers, since one row of 40
was wider than the block. The replica's drain filter stands at the
right-hand edge, and the mode inverter beside the R_D switch.

10. Resistance record
=====================

The record below ran on the earlier layout, with units of two fingers
around a shared drain, the metal 1 ballast and the switch PMOS on vdd. It
has not been run on the drawn core.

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
