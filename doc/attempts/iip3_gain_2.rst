IIP3 improvement, attempt 2: denser input pair
==============================================

Row: iip3_gain_mismatch. Runs: ``make trim`` at tt, ss_cold, ss_hot and ff_cold, and
``signoff sim signoff/lna.toml trim --corner tt`` with 20 mismatch samples, schematic.

Design
------

- Mmain 20 fingers of 3/0.18 um at 3 mA at code 8 (gm/Id near 7.5).
- RL 215 ohm, Mcas 36 fingers, Lpk 5 nH, follower 4 mA.

Result
------

- At tt the trim chose gain code 6 and auxiliary code 5. IIP3 was 5.05 dBm at code 5 and
  5.23 dBm at code zero (-0.19 dB). The 20 samples at tt gave -0.78 to 1.28 dB.
- The pair model predicted 7.74 dBm at code zero and 11.79 dBm at code 5.
- The IIP3 taken at out_cg rose from 6.61 to 7.78 dBm, and at src from 7.72 to 11.27 dBm.

Analysis
--------

The core now improves as intended, but the output does not. Run alone, the follower
driving 1 kohm in parallel with 250 fF has an input-referred IIP3 of 3.9 V at out_cg,
about 8 dBm referred to the LNA input. Combined with the core, the output lands near
5 dBm whether the auxiliary device is on or off. The follower's IM3 partly offsets the
core's compressive IM3 at code zero, which is why code zero can read higher.

Read again on the clean bench
-----------------------------

The figures above were read above the well junction's floor. The same circuits were
run again with the kit's rs = 0 well card and the Hann-window extractor, with a floor
margin of 38 dB or more (``signoff sim signoff/lna.toml trim --corner C --samples 0`` at
the four corners, and ``make chain`` and ``make levels`` at tt, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - IIP3, trimmed (dBm)
     - IIP3, code zero (dBm)
     - Improvement (dB)
   * - tt
     - 6, 5
     - 5.01
     - 4.35
     - 0.65
   * - ss_cold
     - 0, 5
     - 1.77
     - 0.95
     - 0.82
   * - ss_hot
     - 13, 3
     - 0.54
     - 1.01
     - -0.47
   * - ff_cold
     - 0, 7
     - 2.18
     - 1.36
     - 0.82

At tt the IIP3 at src rose from 7.86 dBm at code zero to 11.40 dBm at code 5, at
out_cg from 6.27 to 7.59 dBm, and at the output from 4.35 to 5.01 dBm. The readings at
-31, -28 and -25 dBm per tone agreed within 0.12 dB at both codes.

The analysis still holds. The pair swings by 3.5 dB, but the stages after it hold the
output near 5 dBm, so the improvement at the output stays under 1 dB at every corner.
The clean bench moved the code-zero reading down by 0.9 dB at tt, which is why the
improvement there reads 0.65 dB instead of -0.19 dB.
