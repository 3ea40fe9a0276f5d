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
     - 5.7 min
   * - -20.0 dBm
     - build/twotone/ss_cold/m20
     - 5.7 min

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
     - 70.71 mV (-23.01 dBV)
     - 70.65 mV (-23.02 dBV)
     - 0.1071 mV (-79.41 dBV)
     - 0.1066 mV (-79.45 dBV)
     - 0.0002384 mV (-132.45 dBV)
     - 16.99 dB
   * - -20.0 dBm
     - 31.623 mV
     - 215.1 mV (-13.35 dBV)
     - 214.9 mV (-13.36 dBV)
     - 3.114 mV (-50.13 dBV)
     - 3.104 mV (-50.16 dBV)
     - 0.0005535 mV (-125.14 dBV)
     - 16.65 dB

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
     - 9.66 dB
     - 0.97
   * - 3.5 MHz
     - 9.66 dB
     - 0.97
   * - 1.5 MHz (IM3)
     - 29.27 dB
     - 2.93
   * - 4.5 MHz (IM3)
     - 29.29 dB
     - 2.93
   * - 3 MHz (floor)
     - 7.31 dB
     - 0.73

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
     - -1.80 dBm
     - -1.78 dBm
     - -1.80 dBm
   * - Transistors, extracted core, ss_cold, -20.0 dBm
     - -1.61 dBm
     - -1.60 dBm
     - -1.61 dBm
   * - Transistors, extracted core, ss_cold, combined
     - -1.71 dBm
     - -1.69 dBm
     - -1.71 dBm
   * - Model, ss_cold
     -
     -
     - 0.27 dBm (+1.98 dB against the combined figure)
