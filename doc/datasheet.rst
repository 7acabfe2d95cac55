noolin-cg-lna datasheet
=======================

The LNA is a cascode common-gate stage with a super source follower at its output. The
input match is the input pair's 1/(gm + gmb) in parallel with the off-core input
inductor. An auxiliary nfet in parallel with the input device, biased in weak or
moderate inversion, adds a third-order transconductance of the opposite sign. The gain
is trimmed through the input device's current and the cancellation through the
auxiliary gate bias, each by a current DAC whose code comes in on pins.

A Verilog-A model (``model/lna.va``) follows the same chain: the input network, the
pair's cubic, the cascode's cubic, the load at out_cg and the buffer's cubic. Its
parameters are fitted at each corner, at the codes the trim picks there, from block
simulations of the drawn core and the buffer.

Unless a figure says otherwise, it comes from the CI run of 2026-12-23 at commit b31c283
that the README's results table names, with the core (lna_cg and its three bias blocks)
simulated from its extracted layout (C only) and the buffer from its schematic.

Ports and operating range
-------------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - rf_in
     - input
     - RF from a 50 ohm source, through the on-core 20.4 pF coupling capacitor
   * - out
     - output
     - AC-coupled output into 1 kohm in parallel with 250 fF
   * - iref
     - input
     - 50 uA sunk by the SoC bias generator, compliance down to 0.46 V
   * - g3..g0
     - input
     - gain code, CMOS levels, mid-scale 1000
   * - a2..a0
     - input
     - auxiliary code, 000 grounds the auxiliary gate, mid-scale 100
   * - vdd, vss
     - supply
     - 1.8 V nominal

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - band
     - 0.7 to 2.5 GHz
   * - power at tt, 1.8 V, 27 C, mid-scale codes
     - 12.67 mW (limit 15 mW)

The input inductor (24 nH) and the peaking inductor (5 nH) are placed off the core,
each with Q near 8 at 1.6 GHz. At power-up the codes must be applied on their pins, and
the bias settles within about 1.5 us of the supply reaching its final value (function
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
     - From 12 dB
     - Auxiliary code
   * - tt
     - 12.73
     - 12.94
     - 13.10
     - 0
     - 12.73
     - +0.73
     - 7
   * - ss_cold
     - 13.92
     - 14.10
     - 14.23
     - 0
     - 13.92
     - +1.92
     - 7
   * - ss_hot
     - 13.64
     - 13.82
     - 13.91
     - 0
     - 13.64
     - +1.64
     - 5
   * - ff_cold
     - 11.52
     - 11.73
     - 11.88
     - 15
     - 11.88
     - -0.12
     - 7
   * - ff_cold_rhigh
     - 13.64
     - 13.81
     - 13.93
     - 0
     - 13.64
     - +1.64
     - 7

The gain DAC's lowest code is a floor set by the noise figure at ss_hot, where RL sits
at its high corner. At the corners where RL is high or typical, every code gives more
than 12 dB and the trim keeps code 0, as its rule allows. At ff_cold, where RL is at
its low corner, it climbs to code 15. Over the 20 mismatch samples at ss_cold the trim
chose gain code 0 and auxiliary code 7 every time, and the trimmed gain at 1.5 GHz lay
between 13.59 and 14.08 dB.

Trim procedure
--------------

1. Apply iref and the supply, set the auxiliary code to 100 and sweep the sixteen gain
   codes on AC over 0.7 to 2.5 GHz.
2. Rank the gain codes whose S11 stays at or below -8 dB by their distance from 12 dB
   at 1.5 GHz. If none holds S11, rank them by S11 and flag ``s11_hold = 0``.
3. With the first ranked code set, open the return of the input inductor and force src
   over its operating point plus and minus 40 mV for each auxiliary code. Fit the
   current that src sinks, read on a 2 mV grid, to a cubic over plus and minus 36 mV.
4. At the middle auxiliary code, fit the model's terms: the input network from AC, the
   load from the forced sweep and AC, the cascode's cubic from two tones forced on src,
   and the buffer's terms from two tones on the buffer alone.
5. Predict the output's IIP3 for each auxiliary code from the fitted g1, g2 and g3 and
   those terms, and keep the code with the highest prediction.
6. Check S11 over the band at the chosen pair of codes. If it fails, take the next
   ranked gain code and repeat from step 3.

In simulation the trim took 141 to 159 s per corner and 115 to 164 s per mismatch sample
in the CI run, with signoff's runs sharing eight cores. Step 3 is a one-second ramp in
transient, because this ngspice solves each point of a DC sweep from a cold start, which
cost about 200 Newton iterations a point on this board. On a tester the same steps are
an S-parameter sweep per gain code, a DC sweep per auxiliary code and two two-tone
measurements for the model's terms.
``make trim CORNER=tt`` runs the procedure outside CI.

Results
-------

Each row of the specification at the five corners, from the CI run named above. The
mismatch rows are judged over 20 fixed-seed samples at ss_cold. Figures marked
"extracted" come from the whole LNA with the core extracted, "schematic" from the
buffer alone on its schematic, and "model" from the Verilog-A model.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_cold_rhigh
   * - Gain, least over 0.7 to 2.5 GHz (dB)
     - at least 9
     - extracted
     - 11.98
     - 13.29
     - 13.00
     - 10.94
     - 13.12
   * - S11, greatest over the band (dB)
     - at most -8
     - extracted
     - -11.38
     - -10.34
     - -12.60
     - -9.36
     - -9.94
   * - NF at 1.5 GHz (dB)
     - at most 6
     - extracted
     - 4.85
     - 3.82
     - 5.59
     - 3.84
     - 3.55
   * - IIP3, 1.9 and 2.1 GHz, -25 dBm (dBm)
     - at least -5
     - extracted
     - 3.90
     - 3.27
     - 1.68
     - 5.19
     - 4.57
   * - IIP3 improvement, 20 samples (dB)
     - at least 3
     - extracted
     - 
     - 0.27 to 0.62
     - 
     - 
     - 
   * - Gain, 20 samples (dB)
     - at least 9
     - extracted
     - 
     - 12.95 to 13.46
     - 
     - 
     - 
   * - S11, 20 samples (dB)
     - at most -8
     - extracted
     - 
     - -10.82 to -9.89
     - 
     - 
     - 
   * - Power, mid-scale codes (mW)
     - at most 15
     - extracted
     - 12.67
     - 
     - 
     - 
     - 
   * - Gain from a supply ramp, tt (dB)
     - at least 9
     - extracted
     - 12.94
     - 
     - 
     - 
     - 
   * - Gain from a supply ramp, untrimmed (dB)
     - at least 6
     - extracted
     - 12.94
     - 14.10
     - 13.82
     - 11.72
     - 13.81
   * - Least mu, 0.1 to 50 GHz
     - at least 1
     - extracted
     - 1.0100
     - 1.0106
     - 1.0126
     - 1.0076
     - 1.0110
   * - Buffer loop phase margin (degrees)
     - at least 45
     - extracted
     - 58.2
     - 54.4
     - 54.7
     - 66.0
     - 64.7
   * - Model IIP3 error at 2.0 GHz (dB)
     - at most 1.5
     - model
     - 0.22
     - 0.09
     - 0.22
     - 0.01
     - 0.26
   * - NF at tt, stretch (dB)
     - at most 4.5
     - extracted
     - 4.85
     - 
     - 
     - 
     - 
   * - IIP3 at tt, stretch (dBm)
     - at least 0
     - extracted
     - 3.90
     - 
     - 
     - 
     - 
   * - Saturation margin at the two-tone trough (mV)
     - at least 0
     - extracted
     - 241
     - 156
     - 82
     - 239
     - 265
   * - IM3 over the spectrum's floor (dB)
     - at least 20
     - extracted
     - 44.9
     - 43.2
     - 40.5
     - 46.0
     - 44.8
   * - Largest Maux current (uA)
     - at most 100
     - extracted
     - 75.0
     - 65.5
     - 91.5
     - 54.5
     - 69.8
   * - Buffer saturation margin, buffer alone (mV)
     - at least 0
     - schematic
     - 256
     - 156
     - 85
     - 243
     - 315

The IIP3 improvement row is missed in every sample (0.27 to 0.62 dB against 3 dB) and
stands open. The linearizer's measured benefit at each corner, IIP3 at the trimmed
auxiliary code over code zero in the same run, is 0.59 dB at tt, 0.48 dB at ss_cold,
-0.17 dB at ss_hot (code 5), 0.60 dB at ff_cold and 0.66 dB at ff_cold_rhigh. Its
bounds are given in the README's open items. The stretch rows read NF 4.85 dB against 4.5 dB (missed) and IIP3
3.90 dBm against 0 dBm (met) at tt.

.. image:: gain_s11.png

Gain and S11 at the trimmed codes at the five corners, core extracted, from the trim
with ``--noise`` (``make noise``) at each corner at commit 3d1e63e, with the circuits of
the CI run.

Linearity against the auxiliary code
------------------------------------

.. image:: iip3_aux.png

IIP3 at src, out_cg and out for every auxiliary code at the trimmed gain code, core
extracted, from ``make chain`` at tt and ss_cold at commit e5d75ec (the README lists the
values). The dashed lines are the trim's prediction from the pair's fit at each code and
the model's terms, within 0.08 dB at src and 0.35 dB at out. The auxiliary device
raises the output IIP3 by only 0.6 dB at tt and 0.5 dB at ss_cold from code zero to
code 7, and both the prediction and the two-tone still rise at code 7. The range ends
there because the auxiliary current row (100 uA) is reached first at ss_hot. The
auxiliary device's own g2 acting through the input network takes back most of its g3,
and the cascode and the buffer add their own IM3.

Model
-----

The model is a small-signal description about the operating point at one pair of
codes, with every port voltage measured from its bias. Its equations, named as in
``model/lna.va``, are:

- u = -v(src), the pair's gate-source increment
- i_pair = g1 u + g2 u^2 + g3 u^3, drawn from src and from out_cg
- i_cas = i_pair + k3 i_pair^3, the current the cascode passes to out_cg
- out_cg loaded by rl in series with Lpk (lpk, rpk) to the supply, beside cl
- v(out) = b1 v(out_cg) + b2 v(out_cg)^2 + b3 v(out_cg)^3
- cin from rf_in to src, Lin (lin, rlin) from src to ground, and csrc at src

The frequency dependence comes from the input network, which sets the second-order
currents at the difference and sum frequencies that mix back through g2, and from the
load at out_cg. The model bench fits the parameters at each corner as follows.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - g1, g2, g3
     - src forced over its operating point plus and minus 40 mV with Lin's return
       opened, cubic fit of the pair current over plus and minus 36 mV
   * - rl
     - slope of out_cg in the same sweep over g1, less Lpk's resistance
   * - cin, csrc, cl
     - AC at 2 GHz with src forced, from the currents at src and rf_in and the transfer
       to out_cg
   * - k3
     - two tones of 18 mV at 1.9 and 2.1 GHz forced on src, the IM3 at out_cg beyond
       what the pair's cubic gives
   * - b1
     - AC gain from out_cg to out at 2 GHz in the LNA
   * - b2, b3
     - lna_buffer alone, two tones of 85 mV at out_cg into the load, its IM2 and IM3
       over its gain, each signed by its part in phase with the fundamental
   * - lin, rlin, lpk, rpk
     - the top cell's lumped inductors

A coefficient of a product is signed by its part in phase with the fundamental, so the
stages' IM3 add in the model as they do in the circuit only while the phase shift across
each stage stays small. The model holds no noise and no bias, and it must be refitted
when the codes change.

The model bench's fits and figures in the CI run, at the codes that the trim picked:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_cold_rhigh
   * - codes (gain, auxiliary)
     - 0, 7
     - 0, 7
     - 0, 5
     - 15, 7
     - 0, 7
   * - g1 (mS)
     - 31.01
     - 33.89
     - 28.60
     - 36.57
     - 35.16
   * - g2 (mA/V2)
     - 107
     - 121.1
     - 82.03
     - 121.1
     - 118.2
   * - g3 (mA/V3)
     - -71.34
     - -128.5
     - -134.7
     - -138.3
     - -163.3
   * - k3 (1/A2)
     - -1444
     - -2547
     - -6600
     - -847.9
     - -923.1
   * - rl (ohm)
     - 182.7
     - 202.4
     - 211.2
     - 154.5
     - 203.9
   * - cl (fF)
     - 264.4
     - 260.9
     - 269.6
     - 258.8
     - 252.9
   * - csrc (fF)
     - 465.8
     - 482
     - 477.2
     - 455.2
     - 484.5
   * - cin (pF)
     - 21.28
     - 23.77
     - 23.77
     - 18.92
     - 23.77
   * - b1
     - 0.9239
     - 0.9436
     - 0.9427
     - 0.8946
     - 0.8993
   * - b2 (1/V)
     - 0.000869
     - 0.005639
     - -0.005134
     - 0.001125
     - -0.004592
   * - b3 (1/V2)
     - -0.02255
     - -0.02417
     - -0.04793
     - -0.01199
     - -0.01318
   * - IIP3, model (dBm)
     - 4.122
     - 3.352
     - 1.902
     - 5.199
     - 4.831
   * - IIP3, transistors (dBm)
     - 3.897
     - 3.266
     - 1.680
     - 5.189
     - 4.567
   * - error (dB)
     - 0.2243
     - 0.08577
     - 0.2216
     - 0.01021
     - 0.2639
   * - model bench time (s)
     - 161
     - 164
     - 165
     - 158
     - 163

The model bench's time includes its own production trim.

Tone spacing
------------

``make spacing CORNER=tt`` at commit 1814b94 trims the LNA (codes 0 and 7), fits the
model and reads its IIP3 with two tones of -25 dBm placed symmetrically about 1.6 GHz.
The transistors, core extracted, are read at 100 and 400 MHz as a check. Every IM3
product stood at least 76 dB above its spectrum's floor.

.. list-table::
   :header-rows: 1

   * - Spacing (MHz)
     - Model IIP3 (dBm)
     - Transistors (dBm)
   * - 20
     - 4.26
     -
   * - 50
     - 4.25
     -
   * - 100
     - 4.23
     - 4.67
   * - 200
     - 4.13
     -
   * - 400
     - 3.91
     - 3.78
   * - 800
     - 3.64
     -

.. image:: iip3_spacing.png

The model stays within 0.45 dB of the transistors at both checked spacings. The IIP3
falls by 0.1 dB from 20 to 200 MHz and by another 0.5 dB to 800 MHz, where the tones
sit at 1.2 and 2.0 GHz and the products at 0.8 and 2.4 GHz, near the band edges. The
reference paper (Zhang, Fan and Sanchez-Sinencio, Section VI.C) measured its cascode
LNA losing 4 dB from 10 to 200 MHz and then holding within 1 dB up to 2 GHz, and traced
the early loss to the input tank, whose large susceptance at a small spacing shorts the
second-order product at the difference frequency. Here the input inductor's 30.2 ohm
series resistance (Q of 8 at 1.6 GHz) stays in the path at the difference frequency, so
src is not shorted there, which we take to be why the loss at small spacings is small.
The fall at wide spacings has not been split into its causes. Its products approach the
band edges, a range that the paper's measurement about 5 GHz did not reach.

Layout
------

.. image:: lna_core.png

The drawn core, 199,630 um2, rendered by ``layout/render.py`` from the GDS that ``make
layout`` writes. The plots in this note are generated by ``doc/plots.py`` from the
folders of the runs named beside each.
