IIP3 improvement, attempt 4: super source follower
==================================================

Row: iip3_gain_mismatch (IIP3 at the trimmed auxiliary code over IIP3 at code zero, at
least 3 dB in every sample). Runs, all on the clean bench (rs = 0 well card, Hann-window
extractor, floor margin 36.7 dB or more): ``signoff sim signoff/lna.toml trim --corner C
--samples 0`` at the four corners, ``--corner ss_cold --samples 20``, and ``python3 -m
noolin_lna.buffer_tone --corner C``, schematic with the estimated wire loads.

Design
------

- The first-cut input pair (Mmain 20 fingers of 3/0.18 um, RL 215 ohm).
- The buffer becomes a super source follower. A 38-unit pfet source feeds the follower's
  drain, which drives the sink's gate through a 0.4 V level shift bypassed by 5.4 pF.
  The buffer draws 3.74 mA at tt.

Result
------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - buffer alone, referred to the LNA input (dBm)
     - 11.30
     - 9.15
     - 8.17
     - 14.49
   * - loop gain at 2 GHz
     - 4.52
     - 4.25
     - 4.28
     - 4.88
   * - IIP3 trimmed, code zero (dBm)
     - 6.21, 4.62
     - 3.39, 2.09
     - 1.42, 1.84
     - 3.53, 2.27
   * - improvement (dB)
     - 1.59
     - 1.30
     - -0.42
     - 1.26

In the 20 samples at ss_cold, 14 took gain code 0 and read 1.14 to 1.42 dB. The other
six took gain code 15, where Mcas leaves saturation at ss_cold (sat_margin_mv -47 to
-75 mV), and read -2.74 to 0.75 dB.

Analysis
--------

The buffer gained 3.6 dB over the plain follower at tt, not the 12 dB that the chain
budget needs. Its loop gain at 2 GHz is held near 4.5 by the sink's 34 mS into about
0.5 pF on the loop node, and the second pole (the follower against the 250 fF load) puts
the crossing near 6 GHz for a 55 to 60 degree margin. Trading 3 degrees of margin
bought only 0.5 dB. The buffer's input current into the 215 ohm stage costs about 2 dB
more. With the cascode and x node near 12 dBm, the rest of the chain stays near 10 dBm,
so the pair's 3.5 dB swing gives about 1.5 dB at the output.
