IIP3 improvement, attempt 5: pair sized by the ss_hot rule
==========================================================

Row: iip3_gain_mismatch. Runs on the clean bench: ``signoff sim signoff/lna.toml trim
--corner C --samples 0`` at the four corners and ``--corner ss_cold --samples 20``, and
probe decks of the pair alone (DC fits at the trimmed current), schematic with the
estimated wire loads and the first-cut follower.

Design
------

- Mmain 32 fingers of 3.5/0.15 um (112 um), Maux 16 fingers, Mcas 32 fingers.
- RL 200 ohm, Cin 13.4 pF, the gain DAC extended down to 0.8 mA at code 0.
- At ss_hot at its trimmed code, k = (gm + gmb)/Id is 9.6 S/A and x is 1.59.

Result
------

- NF at ss_hot fell from 6.78 dB to 5.70 dB.
- The improvement was 0.43, 0.44, -0.33 and 0.44 dB at tt, ss_cold, ss_hot and ff_cold,
  with auxiliary code 7 at every corner.
- At ss_cold the pair's predicted IIP3 rose only from 0.14 to 0.75 dBm over codes 0 to 7
  (the first cut gave 2.33 dB of swing there). The 20 samples read 0.36 to 0.47 dB.

Analysis
--------

The trim sets x at every corner, so at ss_cold it lowers the main current to about 1 mA,
which is 9 uA/um on 112 um. There Mmain's own g3 is positive (+0.106 A/V^3 at code zero)
and the auxiliary device has nothing to cancel. A sweep of the main width with the same
DAC showed the trade directly.

.. list-table::
   :header-rows: 1

   * - Mmain width (um)
     - 58
     - 70
     - 83
     - 112
   * - NF at ss_hot (dB)
     - 6.81
     - 6.41
     - 6.14
     - 5.69
   * - pair swing at ss_cold (dB)
     - 1.53
     - 0.99
     - 0.86
     - 0.66

A 42 um pair (12 fingers) gave a 7.0 dB swing at ss_cold (8.43 to 15.48 dBm), but it
reached only 11.27 dB of gain at tt at code 15 and could not approach x = 1.4 at ss_hot.
The cancellation needs Mmain near 40 to 50 uA/um at the current that the trim picks at
ss_cold, about 45 um, while the noise and match at ss_hot need about 112 um.
