===============
Mismatch run
===============

The output common mode of estuary-mixer is set by a replica loop, and a
4-bit trim removes what mismatch between the replica and the core leaves.
For each process corner and mismatch sample the trim search keeps the code
whose drop VDD - VCM is nearest 0.9 V at 27 C and 1.8 V, and that code is
then held at the supply and temperature of the reading. The sign-off run
holds 8 samples at tt. This run holds more samples at all three sign-off
corners, outside CI, and records the worst trimmed drop in both gain modes
and the untrimmed spread at code 1000. It runs with mixer_core drawn and
extracted and the other blocks on the schematic, as the sign-off
configuration does.

1. Samples and points
=====================

The samples are signoff's fixed seeds, so a repeated run draws the same
devices. At ss_cold and ff_hot each sample is read at -40 and 85 C and at
1.62 and 1.98 V, the points of the specification's mismatch rows. The tt
samples are read at 27 C and 1.8 V only, the point of the trim search, so
they give the spread of the untrimmed common mode. At the four points the
100 tt samples would be 400 trim runs, about 18 CPU hours, and that set
was not run. The runs are given below.

.. list-table::
   :header-rows: 1
   :widths: 12 34 10 24 20

   * - Corner
     - Process and passives
     - Samples
     - Points
     - Trim runs
   * - ss_cold
     - ss, resistors and capacitors high
     - 30
     - -40 and 85 C, 1.62 and 1.98 V
     - 121
   * - ff_hot
     - ff, resistors and capacitors low
     - 30
     - -40 and 85 C, 1.62 and 1.98 V
     - 121
   * - tt
     - tt, typical
     - 100
     - 27 C, 1.8 V
     - 101

The trim runs include one reading at the corner's own supply and
temperature without mismatch. The rows judged are the specification's
cm_high_mismatch and cm_low_mismatch (0.86 to 0.94 V after trim), and
cm_untrimmed_mismatch, which is printed with no limit.

2. Running
==========

The set is made with

::

    make mismatch

which runs

::

    signoff sim signoff/estuary_mixer.toml trim --corner CORNER --samples N -j 2 --out build/mismatch/CORNER

with ``--at temp=27 --at vdd=1.8`` added at tt

for each corner, logs it to build/mismatch/CORNER.log, and then writes
section 3 with ``sweeps/table.py``. MISMATCH_CORES sets the cores of each
run (2 by default), and MISMATCH_SAMPLES_ss_cold, MISMATCH_SAMPLES_ff_hot
and MISMATCH_SAMPLES_tt set the sample counts. A corner whose run left no
values.csv stops the table and is run again by the next ``make mismatch``.

A trim run takes about 165 CPU seconds with the extracted core, since each
one repeats the search transient at 27 C and 1.8 V. The whole set of 343
runs is therefore about 16 CPU hours, or 2.3 hours on 7 cores.

3. Results
==========

The run is not yet made.
