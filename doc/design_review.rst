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
       The improvement is still missed (0.27 dB worst sample in the CI run,
       signoff/pending).
   * - R9
     - major
     - NF read 6.78 dB at ss_hot and 6.82 dB at ff, 85 C, 1.62 V.
     - x of 1.2 to 1.4 or more at hot corners and a 5.5 dB budget at ss_hot.
     - The ``nf`` row at every corner (5.52 dB at ss_hot with the core extracted), the
       noise listings at ss_hot, ff_cold and ff_cold_rhigh (README), and the
       crossings, which are yet to be run on this design (signoff/pending).
   * - R10
     - major
     - The gain code moved the gain at ss_hot by only 1.2 dB, so the trim could not
       reach 12 dB there.
     - The trimmed gain lands within 0.5 dB of 12 dB where the gain DAC's floor does
       not bind, and above 12 dB where it does (R24).
     - ``trim.gain_trimmed_db`` by the stretch row ``gain_trimmed`` at every corner
       (11.88 to 13.92 dB with the core extracted), and the ``gain`` row.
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
       7 S/A from a wider Mmain. With ss_hot at high R the gain DAC's floor took its
       place (R19).
     - k, x and D at the five corners (README), the ``nf`` row and the noise listings.
   * - R14
     - major
     - With the kit's pw2dn subcircuit the products stood 5 to 17 dB above the floor.
     - lna_buffer includes and uses the kit's rs = 0 card.
     - ``floor_margin`` at every corner and sample, and ``make levels`` at tt.
   * - R15
     - blocker
     - At 3.85 mA into 246 plus 6.3 ohm, Mcas was in triode at the trough at ss_hot.
     - One rule, D = I (RL + 6.3 ohm) of 0.79 V or less at ss_hot at the top code.
     - ``sat_margin`` at every corner and sample (82 mV or more), and D at code 15 at
       each corner (README).
   * - R16
     - blocker
     - More current at a fixed drop only raises x, and ff_cold read above the target
       at code 0.
     - The gain DAC first extended downward until ff_cold read 12.5 dB or less at code
       0. With ss_hot at high R its lowest code became a floor set by NF (R19), and
       ff_cold now trims upward.
     - ``trim.gain_code0_db`` and ``gain_trimmed`` at every corner (README), and
       ``gain_min_db`` at ff_cold (10.94 dB).
   * - R17
     - minor
     - The power table's total was not the sum of its branches.
     - Mmain 3.3 mA at most at mid code, 7.7 mA and 13.9 mW in all.
     - The ``power`` row at tt (12.67 mW).

Review of the drawn design
--------------------------

The drawn design (core extracted, super source follower, Verilog-A model) was reviewed
on its netlists, its CI run and schematic runs at the crossings. The findings moved the
locked corners to follow the rows and added a resistor window to the plan. No limit was
eased. Findings R18, R20, R26 and R27 bear on the improvement row and the auxiliary
code. The trim now predicts the output's IIP3, and the row was judged again at the new
ss_cold point and stays out of reach ("IIP3 improvement at the resistor window's ss_cold point").

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 24 32

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R18
     - blocker
     - The improvement row reads 0.53 to 0.64 dB over the samples at ss_cold. The wide
       pair at 9 uA/um cannot be cancelled at src.
     - The row is judged again at the pair density that the gain DAC's floor sets at
       ss_cold.
     - A sweep of the floor at ss_cold from 0.99 to 2.42 mA (schematic) with the chain
       record at each point, the auxiliary DAC scaled to 8 times past the output's
       peak, and the plan's variants (dense pair, twice the auxiliary current, a linear
       buffer), in "IIP3 improvement at the resistor window's ss_cold point". The best within the rows is
       0.71 dB. The ``iip3_gain_mismatch`` row of the CI run stays in
       ``signoff/pending`` with its best figure.
   * - R19
     - blocker
     - The locked corners paired the resistor corner for the gain, and the crossings
       found NF 6.79 dB at ss, 85 C, 1.62 V with high R and S11 -8.19 dB at ff, -40 C
       with low R.
     - Five locked corners follow the rows: ss_hot with high R and C, ff_cold with low
       R and C, and ff_cold_rhigh. The gain DAC's floor, the match and the buffer's
       headroom were reworked (see Design failures).
     - The ``nf``, ``s11`` and ``gain`` rows at the five corners on the extracted core:
       NF at most 5.52 dB, S11 at most -9.36 dB and gain over the band at least
       10.94 dB in ``make noise`` at each corner (README).
   * - R20
     - major
     - The trim picks auxiliary code 7 at every corner and sample.
     - The range is bounded by the ``aux_current`` row (100 uA at every corner), which
       ss_hot reaches first at 91.5 uA at code 7. At ss_cold the output peaks at 125 to
       140 uA, 0.03 dB above its value at 100 uA, and at tt at 350 to 400 uA
       (schematic). The DAC is left as drawn, and the trim now picks a code inside the
       range where the prediction peaks there (code 3 at ss_hot in the CI run that the
       README names, code 5 at ff_hot_1v62).
     - ``make chain`` at tt and ss_cold (README), the ``aux_code`` column at every
       corner of the CI run and of the crossings, and the range runs in
       "IIP3 improvement at the resistor window's ss_cold point".
   * - R21
     - major
     - At ss_hot with high R the drop at code 15 was 0.905 V and the gain fell above
       code 13.
     - Code 15 now adds 30 fingers to a floor of 120, so the drop at code 15 at ss_hot is
       0.73 V, and the cascode DAC follows the main current so that node x stays at 0.44
       to 0.60 V at every code and corner (schematic).
     - ``sat_margin`` at the five corners (82 mV or more at the trimmed codes), the
       drop at code 15 in ``make noise`` at each corner and the gain at every code at
       ss_hot (``trim.gain_code0_db`` to ``trim.gain_code15_db``, README).
   * - R22
     - minor
     - A DC point of the extracted core took about 200 Newton iterations.
     - This ngspice solves every point of a DC sweep from a cold start, and a cold
       start of the board needs gmin stepping. The pair is swept by a slow ramp in
       transient instead, each point starting from the one before.
     - ``rusage`` counts of one sweep (8711 iterations for the DC sweep, 813 for the
       ramp) and the trim's CPU time at tt, 262 s before and 128 s after, a ratio of
       2.05 measured side by side in one run (Design failures).
   * - R23
     - none
     - The least mu sits at 0.1 GHz, the sweep's lower edge.
     - No change.
     - ``stability_mu`` at the five corners (least 1.0076 at ff_cold in the CI run) and
       at the seven crossings (least 1.0071).
   * - R24
     - blocker
     - Sizing RL for 12 dB at ss_hot with high R leaves ff_cold under 9 dB over the band.
     - RL stays at 183 ohm, sized at ff_cold, where the trim stops at the top code. The
       floor sets x at the high-R corners, where the gain lands above 12 dB.
     - The ``gain`` row at ff_cold (10.94 dB over the band) and ``gain_trimmed`` and
       ``gain_code`` at every corner.
   * - R25
     - blocker
     - With a floor, ff, -40 C, 1.98 V and high R gives the highest x at the lowest code
       and S11 near -7.8 dB.
     - ff_cold_rhigh is a locked corner. Lin is 24 nH and Cin 20.4 pF, which hold S11 at
       -8.5 dB up to x near 2.0 with the auxiliary device on.
     - The ``s11`` row at ff_cold_rhigh (-9.94 dB at the lowest code, x = 1.76).
   * - R26
     - blocker
     - The out-of-reach argument for the improvement row used an in-phase sum of the
       stages' IIP3.
     - The row is judged at the output at the new ss_cold point, with the code picked
       for the output, before the out-of-reach entry.
     - "IIP3 improvement at the resistor window's ss_cold point": the model's decomposition of the output
       IM3 at ss_cold (pair, cascode, buffer), the density sweep, the auxiliary range
       past the output's peak and the plan's variants, each judged by the output's
       two-tone.
   * - R27
     - major
     - The trim picks the code with the highest prediction for the pair alone.
     - The trim fits the model's network, cascode and buffer terms at mid-scale in the
       same run and predicts the IIP3 at src, out_cg and out per code from them and the
       pair's cubic (``noolin_lna/trim.py``). It keeps the code where the output's
       prediction peaks.
     - ``make chain`` at tt and ss_cold on the extracted core, with the prediction beside
       each reading: within 0.08 dB at src and 0.35 dB at out at every code (README),
       and the unit tests of the prediction (hand values, the cascode against the
       buffer's cubic, and a pair overcompensated against the cascode).
   * - R28
     - major
     - The replica's res_high_po stands for Lin's fixed resistance and is 0.84 to 1.17
       of its value over the corners, which moves the main and Maux currents at one code.
     - The gain DAC is sized in actual currents at the five corners with that offset
       (2.51 to 2.72 mA at code 0 with the core extracted), and the auxiliary reference
       was lowered so that Maux stays under 100 uA where the offset is largest (ss_hot).
     - Mmain's current in ``make noise`` at each corner, ``trim.maux_ua_code0`` to
       ``trim.maux_ua_code7`` at the five corners (README), and the ``aux_current`` row
       (91.5 uA at ss_hot).

Review of the built specification
---------------------------------

The built design was read on its netlists, its layout and its CI run at commit ad20616,
and the plan was extended with power-down and the drawn macro. R31 and R34 belong to the
drawn macro. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 24 32

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R29
     - none
     - The bounds record's ideal auxiliary device used a gate-referred slope, while the
       pair is driven from its source, where an ideal device has a slope of I/UT.
     - The bound stands. The lock marks the improvement row out of reach, naming the
       attempts 4 and 6 and the bounds record. The record gains the criterion (Maux
       helps at src only if g3a/g2a exceeds (2/3)(2 g2m + g2a) Re Z) with a
       source-driven probe of the kit's nfet.
     - The bounds record, section "Auxiliary device driven from its source": the drawn
       Maux reads 6.6 V^-1 against 8.0 V^-1, and 448 um clears it by about 1 V^-1 only
       (``benches/attempts/probe_source_driven.py`` at commit a655d38). The row is
       printed unmet in every CI run. ``signoff run signoff/lna.toml --release`` at commit
       0d6478c, with both cells extracted, ends SIGNOFF OPEN with only this row open, and
       ``signoff run signoff/lna_core.toml --release`` ends SIGNOFF PASS.
   * - R30
     - major
     - CI took 200 CPU-minutes and 38 minutes on 8 cores at commit ad20616. The half-diode
       fault reran the model bench, a trim and two-tone runs, at every corner.
     - The auxiliary current has its own short bench, which carries that fault. The trim
       sets its codes on the pin sources without resets, sweeps the pair without
       resets, reads the model's core terms in the auxiliary sweep's run and takes S11
       from the final run.
     - ``time bash .ci/run`` in a fresh clone with an empty HOME at commit 5ad5447:
       66.0 CPU-minutes (user time) and 10 min 52 s on 8 cores, and at commit e43da8a,
       with both cells drawn, 81.1 CPU-minutes and 13 min 23 s. The trim at tt, core
       extracted, side by side in one run: 124 s of CPU
       at commit 894e020 and 73 s after, a ratio of 0.59, with the same codes, gain,
       S11 and NF and the IIP3 within 0.01 dB. Each fault's build and bench, run alone
       on a patched copy with the old and the new side by side: aux_diode_half took 202 s
       and 832 CPU-seconds at ad20616 and 42 s and 54 CPU-seconds now, and the other
       faults are within 3 s of their old times (README, CI time).
   * - R31
     - major
     - lna_core's box was 0.20 mm2, mostly empty: a row of twelve Cin units about 400 um
       long under a tall stack of device rows, with 58 um of trunks beside them.
     - The core is redrawn to follow the signal. The MIM units form a column on the west
       side, Cin beside the signal row that holds the pair, Mcas and RL, the bypass units
       below it, and the bias rows and DACs south of the signal row. Trunks share columns.
       The buffer's Cc rows sit on top, so out_cg crosses to it nearly straight.
     - ``lna_macro.area_um2`` from ``signoff run signoff/lna_macro.toml``: 111,650 um2
       against 120,000 (lna_core 65,022 and lna_buffer 27,796 um2 from their own
       configurations). The RF nets' extracted capacitance against the old core's
       ("Layout of the core and the macro"): src 1178 fF against 1173, x 68 against 72, out_cg 34 against
       38.
   * - R32
     - minor
     - ``bench.py`` and ``stages.py`` imported each other.
     - The test board's constants and deck builder sit in ``noolin_lna/board.py``, which
       both import.
     - No module of ``noolin_lna`` imports one that imports it back. The unit tests.
   * - R33
     - none
     - The gain codes span 0.36 dB at tt, and the trim lands at code 0 at four corners.
     - No change to the circuit. The gain after trim is the datasheet's gain accuracy.
     - ``trim.gain_trimmed_db`` and ``trim.gain_code`` at every corner (README).
   * - R34
     - blocker
     - A list of lna_macro alone in lna.toml would leave no lna_buffer in
       $SIGNOFF_NETLIST, and the trim, the model and the buffer benches build the buffer
       alone from it.
     - lna.toml lists the two drawn leaves, lna_core and lna_buffer, each with its
       layout. ``circuits/lna_macro.spice`` holds the level above with the joining wires
       read from the macro's extraction, beside lna_macro so that the macro's LVS can
       match it. lna_macro.toml judges the flat macro with its own rows.
     - Every row of lna.toml at the five corners on the two extracted leaves
       (README, results). lna_macro.toml's DRC and LEF pass and its gain and S11 rows are
       met at the five corners. Its LVS and the buffer's stand open on the buffer's two
       well junctions, which Magic does not extract (signoff/pending, 'tool:'), with the
       two own checks that ``make layout`` runs (Design failures).
   * - R35
     - major
     - A follower gate pulled to vss in power-down would hold 1.8 V across Cc and need
       1.6 to 1.85 us to come back.
     - The follower's gate and vbias go to vdd in power-down and the replica's level
       resistor is opened. The settling chain was written out at each corner first
       (datasheet, Power-down). It showed vcas, slewed up from vss by the cascode DAC, as
       the node the budget could not wait for, so vcas is parked at vdd with its stack
       opened (Design failures).
     - The ``wake`` row at every corner at gain codes 0 and 15, and the settling times
       of each bias node that the wake bench prints.
   * - R36
     - major
     - A wake bench that resolved the tone over the whole wake-up would take 600 to 900 s
       a corner.
     - The wake bench holds the bounding codes, runs its bias transient on long steps
       and reads the tone in 12 ns windows.
     - The wake bench took 41 to 51 s of CPU a corner (``signoff sim`` alone at each
       corner at commit 5ad5447, core extracted), against 60 s. On both drawn cells at
       commit e43da8a it takes 57.5 s at tt, 58.1 s at ss_hot and 73.0 to 74.2 s at the
       three cold corners, so the 60 s is missed there (README, Open items).
   * - R37
     - major
     - A plain deck cannot read Maux's current on the extracted core, and ss_hot at gain
       code 15 sits near the 100 uA row.
     - A short command bench sums Maux's fingers by their nets at auxiliary code 7 and
       gain codes 0 and 15, and carries the half-diode fault. At the five corners the
       DAC's LSB needs no change, because ss_hot at code 15 reads under 100 uA.
     - The ``aux_current`` row at every corner (91.8 uA at ss_hot, gain code 15, core
       extracted), and the
       ``aux_diode_half`` fault caught by it.
   * - R38
     - minor
     - A switch that only parted the iref diode from the gate line would leave it
       diode-connected on the pin, drawing the SoC's 50 uA in power-down.
     - A transmission gate opens the diode's drain-to-gate link and the gate line goes to
       vdd. The datasheet gives the iref pin's level in power-down.
     - The ``pd_current`` row at tt with the bench's sink on, ``pd_current.iref_pin_mv``
       and the ``pd_shift_reference`` fault.
   * - R39
     - minor
     - At ss, 1.98 V, 85 C with high R and C, a crossing not run, Maux exceeds 100 uA
       at auxiliary code 7.
     - None. The case is listed.
     - Not run. Listed in ``signoff/pending`` and "Corner crossings".
