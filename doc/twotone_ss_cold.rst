=================
  Two-tone test
=================

Two equal tones at 2.4025 and 2.4035 GHz are applied to the whole mixer in low
gain mode (mode pin low) at ss_cold, with trim code 1000 and the LO at 2.4 GHz
(differential sine of 0.3 V peak per side from 50 Ohm per side). The RF
source floats as behind a balun, with 25 Ohm per side. Every block is
transistors, and mixer_core is its drawn layout, extracted with capacitance
only. The IF tones fall at 2.5 and 3.5 MHz and the third-order products at
1.5 and 4.5 MHz. Each is read from if_p minus if_n, after two 100 MHz
poles on the bench side, by products with a cosine and a sine averaged
over the common period of 2 us, after 300 ns for the bias to settle.
The 3 MHz reading, where no odd-order product of the tones falls, gives
the floor of the method.

Every figure below is from transistors with the extracted core at ss_cold. The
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
     - build/twotone/ss_cold/m30
     - 8.1 min
   * - -20.0 dBm
     - build/twotone/ss_cold/m20
     - 8.4 min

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
     - 83.58 mV (-21.56 dBV)
     - 83.51 mV (-21.56 dBV)
     - 0.1402 mV (-77.07 dBV)
     - 0.1398 mV (-77.09 dBV)
     - 0.0001334 mV (-137.49 dBV)
     - 18.44 dB
   * - -20.0 dBm
     - 31.623 mV
     - 253.1 mV (-11.93 dBV)
     - 252.9 mV (-11.94 dBV)
     - 4.069 mV (-47.81 dBV)
     - 4.06 mV (-47.83 dBV)
     - 0.0004772 mV (-126.43 dBV)
     - 18.06 dB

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
     - 9.62 dB
     - 0.96
   * - 3.5 MHz
     - 9.62 dB
     - 0.96
   * - 1.5 MHz (IM3)
     - 29.26 dB
     - 2.93
   * - 4.5 MHz (IM3)
     - 29.26 dB
     - 2.93
   * - 3 MHz (floor)
     - 11.07 dB
     - 1.11

Every reading rose with the slope expected of a small-signal test.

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
   * - Transistors, extracted core, ss_cold, -30.0 dBm
     - -2.25 dBm
     - -2.23 dBm
     - -2.25 dBm
   * - Transistors, extracted core, ss_cold, -20.0 dBm
     - -2.06 dBm
     - -2.05 dBm
     - -2.06 dBm
   * - Transistors, extracted core, ss_cold, combined
     - -2.16 dBm
     - -2.14 dBm
     - -2.16 dBm
   * - Model, ss_cold
     -
     -
     - -0.31 dBm (+1.85 dB against the combined figure)
