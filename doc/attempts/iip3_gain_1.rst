IIP3 improvement, attempt 1: planned sizes
==========================================

Row: iip3_gain_mismatch (IIP3 at the trimmed auxiliary code over IIP3 at code zero, at
least 3 dB). Run: ``make trim`` at tt, schematic, first cut of the blocks.

Design
------

- Mmain 25 fingers of 3/0.18 um at 2 mA (gm/Id near 9), Maux 20 fingers of 3/0.18 um.
- RL 280 ohm, Lpk 8 nH, follower 3 mA.

Result
------

- The trim chose gain code 0 and auxiliary code 7.
- IIP3 -1.33 dBm at code 7 and -1.51 dBm at code zero, so the improvement was 0.18 dB.
- The trim's model of the pair predicted 1.27 dBm at code zero and 2.29 dBm at code 7.

Analysis
--------

At code 0 Mmain carries 1 mA and its g2 is large. The term 2 g2^2 / 3 (1/Y(2w) + 2/Y(dw))
came to about 0.11 A/V^3 against a g3 of -0.08 A/V^3, so the auxiliary device, whose g3
peaks near +0.06 A/V^3 while it adds g2, cannot null the pair's effective third-order
coefficient. A DC sweep of the pair alone showed that the predicted improvement grows to
4 to 5 dB when Mmain runs at gm/Id near 7.5.

Read again on the clean bench
-----------------------------

The result above was read while the buffer's well junction still put a floor near
-95 dBV on the output. The first-cut circuits were run again at tt with the kit's
rs = 0 well card and the Hann-window extractor, whose floor margin was 46 dB or more
(``make trim`` and ``make chain`` at tt, schematic, in a checkout of the first cut).

- The trim chose gain code 0 and auxiliary code 7, as before.
- IIP3 at the output was -1.30 dBm at code 7 and -1.69 dBm at code zero, so the
  improvement was 0.39 dB.
- IIP3 at src moved only from 2.55 to 3.15 dBm over the auxiliary codes, against a
  prediction of 1.26 to 2.29 dBm from the DC fit.

The analysis still holds. At gm/Id near 9 the pair's own swing is under 1 dB, so the
auxiliary device cannot raise the output IIP3 whatever follows the pair.
