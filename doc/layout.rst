=====================
Layout of mixer_core
=====================

mixer_core holds the two switched NMOS pairs, their source switch
inverters, the load with its gain-mode resistor and trim sink, and the IF
filter capacitors. It is drawn by layout/mixer_core.tcl, which places the
kit's Magic device generators by coordinates and joins them with straight
wires. ``make layout`` writes build/gds/mixer_core.gds, and ``make
layout-png`` draws doc/mixer_core_layout.png from it. The cell measures
9359 um2.

.. image:: mixer_core_layout.png
   :width: 300

1. Floorplan
============

The rows run from the RF side at the top to the IF side at the bottom, as
listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Row
     - Contents
     - Matching
   * - 1
     - gate_p and gate_n straps on metal 2, above and below the pairs
     - every finger's gate is contacted at both ends, from both straps
   * - 2
     - pairs A and B, 16 units of two 9 / 0.25 um fingers around a shared
       drain, with a dummy unit at each end tied to vss
     - units in the order A1 B1 B2 A2 A2 B2 B1 A1 A1 B1 B2 A2 A2 B2 B1
       A1, so MA1, MA2, MB1 and MB2 share one centroid
   * - 3
     - source switch inverters A and B
     - mirror images about the block's axis, src_a and src_b straps of
       equal length and width
   * - 4
     - PMOS sources, mode inverter, R_CM, R_D halves and the R_D switch
     - left and right halves mirrored about the output axis
   * - 5
     - trim sink, bits 3 to 0, positive and negative sides
     - columns P3 N3 N2 P2 P1 N1 N0 P0
   * - 6
     - IF filter MIMs, 22 x 22 um, one for each output
     - mirrored

Every port is labelled on metal in the top cell, and so are the inner nets
src_a and src_b, which the noise and start-up benches probe.

2. Departures from the plan
===========================

The drawing departs from the plan's floorplan in four points. The trim
sink interleaves its positive and negative sides bit by bit, but each bit
is one multi-finger device over one resistor rather than a row of unit
devices. The resistors have no dummy ends, because the kit's res_high_po
generator draws none. Each PMOS source is two devices of 12 fingers side by
side, since one row of 24 was wider than the block. The mode inverter's
NMOS reaches vss through a metal 4 line to the bottom-plate strip of the
left filter capacitor, because LVS needs a metal path to vss there and the
other NMOS rings reach vss only through the substrate.

3. Checks and parasitics
========================

``signoff run signoff/mixer_core.toml`` judges the drawn cell. It gave
SIGNOFF PASS with zero errors in the kit's KLayout DRC deck and in Magic's
full rules, an LVS match against design/mixer_core.spice, the high-mode
gain of the whole mixer with this cell extracted (23.7 dB at tt, 25.0 dB at
ss_cold, 22.0 dB at ff_hot) and the planted layout fault caught.

The wiring capacitance of the nets that the plan budgets is given below.
The figures are the sums of the capacitors in the netlist that
``signoff extract signoff/mixer_core.toml mixer_core`` writes, with the
devices' own capacitance left to their models.

.. list-table::
   :header-rows: 1
   :widths: 22 26 34 18

   * - Net
     - Extracted
     - Budget
     - Met
   * - src_a, src_b
     - 62.0 and 61.4 fF
     - at most 25 fF, equal within 2 %
     - equal, not size
   * - gate_p, gate_n
     - 32.9 and 32.3 fF
     - at most 25 fF, equal within 2 %
     - equal, not size
   * - drv_p, drv_n
     - 8.0 and 8.0 fF
     - at most 15 fF
     - yes
   * - if_p, if_n
     - 121.8 and 123.7 fF
     - at most 30 fF
     - no

The budget is missed on three pairs of nets, and the sign-off rows are met
with these loads in place. Each output includes 43 fF that Magic extracts
between the plates of its filter MIM, next to the 1 pF of the capacitor
itself, and about 78 fF of wiring from the pairs down to the load and the
filter. The source nodes carry the pairs' own metal 1 and local
interconnect strips at 0.54 um pitch, with 14 fF to each output and 11 fF
to the other source node; halving the metal 2 bands removed only 8 fF. The
larger source-node load is copied into the replica at 1/16 (five of the
kit's 0.83 fF metal 1 / metal 2 finger capacitors per node, 4.1 fF, in
design/bias.spice), which nulls the untrimmed offset at tt, and the larger
gate load lowers the L-match's resonance, which leaves S11 at -15.6 dB at
ss_cold.

The extraction gives capacitance only. The gate resistance of the 9 um
fingers, contacted at both ends, and the resistance of the straps are not
simulated.

4. Resistance record
====================

``make rc`` runs the gain and trim benches at tt, ss_cold and ff_hot with
mixer_core extracted with resistance as well as capacitance
(sweeps/rc.toml), beside the same benches with capacitance only, and
writes the differences here. It has not been run on this layout. In the
review of the landed IP, a gain run of this layout with resistance
extracted, outside the project's records, read 0.608 V of drop at code
1000 against 0.899 V with capacitance only at tt, 21.28 dB of high-mode
gain and a 3.69 dB step, with the switch sources 22 to 27 ohm from the vss
label, so this layout is not expected to stay within 20 mV and 0.5 dB.
