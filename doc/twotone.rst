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
     - 6.4 min
   * - -20.0 dBm
     - build/twotone/m20
     - 6.5 min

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
     - 0.0591 mV (-84.57 dBV)
     - 0.05832 mV (-84.68 dBV)
     - 0.0001535 mV (-136.28 dBV)
     - 15.61 dB
   * - -20.0 dBm
     - 31.623 mV
     - 186.1 mV (-14.61 dBV)
     - 185.9 mV (-14.61 dBV)
     - 1.747 mV (-55.15 dBV)
     - 1.743 mV (-55.18 dBV)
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
     - 29.41 dB
     - 2.94
   * - 4.5 MHz (IM3)
     - 29.51 dB
     - 2.95
   * - 3 MHz (floor)
     - 14.43 dB
     - 1.44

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
   * - Transistors, extracted core, tt, -30.0 dBm
     - 0.09 dBm
     - 0.15 dBm
     - 0.09 dBm
   * - Transistors, extracted core, tt, -20.0 dBm
     - 0.27 dBm
     - 0.28 dBm
     - 0.27 dBm
   * - Transistors, extracted core, tt, combined
     - 0.18 dBm
     - 0.21 dBm
     - 0.18 dBm
   * - Model, tt
     -
     -
     - 1.74 dBm (+1.56 dB against the combined figure)

5. Checks of the method
=======================

The readings of the deck were checked in the three ways below.

- A known IF. tests/test_twotone_deck.py (run by ``make test``) runs the
  Fourier section of sweeps/twotone.sp in ngspice with the mixer replaced
  by a known differential IF: 60, 45, 0.20 and 0.50 mV at 2.5, 3.5, 1.5
  and 4.5 MHz, plus 50 mV of ripple at 4.8 GHz. Each reading comes back
  within 1 % of its own amplitude, and the 3 MHz reading is under 2 uV.
- An independent Fourier sum. A copy of the -30 dBm netlist that also
  saved internal nodes was run with ngspice writing a raw file. Its
  differential IF after the bench filter was resampled onto 65536
  uniform points over the same 2 us window and summed against each
  frequency by a script outside the project. It gave 0.0592 mV at
  1.5 MHz and 0.0585 mV at 4.5 MHz, against 0.0591 and 0.0583 mV from
  the deck in section 2.
- The slopes. Both IM3 readings rose by 29.4 to 29.5 dB for the 10 dB
  step, and the fundamentals by 9.78 dB (section 3).

An earlier version of the deck gave products that rose by 10.0 dB for the
10 dB step, 28 to 32 dB below the fundamentals. Its IM3 and floor
frequencies were brace expressions inside B-source expressions, as in
``2*pi*{2*fif1 - fif2}*time``. ngspice puts the value of a brace
expression into a B-source expression as bare text, so this read as
``2*pi*2*fif1 - fif2*time``: a cosine of 3.5e6 rad/s (557 kHz) for the
lower product and of 2.5e6 rad/s (398 kHz) for the upper one. Those
readings were the fundamentals leaking into two wrong frequencies over
the 2 us window, so they grew in proportion to the input. Summing the
same -30 dBm waveform against those two cosines gives 1.517 and
2.468 mV, the readings of that version. The 3 MHz floor was written as
``{(fif1 + fif2)/2}``, whose own brackets kept it right. The deck now
gives each frequency a parameter of its own. The one-tone runs of that
time were made with decks that were not kept; they read nothing at the
products, and the same sum shows that a deck with the same expressions
would have read 0.8 to 3.3 mV from one tone alone, so those decks cannot
have held them.
