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
