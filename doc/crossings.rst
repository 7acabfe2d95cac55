Corner crossings
================

These runs were made on the design before the resistor window, with its four locked
corners. Two of the crossings below, ss_hot_rc_high and ff_cold_rc_low, are now locked
corners (ss_hot and ff_cold), and ff, -40 C, 1.98 V with high R and C was added as
ff_cold_rhigh. The crossings have not yet been run on the present design, and
``signoff/pending`` holds them open.

The locked corners pair slow devices with low resistance only when hot and fast devices
with high resistance only when cold, and they hold the supply at its low end for both
slow corners. We ran the crossings that the specification's ranges allow once, outside
CI, with the core extracted from its layout (C only). The corners are defined in
``benches/crossings.toml`` and ``benches/crossings_core.toml``, and the commands were::

    signoff sim benches/crossings.toml trim function buffer buffer_tone stability \
        --corner CORNERS --samples 0 -j 4
    signoff sim benches/crossings_core.toml core --corner CORNERS --samples 0 -j 4

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temp (C)
     - R and C
   * - ss_cold_1v98
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_1v62
     - ff
     - 1.62
     - 85
     - high
   * - ff_hot_1v62_rc_low
     - ff
     - 1.62
     - 85
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - ss_hot_rc_high
     - ss
     - 1.62
     - 85
     - high
   * - ff_cold_rc_low
     - ff
     - 1.98
     - -40
     - low
   * - tt_rc_low
     - tt
     - 1.8
     - 27
     - low
   * - tt_rc_high
     - tt
     - 1.8
     - 27
     - high

Results
-------

Each figure comes from the run above, at the codes that the trim picked there. Misses
are in bold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain min (dB)
     - S11 max (dB)
     - NF (dB)
     - IIP3 (dBm)
     - Codes
     - Sat. margin (mV)
     - Core S11 (dB)
     - Least mu, loop margin
   * - ss_cold_1v98
     - 11.24
     - -12.80
     - 4.87
     - -0.10
     - 1, 7
     - 293
     - -11.26
     - 1.009, 55.8 deg
   * - ff_hot_1v62
     - 11.05
     - -13.16
     - **6.29**
     - 2.06
     - 3, 6
     - 49
     - -14.42
     - 1.021, 66.4 deg
   * - ff_hot_1v62_rc_low
     - 10.60
     - -8.53
     - 5.38
     - 3.87
     - 15, 7
     - 150
     - -15.37
     - 1.013, 64.2 deg
   * - ss_cold_rc_low
     - 10.62
     - -8.54
     - 4.28
     - 3.31
     - 10, 7
     - 103
     - -12.55
     - 1.008, 52.2 deg
   * - ss_hot_rc_high
     - 11.11
     - -13.68
     - **6.79**
     - 0.96
     - 2, 7
     - 26
     - -14.54
     - 1.015, 55.2 deg
   * - ff_cold_rc_low
     - 10.45
     - -8.19
     - 3.95
     - 5.04
     - 10, 7
     - 226
     - -11.84
     - 1.008, 67.7 deg
   * - tt_rc_low
     - 10.76
     - -8.31
     - 4.84
     - 5.58
     - 13, 7
     - 199
     - -13.60
     - 1.009, 58.3 deg
   * - tt_rc_high
     - 11.27
     - -12.85
     - 5.69
     - 1.17
     - 2, 7
     - 230
     - -12.76
     - 1.013, 58.7 deg

The function bench read 11.07 to 13.92 dB and 8.5 to 14.2 mW over the crossings, and the
buffer alone 7.4 to 12.6 dBm of IIP3 referred to the input with every buffer device in
saturation at the two-tone trough (24 mV or more).

Mended and open
---------------

At ff_cold_rc_low the trim first chose gain code 11, whose S11 held -8.13 dB in the
sweep at the middle auxiliary code but read -7.96 dB at 0.7 GHz at auxiliary code 7. The
trim now checks S11 at the codes it chose and takes the next gain code where it fails
(Design failures, "Trim checks S11 at the middle auxiliary code"). The figures above for
that crossing are from the mended trim (``signoff sim benches/crossings.toml trim
--corner ff_cold_rc_low,tt_rc_low --samples 0 -j 2``).

NF misses 6 dB at 85 C with resistance at its high corner. There RL is about 25 %
above its ss_hot value, so the trim reaches 12 dB at gain code 2 or 3, with low main
current and low x. A lower RL would move the low-resistance crossings, which already sit
within 0.6 dB of the S11 row at 0.7 GHz. Both cases stand in ``signoff/pending``.
