==============================
Design review of the plan
==============================

The plan was reviewed twice before it was built, and once more before the
core was drawn. After the specification was met, the landed IP was read
again as a whole, and the plan of the work beyond the specification was
reviewed before that work started. Each finding below gives the failing
case as the review stated it, its severity, the fix taken in the circuit or
benches, and the test or run that covers it. Findings R1 to R10 come from
the first review, S1 to S3 from the second, N1 to N5 from the review of the
drawn-core phase, L1 to L8 from the review of the landed IP and P1 to P5
from the review of the plan beyond the specification. Where a simulation
has checked a finding, the result is given with its bench and corner.

1. Findings of the first review
===============================

The first review found the following faults, each with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A static replica misses the conduction gap at each LO edge, so the
       core runs 86 to 137 uA per side below it (185 mV of drop at tt).
     - Blocks row 3
     - The replica pairs are switched by drv_p and drv_n through their own
       switch inverters. With the real LO buffer and the core extracted,
       the untrimmed drop at code 1000 is 0.899 V at tt, 0.901 V at
       ss_cold and 0.901 V at ff_hot (trim bench), after the fixes of
       failure notes 4.3, 4.6, 7.2 and 7.4.
     - trim bench at every corner and in the mismatch rows
   * - R2
     - A replica switch scaled with the device and not with the pair leaves
       the core 15 % below the replica.
     - Blocks row 3
     - Every replica device is scaled to the current it carries. The
       replica switch is 1/16 of the core switch, widened from 2.25 to
       2.37 um for the drain junction of its single finger.
     - cm_untrimmed figure of the trim bench
   * - R3
     - Core flicker noise lands directly at the IF, giving an SSB noise
       figure of 17.9 to 21.3 dB with nfet_01v8.
     - Blocks row 6
     - Core pairs of nfet_01v8_lvt, a low-gm PMOS load at L = 1 um, a
       degenerated trim sink, and flicker weighted by 1/4 in the estimate.
       Core flicker is 2.6 % of the output noise and the estimate is
       14.47 dB at tt and 15.78 dB at ff_hot (noise bench, extracted
       core).
     - noise bench at every corner, tests/test_noise_post.py
   * - R4
     - The switch-inverter power was under-budgeted, 11.0 mW at L = 0.30 um.
     - Degrades margin on row 7
     - Core L = 0.25 um, switch PMOS sized only for turn-off, and the power
       bench prints each block's share. Total 9.44 mW at tt, of which
       mixer_core draws 5.89 mW (power bench, extracted core).
     - power_high and power_low
   * - R5
     - The R_D switch has only 0.9 V of gate drive, so a standard 3 um
       switch gives a 4.2 dB step at ss_cold.
     - Blocks row 2
     - nfet_01v8_lvt switch of 90 / 0.15, its on-resistance counted in
       R_D. The step is 8.03 dB at tt, 7.83 dB at ss_cold and 8.04 dB at
       ff_hot (gain bench, extracted core).
     - gain_step at every corner
   * - R6
     - The self-biased LO inverter has no overdrive at ss_cold with
       standard devices.
     - Likely blocks rows 1 and 3
     - Both LO inverters are lvt. drv swings 0.00 to 1.59 V at ss_cold
       (gain bench, extracted core), within 10 % of both rails.
     - gain bench prints drv_min_v and drv_max_v at every corner
   * - R7
     - The OTA input pairs are out of range at the corners.
     - Blocks every row if a loop leaves its range
     - Chosen by DC sweeps at ss_cold and ff_hot. OTA 1 has a standard PMOS
       pair at L = 0.5 um and OTA 2 an lvt PMOS pair; see the failure notes
       4.1 and 4.2. The smallest phase margin is 69.8 degrees at the
       corners and 65.5 degrees at the crossings.
     - stability and startup at every corner
   * - R8
     - A model that takes the commutation from drv reads up to 1 dB high.
     - Degrades margin on model_gain
     - The commutation factor is the first Fourier coefficient of the
       core's differential drain current in a transient with the LO buffer
       and the switch inverters running, normalised to the held-switch
       currents. It reads 0.997, 0.950 and 1.013 at tt, ss_cold and ff_hot.
     - model_gain at every corner, and the square-window and overlap tests
       in tests/test_model.py
   * - R9
     - A binary trim search stops one step below target.
     - Blocks the mismatch rows of row 3
     - The trim bench steps through all 16 codes and keeps the code whose
       drop is nearest 0.9 V.
     - trim bench, tests/test_trim.py with values in both orders
   * - R10
     - A start-up bench that times each node to its own final value passes
       a dead loop.
     - Degrades the start-up row to no check
     - The end state is judged against the intended operating point, the
       LO is switched on after the ramp, and a run that has not settled 1 us
       before its end prints no figure. Settling takes 1.28 to 2.14 us
       (startup bench, extracted core). Swapped OTA 2 inputs are planted
       as a fault and leave vb dead; the start-up run then prints no
       figure, and the fault is aimed at the noise bench, whose estimate
       reads 107 to 130 dB, because a start-up run takes 12 minutes.
     - startup at every corner; the fault entry of
       signoff/estuary_mixer.toml

2. Findings of the second review
================================

The second review worked three more cases through the plan. Each was
simulated as stated below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - OTA 2 with an NMOS pair cannot drive vb low enough at 1.98 V, so the
       common mode leaves its window at ff_hot and at tt, 85 C, 1.98 V.
     - Blocks row 3 at the hot corners
     - Held. In this kit vb is 0.61 to 0.80 V rather than 0.5 V, yet the
       NMOS pair's output range starts at 0.71 V at ff_hot and its output
       device keeps only 0.06 to 0.16 V, so the replica drain settles 10 to
       20 mV low. OTA 2 has a pfet_01v8_lvt pair with an NMOS mirror, whose
       range is 0.42 to 1.16 V at ff_hot.
     - ota2_error row of this project's configuration, at every corner
   * - S2
     - A noise bench that simulates the source at the corner temperature
       passes ff_hot when it should fail (a true 18.8 dB reads 17.9 dB).
     - Blocks row 6
     - Held. The RF source resistors are held at 290 K at every corner, and
       the estimator fails unless the source density equals 4 k 290 K
       (50 ohm) times the port-to-gate transfer within 2 %. With the source
       left at 358 K the first cut read 17.59 dB at ff_hot instead of 18.48.
     - noise_source_290k row of this project's configuration, and the hot
       case in tests/test_noise_post.py
   * - S3
     - A start-up bench that checks only I_ref, the replica drain and the
       output common mode passes an LO buffer that has not started.
     - Degrades the start-up row
     - Held. The start-up bench also requires both inverter-1 bias nodes to
       settle within 10 mV and both source nodes to reach below 0.1 V and
       above VDD/2 in every LO period after the LO is on.
     - startup at every corner

3. Findings of the review before drawing
========================================

The third review worked five cases through the plan for the wider noise
margin, the drawn and extracted core and the model. Each is listed below
with what was done. Figures marked extracted come from the sign-off run of
signoff/estuary_mixer.toml with mixer_core drawn and extracted, the other
blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - The noise estimator and the start-up observers find core devices,
       load resistors and source nodes by hierarchical names, which the
       flat extracted netlist does not have.
     - Blocks rows 6 and start-up
     - Held. The estimator reads the netlist that was simulated and finds
       the core devices by their gate, source and drain nets and R_CM by
       its ends at vdd and an output. src_a and src_b are nets of
       mixer_core itself and are labelled in the layout, so both benches
       probe xcore.src_a on either view. Before the layout key was set,
       the noise bench gave 14.47 dB at tt on the extracted netlist and
       14.45 dB on the schematic, and the start-up deck settled on a flat
       netlist.
     - nf_high and startup at every corner on the extracted core; the
       two-view test in tests/test_noise_post.py
   * - N2
     - A model of gm times the load block's resistance reads 1.3 to 1.9 dB
       high, and a commutation factor taken twice reads 3.9 dB low.
     - Blocks model_gain
     - gm Zout comes from a held-switch .ac at the gate bias and IF common
       mode of the running LO, and the commutation factor is normalised to
       1 for a square window. Without the common mode held the model read
       2.15 dB low at ss_cold (failure notes, 8.1). The error is -0.01,
       -0.33 and +0.09 dB at tt, ss_cold and ff_hot.
     - model_gain at every corner, and tests/test_model.py
   * - N3
     - Spending power at a fixed 0.9 V drop lowers R_CM and the high-mode
       load, so the step falls to about 6 dB unless R_D follows.
     - Blocks row 2 at the extremes
     - Held and fixed. The core and load were scaled as one impedance
       level: 1.5 times the core current, R_CM from 2.2 to 1.47 kOhm, each
       R_D half from 4.0 to 2.05 um long and its switch from 60 to 90 um.
       The step is 8.03 dB at tt, 7.83 dB at ss_cold and 8.04 dB at ff_hot
       (gain bench, extracted), and 7.78 to 7.93 dB at the crossings.
     - gain_step at every corner and in the crossing record
   * - N4
     - The core follows the replica within -14 mV at ff_hot, which leaves
       about 6 mV of the start-up check's 20 mV, and extraction moves the
       source-node load.
     - Likely blocks start-up at ff_hot
     - Held and fixed. The replica's own source-node load is 1/16 of the
       62 fF that extraction gives src_a and src_b. At 1.9 fF the extracted
       core sat 12 mV below the replica at tt; at 3.9 fF (an ideal
       capacitor, since replaced by five of the kit's 0.83 fF finger
       capacitors, 4.1 fF) the output common mode at code 1000 is within
       1.3 mV of VDD - 0.9 V at tt and ff_hot (gain bench, extracted). The
       check itself stays.
     - startup at every corner on the extracted core; the untrimmed
       figure of the trim bench
   * - N5
     - A trim run is about 5 CPU minutes and a start-up run 24, so CI
       would take about 36 minutes on 8 cores, and a start-up run near
       the 30-minute limit of a run would fail on a time-out.
     - Degrades margin on the 30-minute aim
     - Measured on the extracted core and given in the README. The
       start-up bench is listed first, so that its runs overlap the trim
       runs, and sets its own limit of 45 minutes. .ci/run took 1563 s on
       8 cores on a clean clone. The trim search still
       steps through all 16 codes, because the 300 ns of settling before
       the first code, not the code windows, takes most of a run.
     - the wall time that .ci/run prints

4. Findings of the review of the landed IP
==========================================

After the specification was met, the landed IP was read as at a design
review, and the LO level was run at the slow corners, where it had not been
run before. The findings and what was done are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - At ss_cold the high-mode gain is -19.8 dB at 0.15 V of LO per side
       and -18.3 dB at 0.20 V, with drv held at 1.58 to 1.71 V, because
       inverter 1 cannot swing the mid nodes a PMOS threshold apart and
       the LO-loss detector parks both pairs on.
     - Blocks rows 1 to 3 below about 0.25 V of LO at ss
     - Inverter 1 is widened on its NMOS side (8 / 0.15 with the PMOS at
       10 / 0.35), the detector is four narrow PMOS a side against
       2.4 MOhm, two PMOS from drv hold the flag once the chain toggles, and
       the footer is 30 um (failure note 3.4). On the redrawn core the gain
       at 0.15 V per side is within 0.09 dB at tt, 0.14 dB at ss_cold and
       0.04 dB at ff_hot of its 0.3 V value (lo_level bench, core
       extracted). In the long sweeps on the same core it stays
       within 0.18 dB from 0.15 to 0.6 V and within 0.12 dB at both
       band-edge LO frequencies (long sweeps record).
     - lo_level row at every corner; the LO amplitude and band-edge
       sweeps of doc/sweeps.rst; the lo_level crossing runs
   * - L2
     - With mixer_core extracted with resistance, the drop at code 1000
       reads 0.608 V against 0.899 V with capacitance only at tt, and the
       step 3.69 dB, because the switch sources sit 22 to 27 Ohm from the
       vss label.
     - Blocks rows 2 and 3 on silicon
     - The replica moved into mixer_core, drawn beside the pair row from
       the same finger, with each replica switch tied to its core switch's
       strap at one point through a metal 1 ballast, every finger strapped
       in metal 1 with full contact rows and the supplies on wide metal
       with via arrays (layout description, sections 3 and 6). The hand
       table puts the core and replica sources within about 0.9 mV at the
       sizes where it was counted, over the 0.5 mV aim. The resistance
       record at tt keeps the step within 0.14 dB and moves the drop by
       +24.3 mV against 20 mV (was -290 mV), so the ballast needs
       shortening; it stands in signoff/pending, and ss_cold and ff_hot
       were not run (layout description, section 10).
     - the resistance table of doc/layout.rst and its ``make rc`` record;
       the trim rows and untrimmed figure on the extracted core
   * - L3
     - The noise estimate takes the signal through an ideal square window,
       while the commutation factor is 0.950 at ss_cold, so the estimate
       is up to 0.45 dB optimistic.
     - Degrades margin on row 6 and the stretch row
     - The noise bench measures the commutation factor on a copy of
       mixer_core running behind its own LO buffer and takes the signal
       through it, bounded at the square window's 1 (failure note 6.2).
       On the redrawn core it reads 0.947, 0.934 and 0.958 at tt, ss_cold
       and ff_hot, and the estimate is 13.96, 12.44 and 15.16 dB against
       13.57, 11.98 and 14.85 dB through the square window. With the OTA 2
       fault the estimate reads 106 to 128 dB. The stretch row is met at tt
       and ss_cold and missed at ff_hot (failure notes 6.3 and 9.8).
     - nf_high and the stretch row at every corner, with the commutation
       figures of the noise bench; the OTA 2 fault; tests/test_noise_post.py
   * - L4
     - Only one side of pair A has end units beside the dummies, both
       source straps cross only if_n, the trim sink is not drawn in unit
       devices and the resistors have no dummy ends.
     - Minor
     - The pair row has two dummy units at each end and the units run
       A1 B1 B2 A2 A2 B2 B1 A1 twice, so both sides of each pair see the
       same neighbours; a vss shield runs between the source-node
       collectors and the output bands; the trim sink is drawn in unit
       devices interleaved by bit; every resistor row has dummy ends
       (layout description, section 1).
     - LVS of signoff/mixer_core.toml and the layout fault; the trimmed
       mismatch row; the mismatch record at ff_hot
   * - L5
     - The stability and power benches rebuild the bias loop and the top
       level, so a wiring slip in the bias subcircuit is caught only
       through the noise bench.
     - Minor
     - None beyond the comments in both decks. A probe that breaks the
       loop inside the product netlist would put an ideal element in the
       IP.
     - nf_high at every corner and the OTA 2 fault
   * - L6
     - The README and the datasheet took their figures from different
       runs, a comment had OTA 1 driving vbp, the trimmed row left out the
       mismatch range and the start-up run count differed.
     - Minor
     - Every transistor figure of the README and the datasheet is taken
       from one named run, the OTA 1 comment names vg, the trimmed row
       gives the mismatch record's range and the start-up bench is counted
       as four runs everywhere.
     - Reading of the README and datasheet against the named run
   * - L7
     - The model's IIP3 is lowest at ss_cold (0.49 dBm) and no transistor
       two-tone stands beside it there.
     - Minor
     - The two-tone record was made at ss_cold as well (two-tone record at
       ss_cold).
     - doc/twotone_ss_cold.rst
   * - L8
     - CI had 2.3 minutes left under its 30-minute aim, and more
       extraction and a wake-up run would add to it.
     - Degrades margin
     - Each bench's CPU is given in the README. The lo_level row adds three
       runs of about 70 CPU seconds, and the noise bench grew from 3 to
       about 12 CPU seconds a run. On the redrawn core .ci/run took 1563 s
       on 8 cores, 4 minutes under the aim.
     - the wall time that .ci/run prints

5. Findings of the review of the plan beyond the specification
==============================================================

The plan of the work beyond the specification was reviewed before it
started. The five findings were hand calculations, none simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - With the mixer powered down and the source nodes high, the switch
       NMOS and inverter 2's PMOS leak near 10 uA at ff_hot, and holding
       drv low through the LO-loss flag fights its 300 kOhm pull-down.
     - Blocks the off-current row
     - Not built yet. The power-down mode is still to be designed; its
       gating will start from a leakage census at ff_hot and hold drv low
       with a switch of its own.
     - None yet
   * - P2
     - For 0.15 V per side at ss_cold inverter 1 needs a gain near 3 where
       it has 1.7, and more gain costs current that the noise work would
       take.
     - Blocks the LO row or the power budget
     - Inverter 1 was sized first for 0.15 V at ss_cold and its current
       frozen at 0.42 mA at tt. The LO buffer draws 3.17 mW at tt on the
       redrawn core.
     - lo_level row at every corner and power_high
   * - P3
     - 14 dB at ff_hot needs about 1.5 times the core's gm, about 12.1 mW
       at tt, and a smaller R_CM shrinks the trim step unless the sink
       unit scales.
     - Blocks the noise target as written
     - The current went to the core's gm and the load PMOS units, with
       R_CM and the sink unit unchanged, so the trim step keeps its size
       (14 mV at tt), and R_D was shortened to hold the step at 8 dB. With
       18 um fingers the power reached 13.56 mW on the drawn core, so the
       fingers are 12 um: 11.78 mW at tt, a noise estimate of 13.96 dB at
       tt and 15.16 dB at ff_hot, over the 14.5 dB aimed for there (failure
       notes 6.3, 9.7 and 9.8).
     - nf_high, the stretch row, power_high, gain_step and the trim rows
   * - P4
     - Moving the replica into mixer_core leaves OTA 2's loop open in
       every bench wired to the old ports, and the replica's offset moves
       about 6 mV per fF, below the smallest MIM.
     - Blocks rows until every bench is rewired
     - Every bench that reaches the replica or instantiates mixer_core
       wires vb and rdf, so OTA 2's loop is closed in each, and each was
       run on the extracted core. The replica's source-node load is drawn
       geometry set by a metal 1 stub, which moves the drop about 2.9 mV
       per um (layout description, section 7); the schematic carries no
       stub and is not the sign-off view of mixer_core.
     - every row at every corner on the extracted core, and the faults
   * - P5
     - A separate wake-up run would be over 30 CPU minutes, and an off
       current from a transient averages displacement currents a hundred
       times larger.
     - Blocks the 30-minute aim
     - Not built yet, with the power-down mode. The wake-up will share the
       start-up deck and the off current will come from an operating
       point.
     - None yet

6. Findings of the review of the redrawn core
=============================================

The redrawn core was reviewed after three landings, with runs on the
sign-off netlists outside the project's records. The findings and what
was done are listed below. D4 and D5 stay open for the next work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Each source node swings from 0.06 to 1.69 V at tt while the pairs
       are cut off above about 0.5 V, so about 4.3 mW of the 11.78 mW
       charges the nodes and the power row has 0.22 mW left.
     - Blocks the noise stretch row, power-down and the I/Q pair
     - Shared source strips in an interdigitated pair row (wiring 58.7
       and 58.8 fF with the replica fingers on the nodes, over the 25 fF
       budget), pairs kept at 0.25 um since shorter ones cost the step,
       and the switch PMOS on the regulated rail vsh. The power reads
       9.59 mW at tt, of which 1.71 mW is the rail's share, with every row
       met and the commutation factor higher at every corner (failure
       notes 9.10, 9.11 and 11.1 to 11.3, sign-off of commit 6054e17).
     - power_high, source_high and source_low at every corner, and
       source_high_small_lo at ss_cold
   * - D2
     - The replica's metal 1 ballast matches the core's contact-heavy
       return path at 27 C only, about 5 ohm and 22 mV of drop apart at
       85 C, and the resistance record ran at tt only.
     - Degrades the trimmed common mode on silicon
     - The replica fingers take their sources from the core's source
       nodes, so they share the core's switch and vss return and the two
       source potentials are equal at every temperature by construction
       (layout description, section 6). One strip-level difference is
       left: a core source strip carries two conducting fingers and the
       replica's one, so the replica's source sits 2.19 mV lower at 27 C
       by the resistance network. The resistance record at tt on the drawn
       core reads the drop 23.3 mV under the capacitance-only figure,
       over the 20 mV aimed for, and the step 0.16 dB lower; this stays
       in signoff/pending, and ss_cold and ff_hot follow with the next
       work.
     - resistance table of the layout description and ``make rc`` at tt
   * - D3
     - Start-up printed no figure at ss, 1.62 V, 85 C (source low level
       0.103 V) and at ff, 1.62 V, 85 C (untrimmed drop 26 mV from 0.9 V),
       both with typical passives.
     - Degrades margin
     - The start-up bench's high level is restated from vb (vb + 0.1 V)
       and a vsh settling check is added; the low level stays 0.1 V. The
       rail lowers the switching current through the switch NMOS, and the
       shared-source replica holds the untrimmed drop at the corners. On
       the drawn core with the rail the nodes then stopped 2 mV short of
       vb + 0.1 V at ff, 1.62 V, 85 C, and the switch PMOS went from 20 to
       22 um (failure note 11.6). Both crossings now settle, in 1.62 and
       1.42 us.
     - the crossing start-up runs (doc/crossings.rst)
   * - D4
     - The model reads 0.5 to 0.7 dB under the transistors at every
       corner, one sign everywhere.
     - Degrades margin on model_gain
     - Open, for the next work. With the rail the model reads -0.33, -0.51
       and -0.22 dB at tt, ss_cold and ff_hot.
     - model_gain at every corner
   * - D5
     - The trimmed drop is 7.6 mV inside its window at its worst mismatch
       sample at ff_hot.
     - Degrades margin on row 3
     - Open, for the next work, with the mismatch record on the core
       drawn now.
     - mismatch record at ff_hot

7. Findings of the review of the plan for the source-node swing
===============================================================

Section 12.7 of the plan was read before the swing was built. The
findings below were hand calculations, one checked in the waveforms of an
ideal-rail run, and the plan was changed for each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The ideal-rail run's 7.62 mW left the source nodes at 0.30 V with
       both pairs on; a rail that cuts the pairs off saves 1.5 to 2.1 mW
       at most, since its charge still comes from vdd.
     - Blocks the 10 mW target from the rail alone
     - The capacitance was cut first, and the rail is on transistors in
       bias's supply branch, so its charge counts from vdd. The power bench
       prints the rail's share (power_rail_mw, 1.71 mW at tt on the drawn
       core).
     - power_high with the rail's share printed
   * - V2
     - At ss_cold a switch PMOS on a 1.2 V rail has about 0.3 V of gate
       drive, so the nodes stop near cut-off.
     - Blocks the start-up high level and the LO row at ss_cold
     - The switch PMOS wells are tied to vsh, and the regulator holds a
       finger of the switch PMOS at vb / R_Q, so vsh follows the switch's
       own threshold and vb and saturates near VDD where it must. The
       source nodes pass vb + 0.1 V at every corner, and at ss_cold with
       an LO of 0.15 V per side.
     - source_high, source_high_small_lo, lo_level, startup
   * - V3
     - The noise bench holds drv at DC, so the off pair sits at vsh and is
       silent, while in the transient a node near cut-off leaves it
       conducting.
     - Erodes row 6 and the stretch row
     - The noise bench holds the off source at the high level of its
       running copy's transient and counts the off pair. The estimate
       before and after this change is recorded in failure note 6.4.
     - nf_high at every corner
   * - V4
     - A follower cannot make vsh at 1.62 V.
     - Blocks the rail at the slow corner
     - A regulator loop with an lvt PMOS pass device, a Miller capacitor
       with a nulling resistor and a minimum load; the stability bench
       breaks it at zero load (LO absent) and at full load (failure note
       10.1). A planted fault swaps its amplifier's inputs.
     - phase_margin at every corner, the rail fault
   * - V5
     - More device current through the same switch NMOS lifts its low
       level over the start-up check at ss, 85 C, 1.62 V.
     - Blocks startup_ss_hot if power goes to gm
     - The device current did not grow (note 11.5), so the switch NMOS
       stays 36 um; the low level is a row at every corner (0.054 V at
       most) and reads 0.095 V at the ss_hot_low_vdd crossing, where the
       start-up run settles.
     - source_low, startup_ss_hot and the crossing start-up runs
