===========================
Design failures and fixes
===========================

Each entry is a failure met while building the mixer, with its cause and
the fix. Figures are from schematic runs of the bench named in the entry,
unless the entry says they come from the extracted core.

1. Kit and simulator
====================

1.1 No model for short lvt PMOS
   The first inverter netlist stopped with "could not find a valid
   modelname". pfet_01v8_lvt has no model bin below L = 0.35 um. Every
   pfet_01v8_lvt in the design is drawn at L = 0.35 um or longer.

1.2 Standard PMOS too slow to conduct at 1.62 V
   pfet_01v8 at L = 1 um passes 3.6 uA at ``|Vgs|`` = 1.2 V in a 2 um device at
   tt, so it cannot bias a current source at the low supply. The load, mirror
   and OTA-tail PMOS devices are pfet_01v8_lvt at L = 1 um.

1.3 Transients ran twice
   A deck with both a .tran line and run in its .control block was simulated
   twice under ngspice -b, and the param measures reported "failed" on the
   second pass, so the gain figures were lost. The analysis now stands only
   as a .tran line and the .control block sets options.

1.4 A 2 ps time step cost 7 CPU minutes per microsecond
   .tran 2p makes 2 ps the largest step. With 10 ps the gain bench takes
   23 s instead of 3 min 46 s at tt, and the local error control still
   resolves the LO edges.

1.5 Measures on a node pair need a saved vector
   avg v(if_p,if_n) failed when only if_p and if_n were saved. A bench-side
   behavioural source now forms the differential IF.

1.6 Resistor temperature in .noise
   An instance temp of 16.85 C on the RF source resistors gave 317 K at
   27 C, because ngspice-45 takes it as an offset from the circuit
   temperature in .noise. The noise bench sets dtemp from the .control
   block after an operating point, and the estimator checks the source
   density against 4 k 290 K R to 2 %.

1.7 .noise and the KLU solver
   ngspice refuses .noise with KLU, and reset restores the deck's options.
   The noise bench sets the sparse solver again after every reset. .noise
   also needs its points-per-summary argument to give per-source densities.

2. RF input
===========

2.1 Lossless L-match values mismatched
   2.8 nH with 1.13 pF per side gave 58.7 - 1.7j ohm at tt and a step-up of
   1.70, because the inductor loss resistor adds to the source side. A
   minimax fit over the corners gave 2.61 nH and 1.26 pF per side (s11
   bench: -28.8 dB at tt, -19.1 dB at ss_cold).

2.2 A grounded DC block hung on vb
   The first benches returned the 25 ohm RF source to ground through
   100 pF blocks, which put about 200 pF on vb through the termination and
   slowed the replica loop to a 0.75 us time constant. The benches now float
   the RF source, as the balun does.

3. LO buffer
============

3.1 A static offset cannot park a self-biased inverter
   A bleed resistor large enough to hold drv within 10 % of vdd without an
   LO skewed the drv duty to 62 to 69 % with the LO on, and the pairs
   overlapped for 25 to 44 % of the period. The rest state now comes from an
   LO-loss detector that removes the pull-down of the second inverters.

3.2 Detector variants that stalled
   A flag-gated pull-up on the bias node failed to wake at ss_cold, and a
   charge pump gated by mid stalled at 0.3 to 0.8 V because mid leads drv by
   a quarter period at ss_cold. The detector is a pair of cross-coupled
   PMOS rectifiers between the two mid nodes.

3.3 Long poly resistor on a fast node
   A 500 um res_high_po restore resistor on an AC-coupled node cut the
   coupled swing from 1.5 V to 1 V, because the kit puts the body
   capacitance at the resistor's ends.

3.4 The LO chain parked at small LO levels at ss_cold
   With an LO of 0.15 V peak per side at ss_cold the high-mode gain was
   -19.85 dB against 24.99 dB at 0.3 V, with drv held at 1.59 to 1.70 V
   (lo_level and gain benches, core extracted). Cause: the detector's
   threshold sat above the inverter-1 swing that a small LO gives at the
   slow corner. Inverter 1 had a small-signal gain of 2.4 at 2.4 GHz
   there, mid swung about 0.31 V each way at 0.15 V, and one 0.42 um
   detector PMOS against 300 k needed the two mid nodes about 0.9 V apart,
   so flag stayed near 0.03 V and the footers cut inverter 2.

   The first two attempts were judged by transients of the LO buffer alone
   at ss and -40 C, with typical passives and the core switches as load.
   The others were judged by the whole mixer with the core extracted.

   - Inverter 1 at 6 / 12, a 1 um detector and 1.2 M: flag 0.19 V at
     0.15 V. Forcing flag to vdd showed a second limit. mid sat at 0.81 V,
     above the trip point of inverter 2, so drv rose only to 0.77 V at
     0.15 V and the source nodes never fell.
   - Inverter 1 widened on the NMOS side only, which lowers mid and gives
     more gain at ss_cold for each unit of current at tt, because the PMOS
     threshold moves most at that corner. With flag forced, the chain then
     switched down to 0.10 V. The detector became four 0.42 um devices a
     side (the kit's narrow-width effect lowers their threshold by 80 mV
     against 1 um), against 2.4 M, with the flag MIM removed.
   - At 12 / 9 the chain woke at 0.15 V (24.97 dB), but the gain at 0.3 V
     fell by 0.5 dB at every corner (24.48 dB at ss_cold) and the untrimmed
     drop of the gain bench rose from 0.901 to 0.917 V, because the drv
     duty moved with mid.
   - At 8 / 10 the gain bench reads 24.85 dB and 0.907 V at ss_cold. This
     is kept. A 30 um footer and two long PMOS from drv to flag keep flag
     up once the chain toggles, which a small LO cannot do from mid alone.

   Result: the lo_level row (0.15 V against 0.3 V) reads 0.13 dB at tt,
   0.32 dB at ss_cold and 0.11 dB at ff_hot, 0.17 dB at ss, 1.62 V and
   85 C, and 0.03 to 0.23 dB at the five crossings (crossing corners
   record). The LO sweep of the long sweeps record stays within 0.32 dB of
   the 0.3 V gain from 0.15 to 0.6 V at the three corners and at both
   band-edge LO frequencies. At 0.12 V the chain wakes at ss_cold but the
   gain is 22.10 dB, 2.74 dB under its 0.3 V value (lo_level with
   lo_small at 0.12 V), so the aim of clean switching down to 0.12 V is
   not met, and a wider core switch will eat into the margin at 0.15 V.

   The cost at the nominal LO is 0.13, 0.14 and 0.09 dB of gain at tt,
   ss_cold and ff_hot, and the drop at code 1000 in the trim search rose
   by 7, 8 and 4 mV. The trim bench without mismatch reads 0.905, 0.906
   and 0.902 V after trim in high mode. The LO buffer draws 3.10 mW at tt
   against 2.87 mW, and the total is 9.64 mW (power bench). Start-up reads
   1.32 us at tt, 2.12 us at ss_cold, 1.27 us at ff_hot and 1.58 us at ss,
   1.62 V and 85 C (startup bench), against 1.28, 2.14, 1.33 and 1.61 us
   before. The gain step is 8.03, 7.81 and 8.04 dB (gain bench). With no
   LO both drv sit at vdd and flag stays under 0.09 V at ss_cold and
   ff_hot, and 0.2 us after a 0.3 V LO arrives the gain equals its settled
   value (lo_level with lo_small at 0).

4. Bias
=======

4.1 NMOS input pair of OTA 2 out of range
   With an nfet_01v8_lvt pair the output device kept only 0.06 to 0.16 V at
   ff_hot and the replica drain settled 10 to 20 mV low. OTA 2 uses a
   pfet_01v8_lvt pair, whose inputs sit 0.9 V below VDD.

4.2 OTA 1 pair out of range at ff_hot
   A standard PMOS pair at L = 0.18 um was 53 mV off and an lvt pair 56 to
   96 mV off at ff_hot, with an NMOS mirror at L = 2 um. A standard pair at
   L = 0.5 um with the mirror at L = 4 um stays within 3 mV at every corner.

4.3 Replica switch too weak
   With a replica NMOS switch of exactly 1/16 the core drop sat 34 mV above
   the replica, because the single-finger replica device has twice the
   scaled source junction. The switch is 1.6 um instead of 1.5 um.

4.4 Reference drop short by 14 to 40 mV
   The replica reference was VDD minus 8 Rrep times a PMOS-to-NMOS mirror
   copy of I_ref. Channel-length modulation in the mirrors left it 14 mV
   short at tt, and 40 mV short once the sink was degenerated. The
   reference current now flows through 2 Rrep above an NMOS pass device and
   Rrep below it, so cref is VDD - 2 vref by resistor ratio alone (op run:
   replica drop 0.897, 0.894 and 0.900 V at tt, ss_cold and ff_hot).

4.5 vb slewed for 400 ns after the LO started
   vb steps by 70 to 90 mV between the LO-absent and LO-on states, and a
   5 uA OTA 2 tail slews the 10 pF on vb. At ss_cold the output common mode
   took 500 ns to settle and the trim bench read it unsettled (0.81 V held).
   The tail is now 20 uA, and the common mode settles in 200 ns (phase
   margin 68 to 71 degrees).

4.6 Core and replica apart at the corners
   With the real LO buffer the core drop sat 15 mV above the replica at tt,
   35 mV above at ss_cold and 5 mV below at ff_hot (settle runs). Gate
   ripple was ruled out by a run with 20 pF on each gate, which changed
   nothing. The kit scales its corner threshold shift with an instance's
   whole width, so a 48 um, eight-finger core device and the replica's
   single 6 um finger moved apart at the corners. Each core device is now
   written as its eight 6 um fingers, the replica's own unit, and the
   replica switch was retuned from 1.6 to 1.65 um (the core drop moves about
   30 mV per 0.1 um of it). The core now sits +1, +6 and -14 mV from the
   replica at tt, ss_cold and ff_hot.

4.7 A replica of half the source junction
   Drawing the replica device as two 3 um fingers with a shared source, for
   an exact 1/16 of the core's source-node capacitance, moved the core
   56 to 160 mV above the replica, because the narrower fingers conduct
   less. The single 6 um finger was kept.

5. Benches
==========

5.1 The trim command saw one cell
   With cell = "mixer_core" the command's netlist held only mixer_core and
   ngspice stopped on the missing rf_input. The bench lists all four cells.

5.2 Start-up observers passed the LO ripple
   The inverter-1 bias nodes carry the coupled LO itself, so a 2 ns RC left
   more than 10 mV of ripple and the bias check never settled. Two 5 ns
   sections are used.

5.3 Start-up against the untrimmed common mode
   At ss_cold the output common mode at code 1000 ended 29 mV from
   VDD - 0.9 V, outside the 20 mV of the start-up check, because of the
   core-to-replica offset of 4.6. The fix of 4.6 brought it inside.

5.4 Source-node high level against VDD/2 with the rail
   With the switch PMOS on vsh, a node over VDD/2 (0.81 V at 1.62 V) can
   still sit under vb + 0.1 V (0.87 to 0.89 V at the slow corners), so
   the check could pass pairs that are not cut off, and nothing judged
   vsh. The high level is now the higher of vb and its LO-period average
   plus 0.1 V, which holds the pairs off with the 58 mV per side of the
   largest two-tone RF on the gates. The low level stays at 0.1 V. vsh,
   averaged over the LO ripple by the same two 5 ns sections, must come
   within 10 mV of its final value after the load step when the LO
   starts, and its level and ripple over the last 10 ns are printed
   (startup.vsh_v, startup.vsh_ripple_mv) with both source nodes' levels.
   The low and high levels and vsh have a line each for the last time they
   were off. On the tt schematic netlist the deck takes 5 min 16 s of CPU
   against 5 min 12 s before (both run by hand on the same netlist).

5.5 Source nodes under the high level at the slow corners
   The restated bench on the schematic gave the levels below over the last
   10 ns of each run (one ``signoff sim`` run each, crossings from the
   crossing configuration). The needed level is vb + 0.1 V.

   ======================  ========  ========  ========  ========  ==========
   Run                     vsh       Node low  Node      Needed    vsh within
                                               high      level     10 mV
   ======================  ========  ========  ========  ========  ==========
   tt                      1.345 V   0.046 V   1.064 V   0.839 V   1.34 us
   ss_cold                 1.295 V   0.039 V   0.523 V   0.885 V   1.68 us
   ss, 1.62 V, 85 C, high  1.227 V   0.065 V   0.648 V   0.869 V   1.43 us
   ss_hot_low_vdd          1.229 V   0.075 V   0.670 V   0.892 V   1.35 us
   ======================  ========  ========  ========  ========  ==========

   The ripple on vsh over the same 10 ns is 1.3 to 2.7 mV peak to peak.
   At tt every check but the common mode settles by 1.34 us, the last
   being vsh. At the three slow runs the high level is the last check
   off, at the end of the run, with the common mode, and the low level is
   met throughout: at ss_hot_low_vdd it reads 0.075 V against the 0.103 V
   of note 9.9, since the node now swings only to 0.67 V. Cause: under the
   switching load vsh falls from about 1.60 V (ss_cold, LO absent, noise
   bench) to 1.23 to 1.30 V, and the standard switch PMOS, whose threshold
   is near 0.85 V at ss and -40 C, has too little gate drive from there to
   lift the node within a half period. At ss_cold the node stops under vb
   itself (0.78 V). Not fixed here, since the regulator and the switch
   PMOS are being redesigned. The common mode cannot settle on the
   schematic at any of these runs (drop 0.853 to 0.870 V at the end),
   because the schematic lacks the drawn wiring and stub (0.854 V at tt,
   against 0.901 V extracted), so the schematic runs print no figure and
   are read from their lines per check.

5.6 CI over its CPU budget
   ``.ci/run`` on a clean clone of commit 6054e17 used 214.8 CPU minutes
   (user time, 44.5 minutes of wall time on 8 cores, with crossing and
   resistance runs on the machine as well), and of commit 9b75e59 177.6
   minutes (35.1 minutes of wall time), against the 150 minutes that CI
   allows. The CPU time of each ngspice process, read every 5 s, gave the
   trim bench 104.8 and then 62.6 minutes for its 35 runs, the start-up
   bench 55.0 and 58.8 minutes for its four, and the model bench 15 to
   16 minutes for its three. Cause: each mismatch sample is held at four
   supply and temperature points, each a run of its own, and each repeated
   the sample's search at 27 C and 1.8 V; and the start-up run is a 4 us
   transient with the extracted core at steps of at most 10 ps.

   The measures taken, and those tried and left, are these.

   * The trim bench runs each search once and the sample's other points
     read it (commit ec2ec51); their figures are those of the earlier run
     to every printed digit.
   * The start-up deck takes steps of at most 20 ps. Against 10 ps the
     settling time moved by 0.5, 2.4, 0.5 and 0.9 ns at tt, ss_cold,
     ff_hot and the startup_ss_hot point, the end drop by at most 0.8 mV
     and vsh by 0.2 mV, and the ss_cold run took 655 instead of 850 s
     (copies of the sign-off run folders of 9b75e59, run by hand with
     the folders' compatibility settings).
   * The decks without .noise use the KLU solver. The held trim deck gave
     the same drops to six digits in 66 to 71 s instead of 76 s, the gain
     bench at tt the same figures, and the ss_cold start-up run, with the
     20 ps steps, the same settling time within 0.1 ns in 577 s.
   * The start-up run ends at 3.5 us instead of 4 us, which still leaves
     ss_cold, the slowest at 2.28 us, the 1 us of settled record that the
     bench asks; any settling after 2.5 us now fails the row.
   * With KLU the start-up run at the startup_ss_hot point printed
     ``Error: 1, inf out of range for *`` in one of the source-node timers
     during the operating point, which signoff takes as a failed run
     (``.ci/run`` on commit 6838f9d), although its figure was printed. The
     timers' nodes had no DC path, so the operating point fell back to
     gmin stepping, which the sparse solver had survived. Each timer now
     starts 1 ps into the run and has 1 TOhm to ground; the point then
     read 1.694 us with no error, and ss_cold 2.274 us (``signoff sim``
     of the start-up bench at ss_cold).
   * Left: 20 ps steps in the trim bench moved the drops by 0.5 to 2.8 mV;
     a 150 ns settling time left the search 7.4 mV short at ss_cold (0.14
     mV at 300 ns); and windows of 24 instead of 36 LO periods per code
     moved the drop by up to 2.4 mV.

   ``.ci/run`` on a clean clone of commit b2fe1e5 then took 142.9 CPU
   minutes of user time and 1614 s of wall time, and ended SIGNOFF PASS
   on both configurations with every figure as on 9b75e59 except the
   start-up times (2.274 against 2.277 us at ss_cold). The trim bench took
   55.5, the start-up bench 36.2 and the model bench 15.5 minutes.

6. Noise
========

6.1 Trim sink noise at ff_hot
   The first estimate gave 18.48 dB at ff_hot, over the 18 dB limit. The
   bit-3 sink (16 / 1 at 100 uA, gm/Id 8.5) made 25 % of the output noise,
   two thirds of it flicker. Each sink unit now stands on 15.6 k of
   res_high_po (0.2 V), and the estimate is 17.50 dB at ff_hot and 16.13 dB
   at tt.

6.2 Signal path through an ideal window
   The estimate took the signal and the RF group through 2/pi, the first
   harmonic of an ideal square window, while the switched pairs conduct
   through a window with a gap and an overlap at each LO edge. The noise
   bench now runs two copies of mixer_core beside the circuit, with their
   gates at the held gate bias split by 20 mV and their IF held. One is
   held at the bench's switch state and the other runs behind its own LO
   buffer for 30 ns. The first harmonic of the running copy's differential
   current over the last twelve LO periods, over that of a square window
   between the held currents, is the commutation factor (noise.commutation).
   The signal and the RF group pass through it, and the core and IF groups
   do not. On the same schematic the model bench reads 0.961 at tt against
   0.963 here; its figures of 0.997, 0.950 and 1.013 were taken with the
   landed core extracted. The noise bench now takes 12 s of CPU at tt.
   With the OTA 2 fault (inputs swapped) the gate bias is dead, both held
   currents are leakage of about 30 pA, and the factor read about 9e5,
   which took the signal through a gain that the pairs do not have and
   left the noise figure at 7 dB. A current that stays between the held
   levels cannot exceed the square window's first harmonic, so the
   estimate now bounds the factor at 1 (noise.commutation_used) and prints
   the measured one (noise.commutation) beside the square-window estimate
   (noise.nf_square_window_db). A range check in its place, tried first,
   made the row print no figure with the fault, which the fault check
   does not count as caught.

   The estimate before and after the change is given below (noise bench,
   schematic, device sizes of the landed core, one signoff sim run per
   corner and method).

   ==========  ==========  ==========  ===========
   Corner      2/pi        Measured    Commutation
   ==========  ==========  ==========  ===========
   tt          14.43 dB    14.71 dB    0.963
   ss_cold     12.75 dB    13.18 dB    0.941
   ff_hot      15.76 dB    15.97 dB    0.972
   ==========  ==========  ==========  ===========

   On the landed core, extracted, with the LO buffer sized for a 0.15 V
   LO (note 3.4), the running pair carries a little more than held at tt
   and ff_hot, and the factor reads 1.018, 0.992 and 1.026 at tt, ss_cold
   and ff_hot. The estimate was 14.47, 12.81 and 15.78 dB through 2/pi
   (release run), 14.34, 12.87 and 15.59 dB with the measured factor, and
   is 14.47, 12.87 and 15.78 dB with the bound (one ``signoff sim`` run of
   each bench and corner). With the fault the bounded bench reads 117.4,
   123.1 and 107.5 dB (factor 9.0e5, 4.2e8 and 2.5e4), over the 18 dB row.
   The redrawn core's figures are in note 9.7.

6.3 Noise stretch row missed at tt and ff_hot
   With the commutation measured, the landed core read 14.71 dB at tt and
   15.97 dB at ff_hot against the 14 dB stretch row, and the aim was at
   most 14 dB at tt and ss_cold and 14.5 dB at ff_hot within 11 mW at tt.
   The core's white channel noise was 70 % of the output noise, so current
   went to the core's gm and none to the LO buffer. The load's PMOS units
   set the added current, because the core devices carry it at the same
   drop, and R_CM and the sink unit then keep their values and the trim
   step its size. The steps are given below (noise and power benches,
   schematic, one run each).

   ====  =====================================  ========  ========  ========  ========
   Step  Change                                 tt        ss_cold   ff_hot    Power
   ====  =====================================  ========  ========  ========  ========
   0     landed core                            14.71 dB  13.18 dB  15.97 dB
   1     pair fingers 9 to 18 um                13.91 dB  12.50 dB  15.05 dB  9.48 mW
   2     load PMOS 24 to 40 units               13.44 dB            14.55 dB  10.35 mW
   3     switches 36 to 48 um                   13.41 dB            14.52 dB
   4     load PMOS 48 units                     13.23 dB            14.33 dB  11.03 mW
   5     switches back to 36 um                 13.26 dB            14.34 dB  10.78 mW
   6     L-match shunt MIMs 23.5 to 21.5 um     13.06 dB  11.63 dB  14.24 dB  10.78 mW
   7     load PMOS 40 units, switch PMOS 16 um  13.41 dB  12.04 dB  14.56 dB  11.08 mW
   8     switch PMOS 14 um                      13.33 dB            14.50 dB  10.78 mW
   ====  =====================================  ========  ========  ========  ========

   Switches of 42 um read 14.33 dB at ff_hot and 10.91 mW in step 5, since
   a wider switch adds most of its power in the LO buffer, which drives
   its gate. The wider core lowered the high-mode output resistance, and
   the gain step fell to 7.29 dB at tt with R_D unchanged, so the R_D
   halves were shortened from 2.05 to 1.53 um in step 6 and to 1.65 um in
   step 8. With the gate load of the 18 um fingers, S11 read -12.1 dB at
   ss_cold with the landed 23.5 um MIMs. Shunt MIMs of 22.5, 22 and 21.5 um
   gave -14.5, -16.0 and -17.8 dB at ss_cold, and the better match also
   lowered the noise estimate by 0.1 to 0.2 dB.

   The sizes of step 6 were frozen first and then failed the
   startup_ss_hot row (start-up bench at ss, 85 C and 1.62 V). The source
   nodes stayed under VDD/2 through the LO period (0.79 V at most), and
   the drop at code 1000 ended at 0.870 V, 30 mV from 0.9 V. Twice the
   source-node junction and gate load of the 18 um fingers was more than
   the 12 um switch PMOS could lift in a half period there, and the
   replica's source node rose more slowly than the core's. The gain deck
   cut to 330 ns at that crossing, with the levels of src_a and drv taken
   over its last 5 ns, gave the following:

   * switch PMOS 16 or 20 um at 48 load units: the source node reached 1.0
     to 1.25 V, but its low level stayed at 0.105 to 0.121 V, over the
     0.1 V of the check, because the larger gate slowed drv;
   * NMOS switch 60 or 72 um: drv peaked at 1.27 to 1.36 V and the source
     node stayed under 0.76 V;
   * 40 load units with a 14 um switch PMOS: 0.089 to 0.906 V;
   * replica PMOS switch at 1.0 and 1.1 times its 1/16 share, with a 16 um
     switch PMOS: a drop at code 1000 of 0.864 and 0.890 V.

   Step 8 is that last set, frozen again. It meets the aim at ff_hot by
   0.005 dB, and the stretch row stays missed at ff_hot (14.50 dB). Its
   figures are given below (schematic, one signoff sim run per bench and
   corner, trim with no mismatch samples).

   ===============================  ========  ========  ========
   Figure                           tt        ss_cold   ff_hot
   ===============================  ========  ========  ========
   Noise estimate                   13.33 dB  11.91 dB  14.50 dB
   Commutation factor (noise)       0.931     0.899     0.949
   High-mode gain                   26.66 dB  27.90 dB  24.97 dB
   Gain step                        8.13 dB   7.87 dB   8.12 dB
   Worst S11, 2.405 to 2.480 GHz    -27.7 dB  -17.9 dB  -23.1 dB
   Drop after trim, high mode       0.901 V   0.916 V   0.903 V
   Drop after trim, low mode        0.900 V   0.916 V   0.902 V
   Drop at code 1000, untrimmed     0.901 V   0.904 V   0.904 V
   Trim code                        8         9         8
   Smallest phase margin            69.4 deg  71.5 deg  69.1 deg
   OTA 2 error                      3.2 mV    1.6 mV    5.2 mV
   ===============================  ========  ========  ========

   At tt the power is 10.78 mW in both modes (LO buffer 2.81 mW,
   mixer_core 7.66 mW, bias 0.31 mW), and the model's gain is 0.77 dB under
   the transistors' (model bench), with a commutation factor of 0.928, a
   noise estimate of 13.33 dB and a low-mode IIP3 of -0.64 dBm. Start-up
   settles in 2.09 us at ss_cold and 1.56 us at ss, 85 C and 1.62 V. The
   model was run at tt only, and nothing was run on an extracted core,
   because the drawn core predates these sizes. The noise estimate at ss,
   85 C and 1.62 V is 15.43 dB (commutation 0.846), over the 14.5 dB that
   the plan sets at the crossings; the other crossings were not run.

   The drawn core of step 8 then missed the power row (note 9.7), and its
   pair fingers went back to 12 um (note 9.8). On the extracted core the
   estimate reads 13.96 dB at tt, 12.44 dB at ss_cold and 15.16 dB at
   ff_hot (sign-off run), so the stretch row is met at tt and ss_cold and
   stays missed at ff_hot, 0.66 dB over the 14.5 dB aimed for there. More
   gm at the same drop costs source-node charge, which the 12 mW row no
   longer leaves room for.

6.4 Commutation transient inside the vsh load step
   With the switch PMOS on vsh, the running copy's switching is a load
   step on the rail, and the regulator took 100 to 150 ns to recover
   (noise bench, schematic). At tt vsh sat at 1.494 V with the copy held
   and at 1.345 V once it had recovered under the switching load, at
   ss_cold at 1.599 and 1.294 V. The 30 ns transient measured the
   commutation factor and the source nodes while vsh was still low, and
   the nodes' peaks rose from 0.614 to 0.639 V over the last twelve LO
   periods at tt, against 1.067 V once settled. The transient now runs
   200 ns and writes its last twelve and a half LO periods. The estimator
   fails when a running source node's averages over each of the last
   twelve LO periods spread by more than 1 mV. Averages are compared, not
   peaks, because at 5 ps steps the sampled peak repeats a 3 mV pattern
   every third LO period at ff_hot. The spread reads 6.3 mV in the 30 ns
   run and 0.01, 0.00 and 0.28 mV at tt, ss_cold and ff_hot at 200 ns.
   A noise run then took 70 to 78 s on the schematic, against 13 to 14 s,
   and 530 CPU seconds at tt with the core extracted. A bench current
   source on vsh now carries 0.85 mA, about one mixer_core's switching
   current, in the operating point and falls to zero over the first 10 ns
   as the running copy starts, so the rail starts near its loaded level
   and the transient stops at 60 ns. At tt on the extracted core the
   estimate reads 13.777 dB against 13.779 dB at 200 ns and the nodes'
   high level 0.959 V against 0.953 V; without the pre-load a 60 ns run
   fails the 1 mV check. The operating point of the held states then also
   sees vsh near its loaded level.

6.5 An off pair invisible to the estimate
   The bench held drv at DC through 200 ohm, so the off pair's source sat
   at vsh and .noise found that pair silent, while with the LO running a
   source node that stops near cut-off leaves its pair conducting in weak
   inversion. The estimate also took the core devices in the state where
   they conduct only. Each state now holds the off source node, through a
   bench source, at the highest level that the running copy's node reaches
   in the written periods, and the estimator checks the hold to within
   2 mV. Every core device counts in both states: the off state's white
   noise with the weight of 1/2 that the on state has, and its flicker as
   an amplitude added to the on state's before the weight of 1/4, since
   both come from the same traps. The off states' share is printed
   (noise.core_off_pct), with the lower of the two levels
   (noise.off_source_v). The bench sources sink the switch PMOS current,
   0.84, 0.51 and 0.42 mA at tt, ss_cold and ff_hot, which pulls vsh to
   1.361, 1.265 and 1.291 V in the held states, where it feeds no
   conducting device. Six cases of the estimator's tests took an off pair
   as never counting (test_core_taken_where_it_conducts and
   test_both_views_give_one_answer) and stay in as listed misses.

   The estimate before and after notes 6.4 to 6.6 is given below (noise
   bench, schematic, one ``signoff sim`` run per corner on the same
   netlists).

   ========  ========  ========  ===========  ===========  ===========
   Corner    Before    After     Commutation  Commutation  Off source
                                 before       after        level
   ========  ========  ========  ===========  ===========  ===========
   tt        13.79 dB  13.71 dB  0.965        0.976        1.067 V
   ss_cold   12.16 dB  12.19 dB  0.962        0.959        0.521 V
   ff_hot    15.17 dB  15.00 dB  0.956        0.977        1.181 V
   ========  ========  ========  ===========  ===========  ===========

   The off pairs' share reads 0.0000 % at all three corners, so at these
   levels they add nothing measurable, and the change comes from the
   commutation factor measured after vsh has recovered (note 6.4). At
   ss_cold the off source sits at 0.521 V, under vb (0.773 V), which the
   start-up bench judges (section 5).

6.6 Switch-state check against a low off source
   The estimator took a state as a switch state only with its source
   nodes 0.5 V apart, and took the lower node's pair as the conducting
   one, which held while the off node sat at vsh. Held at the running
   copy's level, the nodes were 0.485 V apart at ss_cold (0.036 and
   0.521 V). With the planted OTA 2 fault the dead gate bias leaves vsh at
   0.87 to 1.18 V and the running source nodes at 0.033 V at ss_cold, 1.9 mV
   over the on node, so the state could not be told from the source nodes
   at all, and the fault check counts a missing figure as not caught. The
   op files now carry drv_p and drv_n, the conducting pair is the one whose
   drv is over VDD/2, exactly one must be, and its source node must sit
   under 0.1 V, the start-up bench's low level, while the hold check of
   note 6.5 places the other. With the fault the estimate reads 126.0,
   99.1 and 106.0 dB at tt, ss_cold and ff_hot (netlists of the runs of
   note 6.5 with the fault's edit, run by hand with the run folders'
   compatibility settings), over the 18 dB row.

6.7 The OTA 2 fault stopped the noise post instead of failing its row
   The sign-off of commit 6054e17 (``.ci/run`` on a clean clone) did not
   count the planted OTA 2 fault as caught. At tt and ss_cold the noise
   post stopped with "held on level ... is not above the off level" in the
   commutation transient, and signoff takes a row without a figure as an
   error, not as a row that went from pass to fail; at ff_hot the estimate
   read 94.2 dB. Cause: with the dead gate bias no pair carries current in
   the 60 ns commutation transient (note 6.4), so the commutation factor is
   undefined, and the post, as a measurement script, stops rather than
   print a figure. Fix: the fault is caught by the gain row, whose bench
   reads the collapsed gain at every corner (-93.7, -136.6 and -66.3 dB at
   tt, ss_cold and ff_hot, ``signoff sim`` of the gain bench on a copy
   with the fault's patch applied); the noise post is unchanged. The
   patch's context was renewed, since the bias subcircuit has gained the
   rail and its hunk applied only at an offset.

7. Noise margin and resizing
============================

The noise figure had the thinnest binding margin of the first cut (17.44 dB
at ff_hot against 18 dB), and the aim before drawing the core was at most
17.0 dB at every corner and crossing. The core's white channel noise was
72 % of the output noise, so the core and load were scaled as one
impedance level: 1.5 times the device width, switch width and PMOS source
current, with R_CM and R_D at two thirds. Gain and common mode stay put,
and every IF noise source falls by 1.5 referred to the input. The estimate
became 14.45 dB at tt, 12.77 dB at ss_cold and 15.77 dB at ff_hot on the
schematic, and 14.47, 12.81 and 15.78 dB with the core extracted (noise
bench). This first attempt met the 17.0 dB aim, and the worst crossing on
the schematic read 15.91 dB (ss, 85 C, 1.62 V). The power is 9.44 mW at tt
after the LO chain changes below (power bench, extracted core).

7.1 A small first LO inverter stalled the chain at ss_cold
   With inverter 1 at half of inverter 2 (3 / 0.15 and 6 / 0.35 against
   6 / 0.15 and 12 / 0.35), mid swung only 0.27 to 1.38 V at ss_cold. The
   LO-loss flag, which charges to about the mid peak less a PMOS
   threshold, stayed at 0.85 V, the footers barely conducted and drv sat
   between 1.15 and 1.64 V. The gain bench read -2.1 dB. At 4 / 0.15 and
   8 / 0.35 the flag reaches 1.22 V and drv swings 0.05 to 1.55 V, so
   inverter 1 is two thirds of inverter 2 (gain bench, ss_cold).

7.2 Core below the replica after resizing
   With the replica switch widened by the same 10 % as before (2.45 um),
   the core drop at code 1000 sat 9 mV below the replica at tt and 20 mV
   below at ff_hot, which leaves no margin on the 20 mV start-up check. An
   operating point with both pairs on showed the static part alone at
   -16 mV at ff_hot: each core finger carried 58.0 uA against 58.9 uA in
   the replica, because the wider replica switch held its source 1.2 mV
   lower. Writing the load PMOS and the replica PMOS as single 2 um
   fingers changed nothing (0.878 against 0.880 V at ff_hot), so instance
   width was not the cause there. With an exact 1/16 switch (2.25 um) the
   core sat 31, 40 and 17 mV above the replica at tt, ss_cold and ff_hot,
   since the single-finger switch has twice the scaled drain junction. At
   2.37 um the core drop is 0.900, 0.906 and 0.889 V (gain bench, low mode,
   tt, ss_cold and ff_hot). The schematic core fingers now carry the
   junctions of the drawn units of two (half a drain strip, a whole source
   strip).

7.3 Source nodes short of their high level at ss, 85 C and 1.62 V
   The start-up bench printed no figure at this crossing, because a source
   node missed one of its levels in some LO period. A short transient
   showed drv falling only to 0.27 V and the source nodes rising only to
   0.61 V, short of the VDD/2 that the bench requires. With the second
   inverter at 6 / 0.15 over a 9 / 0.15 footer, the stacked pull-down
   could not discharge drv within a half period. A PMOS of 16 um in the
   second inverter made it worse (drv stopped at 0.16 V and the nodes at
   0.73 V), because the crowbar current grew with it. The second inverter
   is now 10 / 0.15 and 14 / 0.35 over a 15 / 0.15 footer, and inverter 1
   is 5 / 0.15 and 10 / 0.35 so that mid still reaches near both rails
   for the LO-loss flag. The source node then sits under 0.1 V for 34 %
   of the period and over VDD/2 for 21 % at that crossing (transient of
   the gain deck), and drv swings 0.00 to 1.59 V at ss_cold (gain bench,
   extracted core).

7.4 Extracted source nodes twice the estimate
   The extracted src_a and src_b carry 62 fF against the 30 fF estimate,
   mostly the pairs' own metal 1 and local interconnect strips and their
   coupling to the outputs. With the replica's source-node capacitor at
   1.9 fF, 1/16 of the estimate, the extracted core sat 12 mV below the
   replica at tt and 13 mV below at ff_hot (gain bench, low mode). At
   3.9 fF, 1/16 of the extracted load, the offsets are -1.3 and +1.2 mV.
   That capacitor was ideal. It is now five of the kit's smallest finger
   capacitors per node (sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield,
   0.83 fF each with its substrate term, 4.1 fF), and the trim bench
   (``signoff sim ... trim --samples 0``, runs vpp_CORNER) reads an
   untrimmed drop of 0.9067, 0.9074 and 0.8991 V at tt, ss_cold and
   ff_hot, against 0.906, 0.906 and 0.903 V with the ideal capacitor.


8. Model
========

8.1 Model gain 2.15 dB low at ss_cold
   The first model bench took gm Zout from an .ac with the switches held
   and the output left to find its own operating point. It read -0.54 dB
   at tt, -0.06 dB at ff_hot and -2.15 dB at ss_cold against the
   transistors (model bench, core extracted). A held pair conducts all the
   time at the gate bias that the replica loop sets for a switched pair,
   so it drew more current and pulled the IF to 0.39 V at ss_cold, against
   0.72 V with the LO running. Near triode the pair's output resistance
   fell, and a 30 ns transient with the LO running and a 20 uA
   differential step at the IF gave 1235 ohm per side, against 939 ohm
   held. The held decks now feed the IF at its running common mode through
   1 kH, which is open at every analysis frequency. The error is then
   -0.01, -0.33 and +0.09 dB at tt, ss_cold and ff_hot.

8.2 A replica slip that moved the model but failed no model row
   The first candidate for the model's planted fault drew the replica
   devices at the core device's whole width (w=72 in place of 9). The
   model bench at tt (run on a patched copy, not committed) read a gain of
   14.66 dB against 13.74 dB on transistors, a gain step near 0 dB, an
   IIP3 of +5.3 dBm and an untrimmed drop of 0.24 V. No model row failed,
   because the model followed the transistors within 0.92 dB and the pair
   at its new bias was no less linear. The planted fault is instead the
   termination drawn at ten times its length, which fails S11 (-4.7 dB at
   tt) and moves the model's step-up from 1.82 to 2.88, its gain by 4.0 dB
   and its IIP3 from +1.74 to -2.24 dBm at tt.

8.3 Two-tone products in proportion to the input
   The first two-tone record on transistors (low mode, tt, core extracted)
   read products at 1.5 and 4.5 MHz that rose by 10.0 dB for a 10 dB step
   of both tones, 28 to 32 dB below the fundamentals, so it gave no valid
   IIP3. Cause: a bench error. The IM3 frequencies were brace expressions
   inside B-source expressions, 2*pi*{2*fif1 - fif2}*time, and ngspice puts
   a brace expression's value into a B-source expression as bare text, so
   the deck read 2*pi*2*fif1 - fif2*time, a cosine at 557 kHz, and 398 kHz
   for the upper product. The readings were the fundamentals leaking into
   those frequencies; summing the saved -30 dBm waveform against the two
   cosines gives the same 1.517 and 2.468 mV. A longer settling time, a
   2 ps time step and a filter before the products were tried first and
   changed nothing, since none of them touched the frequencies. Fix: each
   frequency is a parameter of its own, and a test runs the deck's Fourier
   section on a known IF. The record now gives IM3 slopes of 2.94 and 2.95
   and an IIP3 of 0.18 dBm per tone, 1.56 dB under the model's 1.74 dBm.

9. Layout
=========

9.1 A single-via vss return under the switches
   With mixer_core extracted with resistance as well (parasitics "rc",
   outside CI), the drop at code 1000 read 0.608 V at tt against 0.899 V
   with capacitance only, the high-mode gain 21.28 dB and the step
   3.69 dB. The core switches' sources sat 22 to 27 ohm from the vss
   label and the R_CM heads 16 to 32 ohm from the vdd label. Cause: each
   switch strip met a 1 um metal 2 vss band through one via, the band met
   the rail through one contact, local interconnect carried current in
   places, and the replica on the schematic saw none of it, so the whole
   source drop reached the output common mode multiplied by about 13. Fix:
   the replica moved into the cell beside the pairs, every current-carrying
   strip has full contact rows and a full-length via column, the supplies
   run on metal 4 with via arrays, and each replica switch is tied to its
   core switch's strap at one point (doc/layout.rst, sections 3 and 6).

9.2 The replica's switch path short of sixteen times the core's
   The first redraw matched every metal path, but a DC solve of the
   resistance-extracted netlist put the replica's sources 12.9 mV below
   the core's at the conduction-window currents (4.1 mA per core switch),
   which the drop would show multiplied by about 13. Cause: the core
   switch shares each inner strip between two fingers, so it has fewer
   contacts per unit of current than the replica's single finger with a
   full contact row on each side. Trimming the replica's contact rows was
   tried first and rejected: at 55 to 95 % cover the extracted difference
   jumped between -18 and +7 mV as the contact count changed, and it broke
   the rule of full contact rows. Fix: a metal 1 ballast in each replica
   tie, 5 runs of 8.4 um at 0.14 um, which brings the difference to
   0.02 mV in the same solve.

9.3 Untrimmed drop 15 mV low at the first size freeze
   At the landed sizes a 26 um metal 3 stub on each replica source node
   nulled the untrimmed drop at 0.8997 V at tt (trim bench, mixer_core
   extracted; 0, 4 and 16 um gave 0.8929, 0.8937 and 0.8973 V). At the
   first freeze (18 um fingers, 48 load PMOS units per side) the same
   drawing read 0.8774 to 0.8795 V. Stubs run beside each other, so that
   rsa and rsb couple as src_a and src_b do, gave 0.8808 V; replacing the
   full-length source bands by short bridges of each unit took the core's
   source nodes from 119 to 99 fF and gave 0.8833 V; a metal 1 stub 10 um
   wide and 20 to 34 um long gave 0.8830 to 0.8852 V. Cause: the core's
   source-node wiring lowered the drop by about 22 mV (0.9027 V with its
   capacitors removed from the extracted netlist), the stub moved it by
   only 0.2 to 0.4 mV per fF at those sizes, and the sizes sat 10 mV low
   on the schematic (0.8898 V). At the second freeze (40 units, a 7 um
   switch PMOS) the stub moves the drop by about 2 mV per fF over its
   first 12 um, and 10.5 um nulls it: 0.9005 V at tt, 0.8950 V at ss_cold
   and 0.9150 V at ff_hot.

9.4 Source nodes miss a level at ss_cold with the extracted core
   With mixer_core extracted, the start-up bench printed no figure at
   ss_cold at either size freeze, because a source node missed one of its
   levels in some LO period until the end of the 4 us run. At the first
   freeze the output common mode also ended 25 mV short (0.8753 V of
   drop, run startup_ss_cold), where the schematic settled in 2.11 us
   with 0.8884 V (run startup_ss_cold_schematic). At the second freeze the
   common mode settles by 2.12 us with 0.8945 V of drop, and the ss, 85 C
   and 1.62 V row fails the same way with 0.8860 V (run
   startup_ss_cold_f2). Cause: the extracted source-node wiring, 99 fF per
   node against none on the schematic, slows the source nodes, most of it
   the coupling between the 18 um fingers' own metal 1 strips (22 fF to
   each output). Not fixed: the source bridges already took the wiring
   down from 119 fF, and the rest comes with the full-length strips that
   the layout rules require, so the switch PMOS strength in the netlists
   is the lever.

9.5 No switch PMOS width meets both source-node levels at ss, 85 C
   With the LO buffer sized for 0.15 V of LO merged in, the start-up bench
   on the extracted core still printed no figure at ss_cold or at ss,
   85 C and 1.62 V. Separate timers for each level showed which one was
   missed. The runs below are ngspice runs of the start-up netlist that
   signoff wrote, with only the widths edited as listed (the replica PMOS
   switch scaled with the core's), and the short LO-level deck at ss_cold
   edited the same way. They were not committed.

   ======================  ==============  ====================  ===========
   Switch PMOS, total      ss_cold         ss, 85 C, 1.62 V      lo_level
   ======================  ==============  ====================  ===========
   14 um (as drawn)        high missed     high missed           0.23 dB
   16 um                   2.00 us         high missed           0.30 dB
   18 um                   1.21 us         low missed            1.67 dB
   18 um, inverter 2 P 18  2.02 us         high missed           0.36 dB
   20 um                   2.12 us         low missed            6.24 dB
   20 um, inverter 2 P 20  not settled     high missed           43.8 dB
   ======================  ==============  ====================  ===========

   Fewer load PMOS units (32 per side) or a 48 um switch NMOS, each with
   the 14 um PMOS, still missed the high level at both temperatures.
   Cause: the resized core carries about 3.2 mA through the same 36 um
   switch NMOS, about 90 mV at ss and 85 C before any ripple, against the
   check's 0.1 V, while the 99 fF of extracted source-node wiring needs
   a stronger PMOS to pass VDD/2 in the half period. The stronger PMOS
   loads drv, which the LO buffer then drives short of the rails at a
   small LO and slowly at 85 C.

   Fix: the switch PMOS is the standard pfet_01v8 at L = 0.15 um, which
   the lvt device (shortest L 0.35 um) cannot be. In an operating point at
   ss with the node at VDD/2 it gives 85 uA per fF of gate at 85 C against
   39 for the lvt device, and 65 against 39 at -40 C, so the PMOS gets
   stronger while drv sees less gate. The same edited netlists gave the
   last time at which a node missed a level (0 when none was missed after
   the LO started at 1.2 us):

   ======================  ==============  ====================  ===========
   Switch, PMOS / NMOS     ss_cold         ss, 85 C, 1.62 V      lo_level
   ======================  ==============  ====================  ===========
   standard 20 / 36 um     high, 4.0 us    1.29 us               0.40 dB
   standard 24 / 36 um     1.21 us         low, 4.0 us           0.31 dB
   standard 24 / 42 um     1.72 us         1.21 us               0.43 dB
   standard 28 / 42 um     1.21 us         1.21 us               0.13 dB
   ======================  ==============  ====================  ===========

   The core now has a 28 / 0.15 standard PMOS in four fingers of 7 um and
   a 42 / 0.15 NMOS in six, drawn so, with the replica switches resized as
   note 9.6 gives. With both the PMOS and NMOS gate areas near the old
   ones, drv carries about the same load.

9.6 Replica switches against the drawn source-node load
   With the standard switch PMOS, a replica PMOS of 1/16 of it (1.75 um)
   and the NMOS ratio kept (2.765 um), the start-up bench switched both
   source nodes at ss_cold and at ss, 85 C and 1.62 V, but ended 26 mV
   out at ss_cold (0.926 V of drop at code 1000) and the untrimmed drop
   read 0.938 V at tt (trim bench). A narrower replica PMOS nulled tt
   (1.49 um, 0.907 V) and left ss, 85 C at 0.830 V, 59 mV under ss_cold.
   The start-up check holds the untrimmed drop within 20 mV of 0.9 V at
   every corner, so the drop's spread over temperature is the limit.
   Cause: the replica's source node carries about 10 fF of drawn wiring
   and stub, where 1/16 of the core's 104 fF (with the other source node's
   coupling counted twice) would be about 7 fF, and its single-finger
   switches have twice the scaled drain junction. Its edges are therefore
   slower than the core's, and a narrow PMOS made them slower still, most
   at 85 C, where the PMOS is weakest. Runs (gain bench at tt, start-up
   bench at ss_cold, mixer_core extracted, one signoff sim run each; the
   layout only, as the schematic is not the sign-off view of the replica):

   ===============================  ===========  ===========  ============
   Replica PMOS / NMOS, stub        tt (gain)    ss_cold      ss, 85 C
   ===============================  ===========  ===========  ============
   1.49 / 2.765 um, 10.5 um         0.908 V      0.889 V      0.830 V
   1.75 / 2.765 um, 10.5 um         0.946 V      0.926 V      0.889 V
   1.75 / 2.765 um, none            0.919 V      0.918 V      0.874 V
   1.6 / 2.85 um, 10.5 um           0.897 V      0.878 V      0.819 V
   1.75 / 2.95 um, 10.5 um          0.883 V      0.864 V      0.808 V
   1.75 / 2.625 um, 10.5 um         1.003 V      0.982 V      0.965 V
   2.0 / 2.765 um, 10.5 um          0.977 V      0.960 V      0.945 V
   2.0 / 2.625 um, none             0.996 V      1.007 V      1.001 V
   2.2 / 2.9 um, none               0.909 V      0.923 V      0.892 V
   2.34 / 2.98 um, none             0.891 V      0.910 V      0.876 V
   2.5 / 3.05 um, none              0.876 V      0.902 V      0.867 V
   2.34 / 2.98 um, 4 um             0.912 V      0.917 V      0.892 V
   ===============================  ===========  ===========  ============

   A wider PMOS brings ss, 85 C towards ss_cold, a wider NMOS lowers the
   drop at every corner, and the stub raises it. Both switches were widened
   together, to about the ratio of the replica's load to the core's, and
   the stub then sets the drop at tt (layout document, section 7). The
   replica's feeder wiring, which is most of its excess load, was not
   shortened.

9.7 Sign-off of the redrawn core misses power, trimmed mismatch and model gain
   With the switches of notes 9.5 and 9.6 and the 3 um stub, ``signoff run
   signoff/estuary_mixer.toml`` (mixer_core extracted, capacitance only)
   met the start-up rows at every corner (1.30, 2.08 and 1.27 us, and
   1.57 us at ss, 85 C and 1.62 V), the lo_level row (0.07, 0.34 and
   0.04 dB), the gain (26.75, 27.87 and 25.16 dB at tt, ss_cold and
   ff_hot), the step (8.15, 7.89 and 8.14 dB), S11 (-22.8, -16.0 and
   -25.6 dB) and the noise estimate (13.60, 12.11 and 14.75 dB, with
   commutation factors of 0.907, 0.887 and 0.923; 12.92, 11.33 and
   14.18 dB through the square window), and failed three rows of the
   specification:

   * power: 13.56 mW at tt in both modes, over 12 mW (LO buffer 3.40 mW,
     mixer_core 9.86 mW, bias 0.31 mW);
   * trimmed drop over mismatch: 0.855 V at tt, 85 C and 1.62 V (sample 7),
     under 0.86 V, with the 32 values from 0.855 to 0.936 V;
   * model gain minus transistor gain: -1.10 dB at ss_cold, outside 1 dB
     (-0.93 dB at tt and -0.82 dB at ff_hot).

   Power runs of the same power netlist at tt, edited as listed and run
   with ngspice directly (not committed), split the power:

   ====================================================  =============  ========
   Edit                                                  mixer_core     Total
   ====================================================  =============  ========
   none (standard PMOS 28 um, NMOS 42 um)                9.86 mW        13.56 mW
   lvt PMOS 14 / 0.35 um and NMOS 36 um, as before       7.93 mW        11.46 mW
   standard PMOS 28 um, NMOS 36 um                       9.45 mW        13.05 mW
   standard PMOS 20 um, NMOS 42 um                       9.14 mW        12.72 mW
   source-node wiring capacitors removed                 8.79 mW        12.50 mW
   ====================================================  =============  ========

   Cause: the stronger PMOS takes each source node, about 0.3 pF with its
   junctions and 104 fF of wiring, to the full supply in every half
   period at tt, where the lvt PMOS left it well short of VDD, and
   C V VDD f of the extra swing is about 0.8 mW a node; the drawn wiring
   adds 1.1 mW more. The start-up check needs only VDD/2 at the slow
   corners. The wider trimmed spread comes from the same change: the
   untrimmed drop now falls 25 mV from -40 C to 85 C at ss (0.916 to
   0.890 V), where it fell about 9 mV before, and mismatch adds its
   spread on top. Not fixed: the source nodes need a swing held near the
   level that turns the pairs off (or less source-node capacitance, which
   shared source strips in the pair row would give), and the model's
   gain must be read again once the switches settle. Note 9.8 gives the
   fix.


9.8 Pair fingers of 12 um for the power row
   The power runs of note 9.7 were repeated on the same power netlist with
   the pair fingers and the switches edited together (ngspice run
   directly, not committed; the wiring is still that of the 18 um row):

   =========================================  =============  ========
   Edit                                       mixer_core     Total
   =========================================  =============  ========
   pair fingers 12 um                         9.08 mW        12.82 mW
   pair fingers 9 um                          8.62 mW        12.37 mW
   12 um, switch PMOS 20 um, NMOS 42 um       8.69 mW        12.29 mW
   12 um, switch PMOS 24 um, NMOS 36 um       8.56 mW        12.12 mW
   12 um, switch PMOS 20 um, NMOS 36 um       8.34 mW        11.83 mW
   =========================================  =============  ========

   In the start-up netlist at ss_cold, edited the same way, the 18 um row
   with a 20 um PMOS took the source nodes only to 0.78 V, under the
   check's VDD/2 of 0.81 V, while the 12 um row reached 0.97 V at ss_cold
   and 1.13 V at ss, 85 C and 1.62 V with a low level of 0.086 V there.
   Cause: the source-node charge per LO period grows with the pair's gate
   and junction area, and at 18 um the switch PMOS drew 2.77 mA of the
   core's 5.48 mA at tt. The power deck, moved to ss and read after its
   300 ns, showed the source nodes near 1.5 V, far above the start-up
   bench's levels, so only the start-up bench was used for the levels.

   An NMOS follower driven from the other phase in place of the switch
   PMOS stops each source node near VDD - Vt and read 10.59 mW in all, but
   the switches must stay CMOS inverters, so it was not used.

   Fix: 8 fingers of 12 / 0.25 um per device, a 20 um standard switch
   PMOS and a 36 um switch NMOS, drawn so. The source-node wiring fell
   from 105 to 81 fF, and the L-match shunt MIMs went to 22.8 um for the
   smaller gate load. The power bench on the extracted core reads
   11.72 mW at tt (LO buffer 3.17 mW, mixer_core 8.24 mW, bias
   0.31 mW; ``signoff sim ... power --corner tt``), inside the 12 mW of
   the specification and over the 11 mW aimed for. The noise estimate
   rose to 13.96 dB at tt.

   The replica switches were then scanned on the extracted netlists, with
   only their widths edited (gain bench at tt, start-up bench at ss_cold
   and at ss, 85 C and 1.62 V, drop at code 1000, 3 um stub):

   ==========================  ===========  ===========  ===========
   Replica NMOS / PMOS         tt           ss_cold      ss, 85 C
   ==========================  ===========  ===========  ===========
   2.65 / 1.8 um (as drawn)    0.882 V      0.888 V      0.879 V
   2.61 / 1.8 um               0.895 V      0.902 V      0.896 V
   2.65 / 1.95 um              0.889 V      0.903 V      0.899 V
   2.63 / 1.9 um               0.894 V      0.905 V      0.901 V
   ==========================  ===========  ===========  ===========

   2.63 / 1.9 um was drawn. The stub then moved the untrimmed drop of the
   trim bench at tt by about 2.9 mV per um (0.893 V at 3 um, 0.926 V at
   14 um), and 5.2 um nulls it: 0.901, 0.905 and 0.890 V at tt, ss_cold
   and ff_hot (``signoff sim ... trim --samples 0``). The drop now falls
   about 4 mV from -40 C to 85 C at ss, against 25 mV with the 18 um row.

   With these sizes ``signoff run signoff/estuary_mixer.toml`` met every
   row that note 9.7 lists as missed: power 11.78 mW at tt, the trimmed
   drop over the 8 mismatch samples 0.873 to 0.921 V (13 mV inside the
   window), and the model gain 0.50 to 0.71 dB under the transistors.
   S11 gave no figure in that run, because its post-processing found no
   scikit-rf outside build/venv, and one ``signoff sim`` run per corner
   read -23.6, -16.0 and -24.8 dB at tt, ss_cold and ff_hot.

9.9 Start-up unsettled at two crossings with the 12 um core
   ``make crossings`` on the drawn 12 um core met every row at every
   crossing except the start-up row at two, which printed no figure:

   * ss_hot_low_vdd (ss, 1.62 V, 85 C, typical passives): both source
     nodes reach 1.23 V in every LO period but fall only to 0.103 V, over
     the check's 0.1 V, with drv peaking at 1.51 V. An edited copy of the
     run's netlist, with the source nodes and drv written out, gave these
     levels (not committed). The start-up row of the sign-off, at the same
     process, supply and temperature with the passives high, settles, and
     its low level read 0.086 V in the edited run of note 9.8, most likely
     because the higher R_CM carries less current through the switch NMOS.
   * ff_hot_low_vdd (ff, 1.62 V, 85 C, typical passives): every node switches,
     but the drop at code 1000 ends at 0.874 V, 26 mV from 0.9 V against
     the check's 20 mV. At ff_hot (1.98 V, low passives) it reads
     0.890 V, and no run parted the supply from the passives. The trimmed
     rows at the same crossing read 0.874 V, inside their 0.86 V edge.

   Cause: the 36 um switch NMOS, chosen for the power row (note 9.8),
   leaves 14 mV of low-level margin at the sign-off corners and none with
   typical passives, and the untrimmed drop spreads over 31 mV from
   ss_cold to this crossing, most of the start-up check's 40 mV window.
   Not fixed: a wider switch NMOS with a narrower PMOS
   (the high level has 160 mV of margin at ss_cold) should hold the power and
   restores the low level, and the replica must then be nulled again and
   checked at the low supply as well. Both crossings stand in
   signoff/pending until they settle.

9.10 Source-node wiring over its budget with shared strips
   The pair row was redrawn as one diffusion with every source strip
   shared by two fingers, and the switches were centred over it on short
   collectors. The source nodes' wiring fell from 80.9 and 79.0 fF to
   53.6 and 53.4 fF (``signoff extract``), still over the plan's 25 fF.
   Cause: each finger's source strip lies beside a drain strip and its own
   gate over the whole 12 um, with local interconnect and a metal 1 strap
   on both, so the strips couple each node to the outputs by 28.0 fF and
   to the gates by about 8 fF whatever the arrangement, and the switches'
   own strips add about 10 fF. The routing drawn is about 7 fF. Not
   fixed: the budget leaves no room for the strips' own coupling, and
   less needs less pair width or strips without the full metal 1 straps
   that the layout rules ask.

9.11 Less source-node capacitance, no less power
   With the source nodes 27 % lighter, the power bench at tt read 9.56 mW
   against 9.52 mW on the earlier geometry (runs power_tt_final and
   power_tt_vsh0 under build/runs, mixer_core extracted). Cause: on vsh
   at 1.34 V the switch PMOS is still charging its node at the end of the
   half period, so the charge per period is set by its drive, and the
   lighter node rose to 0.96 V instead of 0.75 V on about the same
   charge. A copy of the power netlist of this row before the replica was
   nulled again (9.51 mW, run power_tt_row1), with the switch PMOS of core
   and replica narrowed to 15 and 1.43 um, read 9.22 mW with the nodes at
   0.83 V (not committed, run lev_row1_p15). Not fixed in the layout: the
   switch PMOS width or vsh must be set for the lighter node, and the
   start-up and LO-level rows checked again.

9.12 The replica stub lost its leverage on the rail
   With the switch PMOS on vsh, the metal 1 stub moved the untrimmed drop
   by only 0.19 to 0.22 mV per um at tt (trim bench, mixer_core
   extracted, runs trim_tt_chain_s5p2, trim_tt_s12 and trim_tt_n255_s2),
   where it moved 2.9 mV per um with the PMOS on vdd, and the drop sat
   19 mV low at 0.881 V. About 100 um of stub would have been needed.
   Cause: the rail's PMOS sets the replica's charge per period as it sets
   the core's, so more capacitance on the replica's node lowers its swing
   without moving its average much. Fix: the replica NMOS narrowed from
   2.63 to 2.55 um (about 25 mV per 0.1 um), with a 2 um stub as the fine
   trim. The drop reads 0.8997 V at tt, 0.8872 V at ss_cold and 0.8812 V
   at ff_hot.

10. Source-node rail
====================

The switch PMOS of the core and of the replica take their source and
n-well from the rail vsh, which the bias block makes, so each source node
stops short of VDD. A source node rises at nearly constant current
through its half period, so its high level follows the switch current
rather than vsh itself. The regulator therefore sets vsh so that one
0.5 / 0.15 um finger of the switch PMOS, gate at vss and drain held at vb,
carries vb / R_Q. The finger sees the switch's own threshold, mobility and
body, and its drain sits where the switch must lift the node, so vsh
follows the switch over process and temperature. Where the finger cannot
reach its current even from VDD, the amplifier output falls to the bottom
of its range and vsh saturates one pass-device drop under VDD.

The stages of bias_rail are listed below.

=====================  =========================================================
Stage                  Devices
=====================  =========================================================
Reference              pfet_01v8 0.5 / 0.15 um into R_Q (res_high_po 0.35 / 24 um)
Error amplifier        lvt NMOS pair 16 / 1 um at the level of vb, lvt PMOS mirror,
                       15 uA tail mirrored 1:2 from a 7.5 uA branch on vbp
Pass device            pfet_01v8_lvt 144 / 0.35 um in 24 fingers
Compensation           4.4 pF Miller MIM from the pass gate to vsh, 2.8 k in series
Decoupling             8 MIMs of 32 x 32 um, 17.6 pF
Minimum load           two sink units of the load, 25 uA at tt
=====================  =========================================================

Without an LO both drv rest high, both source nodes sit at 18 to 24 mV
with both pairs on, and the pass device carries only the reference and
the minimum load (48 to 59 uA at tt, ss_cold and ff_hot, stability bench
operating point). The loop then runs at its own zero load. At ff_hot its
error amplifier sits near the top of its range, and the replica drain
rests 70 mV over vb.

10.1 Figures
   The levels and power below come from the power bench on the schematic
   (``signoff sim signoff/estuary_mixer.toml power --corner C --schematic``,
   runs rec_power_C, ``--at temp=85`` for the fifth line, and the same
   deck through a scratch configuration of the crossing corners). The
   source-node high level is the lowest period maximum of both nodes in
   the 20 ns high-mode window less the mean of vb, and the low level the
   highest period minimum. The ripple is the peak-to-peak of vsh over the
   same window.

   ===============================  ========  ==========  =========  ========  ========  =========
   Corner                           vsh       High - vb   Low        Ripple    Rail      Total
   ===============================  ========  ==========  =========  ========  ========  =========
   tt                               1.350 V   0.330 V     0.046 V    2.8 mV    1.62 mW   9.32 mW
   ss_cold                          1.521 V   0.346 V     0.044 V    3.9 mV    1.59 mW   7.18 mW
   ss_cold, LO 0.15 V               1.540 V   0.313 V     0.071 V    5.5 mV    1.52 mW   6.81 mW
   ff_hot                           1.210 V   0.310 V     0.046 V    2.9 mV    1.62 mW   12.39 mW
   ss, 1.62 V, 85 C, high RC        1.358 V   0.161 V     0.069 V    4.0 mV    1.36 mW   6.97 mW
   ss, 1.62 V, -40 C, typical RC    1.563 V   0.473 V     0.051 V    5.0 mV    1.75 mW   7.82 mW
   ff, 1.62 V, 85 C, typical RC     1.164 V   0.218 V     0.055 V    2.6 mV    1.20 mW   7.86 mW
   ss, 1.62 V, 85 C, typical RC     1.427 V   0.322 V     0.081 V    4.7 mV    1.58 mW   7.67 mW
   ss, 1.8 V, -40 C, low RC         1.654 V   0.741 V     0.053 V    5.0 mV    2.33 mW   10.50 mW
   ff, 1.98 V, -40 C, high RC       1.267 V   0.229 V     0.017 V    1.8 mV    1.46 mW   10.59 mW
   ===============================  ========  ==========  =========  ========  ========  =========

   The rail's share is the current into mixer_core's vsh times VDD. At tt
   the LO buffer draws 2.90 mW, mixer_core 4.35 mW and the bias block
   2.07 mW, of which 1.62 mW is the rail's share. The rest of the bias
   block, 0.44 mW, is 0.13 mW more than it drew without the rail, for the
   rail's reference, amplifier and minimum load. With the first-cut rail
   the total read 9.27 mW at tt, with ss_cold failing.

   The loop gain of the rail comes from the stability bench, broken
   between the amplifier output and the pass gate. Full load is a
   bench-side 0.98 mA on vsh with pair A held on, the largest switching
   current that the power bench reads (0.82 mA at ff_hot, 0.90 mA at tt,
   0.98 mA at ss_cold); zero load is the LO-absent state. The figures are
   listed below (``signoff sim ... stability --corner C --schematic``,
   runs rec_stability_C, the crossings through ``signoff sim
   sweeps/crossings.toml stability``).

   ===============================  ===========  ===========  ===========  ==========
   Corner                           Zero load    Full load    Crossing     Error
   ===============================  ===========  ===========  ===========  ==========
   tt                               68.2 deg     108.2 deg    5.1, 8.0     2.9 mV
   ss_cold                          73.8 deg     99.9 deg     5.3, 2.5     0.6 mV
   ff_hot                           82.7 deg     101.5 deg    2.5, 6.8     7.1 mV
   ss, 1.62 V, -40 C, typical RC    77.0 deg     98.5 deg     5.4, 0.8     4.8 mV
   ff, 1.62 V, 85 C, typical RC     81.7 deg     103.6 deg    2.2, 5.4     4.8 mV
   ss, 1.62 V, 85 C, typical RC     70.7 deg     99.2 deg     3.9, 3.5     1.2 mV
   ss, 1.8 V, -40 C, low RC         72.4 deg     100.5 deg    7.8, 5.9     1.4 mV
   ff, 1.98 V, -40 C, high RC       67.7 deg     119.7 deg    5.9, 12.5    3.2 mV
   ===============================  ===========  ===========  ===========  ==========

   The crossing column gives the unity-gain frequency in MHz at zero and
   at full load, and the error is the replica drain less vb at full load
   (rail_error_load_mv). The phase_margin row, the smallest margin of all
   loops, reads 68.2, 70.5 and 67.9 deg at tt, ss_cold and ff_hot.

   The lo_level row reads 0.10, 0.38 and 0.32 dB at tt, ss_cold and
   ff_hot on the schematic (``signoff sim ... lo_level --schematic``, runs
   rec_lo_level_C). With the source switches on VDD the same runs read
   0.30 dB at ss_cold and 0.01 dB at ff_hot, and with the first-cut rail
   0.57 and 0.27 dB.

10.2 Load step when the LO starts
   A copy of the start-up deck with vsh and the source nodes saved, run
   through a scratch configuration on the schematic, shows the rail after
   the LO starts at 1.2 us. At ff_hot vsh falls from 1.209 to 1.025 V,
   the source nodes pass vb + 0.1 V from 1.25 us, and vsh is within 10 mV
   of its final 1.210 V from 1.35 us. At tt, where vb settles at 1.28 us,
   vsh falls to 1.110 V, the source nodes pass vb + 0.1 V from 1.29 us,
   and vsh is within 10 mV of its final 1.350 V from 1.39 us. At ss_cold
   vb itself is still slewing until 2.09 us, and vsh follows it and is
   within 10 mV from 2.25 us. While vb is low the amplifier has no drive,
   and vsh rests between 1.0 and 1.1 V.

10.3 The first-cut rail did not regulate at ss_cold
   With a PMOS follower on vb as the reference and an NMOS pair at the
   level of vsh, a transient of the whole mixer at ss_cold (scratch deck,
   schematic) read vsh 1.295 V against a reference of 1.601 V, with the
   pass gate at 0.58 V and the source nodes at 0.52 V, under vb. The
   amplifier could pull the pass gate no lower, and the 24 um pass device
   could not carry the source-node load with 0.33 V across it. The
   amplifier now has its pair at the level of vb, and its output reaches
   down to about 0.2 V.

10.4 A divided diode drop tracked temperature too strongly
   A reference of vb plus 0.6 of the drop of a diode-connected switch PMOS
   (2 / 0.15 um at 20 uA) left the source-node high level 0.076 V over vb
   at tt, 0.121 V at ff_hot and 0.025 V under vb at ss_cold and at ss,
   85 C and 1.62 V. The diode's drop falls with temperature as its
   threshold does, while the switch, at large overdrive, loses little
   current. The replica finger at the switch's own operating point
   replaced it.

10.5 The poly corner sets the rail's spread
   R_Q sets the finger's current, so with the resistors high vsh falls by
   about 45 mV and the high level by about 0.12 V (1 um finger, 0.059
   against 0.180 V over vb at ss_cold and at the same corner with typical
   resistors). A 0.5 um finger tracks the slow corners a little better.
   With R_Q at 26 um the high level at ss, 85 C and 1.62 V with the
   resistors high, the start-up bench's startup_ss_hot point, read 0.089 V
   over vb while tt read 0.256 V at 9.24 mW. At 24 um it reads 0.161 V and
   tt 0.330 V at 9.32 mW.

10.6 Pass device out of range at the slow, cold corners
   With a 48 um pass device the stability bench at ss, -40 C and 1.62 V
   with typical resistors found no loop gain at full load, because vsh
   must come within 0.1 V of VDD there and the pass gate sat at 0.19 V,
   the bottom of the amplifier's range. At 96 um the loop gain at DC was
   24 dB with R_Q at 26 um and fell to 0.4 dB at 24 um. At 144 um the
   pass gate sits at 0.46 V and the loop gain is 19 dB. The larger device
   also lifted the high level at ss_cold with an LO of 0.15 V from 0.158 to
   0.231 V over vb at 96 um. Its leakage at ff_hot keeps the replica drain
   70 mV over vb in the LO-absent state, with two sink units of minimum
   load.

10.7 Zero-load phase margin of 48 deg
   At zero load the pass device carries only the minimum load, and its
   output pole sat near the loop's crossing: 48 deg at tt and ss_cold
   with a 48 um pass device. A 2.8 k resistor in series with the Miller
   capacitor adds a zero there, and the zero-load margin is now 68 to
   83 deg.

10.8 Measures after the transient in the power bench
   The source-node figures need a loop of measures after the transient, so
   the analysis moved into the .control block. With run there and a .tran
   line, ngspice -b ran the transient twice (note 1.3), and with tran alone
   it still evaluated the param measures a second time after the block and
   printed failed. The block now ends with quit.

10.9 Items left open on the schematic
   The rail was first built and measured on the schematic, before the
   drawn mixer_core had a vsh port, and the items below were left open
   then. Each is closed as listed, on the extracted core (the figures are
   from the ``.ci/run`` sign-off of commit 6054e17).

   * The drawn core takes vsh on a metal 4 rail beyond each switch row,
     the switch PMOS in wells of their own on it (layout description,
     section 1).
   * With an LO of 0.15 V the high level read only 0.102 V over vb at
     ff_hot on the schematic. The small-LO source row stays at ss_cold,
     where it reads 0.238 V, and the lo_level row, 0.35 dB at ff_hot
     against 0.5 dB, covers ff_hot; the 22 um switch PMOS (note 11.6)
     lifted the ff_hot small-LO level from 0.005 to 0.033 V over vb
     (power bench with lo_amp 0.15 V, not a row).
   * The start-up bench judges the high level against vb + 0.1 V rather
     than VDD/2, and checks that vsh settles within 10 mV (note 5.4).
   * The replica's own switched node rose far above the core's, and its
     drop spread over the corners; the replica fingers now take their
     sources from the core's source nodes (note 11.4). The untrimmed drop
     reads 0.906, 0.908 and 0.893 V at tt, ss_cold and ff_hot.
   * The high-mode gain on the schematic had fallen 0.42 and 0.71 dB at
     tt and ff_hot. On the extracted core it reads 24.92, 26.39 and
     23.06 dB, and the noise bench's commutation factor 0.973, 0.952 and
     0.972, above the 0.947, 0.934 and 0.958 of the core with its switch
     PMOS on VDD.
   * The total at tt reads 9.59 mW on the extracted core, of which the
     rail's share is 1.71 mW.

11. Source-node charge
======================

The power row had 0.22 mW left at 11.78 mW (tt, mixer_core extracted),
and about 4.3 mW of it charged the source nodes to near VDD every LO
period. Three levers were taken in turn and each was measured on its own.
The runs of the first two are ngspice runs of the sign-off netlists of
the 12 um core (PMOS switches on VDD), with only the edits listed, and
were not committed.

11.1 Capacitance
   Halving the pair fingers' source junction (shared source strips) took
   the power bench at tt from 11.78 to 11.54 mW, and cutting the source
   nodes' wiring to 31 % as well took it to 10.92 mW. The gain moved from
   25.37 to 25.35 dB, the noise estimate at tt from 13.96 to 13.85 dB and
   the commutation factor from 0.947 to 0.962. Removing all of the
   source-node wiring gave 10.94 mW, so the wiring alone was worth about
   0.8 mW. The drawn row (note 9.10) reached 53.6 fF of wiring per node
   and 27 % less node capacitance without the channel, and on the rail it
   saved no power by itself (note 9.11).

11.2 Pair length
   With the edits of 11.1 in place, shorter pairs (the replica finger and
   dummies with them) read as follows at tt.

   ======  ===========  ==========  ==========  ============  ===========
   L       Power        Gain        Step        Noise est.    Core flicker
   ======  ===========  ==========  ==========  ============  ===========
   0.25    10.92 mW     25.35 dB    8.22 dB     13.85 dB      2.06 %
   0.18    10.83 mW     24.34 dB    6.75 dB     13.67 dB      1.50 %
   0.15    10.76 mW     21.68 dB    5.15 dB     13.45 dB      1.38 %
   ======  ===========  ==========  ==========  ============  ===========

   Cause: the gate and channel charge that the source node carries is a
   small part of its swing charge, so 0.1 um of length was worth about
   0.1 mW, far below the 1.4 mW that the plan estimated, while the shorter
   pairs' output conductance loads the outputs, so the high-mode load and
   the step fall (5.15 dB is outside the 6 to 10 dB of the specification's
   row). The pairs stay at 0.25 um. At 0.15 um the drawn row also breaks
   the gate contacts at both finger ends (note 9.10).

11.3 Swing
   With the first two levers above 10 mW, the switch PMOS moved onto the
   regulated rail vsh (section 10). An ideal rail on the edited netlist of
   11.1, the PMOS well on the rail, read 8.69 mW plus 1.00 mW of rail
   charge at 1.2 V (source nodes to 0.70 V, under vb), 9.15 mW at 1.3 V
   (0.96 V) and 10.92 mW at 1.8 V, so the swing is worth about 1.8 mW once
   the nodes stop just above vb. On the drawn core with the regulator of
   section 10 the power bench reads 9.65 mW at tt (run i1/power_tt).

11.4 The replica left the core at the corners on the rail
   On the drawn core with the rail, the untrimmed drop read 0.902 V at tt
   but 0.934 V at ss_cold and 0.869 V at ff_hot (trim bench), and the
   start-up bench printed no figure at ss_cold (0.940 V at the end) and
   ff_hot (0.870 V), against its 20 mV. Before the rail the spread was
   15 mV. Scans of the replica switches on copies of the power netlist
   (drop at code 1000 at tt, ss_cold and ff_hot) showed the spread growing
   with the drop's offset at tt for every width: 67 mV with the drawn 1.9
   and 2.55 um, 22 to 108 mV over PMOS widths of 1.0 to 2.7 um and NMOS
   widths of 2.2 to 3.3 um, and under 10 mV only where the replica's node
   stayed under vb, which then moved 55 mV at ss, 85 C. Reducing the
   replica node's wiring to a sixteenth of the core's changed little, and
   fingers of equal width in core and replica switches changed nothing.
   Cause: on the rail each node rises at the switch's current, slowly
   enough that the pairs conduct for part of the rise, and the replica's
   own switches and node cannot copy that tail at every corner. Fix: the
   replica fingers take their sources from the core's source nodes, so
   they see the core's own waveform and return path, and the replica
   switches, stub and tie are gone. On the same edited netlist the drop
   read 0.905, 0.909, 0.893 and 0.902 V at tt, ss_cold, ff_hot and ss,
   85 C, 1.62 V, and the trim bench on the schematic, which has none of
   the drawn wiring, reads 0.901, 0.908 and 0.890 V at tt, ss_cold and
   ff_hot (``signoff sim ... trim --samples 0 --schematic``).

11.5 Noise estimate over 14 dB at ff_hot
   With the rail the noise estimate reads 13.78 dB at tt, 12.34 dB at
   ss_cold and 15.06 dB at ff_hot (noise bench, mixer_core extracted),
   against the 14 dB aimed for at every corner, with about 1.3 mW to spend
   up to 11 mW. Three attempts were run on copies of the sign-off netlists
   (noise at ff_hot, power and gain at tt), with the edits listed and not
   committed.

   =============================================  =========  ========  ==========  ===========
   Edit                                           Noise      Power     Gain, step  Node - vb
   =============================================  =========  ========  ==========  ===========
   none                                           15.06 dB   9.65 mW   24.9, 8.2   0.233 V
   load PMOS units 1.25 times wider               14.84 dB   10.25 mW  25.2, 8.0
   pair fingers 18 um, switch PMOS 1.4 times      14.50 dB   10.33 mW  26.1, 8.1   0.260 V
   as above, load PMOS 1.25 times                 14.27 dB   10.94 mW  26.5, 7.9   0.285 V
   pair fingers 24 um, load PMOS 1.5 times        13.84 dB   10.77 mW  26.9, 7.5   -0.096 V
   =============================================  =========  ========  ==========  ===========

   Cause: the core's white channel noise is about 70 % of the output noise
   at ff_hot, and gm grows only slowly with current there. On the rail a
   wider pair costs no charge by itself, but its node then stops under vb
   (24 um fingers, last line), and lifting it back needs a wider switch
   PMOS and more rail current. The best edit within 11 mW reads 14.27 dB.
   Not built: it needs the pair row redrawn with 18 um fingers, the
   L-match retuned for the larger gate load and the rows run again, and
   the stretch row stays missed at ff_hot with the best figure in the
   pending list. With the 22 um switch PMOS of note 11.6 the estimate
   reads 13.71, 12.26 and 14.97 dB at tt, ss_cold and ff_hot (sign-off of
   commit 6054e17), and 15.61 and 15.05 dB at ss_hot_low_vdd and
   ff_hot_low_vdd (doc/crossings.rst), over the 14.5 dB aimed for there.

11.6 Start-up at ff, 1.62 V, 85 C short of its high level
   ``make crossings`` with the start-up bench on the drawn core with the
   rail and the shared-source replica (commit 8c1ae84, switch PMOS 20 um,
   R_Q 24 um) settled at ss, -40 C, 1.62 V (2.15 us) but printed no figure
   at ff, 1.62 V, 85 C with typical passives. Every other check there had
   settled by 1.41 us, while the source nodes peaked at 0.815 V against
   the check's vb + 0.1 V, 0.818 V. The power bench at that crossing read
   the lowest period maximum 0.092 V over vb, with vsh at 1.176 V, against
   0.171 V at ff_hot (1.98 V, low passives) and 0.181 V at tt.

   Two levers were run through the power and stability benches, with the
   crossing corners in a scratch copy of the crossing configuration (not
   committed). The high level is the power bench's lowest period maximum
   over vb, the low level the highest period minimum, and the loop gain
   that of the rail at full load (0.98 mA) at ss, -40 C, 1.62 V with
   typical passives.

   ===========================  ============  =========  ============  ============
   Edit                         High, ff      Power, tt  Low, ss       Rail loop,
                                1.62 V 85 C              1.62 V 85 C   ss -40 C
   ===========================  ============  =========  ============  ============
   none                         0.092 V       9.42 mW    0.092 V       16.4 dB
   R_Q 22 um                    0.147 V       9.56 mW    0.093 V       no gain
   R_Q 23 um                                                           no gain
   switch PMOS 24 um            0.197 V       9.75 mW    0.097 V
   switch PMOS 22 um            0.146 V       9.59 mW    0.094 V       16.4 dB
   ===========================  ============  =========  ============  ============

   Cause: the reference finger sees vsh, vb and R_Q but not the drv
   waveform, whose swing follows VDD, and with typical passives R_Q is
   higher than at ff_hot; the runs did not separate the two. A lower R_Q
   lifts vsh at every corner, and at ss, -40 C, 1.62 V, where vsh already
   sits about 55 mV under VDD, the pass device then leaves the loop with
   no gain at full load (no unity-gain crossing). Fix: the switch PMOS of
   both switches is 22 um in four fingers of 5.5 um, in the netlist and
   the layout, which raises the switch current at the same vsh. The
   stability bench's full load went from 0.98 to 1.05 mA, over the
   largest rail current the power bench now reads (1.03 mA at ss, 85 C,
   1.62 V), and the rail loop keeps 14.8 dB at ss, -40 C, 1.62 V with it.
   The 24 um PMOS took the low level at ss, 85 C, 1.62 V to within 3 mV
   of the start-up check's 0.1 V and was not taken.
