==================
Crossing corners
==================

The sign-off corners of estuary-mixer pair the slow process with the cold
end and the low supply (ss_cold), and the fast process with the hot end and
the high supply (ff_hot). Headroom, bias range and settling can be worse
where the process, supply, temperature and passives pair the other way, so
each bench of the sign-off configuration except power and iftone is run once
at five crossings of the specification's ranges. These runs are made outside
CI with mixer_core drawn and extracted and the other blocks on the
schematic, as in the sign-off configuration, and hold the specification's
limits unchanged. signoff words the status of such a figure as met on the
schematic, because three of the four blocks are schematics.

The runs of sections 4 and 5 were made on the core of this release, with
the switch PMOS on the rail vsh, 22 um switch PMOS and the replica fingers
on the core's source nodes (commit 6054e17 for the start-up, noise,
LO-level and stability runs, and the trim-bench change of ec2ec51, which
leaves every figure as it was, for the gain, trim and s11 runs). Every
row was met at every crossing. Both start-up runs that printed no figure
on the earlier cores now settle: ss_hot_low_vdd in 1.62 us with the
source nodes falling to 0.095 V against the check's 0.1 V, and
ff_hot_low_vdd in 1.42 us with the nodes rising to 0.877 V against the
check's vb + 0.1 V, 0.820 V (failure notes 9.9 and 11.6). The worst of
the other figures are a high-mode gain of 23.88 dB and a gain step of
7.98 dB at ff_hot_low_vdd, a step of 7.90 dB, S11 of -15.59 dB and a phase
margin of 62.6 degrees at ff_cold_high_rc, a trimmed drop of 0.888 to
0.906 V, and a noise estimate of 15.61 dB at ss_hot_low_vdd and 15.05 dB
at ff_hot_low_vdd, which meet the 18 dB row but not the 14.5 dB aimed for
at the crossings (signoff/pending, noise_stretch_ff_hot). The noise
bench's commutation factor reads 0.946, 0.955, 0.915, 0.969 and 0.987 at
ss_cold_typ_rc, ff_hot_low_vdd, ss_hot_low_vdd, ss_cold_low_rc and
ff_cold_high_rc, against 0.928, 0.924, 0.869, 0.950 and 0.982 on the core
with its switch PMOS on VDD (noise bench of commit f568995, ``signoff
sim sweeps/crossings.toml noise`` at each crossing, run folders not
kept). An earlier run of this set, before the second LO
inverter was widened, found start-up at ss_hot_low_vdd unsettled, because
the source nodes missed their high level (failure note 7.3). That case is
kept in the sign-off configuration as the row startup_ss_hot, at the
ss_cold corner held at 85 C, with high passives.

1. Crossings
============

The crossings are given in the following table. A resistor and capacitor
setting of typ is the kit's typical model.

.. list-table::
   :header-rows: 1
   :widths: 18 9 8 12 14 39

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
     - Case
   * - ss_cold_typ_rc
     - ss
     - 1.62 V
     - -40 C
     - typ
     - slow and cold at the low supply, with typical passives
   * - ff_hot_low_vdd
     - ff
     - 1.62 V
     - 85 C
     - typ
     - fast and hot at the low supply
   * - ss_hot_low_vdd
     - ss
     - 1.62 V
     - 85 C
     - typ
     - slow and hot at the low supply
   * - ss_cold_low_rc
     - ss
     - 1.8 V
     - -40 C
     - low
     - slow transistors against low passives
   * - ff_cold_high_rc
     - ff
     - 1.98 V
     - -40 C
     - high
     - fast transistors against high passives

2. Benches and rows
===================

Every row below is judged at every crossing. The limits are the
specification's, and ota2_error and lo_level are rows of the project's
own.

.. list-table::
   :header-rows: 1
   :widths: 14 20 20 46

   * - Bench
     - Row
     - Limit
     - Figure
   * - gain
     - gain_high
     - at least 14 dB
     - high-mode conversion gain
   * - gain
     - gain_step
     - 6 to 10 dB
     - step from low to high gain mode
   * - trim
     - cm_high, cm_low
     - 0.86 to 0.94 V
     - VDD - VCM after trim, code searched at 27 C and 1.8 V and held
   * - s11
     - s11
     - at most -10 dB
     - worst S11 from 2.405 to 2.480 GHz
   * - noise
     - nf_high
     - at most 18 dB
     - high-mode SSB noise figure, estimate from .noise at the switch
       states
   * - stability
     - phase_margin
     - at least 45 deg
     - smallest phase margin of OTA 1, OTA 2, the LO input stage and the
       vsh rail at zero and full load
   * - stability
     - ota2_error
     - at most 8 mV
     - replica drain minus its reference
   * - startup
     - startup
     - at most 10 us
     - settling after a 1 us supply ramp
   * - lo_level
     - lo_level
     - at most 0.5 dB
     - high-mode gain with a 0.15 V LO against 0.3 V, section 5

The power and iftone rows are left out because the specification states
them at the typical corner only. The mismatch rows are run separately
(Mismatch run, section 1).

The configuration sweeps/crossings.toml stands alone. signoff validate
accepts a configuration that includes the locked limits, but included
files add up and none can override another, so the three locked corners
and the eight-sample mismatch rows would come with them, and a second row
of the same name is refused.

3. Running
==========

Each run is one ``signoff sim`` of one bench at one crossing, in its own
folder. The whole set is made with

::

    make -j3 crossings

which runs

::

    signoff sim sweeps/crossings.toml BENCH --corner CROSSING --out build/crossings/BENCH/CROSSING

for the 30 pairs, logs each one to build/crossings/BENCH/CROSSING.log, and
then writes section 4 with ``sweeps/table.py``. A run that misses a row
still leaves its figures, and the miss is recorded. A run that leaves no
values.csv stops the table, and the next ``make crossings`` repeats only
the runs without one. The s11 post script needs scikit-rf from build/venv,
which .ci/run creates.

One crossing takes about 21 CPU minutes with the core extracted, of which
the start-up run takes 14, the trim run 2.8, the gain run 1.7 and the
noise run 1.3; the stability and s11 runs take a few seconds each (CPU
time of each ngspice process, read every 5 s while the runs of this
release were made, with other runs on the machine). The whole set is
therefore about 105 CPU minutes, or 40 minutes with ``make -j3
crossings``.

The lo_level runs are made on their own with

::

    make -j2 crossings-lo

which runs the same command for the five crossings of lo_level only and
writes section 5. Each run takes about 2 CPU minutes.

A ``signoff run`` of sweeps/crossings.toml works as well, with the note
that its limits are its own, but it gives one status for each row over all
crossings rather than one for each crossing.

4. Results
==========

.. Generated by sweeps/table.py from the runs under build/crossings.
.. Make it again with make crossings rather than editing it.

The figures below were made by ``make crossings``, which runs
``signoff sim sweeps/crossings.toml BENCH --corner CROSSING --out
build/crossings/BENCH/CROSSING`` once for every bench and crossing and
then ``python3 sweeps/table.py crossings``. Each figure names its run
folder, and its status is the one that signoff gave it. A row with no
figure was not measured, which counts as a miss, and the reason is in
the log of its run.

.. list-table::
   :header-rows: 1
   :widths: 14 15 11 16 20 24

   * - Row
     - Crossing
     - Figure
     - Limit
     - Status
     - Run
   * - gain_high
     - ss_cold_typ_rc
     - 25.74 dB
     - at least 14 dB
     - met on the schematic
     - build/crossings/gain/ss_cold_typ_rc
   * - gain_high
     - ff_hot_low_vdd
     - 23.88 dB
     - at least 14 dB
     - met on the schematic
     - build/crossings/gain/ff_hot_low_vdd
   * - gain_high
     - ss_hot_low_vdd
     - 24.37 dB
     - at least 14 dB
     - met on the schematic
     - build/crossings/gain/ss_hot_low_vdd
   * - gain_high
     - ss_cold_low_rc
     - 24.98 dB
     - at least 14 dB
     - met on the schematic
     - build/crossings/gain/ss_cold_low_rc
   * - gain_high
     - ff_cold_high_rc
     - 25.91 dB
     - at least 14 dB
     - met on the schematic
     - build/crossings/gain/ff_cold_high_rc
   * - gain_step
     - ss_cold_typ_rc
     - 8.037 dB
     - at least 6, at most 10 dB
     - met on the schematic
     - build/crossings/gain/ss_cold_typ_rc
   * - gain_step
     - ff_hot_low_vdd
     - 7.980 dB
     - at least 6, at most 10 dB
     - met on the schematic
     - build/crossings/gain/ff_hot_low_vdd
   * - gain_step
     - ss_hot_low_vdd
     - 8.290 dB
     - at least 6, at most 10 dB
     - met on the schematic
     - build/crossings/gain/ss_hot_low_vdd
   * - gain_step
     - ss_cold_low_rc
     - 8.161 dB
     - at least 6, at most 10 dB
     - met on the schematic
     - build/crossings/gain/ss_cold_low_rc
   * - gain_step
     - ff_cold_high_rc
     - 7.898 dB
     - at least 6, at most 10 dB
     - met on the schematic
     - build/crossings/gain/ff_cold_high_rc
   * - cm_high
     - ss_cold_typ_rc
     - 0.8973 V
     - at least 0.86, at most 0.94 V
     - met on the schematic
     - build/crossings/trim/ss_cold_typ_rc
   * - cm_high
     - ff_hot_low_vdd
     - 0.9028 V
     - at least 0.86, at most 0.94 V
     - met on the schematic
     - build/crossings/trim/ff_hot_low_vdd
   * - cm_high
     - ss_hot_low_vdd
     - 0.8899 V
     - at least 0.86, at most 0.94 V
     - met on the schematic
     - build/crossings/trim/ss_hot_low_vdd
   * - cm_high
     - ss_cold_low_rc
     - 0.9065 V
     - at least 0.86, at most 0.94 V
     - met on the schematic
     - build/crossings/trim/ss_cold_low_rc
   * - cm_high
     - ff_cold_high_rc
     - 0.8886 V
     - at least 0.86, at most 0.94 V
     - met on the schematic
     - build/crossings/trim/ff_cold_high_rc
   * - cm_low
     - ss_cold_typ_rc
     - 0.8973 V
     - at least 0.86, at most 0.94 V
     - met on the schematic
     - build/crossings/trim/ss_cold_typ_rc
   * - cm_low
     - ff_hot_low_vdd
     - 0.9028 V
     - at least 0.86, at most 0.94 V
     - met on the schematic
     - build/crossings/trim/ff_hot_low_vdd
   * - cm_low
     - ss_hot_low_vdd
     - 0.8900 V
     - at least 0.86, at most 0.94 V
     - met on the schematic
     - build/crossings/trim/ss_hot_low_vdd
   * - cm_low
     - ss_cold_low_rc
     - 0.9061 V
     - at least 0.86, at most 0.94 V
     - met on the schematic
     - build/crossings/trim/ss_cold_low_rc
   * - cm_low
     - ff_cold_high_rc
     - 0.8884 V
     - at least 0.86, at most 0.94 V
     - met on the schematic
     - build/crossings/trim/ff_cold_high_rc
   * - s11
     - ss_cold_typ_rc
     - -23.27 dB
     - at most -10 dB
     - met on the schematic
     - build/crossings/s11/ss_cold_typ_rc
   * - s11
     - ff_hot_low_vdd
     - -22.45 dB
     - at most -10 dB
     - met on the schematic
     - build/crossings/s11/ff_hot_low_vdd
   * - s11
     - ss_hot_low_vdd
     - -23.11 dB
     - at most -10 dB
     - met on the schematic
     - build/crossings/s11/ss_hot_low_vdd
   * - s11
     - ss_cold_low_rc
     - -22.71 dB
     - at most -10 dB
     - met on the schematic
     - build/crossings/s11/ss_cold_low_rc
   * - s11
     - ff_cold_high_rc
     - -15.59 dB
     - at most -10 dB
     - met on the schematic
     - build/crossings/s11/ff_cold_high_rc
   * - nf_high
     - ss_cold_typ_rc
     - 12.36 dB
     - at most 18 dB
     - met on the schematic
     - build/crossings/noise/ss_cold_typ_rc
   * - nf_high
     - ff_hot_low_vdd
     - 15.05 dB
     - at most 18 dB
     - met on the schematic
     - build/crossings/noise/ff_hot_low_vdd
   * - nf_high
     - ss_hot_low_vdd
     - 15.61 dB
     - at most 18 dB
     - met on the schematic
     - build/crossings/noise/ss_hot_low_vdd
   * - nf_high
     - ss_cold_low_rc
     - 12.33 dB
     - at most 18 dB
     - met on the schematic
     - build/crossings/noise/ss_cold_low_rc
   * - nf_high
     - ff_cold_high_rc
     - 11.64 dB
     - at most 18 dB
     - met on the schematic
     - build/crossings/noise/ff_cold_high_rc
   * - phase_margin
     - ss_cold_typ_rc
     - 69.72 deg
     - at least 45 deg
     - met on the schematic
     - build/crossings/stability/ss_cold_typ_rc
   * - phase_margin
     - ff_hot_low_vdd
     - 70.47 deg
     - at least 45 deg
     - met on the schematic
     - build/crossings/stability/ff_hot_low_vdd
   * - phase_margin
     - ss_hot_low_vdd
     - 70.80 deg
     - at least 45 deg
     - met on the schematic
     - build/crossings/stability/ss_hot_low_vdd
   * - phase_margin
     - ss_cold_low_rc
     - 67.86 deg
     - at least 45 deg
     - met on the schematic
     - build/crossings/stability/ss_cold_low_rc
   * - phase_margin
     - ff_cold_high_rc
     - 62.63 deg
     - at least 45 deg
     - met on the schematic
     - build/crossings/stability/ff_cold_high_rc
   * - ota2_error
     - ss_cold_typ_rc
     - 1.182 mV
     - at most 8 mV
     - met on the schematic
     - build/crossings/stability/ss_cold_typ_rc
   * - ota2_error
     - ff_hot_low_vdd
     - 5.038 mV
     - at most 8 mV
     - met on the schematic
     - build/crossings/stability/ff_hot_low_vdd
   * - ota2_error
     - ss_hot_low_vdd
     - 2.745 mV
     - at most 8 mV
     - met on the schematic
     - build/crossings/stability/ss_hot_low_vdd
   * - ota2_error
     - ss_cold_low_rc
     - 1.323 mV
     - at most 8 mV
     - met on the schematic
     - build/crossings/stability/ss_cold_low_rc
   * - ota2_error
     - ff_cold_high_rc
     - 2.594 mV
     - at most 8 mV
     - met on the schematic
     - build/crossings/stability/ff_cold_high_rc
   * - startup
     - ss_cold_typ_rc
     - 2.135 us
     - at most 10 us
     - met on the schematic
     - build/crossings/startup/ss_cold_typ_rc
   * - startup
     - ff_hot_low_vdd
     - 1.418 us
     - at most 10 us
     - met on the schematic
     - build/crossings/startup/ff_hot_low_vdd
   * - startup
     - ss_hot_low_vdd
     - 1.620 us
     - at most 10 us
     - met on the schematic
     - build/crossings/startup/ss_hot_low_vdd
   * - startup
     - ss_cold_low_rc
     - 1.713 us
     - at most 10 us
     - met on the schematic
     - build/crossings/startup/ss_cold_low_rc
   * - startup
     - ff_cold_high_rc
     - 1.444 us
     - at most 10 us
     - met on the schematic
     - build/crossings/startup/ff_cold_high_rc

5. LO level
===========

.. Generated by sweeps/table.py from the runs under build/crossings.
.. Make it again with make crossings-lo rather than editing it.

The figures below were made by ``make crossings-lo``, which runs
``signoff sim sweeps/crossings.toml BENCH --corner CROSSING --out
build/crossings/BENCH/CROSSING`` once for every bench and crossing and
then ``python3 sweeps/table.py crossings``. Each figure names its run
folder, and its status is the one that signoff gave it. A row with no
figure was not measured, which counts as a miss, and the reason is in
the log of its run.

.. list-table::
   :header-rows: 1
   :widths: 14 15 11 16 20 24

   * - Row
     - Crossing
     - Figure
     - Limit
     - Status
     - Run
   * - lo_level
     - ss_cold_typ_rc
     - 0.1586 dB
     - at most 0.5 dB
     - met on the schematic
     - build/crossings/lo_level/ss_cold_typ_rc
   * - lo_level
     - ff_hot_low_vdd
     - 0.1047 dB
     - at most 0.5 dB
     - met on the schematic
     - build/crossings/lo_level/ff_hot_low_vdd
   * - lo_level
     - ss_hot_low_vdd
     - 0.08568 dB
     - at most 0.5 dB
     - met on the schematic
     - build/crossings/lo_level/ss_hot_low_vdd
   * - lo_level
     - ss_cold_low_rc
     - 0.1863 dB
     - at most 0.5 dB
     - met on the schematic
     - build/crossings/lo_level/ss_cold_low_rc
   * - lo_level
     - ff_cold_high_rc
     - 0.04457 dB
     - at most 0.5 dB
     - met on the schematic
     - build/crossings/lo_level/ff_cold_high_rc
