IIP3 improvement, attempt 6: both changes, core drawn and extracted
===================================================================

Row: iip3_gain_mismatch. Runs on the clean bench with the core extracted from its
layout (C only): ``signoff sim signoff/lna.toml trim --corner tt,ss_cold,ss_hot,ff_cold
--samples 0 -j 8`` and ``--corner ss_cold --samples 20 -j 8``, ``make chain`` at tt and
ss_cold, and ``make levels`` at tt.

Design
------

- The pair of attempt 5 and the super source follower of attempt 4.
- RL lowered to 183 ohm, because the buffer's 0.6 dB of extra gain had moved the trim
  at ss_hot to gain code 7 and NF to 6.18 dB.

Result
------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - gain code, auxiliary code
     - 5, 7
     - 1, 7
     - 13, 7
     - 2, 7
   * - IIP3 trimmed, code zero (dBm)
     - 2.70, 2.07
     - -0.64, -1.24
     - 3.69, 3.74
     - 1.04, 0.40
   * - improvement (dB)
     - 0.63
     - 0.60
     - -0.05
     - 0.64

The 20 samples at ss_cold read 0.53 to 0.64 dB, all at auxiliary code 7. The chain
record at tt gives IIP3 at src of 2.53 dBm at code zero and 2.87 dBm at code 7, so the
pair itself swings by 0.34 dB. The readings at -31, -28 and -25 dBm per tone agreed
within 0.05 dB.

Conclusion over the six attempts
--------------------------------

An improvement of 3 dB at the output needs two things at once, and neither is within
this architecture.

- A pair that swings by several dB at the gain code that the trim picks at every corner.
  The trim holds the gain at 12 dB through the main current, so it sets the current
  density at each corner, and the swing needs a dense Mmain at ss_cold while the match
  and the noise at ss_hot need a wide one (attempt 5). A gain code that switched Mmain's
  width as well as its current would need new ports on lna_cg and lna_main_bias.
- The rest of the chain at 17 dBm referred to the input. The buffer reached 11.3 dBm at
  tt within its 4 mA (attempt 4), and the cascode and x node 11 dBm with the wider pair.

The row stays open with its best figure, 0.53 dB in the worst sample of this attempt.
