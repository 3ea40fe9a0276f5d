=================
  Two-tone test
=================

Two equal tones at 2.4025 and 2.4035 GHz are applied to the whole mixer in low
gain mode (mode pin low) at tt, with trim code 1000 and the LO at 2.4 GHz
(differential sine of 0.3 V peak per side from 50 Ohm per side). The RF
source floats as behind a balun, with 25 Ohm per side. Every block is
transistors, and mixer_core is its drawn layout, extracted with capacitance
only. The IF tones fall at 2.5 and 3.5 MHz and the third-order products at
1.5 and 4.5 MHz. Each is read from if_p minus if_n, after two 100 MHz
poles on the bench side, by products with a cosine and a sine averaged
over the common period of 2 us, after 300 ns for the bias to settle.
The 3 MHz reading, where no odd-order product of the tones falls, gives
the floor of the method.

Every figure below is from transistors with the extracted core at tt. The
input level is the available power of each tone from 50 Ohm, and IIP3 is
given per tone in the same terms.

1. Runs
========

The runs were made with ``make twotone``, one ``signoff sim`` per level,
and are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Level per tone
     - Folder
     - ngspice analysis time
   * - -30.0 dBm
     - build/twotone/m30
     - 6.2 min
   * - -20.0 dBm
     - build/twotone/m20
     - 6.2 min

2. Tones in and IF out
=======================

The following table gives the incident port voltage of each tone and
the differential IF amplitudes.

.. list-table::
   :header-rows: 1
   :widths: 9 9 14 14 14 14 14 9

   * - Level
     - Port
     - 2.5 MHz
     - 3.5 MHz
     - 1.5 MHz (IM3)
     - 4.5 MHz (IM3)
     - 3 MHz (floor)
     - Gain
   * - -30.0 dBm
     - 10.000 mV
     - 60.34 mV (-24.39 dBV)
     - 60.3 mV (-24.39 dBV)
     - 1.517 mV (-56.38 dBV)
     - 2.468 mV (-52.15 dBV)
     - 0.0001535 mV (-136.28 dBV)
     - 15.61 dB
   * - -20.0 dBm
     - 31.623 mV
     - 186.1 mV (-14.61 dBV)
     - 185.9 mV (-14.61 dBV)
     - 4.799 mV (-46.38 dBV)
     - 7.807 mV (-42.15 dBV)
     - 0.0008079 mV (-121.85 dBV)
     - 15.39 dB

3. Slopes
==========

The following table gives the rise of each IF reading over the 10 dB
step of input level, in dB per dB. A small-signal fundamental rises with a
slope of 1 and a true third-order product with a slope of 3.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Reading
     - Rise
     - Slope
   * - 2.5 MHz
     - 9.78 dB
     - 0.98
   * - 3.5 MHz
     - 9.78 dB
     - 0.98
   * - 1.5 MHz (IM3)
     - 10.00 dB
     - 1.00
   * - 4.5 MHz (IM3)
     - 10.00 dB
     - 1.00
   * - 3 MHz (floor)
     - 14.43 dB
     - 1.44

The small-signal check failed. The readings im3_low, im3_high rose outside
a slope of 0.9 to 1.1 for the fundamentals and 2.7 to 3.3 for the IM3 products,
so the readings at 1.5 and 4.5 MHz are not third-order products of
the tones alone, and the IIP3 figures below are not valid intercepts.

4. IIP3
========

The intercept of each level is the level plus half the ratio in dB of the
mean fundamental to the IM3 product. The combined figure is the
crossing of a line of slope 1 through the fundamentals and a line of
slope 3 through the IM3 products of every level. The reported IIP3 is
the lower of the two sides. The following table gives the results.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - From 1.5 MHz
     - From 4.5 MHz
     - IIP3
   * - Transistors, extracted core, tt, -30.0 dBm
     - -14.01 dBm
     - -16.12 dBm
     - -16.12 dBm
   * - Transistors, extracted core, tt, -20.0 dBm
     - -4.12 dBm
     - -6.23 dBm
     - -6.23 dBm
   * - Transistors, extracted core, tt, combined
     - -9.06 dBm
     - -11.17 dBm
     - -11.17 dBm
   * - Model, tt
     -
     -
     - 1.74 dBm (+12.91 dB against the combined figure)

5. Checks of the method
=======================

The readings at 1.5 and 4.5 MHz rose by 10.0 dB for the 10 dB step,
exactly as the fundamentals did, so they are not the products of a weak
third-order non-linearity, which would rise by 30 dB. The runs in the
following table were made at -30 dBm, except where a level is given, to
find whether the method makes them. All are transistors with the
extracted core at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - 1.5 MHz
     - 4.5 MHz
     - Other bins
   * - Without the bench filter, 300 ns settling, default step
     - 1.628 mV
     - 2.663 mV
     - 0.09 uV at 3 MHz
   * - Without the bench filter, 1.3 us settling
     - 1.626 mV
     - 2.660 mV
     - 0.27 uV at 3 MHz
   * - Without the bench filter, time step at most 2 ps
     - 1.629 mV
     - 2.664 mV
     - 0.07 uV at 3 MHz
   * - With the bench filter (as in section 2)
     - 1.517 mV
     - 2.468 mV
     - 0.15 uV at 3 MHz
   * - One tone at 2.4025 GHz only, with the bench filter
     - 0.17 uV
     - 0.17 uV
     - 0.17 uV in every 0.5 MHz bin from 0.5 to 5.5 MHz except 2.5 MHz
   * - One tone at 2.4035 GHz only, with the bench filter
     - 0.03 uV
     - 0.01 uV
     - 0.03 uV or less in every 0.5 MHz bin from 0.5 to 5.5 MHz except 3.5 MHz
   * - Both tones at -40 dBm, with the bench filter
     - 0.481 mV
     - 0.781 mV
     - 0.09 uV at 3 MHz

Neither a longer settling time nor a smaller time step moves the readings
by more than 0.2 %, and the floor of the method is about 0.2 uV, more than
80 dB below them. With either tone alone, nothing appears at 1.5 or
4.5 MHz, so the readings need both tones, and from -40 to -20 dBm they
stay about 32 and 28 dB below the fundamentals. The bench filter removed
7 % of them, which had come from LO-rate ripple at the IF. The cause of a two-tone product that
grows in proportion to the level was not found in this work. Until it is
explained, the IIP3 figures of section 4 are not valid, and ``make twotone``
exits with status 2 after writing this document. Taken at face value, the
-20 dBm level gives -6.2 dBm and the combined figure -11.2 dBm per tone.
Note that the specification holds the low-mode IIP3 of the model, not of
the transistors, to at least -10 dBm.

Each run at -30 or -20 dBm took 6.2 minutes of ngspice analysis time on
one thread, and the run with a 2 ps step took 29.4 minutes.
