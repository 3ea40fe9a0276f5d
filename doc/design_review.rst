==============================
Design review of the plan
==============================

The plan was reviewed twice before it was built. Each finding below gives
the failing case as the review stated it, its severity, the fix taken in the
circuit or benches, and the test or run that covers it. Findings R1 to R10
come from the first review and S1 to S3 from the second. Where a simulation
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
       switch inverters. With the real LO buffer the core drop follows the
       replica drop within +1 mV at tt, +6 mV at ss_cold and -14 mV at
       ff_hot (settle runs, schematic), after the fixes of failure notes
       4.3 and 4.6.
     - trim bench at every corner and in the mismatch rows
   * - R2
     - A replica switch scaled with the device and not with the pair leaves
       the core 15 % below the replica.
     - Blocks row 3
     - Every replica device is scaled to the current it carries. The
       replica switch is 1/16 of the core switch, widened from 1.5 to 1.6 um
       for the junction of its single finger.
     - cm_untrimmed figure of the trim bench
   * - R3
     - Core flicker noise lands directly at the IF, giving an SSB noise
       figure of 17.9 to 21.3 dB with nfet_01v8.
     - Blocks row 6
     - Core pairs of nfet_01v8_lvt, a low-gm PMOS load at L = 1 um, a
       degenerated trim sink, and flicker weighted by 1/4 in the estimate.
       Core flicker is 2.4 % of the output noise and the estimate is
       16.07 dB at tt and 17.44 dB at ff_hot (noise bench).
     - noise bench at every corner, tests/test_noise_post.py
   * - R4
     - The switch-inverter power was under-budgeted, 11.0 mW at L = 0.30 um.
     - Degrades margin on row 7
     - Core L = 0.25 um, switch PMOS sized only for turn-off, and the power
       bench prints each block's share. Total 6.11 mW at tt (power bench).
     - power_high and power_low
   * - R5
     - The R_D switch has only 0.9 V of gate drive, so a standard 3 um
       switch gives a 4.2 dB step at ss_cold.
     - Blocks row 2
     - nfet_01v8_lvt switch of 60 / 0.15, its on-resistance counted in
       R_D. The step is 7.47 dB at tt, 7.27 dB at ss_cold and 7.51 dB at
       ff_hot (gain bench).
     - gain_step at every corner
   * - R6
     - The self-biased LO inverter has no overdrive at ss_cold with
       standard devices.
     - Likely blocks rows 1 and 3
     - Both LO inverters are lvt. drv swings 0.02 to 1.57 V at ss_cold
       (gain bench), within 10 % of both rails.
     - gain bench prints drv_min_v and drv_max_v at every corner
   * - R7
     - The OTA input pairs are out of range at the corners.
     - Blocks every row if a loop leaves its range
     - Chosen by DC sweeps at ss_cold and ff_hot. OTA 1 has a standard PMOS
       pair at L = 0.5 um and OTA 2 an lvt PMOS pair; see the failure notes
       4.1 and 4.2. Phase margins are 68 to 94 degrees.
     - stability and startup at every corner
   * - R8
     - A model that takes the commutation from drv reads up to 1 dB high.
     - Degrades margin on model_gain
     - Not built yet. The model will take the commutation factor from a
       core drain current in a transient with the switch inverters.
     - model_gain, listed in signoff/pending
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
       before its end prints no figure. Settling takes 1.29 to 2.12 us
       (startup bench). The swapped-OTA 2 fault is not planted yet.
     - startup at every corner; the fault is listed in signoff/pending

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
