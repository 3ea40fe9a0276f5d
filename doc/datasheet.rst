=======================================
estuary-mixer datasheet
=======================================

1. Description
==============

Estuary-mixer is a double-balanced switched-transconductor downconversion
mixer for the 2.4 GHz ZigBee receiver of a low-power radio chip, on SKY130
with 1.8 V devices only. It converts 2.405 to 2.480 GHz to a 2.5 MHz low IF
with 24.9 dB of conversion gain at typical, has two gain modes 8 dB apart,
and holds its output common mode 0.9 V below VDD with a 4-bit production
trim.

The RF is stepped up by an L-match onto the gates of two NMOS differential
pairs. Each pair has its common source switched to ground by a CMOS
inverter driven from the LO, so one pair conducts in each LO half period
and the crossed drains commutate the IF current. Source switching needs no
stacked switching quad, so the output keeps its swing at 1.62 V. The
switch PMOS lift each source node from an internal rail vsh, which a
regulator in the bias block sets so that the node stops a little over the
pairs' gate bias rather than near VDD, since the charge that lifts it
comes from VDD at every LO period. A PMOS
current source in parallel with a poly resistor loads each output, and a
switched differential resistor sets the low-gain mode. A replica loop
around a one-eighth copy of the half-circuit, drawn beside the pairs with
its fingers' sources on the core's own source nodes, sets the gate bias, so every current tracks the load resistor and
the drop VDD - VCM is a resistor ratio times the 0.45 V reference.

::

  rf_p, rf_n --> [rf_input] -- gate_p, gate_n --> [mixer_core] --> if_p, if_n
                  L-match      (centre tap vb)      core: pairs A, B, switches
                  200 R term                        load: R_CM, PMOS, R_D, trim sink
                      ^                             replica: fingers on src_a, src_b
                      vb                              ^       ^     |   ^
                      |                         drv_p, drv_n  vsh   rdf vbp, vbn, mode, trim
                      |                               |       |     |   |
  vref --> [bias] ----+-------------------------------|-------+     |   |
            OTA 1, Rrep, OTA 2 <----------------------|-------------+   |
            vsh rail: reference finger, amplifier,    |                 |
            pass PMOS, 17.6 pF ---- vbp, vbn ---------|-----------------+
                                                      |
  lo_p, lo_n --> [lo_buffer] -------------------------+

2. Pins
=======

The IP has the following pins. Digital pins are static CMOS levels referred
to vdd and vss.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - rf_p, rf_n
     - input
     - RF port, 50 ohm differential, from a source that floats in common mode
   * - lo_p, lo_n
     - input
     - LO, 2.4 GHz differential, 0.3 V peak per side from 50 ohm, AC coupled inside
   * - if_p, if_n
     - output
     - IF output, VCM = VDD - 0.9 V, for a 0.5 pF next stage per side
   * - vref
     - input
     - 0.45 V reference
   * - mode
     - input
     - gain mode, 1 = high gain
   * - trim3..trim0
     - input
     - common-mode trim code, binary, 1000 at mid scale
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, 0 V

rf_p and rf_n sit at vb through the termination, so the source must have
no DC path and no large capacitance to ground. Returned to ground through
100 pF DC blocks, the mixer fails start-up at ss_cold: the start-up bench
so changed, with the core extracted, had not settled 14 us after the
ramp. That run is not one of the project's benches and was not repeated
for this datasheet.

3. Operating conditions
=======================

The figures of this datasheet hold over the conditions below. The three
sign-off corners combine them as tt (tt, 1.8 V, 27 C, typical passives),
ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.98 V, 85 C, resistors and capacitors low).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - RF frequency
     - 2.405 GHz
     -
     - 2.480 GHz
   * - LO amplitude, peak per side
     - 0.15 V
     - 0.3 V
     - 0.6 V
   * - IF load per side
     -
     - 0.5 pF
     -

The LO range is the range that was run. In the LO sweep of ``make sweeps``
(long sweeps record, section 2, transistors, core extracted, run on the
core before the source-node rail and not run again on this one) the high-mode
gain stays within 0.18 dB of its value at 0.3 V from 0.15 to 0.6 V peak per
side at tt, ss_cold and ff_hot, and within 0.12 dB at 0.15 V with the LO at
2.4025 and 2.4775 GHz. On this core the lo_level row holds 0.15 V against
0.3 V within 0.09, 0.27 and 0.35 dB at tt, ss_cold and ff_hot (sign-off
run), and ``make crossings-lo`` read 0.04 to 0.19 dB at the five
crossings (crossing corners record, section 5). No level under 0.15 V or over 0.6 V is
stated, and 0.6 V was not run at the crossings.

4. Specification
================

Every figure in the table below comes from the ``signoff run
signoff/estuary_mixer.toml`` of ``.ci/run`` on a clean clone of commit
6054e17, whose circuit is this release's, with mixer_core drawn and
extracted (capacitance only) and rf_input, lo_buffer and bias on the
schematic. The minimum and maximum are taken over the three sign-off corners, and typical
is tt. The model rows come from the model bench of the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 14

   * - Parameter
     - Limit
     - Minimum
     - Typical
     - Maximum
     - Source
   * - High-mode conversion gain
     - at least 14 dB
     - 23.06 dB
     - 24.92 dB
     - 26.39 dB
     - transistors
   * - Gain step, low to high mode
     - 6 to 10 dB
     - 8.00 dB
     - 8.22 dB
     - 8.22 dB
     - transistors
   * - VDD - VCM after trim, both modes
     - 0.86 to 0.94 V
     - 0.893 V
     - 0.905 V
     - 0.905 V
     - transistors
   * - VDD - VCM after trim, mismatch samples
     - 0.86 to 0.94 V
     - 0.883 V
     -
     - 0.914 V
     - transistors, 8 samples at tt over -40 and 85 C, 1.62 and 1.98 V
   * - Worst S11, 2.405 to 2.480 GHz
     - at most -10 dB
     - -25.2 dB
     - -23.2 dB
     - -15.8 dB
     - transistors
   * - Low-mode IIP3 per tone
     - at least -10 dBm
     - -0.48 dBm
     - 0.78 dBm
     - 2.07 dBm
     - model
   * - SSB noise figure, high mode
     - at most 18 dB
     - 12.26 dB
     - 13.71 dB
     - 14.97 dB
     - estimate from .noise at the switch states
   * - Total power, high and low mode
     - at most 12 mW
     - 
     - 9.59 mW
     - 
     - transistors, tt only
   * - 2.4025 GHz tone into the 2.5 MHz IF
     - at least 14 dB
     - 
     - 24.91 dB
     - 
     - transistors, tt only
   * - Model gain minus transistor gain
     - within 1 dB
     - -0.51 dB
     - -0.33 dB
     - -0.22 dB
     - model against transistors
   * - Smallest phase margin
     - at least 45 deg
     - 66.9 deg
     - 67.2 deg
     - 69.5 deg
     - transistors
   * - Start-up after a 1 us supply ramp
     - at most 10 us
     - 1.36 us
     - 1.40 us
     - 2.28 us
     - transistors

The high-mode gain exceeds the 18 dB stretch goal at every corner. The
noise figure meets the 14 dB stretch goal at tt and ss_cold and misses it
at ff_hot (14.97 dB). The low-mode IIP3 on transistors was -2.16 dBm per
tone at ss_cold on the core before the rail, 1.85 dB under the model's
-0.31 dBm of that core (section 7). The power at tt is split by block
below (power bench of the same run); the rail's share is the current into
mixer_core's vsh times VDD, and its reference, amplifier and minimum load
are the rest of the bias block.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - tt
     - ss_cold
     - ff_hot
   * - LO buffer
     - 2.95 mW
     - 1.75 mW
     - 4.87 mW
   * - mixer_core, from VDD
     - 4.48 mW
     - 3.58 mW
     - 5.58 mW
   * - bias, with the vsh rail
     - 2.16 mW
     - 1.99 mW
     - 2.32 mW
   * - of which the vsh rail's share
     - 1.71 mW
     - 1.65 mW
     - 1.74 mW
   * - total, high mode
     - 9.59 mW
     - 7.32 mW
     - 12.77 mW
   * - vsh
     - 1.358 V
     - 1.525 V
     - 1.220 V
   * - source-node high level over vb, lowest period
     - 0.256 V
     - 0.271 V
     - 0.226 V
   * - source-node low level, highest period
     - 0.052 V
     - 0.049 V
     - 0.054 V

The power row is stated at tt only; ff_hot, at 1.98 V, draws more.

5. Output common mode
=====================

The drop VDD - VCM at the mid-scale code 1000 and after the trim search is
given below (trim bench of the sign-off run of section 4). The search keeps the code
whose drop is nearest 0.9 V at 27 C and 1.8 V, and that code is held at the
corner's own supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Drop
     - tt
     - ss_cold
     - ff_hot
   * - Untrimmed, code 1000
     - 0.906 V
     - 0.908 V
     - 0.893 V
   * - Trimmed, high mode
     - 0.905 V
     - 0.897 V
     - 0.894 V
   * - Trimmed, low mode
     - 0.905 V
     - 0.897 V
     - 0.893 V

Mismatch moves the untrimmed drop and the trim takes it back. In the
sign-off run 8 samples at tt, each held over -40 and 85 C and 1.62 and
1.98 V, spread from 0.897 to 0.970 V untrimmed and stay within 0.883 to
0.914 V trimmed, 23 mV inside the window at its nearest. The longer record
``make mismatch`` (mismatch run record) gives the following, all from
transistors with the core extracted. None of its sets ran on this core:
the ff_hot set ran on the 12 um core with its switch PMOS on VDD, and the
ss_cold and tt sets on the landed core with 9 um pair fingers and the
replica in the bias block. The record on this core follows with the next
work.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Set
     - Untrimmed
     - Trimmed
     - Samples
   * - ss_cold, four supply and temperature points
     - 0.851 to 0.970 V
     - 0.877 to 0.922 V
     - 30
   * - ff_hot, four supply and temperature points
     - 0.837 to 0.961 V
     - 0.868 to 0.926 V
     - 30
   * - tt, 27 C and 1.8 V
     - 0.851 to 0.957 V
     - 0.894 to 0.910 V
     - 60

The tt set holds 60 samples, not 100, for lack of CPU time.

The drop against every code is shown below at 27 C and 1.8 V, from the trim
search on transistors and from the model (``make sweeps``, run on the core
before the source-node rail and not run again on this one; the model bench
of the sign-off run steps 14.4, 12.9 and 14.9 mV a code at tt, ss_cold and
ff_hot on this core). The model moves
the mid-scale drop of its own transistor run by the common-mode impedance
times each code's sink current.

.. image:: drop_vs_code.png

6. Model against transistors
============================

The model of the model/ package gives the conversion gain as (2/pi) times
the RF step-up times gm Zout times the commutation factor. Each term is
simulated by the model bench at the corner itself:

* the step-up, differential gate voltage over the incident port voltage, and
  gm Zout, from an .ac of rf_input and mixer_core with the switches held,
  at the gate bias and output common mode read with the LO running;
* the commutation factor, the first Fourier coefficient of the core's
  differential drain current with a 20 mV gate step, in a 30 ns transient
  with the LO buffer and the switch inverters running and the IF held,
  normalised to the held-switch currents so that an ideal square window
  gives exactly 1;
* the transistor gain, from the same deck as the gain bench.

The factors and the agreement are given below (model bench of the sign-off
run of section 4, one run per corner, core extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Step-up
     - 1.821
     - 1.864
     - 1.736
   * - gm Zout, high mode
     - 15.05
     - 17.34
     - 12.92
   * - gm Zout, low mode
     - 5.90
     - 7.13
     - 5.00
   * - Commutation factor
     - 0.971
     - 0.956
     - 0.971
   * - Model gain, high mode
     - 24.58 dB
     - 25.87 dB
     - 22.83 dB
   * - Transistor gain, high mode
     - 24.92 dB
     - 26.39 dB
     - 23.06 dB
   * - Model minus transistors
     - -0.33 dB
     - -0.51 dB
     - -0.22 dB
   * - Model gain step
     - 8.14 dB
     - 7.72 dB
     - 8.24 dB
   * - Transistor gain step
     - 8.22 dB
     - 8.00 dB
     - 8.21 dB

The model reads 0.2 to 0.5 dB under the transistors, and its step is
0.28 dB smaller at ss_cold and within 0.1 dB at tt and ff_hot. Two effects that the held
deck leaves out were measured at tt on the extracted netlist of the
earlier 18 um core, which read 0.93 dB under the transistors (edited
copies of its model decks, not committed, and not repeated on this core).
The source nodes kick the gates through the L-match, which raised the
gate bias by 10 mV and the commutation factor from 0.905 to 0.916 with
the gates fed through rf_input, and with the LO running the differential
output resistance in high mode read 1786 ohm against 1710 ohm held. With
the 12 um fingers the gap fell from 0.82 to 1.10 dB to 0.50 to 0.71 dB,
and with the switch PMOS on the rail to 0.22 to 0.51 dB; the model keeps
its held-switch terms. With the output left to
settle at the held operating point, the pair pulled the IF about 0.3 V
lower at ss_cold, and the model read 2.15 dB low there (failure notes,
section 8).

The low-mode IIP3 of the model comes from gm and gm3 of a DC sweep of each
conducting pair, with the switch held on, the gates at the running gate
bias and the IF held at its running common mode. The odd part of the swept
current is fitted over plus and minus 50 mV. The gate intercept is
sqrt(4/3 gm/gm3), of the weaker pair, and it is referred to the port by
the step-up at 2.403 GHz. The load's own non-linearity is not included.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gate intercept, differential peak
     - 0.630 V
     - 0.558 V
     - 0.697 V
   * - Low-mode IIP3 per tone
     - 0.78 dBm
     - -0.48 dBm
     - 2.07 dBm

7. Linearity on transistors
===========================

``make twotone`` drives the whole mixer in low mode with two tones at
2.4025 and 2.4035 GHz, the LO at 2.4 GHz, and reads the IF over one whole
2 us common period (two-tone record, transistors, core extracted). At
ss_cold, where the model's IIP3 is lowest, the record was made on the 12 um
core with its switch PMOS on VDD (two-tone record at ss_cold): -2.16 dBm
per tone, with the IM3 products rising 29.3 dB over a 10 dB step, 1.85 dB
under that core's model figure of -0.31 dBm; the model reads -0.48 dBm on
this core. The tt record below was made on the landed core with 9 um pair
fingers, before the LO buffer was resized. Neither was run again on this
core.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Level per tone
     - IF at 2.5 / 3.5 MHz
     - IM3 at 1.5 / 4.5 MHz
     - Gain
   * - -30 dBm
     - 60.34 / 60.30 mV
     - 0.0591 / 0.0583 mV
     - 15.61 dB
   * - -20 dBm
     - 186.1 / 185.9 mV
     - 1.747 / 1.743 mV
     - 15.39 dB

Over the 10 dB step the fundamentals rise by 9.78 dB and the IM3 products
by 29.4 and 29.5 dB, as a third-order product should. The intercept of a
slope-1 line through the fundamentals and a slope-3 line through the
products is compared below with the model's (section 6).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Source
     - Low-mode IIP3 per tone, tt
     - Run
   * - Transistors, two-tone, -30 dBm level alone
     - 0.09 dBm
     - make twotone, build/twotone/m30
   * - Transistors, two-tone, -20 dBm level alone
     - 0.27 dBm
     - make twotone, build/twotone/m20
   * - Transistors, two-tone, both levels
     - 0.18 dBm
     - make twotone
   * - Model, gm and gm3 of the DC sweeps
     - 1.74 dBm
     - make sweeps, model bench, build/sweeps/model_tt

The model reads 1.56 dB above the transistors, inside 3 dB. The model
takes only the pair's own curvature over plus and minus 50 mV of gate
drive; the load's non-linearity and the effect of finite switching
edges are not in it, and no run was made here to part the 1.56 dB between
them. Both figures are over 10 dB above the specification's -10 dBm.

.. image:: twotone_im3.png

8. Frequency response
=====================

The conversion gain across the band is flat within 0.04 dB at tt
(``make sweeps``, tone runs with the LO 2.5 MHz below the RF, transistors,
core extracted). Every record of this section ran on the core before the
source-node rail and was not run again on this one; on this core the
lo_level and s11 rows of the sign-off run and the crossings stand for
them (sections 3 and 4).

.. image:: gain_vs_frequency.png

High-mode gain against the LO amplitude is given below (same record, RF
2.4025 GHz, LO running at its level from the start).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - LO peak per side
     - 0.15 V
     - 0.20 V
     - 0.30 V
     - 0.45 V
     - 0.60 V
   * - tt
     - 25.45 dB
     - 25.43 dB
     - 25.36 dB
     - 25.31 dB
     - 25.29 dB
   * - ss_cold
     - 26.63 dB
     - 26.68 dB
     - 26.51 dB
     - 26.42 dB
     - 26.41 dB
   * - ff_hot
     - 23.73 dB
     - 23.77 dB
     - 23.76 dB
     - 23.74 dB
     - 23.73 dB

S11 across the band at the three corners is shown below, the worse of the
two switch states at each frequency (``make sweeps``, s11 runs, transistors,
core extracted). The worst points are -23.6 dB at tt, -16.0 dB at ss_cold
and -24.8 dB at ff_hot.

.. image:: s11.png

9. Noise
========

ngspice has no periodic noise analysis, so the noise figure is an estimate
from .noise at the two switch states. The RF group (source, termination,
inductor loss, core channel noise) is referred to the gates at 2.44 GHz and
counted in the signal and image bands, with the core's white channel noise
multiplied by pi^2/8 for folding. The IF group is read at 2.5 MHz, and each
core device's flicker noise is weighted by 1/4. The signal and the RF group
pass through 2/pi times the commutation factor, which the noise bench
measures on a copy of mixer_core running behind its own LO buffer for
60 ns, normalised to the held-switch currents as in section 6 and bounded
at 1, the square window's (failure note 6.2). The shares of the output
noise are given below (model bench of the sign-off run, the same estimate
as the noise bench).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Share of output noise
     - tt
     - ss_cold
     - ff_hot
   * - Core white channel noise, folded
     - 67.3 %
     - 63.8 %
     - 69.3 %
   * - RF group (source, termination, inductor loss)
     - 18.5 %
     - 21.8 %
     - 16.3 %
   * - IF group (load, sink, bias)
     - 12.0 %
     - 12.3 %
     - 11.9 %
   * - Core flicker noise
     - 2.2 %
     - 2.1 %
     - 2.4 %
   * - Commutation factor (noise bench)
     - 0.973
     - 0.952
     - 0.972
   * - SSB noise figure
     - 13.71 dB
     - 12.26 dB
     - 14.97 dB

The picture below is drawn by ``make plots`` from the model runs of
``make sweeps``, which ran on the core before the source-node rail and
were not run again on this one; the table above is this core's.

.. image:: noise_contributors.png

10. Layout
==========

mixer_core is drawn by one Magic Tcl script from the kit's device
generators (layout description, section 1). It holds the pairs and their
switches, the load and trim sink, and the replica beside the pair row,
whose fingers take their sources from the core's source nodes. The switch
PMOS stand in wells of their own on the rail vsh. Its area is 19597 um2.
The extracted wiring capacitance against the plan's parasitic budget is
given below, summed from the capacitors of the extracted netlist of the
sign-off run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Net
     - Extracted
     - Budget
   * - src_a, src_b
     - 58.7, 58.8 fF
     - at most 25 fF, equal within 2 %
   * - gate_p, gate_n
     - 34.3, 34.2 fF
     - at most 25 fF, equal within 2 %
   * - drv_p, drv_n
     - 7.0, 7.0 fF
     - at most 15 fF
   * - if_p, if_n
     - 166.2, 162.6 fF
     - at most 30 fF

The source nodes, gates and outputs exceed their budgets, and every figure
of this datasheet includes them. The two source nodes differ by 0.2 %.
Of each output's wiring, about 69 fF goes to vss, 24 fF to vdd, 15 fF
to the other output and 14 fF to each source node. The extraction is capacitance only. The
replica shares the core's source nodes, switches and vss return, and the
difference that remains inside a source strip is counted by hand and on
the resistance network in the layout description, section 6; one gain run
with resistance extracted is in section 10 of that description.

.. image:: mixer_core_layout.png

11. Sign-off status
===================

Both configurations were run by ``.ci/run`` on a clean clone with an empty
HOME, on commit 6054e17, whose circuit is this release's, and then on this
release (README, section 2), as given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Configuration
     - Result
   * - signoff/mixer_core.toml
     - SIGNOFF PASS. Zero DRC errors in the KLayout deck and Magic's rules,
       an LVS match, high-mode gain of 23.06 to 26.39 dB on the extracted
       core, and the planted layout fault (the drains of one pair device on
       the wrong output) caught by LVS. Area 19597 um2.
   * - signoff/estuary_mixer.toml
     - On commit 6054e17 every specification and project row was met at
       every corner, but the OTA 2 fault was not counted as caught: the
       noise post stopped without a figure at two corners (failure note
       6.7). With the fault moved to the gain row (commit 9b75e59) the
       run ended SIGNOFF PASS, with every figure the same, and both
       circuit faults and the rail fault caught.

The planted faults are patches in tests/faults/ that the check applies to
a copy of the project, one row each, as given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Fault
     - Row
     - What it moves
   * - OTA 2 inputs swapped, so the replica loop has positive feedback
     - gain_high
     - vb is lost and the high-mode gain reads -94, -137 and -66 dB at
       tt, ss_cold and ff_hot
   * - The rail amplifier's inputs swapped, so the vsh loop has positive
       feedback
     - phase_margin
     - the stability bench finds the rail loop with no unity-gain
       crossing and prints no phase margin at any corner, which fails the
       row
   * - Termination resistors drawn at ten times their length
     - s11
     - the termination no longer matches the port, so S11 rises over
       -10 dB, and the model's step-up and IIP3 move with it
   * - Drains of one pair device on the wrong output, in the layout
     - lvs
     - the extracted core no longer matches its schematic

The stretch rows gate nothing. The high-mode gain exceeds 18 dB at every
corner, and the noise estimate meets 14 dB at tt (13.71 dB) and ss_cold
(12.26 dB) and misses it at ff_hot (14.97 dB). The extraction is
capacitance only, so gate and strap resistance are not simulated in
sign-off; the one resistance-extracted run is in the layout description,
section 10.
