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
and the untrimmed spread at code 1000. It runs on the schematic.

1. Samples and points
=====================

The samples are signoff's fixed seeds, so a repeated run draws the same
devices. Each sample is read at -40 and 85 C and at 1.62 and 1.98 V,
the points of the specification's mismatch rows, as given below.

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
     - -40 and 85 C, 1.62 and 1.98 V
     - 401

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

for each corner, logs it to build/mismatch/CORNER.log, and then writes
section 3 with ``sweeps/table.py``. MISMATCH_CORES sets the cores of each
run (2 by default), and MISMATCH_SAMPLES_ss_cold, MISMATCH_SAMPLES_ff_hot
and MISMATCH_SAMPLES_tt set the sample counts. A corner whose run left no
values.csv stops the table and is run again by the next ``make mismatch``.

A trim run took about 98 CPU seconds at ff_hot on the schematic, since each
one repeats the search transient at 27 C and 1.8 V. The whole set of 643
runs is therefore about 17 CPU hours (9 hours on 2 cores), of which the tt
set takes 11.

3. Results
==========

The run is not yet made.
