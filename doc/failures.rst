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
   pfet_01v8 at L = 1 um passes 3.6 uA at |Vgs| = 1.2 V in a 2 um device at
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
   do not. The model bench of the release reads 1.010, 0.981 and 1.020 at
   tt, ss_cold and ff_hot against 1.018, 0.992 and 1.026 here. The noise
   bench now takes about 12 s of CPU a run.

   With the OTA 2 inputs swapped (the planted fault), the gate bias is dead
   and the held copy carries about 30 pA, so the first cut divided by nearly
   zero, read a factor of 9.0e5 and printed a noise estimate of 7.0 dB at
   tt. A range check (0.3 to 1.5) in its place left the noise row without a
   figure, which the fault check does not count as caught. A current that
   stays between the two held levels cannot have more than the square
   window's first harmonic, so the estimate now bounds the factor at 1
   (noise.commutation_used) and prints the measured one beside the
   square-window estimate (noise.nf_square_window_db). With the LO buffer
   sized for a 0.15 V LO (note 3.4) the running pair carries a little more
   than held at tt and ff_hot, the factor is then above 1, and the bound
   takes those corners back to the square window. With the fault the
   bench reads 117.4, 123.1 and 107.5 dB at tt, ss_cold and ff_hot
   (factor 9.0e5, 4.2e8 and 2.5e4, bounded at 1), over the 18 dB row.

   The estimate before and after the change is given below, with the core
   extracted. The first column is the noise bench of the release run
   (``signoff run signoff/estuary_mixer.toml``), the second one ``signoff
   sim`` run of the bench without the bound, and the third one ``signoff
   sim`` run of the bench as it stands (build/nz_CORNER).

   ==========  ==========  ==============  ==========  ===========
   Corner      2/pi        Measured        Bounded     Commutation
   ==========  ==========  ==============  ==========  ===========
   tt          14.47 dB    14.34 dB        14.47 dB    1.018
   ss_cold     12.81 dB    12.87 dB        12.87 dB    0.992
   ff_hot      15.78 dB    15.59 dB        15.78 dB    1.026
   ==========  ==========  ==============  ==========  ===========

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
