noolin-cg-lna datasheet
=======================

All figures are from the schematic, from the run ``signoff run signoff/lna.toml`` of
2026-12-23 that the README's results table names. No block is drawn yet, so no figure
here comes from an extracted layout or from the model.

Operation
---------

The LNA is a cascode common-gate stage with a source-follower output. The input match
is the input pair's 1/(gm + gmb) in parallel with the off-core input inductor. At
power-up the gain code and the auxiliary code must be applied on their pins, and the
bias settles within about 1.5 us of the supply reaching its final value (function
bench, supply ramp of 200 ns).

Gain before and after trim
--------------------------

Gain is 2 Vout/Vs from a 50 ohm source at 1.5 GHz. The trim picks the code nearest
12 dB among those that hold S11 at or below -8 dB over the band.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (dB)
     - Code 8, untrimmed (dB)
     - Code 15 (dB)
     - Gain code
     - Trimmed (dB)
     - Auxiliary code
   * - tt
     - 11.14
     - 12.19
     - 12.45
     - 6
     - 12.04
     - 5
   * - ss_cold
     - 12.40
     - 13.32
     - 12.62
     - 0
     - 12.40
     - 5
   * - ss_hot
     - 9.66
     - 10.70
     - 10.81
     - 13
     - 10.86
     - 3
   * - ff_cold
     - 12.58
     - 13.54
     - 13.76
     - 0
     - 12.58
     - 7

Near match the gain moves with only half of the change in gm, so the whole code range
spans about 1.3 dB. At ss_cold the gain falls above code 11, where RL at its high
corner takes Mcas towards triode. The trim never picks those codes there, but a tester
must not force them either.

Trim procedure
--------------

1. Apply iref and the supply, set the auxiliary code to 100 and sweep the sixteen gain
   codes on AC over 0.7 to 2.5 GHz.
2. Keep the gain code nearest 12 dB at 1.5 GHz among those whose S11 stays at or below
   -8 dB. If none does, keep the best S11 code and flag ``s11_hold = 0``.
3. With the gain code fixed, open the return of the input inductor and force src over
   its operating point plus and minus 40 mV for each auxiliary code. Fit the current
   that src sinks to a cubic over plus and minus 36 mV.
4. Predict the IIP3 for each auxiliary code from the fitted g1, g2 and g3 and the input
   network, and keep the code with the highest prediction.

``make trim CORNER=tt`` runs these steps on the schematic.

Figures at the trimmed codes
----------------------------

The README's results table gives gain over the band, S11, NF, IIP3 with and without the
auxiliary device, saturation margin and power at each corner, with the misses marked.
