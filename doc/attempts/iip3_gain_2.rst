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
