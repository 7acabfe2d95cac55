IIP3 improvement at the resistor window's ss_cold point
=======================================================

Row: iip3_gain_mismatch, at least 3 dB of output IIP3 at the trimmed auxiliary code over
code zero in each of the 20 fixed-seed samples at ss_cold. The gain DAC's floor of 120
mirror fingers runs Mmain at 2.42 mA at ss_cold on the schematic (2.51 mA extracted),
22 uA/um on the 112 um pair, with k = 13.6 S/A and x = 1.64. Mmain's own g3 at
auxiliary code zero is -0.221 A/V3 there, negative as the sizing rule asks. The trim now
picks the auxiliary code where the model predicts the highest output IIP3. The row was
judged again at this point, and it stays out of reach. Its best figure is 0.27 dB, the
worst of the 20 samples in the CI run at commit b31c283 (core extracted), where every
sample kept auxiliary code 7.

How these runs were made
------------------------

Every run below is on the schematic at ss_cold unless a corner is named, with tones at
1.9 and 2.1 GHz and -25 dBm each. The study used the production trim's code at commit
9fbc8a1 to pick the gain code and read every auxiliary code, so the trim's choice of
auxiliary code (then by the pair alone) does not enter the figures. The circuits are
those of that commit, which are the circuits of the CI run. Variants were built as
scratch copies of ``circuits/``, with one change set each, by a study script kept
outside the repository (it is not committed). That script runs the trim's own pair
sweep, two-tone reader and chain record on the copy. Its command line was::

    python study.py --folder RUN --corner CORNER [--trim] [--gain-code 0] [--floor N]
        [--aux-scale M] [--aux-wide M] [--dense] [--linear-buffer]

.. list-table::
   :header-rows: 1

   * - Option
     - Change in the scratch copy
   * - ``--floor N``
     - ``xmp_main_base`` at N fingers (120 in the design)
   * - ``--aux-scale M``
     - ``xmp_base`` and ``xmp_bit0`` to ``xmp_bit2`` at M times their fingers
   * - ``--aux-wide M``
     - ``xaux`` and ``xmn_diode`` at M times their fingers, ratio 8 kept
   * - ``--dense``
     - ``xmain`` at 14 fingers (49 um), the gain DAC's fingers at 32/14 times and
       ``xr_rep`` at l = 2.35 (about 420 ohm), so the main current stays near 2.4 mA
   * - ``--linear-buffer``
     - ``lna_buffer`` replaced by an E source of gain 0.92, with 130 fF at its input and
       a 1 nF series capacitor that removes the DC level

The trim cannot run on the linear buffer, because its saturation probes look for the
buffer's devices, so those runs hold gain code 0. The model what-ifs use the terms that
the trim fits at ss_cold on the schematic (``stages.fit_terms`` at gain code 0 and
auxiliary code 4) and the pair's fits of the chain run at commit e5d75ec
(``python3 -m noolin_lna.bench --corner ss_cold --chain``, run c10_sch_ss_cold), read
by a scratch script that is not committed.

Why the pair barely moves
-------------------------

The pair's cubic seen from the source is g3 - (2/3) g2^2 Re(1/Y(2 w1) + 2/Y(w1 - w2)),
and the network term is about 51 ohm at ss_cold (Lin's 30 ohm resistance and reactance
at 200 MHz and the source through Cin). With g2 = 0.105 A/V2 that term is about -0.38
A/V3, larger than Mmain's own -0.22. Each auxiliary code adds on average +0.012 A/V3 of
g3 and +0.0021 A/V2 of g2, and the g2 acting through the network takes back part of the
g3.

The trim's model gives the same picture. With the fitted terms held and the pair's
cubic changed by hand:

- With the present auxiliary codes the output rises 0.46 dB from code 0 to 7. It would
  rise 0.69 dB with the cascode's cubic set to zero, 0.56 dB with a linear buffer and
  0.87 dB with both.
- Extending the per-code steps of g1, g2 and g3 in a straight line, the output flattens
  at +1.8 dB near twelve times the present range, about 0.8 mA of Maux.
- A pure g3 added to the pair, with no g2, nulls src when the pair's g3 reaches about
  +0.33 A/V3 (0.55 added) and peaks the output near +0.67 A/V3 (0.89 added), where the
  pair overcompensates the cascode. The output would then gain about 13 dB.
- An ideal auxiliary device deep in weak inversion adds g1 = I/(n UT), g2 = I/(2 (n
  UT)^2) and g3 = I/(6 (n UT)^3). With n UT = 26 mV at -40 C the output would gain
  2.1 dB at 100 uA and peak at 2.5 dB at 178 uA. It reaches 3.0 dB at 100 uA only with
  n = 1.16. These come from the trim's ``predict_iip3_dbm`` with the same terms, called
  from a scratch script that is not committed.
- The drawn Maux (56 um at L = 0.15) carries 65 uA at code 7 in moderate inversion and
  adds 0.085 A/V3 of g3 and 0.015 A/V2 of g2, against 0.62 and 0.048 for the ideal
  device at that current. Four times its width (224 um) doubled its g3 at the same
  current, and its capacitance at src and x lowered the output IIP3 at code zero by
  0.4 dB.

So the auxiliary device's own g2, and its distance from deep weak inversion at the row's
currents, bound the row before its current does.

Main current at ss_cold
-----------------------

The floor was swept at gain code 0 (``--trim --gain-code 0 --floor N``). NF at ss_hot
is at the code the trim picks there (``--corner ss_hot --trim --no-chain --floor N``).

.. list-table::
   :header-rows: 1

   * - Floor (fingers)
     - Mmain (mA)
     - x
     - g2 (A/V2), g3 (A/V3) at code 0
     - src IIP3, code 0 to 7 (dBm)
     - out IIP3, code 0 to 7 (dBm)
     - Improvement at out (dB)
     - NF at ss_hot (dB)
   * - 48
     - 0.99
     - 0.94
     - 0.121, +0.147
     - 0.10 to 0.08
     - -1.49 to -0.81
     - 0.68
     -
   * - 64
     - 1.31
     - 1.14
     - 0.124, +0.025
     - 0.39 to 0.66
     - -0.31 to 0.45
     - 0.76
     -
   * - 80
     - 1.63
     - 1.32
     - 0.122, -0.072
     - 1.02 to 1.45
     - 0.88 to 1.61
     - 0.73
     - 6.01
   * - 96
     - 1.95
     - 1.46
     - 0.116, -0.145
     - 1.77 to 2.28
     - 1.94 to 2.59
     - 0.65
     - 5.74
   * - 108
     - 2.19
     - 1.56
     - 0.111, -0.187
     - 2.34 to 2.90
     - 2.62 to 3.18
     - 0.56
     - 5.59
   * - 120
     - 2.42
     - 1.64
     - 0.105, -0.221
     - 2.90 to 3.49
     - 3.18 to 3.61
     - 0.43
     - 5.45

Mmain's g3 at code 0 changes sign near 1.4 to 1.5 mA and is negative from 80 fingers up.
A lower floor gains at most 0.3 dB of improvement and loses up to 2.3 dB of absolute
IIP3 and 0.3 to 0.6 dB of NF at ss_hot, where 80 fingers already fail 6 dB. The floor
stays at 120, where g3 is negative and NF holds best.

Auxiliary range past the pair's null
------------------------------------

The auxiliary DAC was scaled (``--gain-code 0 --floor 120 --aux-scale M``) and Maux
widened (``--aux-wide M``) until the output's IIP3 peaked.

.. list-table::
   :header-rows: 1

   * - Corner, variant
     - Maux at code 7 (uA)
     - Output peak: Maux (uA), improvement (dB)
     - Best at 100 uA or less (dB)
     - S11 at code 7 (dB)
   * - ss_cold, present DAC
     - 65
     - still rising, 0.43
     - 0.43
     - -10.13
   * - ss_cold, 2x
     - 140
     - 140, 0.53
     - 0.50
     - -9.45
   * - ss_cold, 4x
     - 300
     - 125, 0.52
     - 0.48
     - -8.52
   * - ss_cold, 8x
     - 516
     - 172, 0.51
     - 0.50
     - -7.81
   * - ss_cold, Maux 2x wide, 2x DAC
     - 140
     - 140, 0.59
     - 0.56
     - -9.38
   * - ss_cold, floor 96, 4x
     - 313
     - about 425 (8x run), 1.42
     - 0.83
     -
   * - tt, 4x
     - 345
     - still rising, 1.33
     - 0.69
     - -9.25
   * - tt, 8x
     - 755
     - 400, 1.15 (trim moved to gain code 3)
     -
     - -7.86

At ss_cold the output peaks at 125 to 140 uA of Maux and 0.52 to 0.53 dB, 0.03 dB
above its value at 100 uA. At tt it peaks at 350 to 400 uA and 1.2 to 1.3 dB. The
auxiliary current row (at most 100 uA at every code at the trimmed gain code at every
corner) binds the range first, at ss_hot, where code 7 already carries 91.5 uA (CI run,
core extracted), because Maux's current at one code is 1.4 times higher there than at
ss_cold. S11 binds next, near 300 uA at ss_cold. NF and power do not bind. The DAC is
therefore left as drawn.

The plan's variants
-------------------

.. list-table::
   :header-rows: 1

   * - Variant
     - Options
     - Mmain (mA), x
     - Pair swing at src (dB)
     - Improvement at out (dB)
   * - drawn pair
     - ``--trim --gain-code 0``
     - 2.42, 1.64
     - 0.59
     - 0.43
   * - dense pair
     - ``--trim --gain-code 0 --dense``
     - 2.40, 1.02
     - 4.20 (6.91 to 11.11 dBm)
     - 1.51 (5.40 to 6.90 dBm)
   * - dense pair, twice the auxiliary current
     - ``--trim --gain-code 0 --dense --aux-scale 2``
     - 2.40, 1.02
     - 4.31
     - 1.50, peak at 53 uA
   * - drawn pair, linear buffer of 0.92
     - ``--gain-code 0 --linear-buffer``
     - 2.42, 1.64
     - 0.60
     - 0.70
   * - dense pair, linear buffer of 0.92
     - ``--gain-code 0 --dense --linear-buffer``
     - 2.40, 1.02
     - 4.25
     - 2.88

The dense pair reads NF 6.68 dB at ss_hot at its trimmed codes (``--corner ss_hot --trim
--no-chain --dense``), over the 6 dB row. Even with the buffer made linear it stops
under 3 dB, because the cascode and the load then carry the output's IM3.

The best candidate within the rows, floor 96 with Maux and its diode twice as wide
(``--trim --floor 96 --aux-wide 2``), reads 0.71 dB at ss_cold with NF 5.75 dB at
ss_hot and 95.5 uA of Maux there, and lowers the output IIP3 at ss_cold from 3.61 to
2.52 dBm at the trimmed code. It was not adopted.

Auxiliary device driven from its source
---------------------------------------

Maux shares src and x with Mmain, so it adds its own g2 to the pair as well as its g3.
To first order in the network term, the cubic that Maux adds at src is g3a - (2/3) (2 g2m
g2a + g2a^2) Re Z, where Re Z is the summed network term of about 51 ohm and g2m = 0.105
A/V2 is Mmain's g2 at the floor. Maux makes the cubic at src less negative only if g3a/g2a
exceeds (2/3) (2 g2m + g2a) Re Z, which is 7.1 V^-1 plus 34 ohm times g2a. An ideal device
deep in weak inversion, driven from its source, has a slope of I/UT and g3/g2 = 1/(3 UT),
or 16.6 V^-1 at -40 C.

The kit's nfet_01v8 was probed alone at ss and -40 C, driven from its source. The body is
held at 0 V, the gate at the level that gives 65 uA with the source at 0 V, and the drain
at 0.5 V. The source is swept over +-36 mV in 0.5 mV steps. The drain current is fitted to
a cubic in u = -vs over the trim's window of +-36 mV, so a rising source voltage lowers
the drain current and g1, g2 and g3 come out positive, as in the pair's own fits. The
figures come from the schematic (kit device alone) and were printed by
``PYTHONPATH=. python3 benches/attempts/probe_source_driven.py`` at commit a655d38.

.. list-table::
   :header-rows: 1

   * - Device
     - Vg (V)
     - I (uA)
     - g1 (mS)
     - g1 UT / I
     - g2 (A/V2)
     - g3 (A/V3)
     - g3/g2 (V^-1)
     - Threshold (V^-1)
     - Net at src (A/V3)
   * - 56 um, 16 x 3.5 um, L 0.15 (drawn Maux)
     - 0.730
     - 65.0
     - 1.89
     - 0.585
     - 0.0246
     - 0.163
     - 6.62
     - 7.98
     - -0.033
   * - 448 um, 128 x 3.5 um, L 0.15
     - 0.650
     - 65.0
     - 2.32
     - 0.717
     - 0.0414
     - 0.399
     - 9.63
     - 8.55
     - +0.045
   * - 448 um, 128 x 3.5 um, L 0.3
     - 0.642
     - 65.0
     - 2.25
     - 0.696
     - 0.0396
     - 0.386
     - 9.74
     - 8.49
     - +0.050

UT is 20.09 mV, so the slope factors n = I/(g1 UT) are 1.71, 1.39 and 1.44. The net term
at src is g3 - (2/3) (2 g2m g2 + g2^2) Re Z. Over +-10 mV (``--half-window 0.01 --folder
build/probe_10mv``) the ratios read 6.80, 9.95 and 10.06 V^-1 against thresholds of 7.96,
8.46 and 8.40 V^-1, which leaves every comparison as it is.

The drawn Maux reads 6.6 V^-1 against a threshold of 8.0 V^-1 and adds -0.033 A/V3 at src
to first order, so it gains nothing there. The pair's own fitted steps from code 0 to 7
(0.085 A/V3 and 0.015 A/V2) give a ratio of 5.7 V^-1 and about the same net term. The src
IIP3 of the drawn pair still rises 0.59 dB from code 0 to 7, so that rise must come from
terms the criterion leaves out, such as the added g1 and the imaginary part of the network
term. The probe does not separate them.

Eight times the width, at L = 0.15 or 0.3, clears the threshold by 1.1 and 1.25 V^-1. Its
net term at src is +0.045 to +0.050 A/V3 at 65 uA, under a tenth of the +0.55 A/V3 that
nulls src. Even at 448 um the slope is near I/(1.4 UT). The window alone takes an ideal
device only from 16.6 to 15.8 V^-1, so the distance from the ideal lies in the kit's
device and not in the fit. The wider devices would also put eight times the drawn width on
src and x, where four times the width already lowered the output IIP3 at code zero by 0.4
dB. They were probed alone and were not run in the pair. Neither changes the conclusion
below.

Conclusion
----------

At the resistor window's ss_cold point the improvement row is out of reach within this
architecture and its rows. The auxiliary device's own g2 acting through the input
network bounds what it can cancel, the auxiliary current row bounds its range 0.03 dB
short of the output's peak at ss_cold, and a pair dense enough to be cancelled fails NF
at ss_hot and still stops under 3 dB. The row stays in ``signoff/pending`` with its best
figure from the CI run.
