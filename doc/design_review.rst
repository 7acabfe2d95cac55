Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked
concrete cases by hand against the specification and the locked limits. Each finding
below was fixed in the plan before any circuit was drawn, and each has a test or a run
in this repository that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 24 32

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - Headroom had been tabulated at ss_cold, where the trim lowers the current. At
       ss_hot the trim raises it, out_cg falls near 0.76 V and Mcas enters triode at the
       two-tone trough.
     - Headroom is budgeted at ss_hot at the highest code the trim picks there, and
       vcas follows the gain code through the code-following cascode bias. Mmain runs
       at gm/Id near 7.5, denser than the planned 8 to 10, so that the cancellation
       pays (see Design failures).
     - ``trim.sat_margin_mv`` (least Vds - Vdsat over Mmain, Maux, Mcas, the follower
       and its sink, taken at the two-tone trough of the trim's own transient) at every
       corner and mismatch sample, held at 0 mV or more by the row ``sat_margin``.
   * - R2
     - blocker
     - Near match the gain moves with half of the change in gm, so code 15 adds only
       about 0.85 dB. With the first centring, ss_hot ended near 9 dB over the band.
     - The plan centred the untrimmed gain about 1 dB above 12 dB at tt. Trimming down
       from there halved Mmain's current and cost NF, so the gain at code 8 is now
       centred near 12.2 dB at tt (see Design failures).
     - ``trim.gain_untrimmed_db`` and ``trim.gain_code`` recorded at every corner by
       stretch rows, and the ``gain`` row at ss_hot.
   * - R3
     - major
     - With the auxiliary diode on vss, Maux carried a fraction of its planned current
       that moved with the gain code, and each auxiliary code at ss_cold was worth 3.5
       times its tt value.
     - The auxiliary diode's source sits on vrep, the main replica's source, which copies
       the Lin drop at every gain code. The DAC has a base current and is centred on
       ss_cold.
     - ``trim.maux_ua_code0`` to ``trim.maux_ua_code7`` (Maux current at each auxiliary
       code) printed at every corner, and the ``iip3_gain_mismatch`` row over 20 samples.
   * - R4
     - major
     - The noise budget at ss_hot had only the temperature factor. With RL at its low
       corner NF there was 5.7 to 6.5 dB against 6 dB.
     - NF is budgeted at ss_hot at its trimmed code with every device at 358 K. RL near
       280 ohm and gm/Id up to 10 keep it near 5.6 dB.
     - The ``nf`` row at ss_hot, and ``make noise CORNER=ss_hot``, which lists the
       contributions at 1.5 GHz at the trimmed codes (result in the README).
   * - R5
     - major
     - A follower on the substrate has gmb/gm of 0.22 to 0.3 and loses 3.4 to 4.2 dB
       with Cc, Cout and the load, which takes ss_hot below 9 dB.
     - The follower sits in an isolated p-well with its body on its source. Cc is at
       least 15 times its gate capacitance and Cout at least 5 pF.
     - The ``buffer`` bench: lna_buffer alone into the load, its gain at 0.7, 1.5 and
       2.5 GHz recorded at every corner.
   * - R6
     - minor
     - The DC sweep forced src with Lin attached, so the fitted g1 held Lin's
       conductance, and a window of +-50 mV overstated the auxiliary g3.
     - The sweep opens Lin's return and forces src over +-36 mV (the two-tone peak),
       and the pair current is fitted.
     - ``tests/test_trim.py``: a known cubic plus an offset returns its own
       coefficients, and an exponential's predicted two-tone IM3 is within 2% of the
       exact value at 36 mV and off by more than 2% at 50 mV.
       ``tests/test_bench.py``: the trim's own sweep on a cubic pair with a linear shunt
       (the input inductor) returns the cubic's own g1.

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was then read against the plan on its netlists and its benches, and the
revised plan by a reviewer who had no part in it. Each finding changed the plan. Where
the design still misses the figure, the covering run says so.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 24 32

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R7
     - blocker
     - The two-tone spectra at out carried a floor near -95 dBV from the kit's pw2dn
       subcircuit, whose series resistance is divided by the area in um2. The IM3
       products stood 10 to 16 dB above it.
     - The follower's well junction is a D element on the kit's rs = 0 card. The
       extractor reads the floor and fails under 20 dB of margin. The attempts were
       read again.
     - ``tests/test_iip3.py``: a floor 10 dB under the product fails, 30 dB under it
       returns the intercept within 0.1 dB, and a relaxing output does not set the
       floor. ``trim.floor_margin_db`` held at 20 dB or more by the row
       ``floor_margin`` at every corner and sample. ``make levels`` at tt (README).
   * - R8
     - blocker
     - On the clean bench the pair's IIP3 rose by 4.3 dB with the auxiliary device but
       the output by 0.7 dB, because the follower and the cascode set the chain.
     - A super source follower at 4 mA and a chain budget for every stage.
     - ``make chain`` at tt and ss_cold (README), the buffer-alone bench
       ``buffer_tone``, and the rows ``iip3_gain_mismatch`` and ``iip3_gain_corners``.
       The improvement is still missed (0.53 dB worst sample, signoff/pending).
   * - R9
     - major
     - NF read 6.78 dB at ss_hot and 6.82 dB at ff, 85 C, 1.62 V.
     - x of 1.2 to 1.4 or more at hot corners and a 5.5 dB budget at ss_hot.
     - The ``nf`` row at every corner (5.79 dB at ss_hot with the core extracted), the
       noise listing at ss_hot (README) and the crossings, where NF still misses at
       85 C with high resistance (signoff/pending).
   * - R10
     - major
     - The gain code moved the gain at ss_hot by only 1.2 dB, so the trim could not
       reach 12 dB there.
     - The trimmed gain lands within 0.5 dB of 12 dB at every corner.
     - ``trim.gain_trimmed_db`` by the stretch row ``gain_trimmed`` at every corner
       (11.95 to 12.23 dB with the core extracted), and the ``gain`` row.
   * - R11
     - major
     - The stability check stopped short of its range and had no locked row, and the
       buffer gained a local loop.
     - Locked rows for two-port mu to 50 GHz and the loop's phase margin.
     - The rows ``stability_mu`` and ``buffer_loop_margin`` at every corner, from the
       command bench ``stability`` (Tian's probe on a copy of the buffer's text), and
       ``tests/test_stability.py``.
   * - R12
     - blocker
     - The chain budget assumed a pair swing of 9 dB. On the measured swing the rest
       of the chain needed 17 dBm together.
     - Cascode and buffer at 20 dBm each, and the pair's swing shown from the DC fit
       at ss_cold before the buffer work.
     - The DC-fit record at ss_cold and the chain record (README), and the attempts in
       ``doc/attempts``. Both budgets are missed.
   * - R13
     - blocker
     - The gain target fixes x, so the noise at ss_hot had no lever but k.
     - The ss_hot sizing rule: 12 dB, D of 0.79 V or less, x near 1.45 and k near
       7 S/A from a wider Mmain.
     - k, x and D at ss_hot (README), the ``nf`` row and the noise listing.
   * - R14
     - major
     - With the kit's pw2dn subcircuit the products stood 5 to 17 dB above the floor.
     - lna_buffer includes and uses the kit's rs = 0 card.
     - ``floor_margin`` at every corner and sample, and ``make levels`` at tt.
   * - R15
     - blocker
     - At 3.85 mA into 246 plus 6.3 ohm, Mcas was in triode at the trough at ss_hot.
     - One rule, D = I (RL + 6.3 ohm) of 0.79 V or less at ss_hot at the top code.
     - ``sat_margin`` at every corner and sample (107 mV or more), and D at ss_hot
       (README).
   * - R16
     - blocker
     - More current at a fixed drop only raises x, and ff_cold read above the target
       at code 0.
     - The gain DAC extends downward until ff_cold reads 12.5 dB or less at code 0.
     - ``trim.gain_code0_db`` at ff_cold (11.13 dB), ``gain_trimmed`` at every
       corner, and ``gain_min_db`` at ss_hot (10.70 dB).
   * - R17
     - minor
     - The power table's total was not the sum of its branches.
     - Mmain 3.3 mA at most at mid code, 7.7 mA and 13.9 mW in all.
     - The ``power`` row at tt (11.85 mW).
