===============
Mismatch run
===============

The output common mode of estuary-mixer is set by a replica loop, and a
4-bit trim removes what mismatch between the replica and the core leaves.
For each process corner and mismatch sample the trim search keeps the code
whose drop VDD - VCM is nearest 0.9 V at 27 C and 1.8 V, and that code is
then held at the supply and temperature of the reading. The sign-off run
holds 8 samples at tt. This record holds more samples, outside CI, and
gives the worst trimmed drop in both gain modes and the untrimmed spread at
code 1000.

The record was first made on the circuit of the specification's landing,
with the replica in the bias block and mixer_core drawn and extracted
(section 3). After the replica moved into mixer_core and the core was
redrawn with 12 um pair fingers, the corner where the worst sample sat,
ff_hot, was run again on the extracted core of this release (section 4).

1. Samples and points
=====================

The samples are signoff's fixed seeds, so a repeated run draws the same
devices. At ss_cold and ff_hot each sample is read at -40 and 85 C and at
1.62 and 1.98 V, the points of the specification's mismatch rows. The tt
samples are read at 27 C and 1.8 V only, the point of the trim search, so
they give the spread of the untrimmed common mode. At the four points the
100 tt samples would be 400 trim runs, about 18 CPU hours, and that set
was not run. The make target asks for 100 tt samples, but the recorded run
holds 60, because the CPU left beside the ss_cold and ff_hot sets allowed
no more. The runs are given below.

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
     - 60 (100 asked)
     - 27 C, 1.8 V
     - 61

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
one repeats the search transient at 27 C and 1.8 V. The recorded set of
303 runs took about 14 CPU hours, and was made with

::

    make build/mismatch/ss_cold/spec/values.csv MISMATCH_CORES=3
    make build/mismatch/ff_hot/spec/values.csv MISMATCH_CORES=3
    make build/mismatch/tt/spec/values.csv MISMATCH_CORES=2 MISMATCH_SAMPLES_tt=60
    make mismatch

run side by side, the last one only writing the table.

The untrimmed drop of the earlier set spreads from 0.851 to 0.974 V, which
the trim brings back within 0.873 to 0.922 V.

The ff_hot set of section 4 ran on the core of this release (12 um pair
fingers, 20 / 36 um switches, replica inside mixer_core with its 5.2 um
stub), with mixer_core extracted, and was made with

::

    make mismatch MISMATCH_CORNERS=ff_hot MISMATCH_CORES=3 MISMATCH_DOC=build/mismatch_ff_hot.rst
    python3 sweeps/table.py mismatch signoff/estuary_mixer.toml build/mismatch doc/mismatch.rst --corners ff_hot

where the table step of the first command stopped because that file did
not exist, and the second wrote section 4. Its 121 trim runs took about
100 minutes of wall time on 3 cores beside other records.

Every sample was met at every point. The trimmed drop spans 0.8679 to
0.9256 V in high mode and 0.8676 to 0.9250 V in low mode. The lowest,
0.8676 V, belongs to sample 16 at 85 C and 1.62 V, 7.6 mV inside the
0.86 V edge, and the highest is 14.4 mV inside the 0.94 V edge, so the
margin is 7.6 mV against the 13 mV of the earlier set. The untrimmed drop
spreads from 0.837 to 0.961 V. The low end sits at the low supply and
85 C, where the untrimmed drop of the crossing ff_hot_low_vdd also falls
(failure note 9.9). An earlier ff_hot set on the schematic of the 18 um
core, before the switch PMOS was widened, read 0.8695 to 0.9315 V after
trim.

3. Earlier set on the landed circuit
====================================

The set below ran on the circuit of the specification's landing, with the
replica in the bias block and mixer_core extracted, in the runs described in
section 2. Every sample was met at every point. The lowest trimmed drop,
0.873 V in both modes, belongs to sample 18 at ff_hot, 85 C and 1.62 V,
13 mV inside the window. The figures are signoff's, and signoff words them
as met on the schematic because three of the four blocks are schematics.

.. list-table::
   :header-rows: 1
   :widths: 10 8 24 24 16 18

   * - Corner
     - Samples
     - Trimmed, high mode
     - Trimmed, low mode
     - Untrimmed spread
     - Run
   * - ss_cold
     - 30 at 4 points
     - 0.87768 V at ss_cold temp=85 vdd=1.62 sample 18, met on the schematic
     - 0.87691 V at ss_cold temp=85 vdd=1.62 sample 18, met on the schematic
     - 0.85068 to 0.96998 V, measured on the schematic (stretch)
     - build/mismatch/ss_cold
   * - ff_hot
     - 30 at 4 points
     - 0.87291 V at ff_hot temp=85 vdd=1.62 sample 18, met on the schematic
     - 0.87266 V at ff_hot temp=85 vdd=1.62 sample 18, met on the schematic
     - 0.85794 to 0.97392 V, measured on the schematic (stretch)
     - build/mismatch/ff_hot
   * - tt
     - 60 at 1 point
     - 0.90968 V at tt temp=27.0 vdd=1.8 sample 23, met on the schematic
     - 0.90906 V at tt temp=27.0 vdd=1.8 sample 23, met on the schematic
     - 0.85052 to 0.95658 V, measured on the schematic (stretch)
     - build/mismatch/tt

4. Results
==========

.. Generated by sweeps/table.py from the runs under build/mismatch.
.. Make it again with make mismatch rather than editing it.

The figures below were made by ``make mismatch``, which runs
``signoff sim signoff/estuary_mixer.toml trim --corner CORNER --samples N
--out build/mismatch/CORNER`` once for every corner and then
``python3 sweeps/table.py mismatch``. The worst, least and greatest
figures over every sample and point of a run are those of signoff, and
so is each status.

.. list-table::
   :header-rows: 1
   :widths: 10 8 24 24 16 18

   * - Corner
     - Samples
     - Trimmed, high mode
     - Trimmed, low mode
     - Untrimmed spread
     - Run
   * - ff_hot
     - 30 at 4 points
     - 0.86788 V at ff_hot temp=85 vdd=1.62 sample 16, met on the schematic
     - 0.86755 V at ff_hot temp=85 vdd=1.62 sample 16, met on the schematic
     - 0.83677 to 0.96061 V, measured on the schematic (stretch)
     - build/mismatch/ff_hot
