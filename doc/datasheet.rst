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

Unless a figure says otherwise, it comes from the CI run of 2026-12-24 at commit e43da8a
that the README's results table names, with both drawn cells, the core (lna_cg and its
three bias blocks) and the buffer, simulated from their extracted layouts (C only).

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
   * - pd
     - input
     - power-down, CMOS levels, 1 stops every branch, 0 in operation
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
     - 12.70 mW (limit 15 mW)
   * - supply current in power-down, tt
     - 0.067 uA (limit 1 uA)
   * - wake-up from power-down
     - 0.5 us (limit 1 us)

The input inductor (24 nH) and the peaking inductor (5 nH) are placed off the core,
each with Q near 8 at 1.6 GHz. At power-up the codes must be applied on their pins, and
the bias settles within about 1.5 us of the supply reaching its final value (function
bench, supply ramp of 200 ns). With pd held high through the supply ramp, the gain is
within 0.5 dB 0.5 us after pd falls (see Power-down).

Gain before and after trim
--------------------------

Gain is 2 Vout/Vs from a 50 ohm source at 1.5 GHz. The trim picks the code nearest
12 dB among those that hold S11 at or below -8 dB over the band.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 8, untrimmed (dB)
     - Gain code
     - Trimmed (dB)
     - From 12 dB
     - Auxiliary code
   * - tt
     - 12.74
     - 0
     - 12.54
     - +0.54
     - 7
   * - ss_cold
     - 13.83
     - 0
     - 13.65
     - +1.65
     - 7
   * - ss_hot
     - 13.49
     - 0
     - 13.32
     - +1.32
     - 3
   * - ff_cold
     - 11.62
     - 15
     - 11.77
     - -0.23
     - 7
   * - ff_cold_rhigh
     - 13.43
     - 0
     - 13.26
     - +1.26
     - 7

The gain DAC's lowest code is a floor set by the noise figure at ss_hot, where RL sits
at its high corner. At the corners where RL is high or typical, code 0 already gives
more than 12 dB and the trim keeps it, as its rule allows. At ff_cold, where RL is at
its low corner, it climbs to code 15 and stops 0.23 dB under 12 dB. Over the 20 mismatch
samples at ss_cold the trim chose gain code 0 and auxiliary code 7 every time, and the
trimmed gain at 1.5 GHz lay between 13.44 and 13.73 dB.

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

In simulation the trim took 123 to 153 s of CPU per corner and 110 to 133 s per mismatch
sample in the CI run, with signoff's runs sharing eight cores. Step 3 is a one-second ramp in
transient, because this ngspice solves each point of a DC sweep from a cold start, which
cost about 200 Newton iterations a point on this board. On a tester the same steps are
an S-parameter sweep per gain code, a DC sweep per auxiliary code and two two-tone
measurements for the model's terms.
``make trim CORNER=tt`` runs the procedure outside CI.

Results
-------

Each row of the specification at the five corners, from the CI run named above. The
mismatch rows are judged over 20 fixed-seed samples at ss_cold. Figures marked
"extracted" come from the whole LNA with both drawn cells extracted (C only), "core
extracted", "buffer extracted" and "macro extracted" from the rows of lna_core,
lna_buffer and lna_macro on their own extractions, and "model" from the Verilog-A model.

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
     - 11.92
     - 13.22
     - 12.82
     - 10.89
     - 13.02
   * - S11, greatest over the band (dB)
     - at most -8
     - extracted
     - -11.41
     - -10.36
     - -12.95
     - -9.39
     - -9.96
   * - NF at 1.5 GHz (dB)
     - at most 6
     - extracted
     - 4.91
     - 3.89
     - 5.76
     - 3.87
     - 3.59
   * - IIP3, 1.9 and 2.1 GHz, -25 dBm (dBm)
     - at least -5
     - extracted
     - 3.62
     - 2.65
     - 1.69
     - 5.00
     - 4.55
   * - IIP3 improvement, 20 samples (dB)
     - at least 3
     - extracted
     -
     - 0.25 to 0.42
     -
     -
     -
   * - Gain, 20 samples (dB)
     - at least 9
     - extracted
     -
     - 12.97 to 13.33
     -
     -
     -
   * - S11, 20 samples (dB)
     - at most -8
     - extracted
     -
     - -10.99 to -10.06
     -
     -
     -
   * - Power, mid-scale codes (mW)
     - at most 15
     - extracted
     - 12.74
     -
     -
     -
     -
   * - Gain from a supply ramp, tt (dB)
     - at least 9
     - extracted
     - 12.74
     -
     -
     -
     -
   * - Gain from a supply ramp, untrimmed (dB)
     - at least 6
     - extracted
     - 12.74
     - 13.83
     - 13.50
     - 11.62
     - 13.44
   * - Least mu, 0.1 to 50 GHz
     - at least 1
     - extracted
     - 1.0117
     - 1.0124
     - 1.0145
     - 1.0088
     - 1.0124
   * - Buffer loop phase margin (degrees)
     - at least 45
     - extracted
     - 60.4
     - 56.5
     - 56.8
     - 67.9
     - 66.4
   * - Model IIP3 error at 2.0 GHz (dB)
     - at most 1.5
     - model
     - 0.67
     - 0.84
     - 0.67
     - 0.41
     - 0.71
   * - NF at tt, stretch (dB)
     - at most 4.5
     - extracted
     - 4.91
     -
     -
     -
     -
   * - IIP3 at tt, stretch (dBm)
     - at least 0
     - extracted
     - 3.62
     -
     -
     -
     -
   * - Saturation margin at the two-tone trough (mV)
     - at least 0
     - extracted
     - 253
     - 167
     - 93
     - 246
     - 267
   * - IM3 over the spectrum's floor (dB)
     - at least 20
     - extracted
     - 44.7
     - 43.6
     - 42.1
     - 46.1
     - 44.2
   * - Maux at auxiliary code 7, gain codes 0 and 15 (uA)
     - at most 100
     - extracted
     - 80.5
     - 69.1
     - 91.8
     - 54.8
     - 77.3
   * - Buffer saturation margin, buffer alone (mV)
     - at least 0
     - extracted
     - 268
     - 167
     - 95
     - 257
     - 306
   * - Supply current in power-down (uA)
     - at most 1
     - extracted
     - 0.076
     -
     -
     -
     -
   * - Supply current in power-down at 85 C (uA)
     - at most 10
     - extracted
     - 0.62
     - 0.11
     - 0.11
     - 6.05
     - 5.85
   * - Wake-up, gain codes 0 and 15 (us)
     - at most 1
     - extracted
     - 0.50
     - 0.50
     - 0.50
     - 0.50
     - 0.50
   * - Settled gain after a second wake-up (dB)
     - at most 0.1
     - extracted
     - 0.0005
     -
     -
     -
     -
   * - S11 of lna_core alone at 1.5 GHz, mid-scale codes (dB)
     - at most -8
     - core extracted
     - -12.58
     - -11.23
     - -13.85
     - -11.59
     - -10.74
   * - Gain of lna_buffer alone at 1.5 GHz into the load (dB)
     - at least -1.5
     - buffer extracted
     - -0.74
     - -0.56
     - -0.58
     - -1.01
     - -0.96
   * - Gain of lna_macro at 1.5 GHz, mid-scale codes (dB)
     - at least 9
     - macro extracted
     - 12.71
     - 13.78
     - 13.43
     - 11.60
     - 13.41
   * - S11 of lna_macro at 1.5 GHz, mid-scale codes (dB)
     - at most -8
     - macro extracted
     - -12.57
     - -11.22
     - -13.83
     - -11.58
     - -10.71

The IIP3 improvement row is missed in every sample (0.25 to 0.42 dB against 3 dB) and
stands open, recorded as out of reach. The linearizer's measured benefit at each corner,
IIP3 at the trimmed auxiliary code over code zero in the same run, is 0.51 dB at tt,
0.33 dB at ss_cold, -0.03 dB at ss_hot (code 3), 0.55 dB at ff_cold and 0.64 dB at
ff_cold_rhigh. Its bounds are given in the README's open items. The stretch rows read NF
4.91 dB against 4.5 dB (missed) and IIP3 3.62 dBm against 0 dBm (met) at tt. lna_macro
covers 111,650 um2 against 0.12 mm2 (lna_core 65,022 um2, lna_buffer
27,796 um2).

.. image:: gain_s11.png

Gain, S11 and NF at the trimmed codes at the five corners, core and buffer extracted,
from ``make pad`` at commit 46c9990 (the trim's own codes, read without the pad; section
"Compression, isolation and pad capacitance"), drawn by ``doc/plots.py``.

Compression, isolation and pad capacitance
------------------------------------------

These figures come from ``make compression``, ``make isolation`` and ``make pad`` at each
of the five corners (``CORNER=tt`` and so on), run outside CI at commit 46c9990 on
2026-12-24, the five compression runs side by side and the isolation and pad runs one
after another beside them. Both drawn cells are simulated from their extracted layouts
(C only): the core, and the buffer from its matched extraction with its two well
junctions put back, as in the Results table. Each run trims the LNA first and reads its
figures at the codes that trim picks, which are the codes of the Results table.

Input compression
~~~~~~~~~~~~~~~~~

A single tone at 1.5 GHz from the 50 ohm source is stepped in available power, one
transient per level. The gain 2 Vout/Vs is read from the tone's DFT bin in a window of six
periods (4 to 8 ns, samples every 5 ps), with the Hann window of the two-tone reader. The
reference is the gain at -30 dBm in the same kind of transient, which agrees with the AC
gain at the same codes within 0.003 dB at every corner. The levels are -30, -15, -12, -9,
-6, -3 and 0 dBm, then 0.5 dB steps inside the 3 dB step that crosses 1 dB of compression,
and the input P1dB is interpolated linearly between the two levels that bracket it. A
parabola through the three nearest levels gives the same point within 0.01 dB.

A level's transient is 8 ns long, much shorter than the follower's gate feed behind its
9 pF coupling capacitor (about 0.5 us), so that first reading sees a tone that has just
been switched on. A CW measurement sees the settled bias. The target therefore also holds
levels on the 0.5 dB grid near the first point, each for 1.5 us with steps of up to
20 ps, and reads the gain in the last six periods, stepping out one level at a time until
two held levels bracket 1 dB of compression; the settled input P1dB is interpolated
between them. ``make compression CORNER=tt`` was run again alone, with the tone now read by the
two-tone reader's phasor function (the commit after 7860b88). It took 1,580 s of CPU
with two held levels and gave the same early and settled points, -7.55 and -7.06 dBm.

.. image:: compression.png

Compression against available input power at the five corners, from the records of the
runs that this section names, drawn by ``doc/plots.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (gain, auxiliary)
     - Gain on AC (dB)
     - Gain at -30 dBm, transient (dB)
     - Input P1dB, 4 to 8 ns (dBm)
     - Input P1dB, held 1.5 us (dBm)
     - Amplitude at out at P1dB, 4 to 8 ns (mV)
   * - tt
     - 0, 7
     - 12.642
     - 12.640
     - -7.55
     - -7.06
     - 506
   * - ss_cold
     - 0, 7
     - 13.741
     - 13.739
     - -8.73
     - -8.21
     - 501
   * - ss_hot
     - 0, 3
     - 13.285
     - 13.282
     - -8.36
     - -8.51
     - 497
   * - ff_cold
     - 15, 7
     - 11.843
     - 11.841
     - -7.22
     - -6.64
     - 480
   * - ff_cold_rhigh
     - 0, 7
     - 13.355
     - 13.353
     - -7.11
     - -6.92
     - 578

The settled input P1dB is -8.51 dBm at worst (ss_hot), and the first reading is -8.73 dBm
at worst (ss_cold), where the gain is highest. At four corners the point rises by 0.19 to
0.58 dB as the bias settles, but at ss_hot it falls by 0.15 dB, so the first reading is
not a bound on the settled one. The fundamental at out is 0.48 to 0.58 V peak at the
first compression point, and at 0 dBm it reaches 0.57 to 0.66 V. At that point the gain
from the source to out_cg has fallen 0.52 to 0.71 dB, so the common-gate stage and the
buffer share the compression.

Splitting each held level at out_cg shows where the settling acts. At tt and ff_cold the
common-gate stage's part falls by 0.04 to 0.05 dB between the first and the held
reading and the buffer's by 0.14 to 0.25 dB, as the follower's gate feed settles. At
ss_hot the held reading is 0.05 to 0.06 dB lower than the first at each level, 0.01 to
0.02 dB of it at out_cg and the rest in the buffer. Why the buffer's bias settles the
other way at ss_hot was not analysed. The held levels:

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (dBm)
     - Compression at 1.5 us (dB)
   * - tt
     - -7.5
     - 0.841
   * - tt
     - -7.0
     - 1.022
   * - ss_cold
     - -8.5
     - 0.878
   * - ss_cold
     - -8.0
     - 1.086
   * - ss_hot
     - -9.0
     - 0.837
   * - ss_hot
     - -8.5
     - 1.003
   * - ss_hot
     - -8.0
     - 1.199
   * - ss_hot
     - -7.5
     - 1.427
   * - ff_cold
     - -7.0
     - 0.863
   * - ff_cold
     - -6.5
     - 1.052
   * - ff_cold_rhigh
     - -7.0
     - 0.964
   * - ff_cold_rhigh
     - -6.5
     - 1.194

An earlier comparison at tt and ss_cold (commit 35923dc, buffer from its schematic) read
the first window with 20 ps steps 0.006 to 0.009 dB above the 5 ps run. The held readings
are not corrected for it, and at the slope near the point (about 0.36 dB of compression
per dB of input) it moves the settled point by no more than 0.03 dB. A compression run took 1,480 to
1,530 s of CPU per corner with two held levels, and 2,580 s at ss_hot with four, most of
it in the held transients, with eight jobs on the machine's eight cores.

Reverse isolation
~~~~~~~~~~~~~~~~~

S12 is given with 50 ohm at both ports. The specification's load is lifted, out is driven
from a 50 ohm source of EMF E, rf_in is terminated by the board's own 50 ohm source, and
S12 is 2 v(rf_in)/E, on AC over 0.7 to 2.5 GHz in 50 MHz steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.7 GHz (dB)
     - 1.5 GHz (dB)
     - 2.5 GHz (dB)
     - Greatest in the band (dB)
   * - tt
     - -78.06
     - -69.98
     - -64.85
     - -64.85
   * - ss_cold
     - -78.86
     - -71.01
     - -66.15
     - -66.15
   * - ss_hot
     - -78.80
     - -70.99
     - -66.25
     - -66.25
   * - ff_cold
     - -76.96
     - -68.61
     - -63.03
     - -63.03
   * - ff_cold_rhigh
     - -75.19
     - -67.77
     - -63.53
     - -63.53

S12 rises with frequency by 6 to 8 dB per octave at every corner, so it is greatest at
2.5 GHz, and it is no worse than -63.0 dB in the band (ff_cold). The isolation run took
91 to 101 s of CPU per corner.

Pad and ESD capacitance at rf_in
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The SoC's pad and ESD devices add about 150 fF to ground at rf_in, which the macro does not
hold. ``make pad`` places 150 fF between the 50 ohm source and rf_in and trims the LNA
twice at each corner, once without the pad (the trim of the Results table) and once with
it, as a tester trims the packaged part. Gain, S11 and NF are then read at each trim's
codes with the pad in place and with it removed. NF is the input-referred noise of .noise
over the 50 ohm source's 4kTR at 290 K, and without the pad it repeats the trim's own NF
and S11 to 0.0001 dB.

With the pad the trim picks the same codes as without it at every corner, so the table
gives each corner's one trim read with and without the pad.

.. list-table::
   :header-rows: 1

   * - Corner
     - rf_in
     - Codes
     - S11 at 1.5 GHz (dB)
     - S11, greatest in the band (dB)
     - NF at 1.5 GHz (dB)
     - NF, greatest in the band (dB)
   * - tt
     - no pad
     - 0, 7
     - -13.12
     - -11.41 (0.70 GHz)
     - 4.91
     - 5.52 (0.70 GHz)
   * - tt
     - pad
     - 0, 7
     - -12.68
     - -11.27 (0.70 GHz)
     - 4.93
     - 5.51 (0.70 GHz)
   * - ss_cold
     - no pad
     - 0, 7
     - -11.64
     - -10.36 (0.70 GHz)
     - 3.89
     - 4.44 (0.70 GHz)
   * - ss_cold
     - pad
     - 0, 7
     - -11.34
     - -10.25 (0.70 GHz)
     - 3.90
     - 4.42 (0.70 GHz)
   * - ss_hot
     - no pad
     - 0, 3
     - -15.23
     - -12.95 (0.70 GHz)
     - 5.76
     - 6.27 (0.70 GHz)
   * - ss_hot
     - pad
     - 0, 3
     - -14.62
     - -12.85 (0.70 GHz)
     - 5.77
     - 6.30 (2.50 GHz)
   * - ff_cold
     - no pad
     - 15, 7
     - -10.62
     - -9.39 (0.70 GHz)
     - 3.87
     - 4.61 (0.70 GHz)
   * - ff_cold
     - pad
     - 15, 7
     - -10.32
     - -9.25 (0.70 GHz)
     - 3.89
     - 4.60 (0.70 GHz)
   * - ff_cold_rhigh
     - no pad
     - 0, 7
     - -11.10
     - -9.96 (0.70 GHz)
     - 3.59
     - 4.24 (0.70 GHz)
   * - ff_cold_rhigh
     - pad
     - 0, 7
     - -10.82
     - -9.85 (0.70 GHz)
     - 3.60
     - 4.22 (0.70 GHz)

S11 is worst at ff_cold and NF at ss_hot, with or without the pad. Over the band at those
corners:

.. list-table::
   :header-rows: 1

   * - Frequency (GHz)
     - S11 at ff_cold, no pad (dB)
     - S11 at ff_cold, pad (dB)
     - NF at ss_hot, no pad (dB)
     - NF at ss_hot, pad (dB)
   * - 0.7
     - -9.39
     - -9.25
     - 6.27
     - 6.25
   * - 1.0
     - -10.19
     - -10.00
     - 5.87
     - 5.85
   * - 1.5
     - -10.62
     - -10.32
     - 5.76
     - 5.77
   * - 2.0
     - -10.65
     - -10.22
     - 5.90
     - 5.96
   * - 2.5
     - -10.51
     - -9.93
     - 6.19
     - 6.30

The pad costs most at the top of the band, 0.59 to 1.41 dB of S11 at 2.5 GHz, and S11
stays at or below -9.25 dB over the band at every corner (ff_cold, 0.7 GHz). It adds
0.01 dB of NF at 1.5 GHz and 0.08 to 0.11 dB at 2.5 GHz. The NF row is set at 1.5 GHz
only, and there ss_hot reads 5.77 dB with the pad. At the band's edges ss_hot reads more
than 6 dB, with or without the pad: 6.27 dB at 0.7 GHz without it, and 6.25 dB at
0.7 GHz and 6.30 dB at 2.5 GHz with it. The pad run took 177 to 229 s of CPU per corner
for its two trims.

Power-down
----------

pd high stops every branch of the macro and parks each bias node where its current
stops, as close to its operating level as that allows:

- The reference diode's link from drain to gate opens (a transmission gate) and the
  mirror gate line goes to vdd, so every DAC and bias current stops. The SoC's sink then
  holds the iref pin near 0 V: 0.1 to 3.6 uV at the five corners with the bench's sink on.
- vgm and vga go to vss, so Mmain and Maux are off and out_cg rises to vdd through RL.
- vcas goes to vdd, and the cascode bias stack and its replica in lna_main_bias are
  opened by a series switch, so they draw nothing there. Mcas carries no current while
  Mmain is off.
- In the buffer the supply pfet's gate goes to vdd, the level shift's reference branch
  opens, the sink's gate goes to vss, and the follower's gate and vbias go to vdd with
  the replica's level resistor opened.

No switch sits in series with a signal-path device or with RL. lna_main_bias makes pd's
complement once for the core, and lna_buffer makes its own. pd may be held high while the
supply ramps. The codes may stay applied in power-down.

The supply current (vdd and iref together, with the bench's iref sink left on) 2 us after
pd rises, mean of the last 100 ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_cold_rhigh
   * - at the corner's temperature (uA)
     - 0.076
     -
     -
     -
     -
   * - at 85 C (uA)
     - 0.62
     - 0.11
     - 0.11
     - 6.05
     - 5.85

At ff and 85 C most of it is the subthreshold leakage of the buffer's supply pfet, whose
gate is parked at vdd: an operating-point listing of the schematic at ff_cold and 85 C
put 5.1 uA of 5.9 uA there (a deck outside the benches). The supply current falls under
10 uA 104 to 178 ns after pd rises (entry time, gain code 0).

Wake-up
~~~~~~~

The wake bench ramps the supply with pd high, lets pd fall at 0.5 us with a 100 ps edge,
and reads a 1.5 GHz tone of -40 dBm at rf_in in 10 ns windows at out 0.25, 0.5 and 1.0 us
after the edge and at a settled reference 2.5 us after it. The gain code 0 run then powers
down again from its active state and wakes a second time. The table gives the tone
against its settled amplitude (dB), at gain codes 0 and 15 with auxiliary code 7.

.. list-table::
   :header-rows: 1

   * - After pd falls
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_cold_rhigh
   * - 0.25 us, code 0
     - -1.21
     - -3.01
     - -2.26
     - -0.55
     - -1.97
   * - 0.25 us, code 15
     - -0.84
     - -1.85
     - -1.34
     - -0.40
     - -1.30
   * - 0.5 us, code 0
     - -0.25
     - -0.32
     - -0.34
     - -0.20
     - -0.22
   * - 0.5 us, code 15
     - -0.20
     - -0.31
     - -0.39
     - -0.16
     - -0.16
   * - 1 us, code 0
     - +0.01
     - -0.05
     - +0.01
     - +0.00
     - +0.01
   * - 1 us, code 15
     - +0.02
     - -0.04
     - +0.02
     - +0.01
     - +0.02
   * - 0.5 us, second wake-up, code 0
     - -0.22
     - -0.30
     - -0.31
     - -0.14
     - -0.20
   * - 1 us, second wake-up, code 0
     - +0.01
     - +0.00
     - +0.03
     - +0.00
     - +0.02
   * - wake-up time (us)
     - 0.50
     - 0.50
     - 0.50
     - 0.50
     - 0.50
   * - settled gain, second wake-up against the first (dB)
     - 0.0005
     - 0.0068
     - 0.0002
     - 0.0003
     - 0.0053

The wake-up time is the first window from which every later window lies within 0.5 dB
of the reference, so it is resolved to the windows: the tone is within 0.5 dB by 0.5 us
at every corner (by 0.25 us at ff_cold, gain code 15), against the 1 us of the row. The
settled gain after a power-down from the active state matches the one after the supply
ramp within 0.007 dB. The IIP3 during wake-up was not measured.

.. image:: wake_up.png

Bias nodes and out at tt, gain code 0, from the wake bench of the CI run (core and buffer
extracted), drawn by ``doc/plots.py``. The tone windows show as the short bursts at out. The follower's source
rises from vss as its current returns, which couples through Cout into the load. At tt
out swings by 255 mV for about 50 ns, 0.13 us after pd falls, and the largest excursion
at out outside the tone windows is 235 to 273 mV over the five corners. A mixer input that follows the
LNA sees this step once at every wake-up.

Settling chain
~~~~~~~~~~~~~~

Before the switches were drawn, each bias node's recovery was estimated by hand from the
current that charges it, its bypass and its 10 kohm feed (4.6 time constants to 1 %),
with the DAC currents of the design (gain DAC 75 uA at code 0, cascode DAC 13 to 20 uA,
auxiliary DAC 10 to 11 uA at code 7, iref 50 uA) and each corner's operating levels.
The simulated times are the wake bench's, to within 10 mV of the level just before the
reference window, the worse of gain codes 0 and 15 (CI run, core and buffer extracted).

.. list-table::
   :header-rows: 1

   * - Node
     - Parked
     - Operating
     - Charged by
     - Estimate (us)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_cold_rhigh
   * - mirror gate line (read at iref)
     - vdd (pin at 0 V)
     - 0.46 to 0.85 V
     - iref sink into about 7 pF
     - 0.14 to 0.17
     - 0.08
     - 0.09
     - 0.07
     - 0.08
     - 0.09
   * - vgm
     - vss
     - 0.92 to 1.05 V
     - gain DAC into 5.3 pF behind 10 kohm
     - 0.31 to 0.32
     - 0.60
     - 0.77
     - 0.66
     - 0.54
     - 0.66
   * - vcas, first cut
     - vss
     - 1.29 to 1.55 V
     - cascode DAC into 5.3 pF
     - 0.68 to 0.85
     -
     -
     -
     -
     -
   * - vcas
     - vdd, stack open
     - 1.29 to 1.55 V
     - the stack pulls it down
     - about 0.3
     - 0.59
     - 0.44
     - 0.31
     - 0.58
     - 0.80
   * - vga
     - vss
     - 0.75 to 0.86 V
     - auxiliary DAC into 5.3 pF behind 10 kohm
     - 0.60 to 0.69
     - 0.76
     - 0.95
     - 0.86
     - 0.68
     - 0.80
   * - out_cg
     - vdd
     - 0.89 to 1.59 V
     - follows vgm and vcas
     -
     - 0.80
     - 1.03
     - 0.94
     - 0.68
     - 0.88
   * - follower gate
     - vdd
     - 1.30 to 1.44 V
     - lands after out_cg falls, then 56 kohm with 9 pF
     - 0.9 to 2.0
     - 1.97
     - 2.23
     - 2.25
     - 1.33
     - 2.18
   * - buffer supply gate
     - vdd
     - 0.41 to 0.89 V
     - 100 uA diode, 21 kohm with 1.8 pF
     - 0.18
     -
     -
     -
     -
     -

The first cut parked vcas at vss. Its estimate of 0.68 to 0.85 us, and 0.85 to 1.27 us
in a transient of the schematic, left too little of the 1 us, so vcas is parked at vdd
(Design failures). vgm and vga settle more slowly than estimated (0.54 to 0.95 us
against 0.31 to 0.69 us), and the gain is still within 0.39 dB at 0.5 us. The follower's
gate is the one node that does not settle within 1 us. It lands away from its
level after out_cg falls and returns through the 56 kohm feed, while the gain is already
within 0.06 dB at 1 us at every corner. The buffer's supply gate and level shift were not
recorded by the bench.

Linearity against the auxiliary code
------------------------------------

.. image:: iip3_aux.png

IIP3 at src, out_cg and out for every auxiliary code at the trimmed gain code, core
extracted, from ``make chain`` at tt and ss_cold at commit e5d75ec, before the power-down
devices and the drawn buffer, and not run again since (the README lists the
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
- i_cas = i_pair + k3 i_pair^3 + (k3q / 2 pi fq) d(i_pair^3)/dt, the current the
  cascode passes to out_cg
- out_cg loaded by rl in series with Lpk (lpk, rpk) to the supply, beside cl
- v(out) = b1 v(out_cg) + b2 v(out_cg)^2 + b3 v(out_cg)^3
  + (b3q / 2 pi fq) d(v(out_cg)^3)/dt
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
   * - k3, k3q
     - two tones of 18 mV at 1.9 and 2.1 GHz forced on src, the IM3 at out_cg beyond
       what the pair's cubic gives, its part in phase with the fundamental (k3) and in
       quadrature (k3q)
   * - b1
     - AC gain from out_cg to out at 2 GHz in the LNA
   * - b2, b3, b3q, fq
     - lna_buffer alone, two tones of 85 mV at out_cg into the load, its IM2 and IM3
       over its gain: b2 signed by its part in phase with the fundamental, b3 and b3q
       the IM3's parts in phase and in quadrature, at fq = 2 f1 - f2
   * - lin, rlin, lpk, rpk
     - the top cell's lumped inductors

The drawn buffer's IM3 lags its fundamental by 100 to 140 degrees, so the cubics keep
their part in quadrature, which the model applies as a derivative scaled to fq: it is
exact at the fitted product's frequency and grows in proportion to frequency about it.
b2 is signed by its part in phase with the fundamental, so the second-order products add
in the model as they do in the circuit only while the phase shift across the buffer stays
small. The model holds no noise and no bias, and it must be refitted
when the codes change.

The model bench's fits and figures, at the codes that the trim picked, from
``signoff run signoff/lna.toml --release`` at commit 0d6478c, whose circuits are those of
the CI run named above; its IIP3 figures and codes equal the CI run's. Both cells are
extracted (C only):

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
     - 0, 3
     - 15, 7
     - 0, 7
   * - g1 (mS)
     - 31.02
     - 33.9
     - 27.98
     - 36.59
     - 35.17
   * - g2 (mA/V2)
     - 107.1
     - 121.3
     - 79.78
     - 121.2
     - 118.4
   * - g3 (mA/V3)
     - -70.98
     - -128.2
     - -133.7
     - -138
     - -163
   * - k3 (1/A2)
     - -90.71
     - 250
     - -1219
     - -132.2
     - 155.4
   * - k3q (1/A2)
     - -1534
     - -2831
     - -5115
     - -757.4
     - -768.9
   * - rl (ohm)
     - 182.7
     - 202.4
     - 211.2
     - 154.5
     - 203.9
   * - cl (fF)
     - 341.8
     - 337.4
     - 346.1
     - 336.9
     - 330.1
   * - csrc (fF)
     - 417.7
     - 433.3
     - 424.2
     - 415.1
     - 444
   * - cin (pF)
     - 21.31
     - 23.79
     - 23.8
     - 18.94
     - 23.79
   * - b1
     - 0.9281
     - 0.9511
     - 0.9511
     - 0.8942
     - 0.899
   * - b2 (1/V)
     - 0.01328
     - 0.02461
     - 0.01107
     - 0.01095
     - 0.002426
   * - b3 (1/V2)
     - -0.01982
     - -0.008983
     - -0.04575
     - -0.01238
     - -0.01508
   * - b3q (1/V2)
     - -0.03057
     - -0.04958
     - -0.05498
     - -0.01633
     - -0.01179
   * - fq (GHz)
     - 1.7
     - 1.7
     - 1.7
     - 1.7
     - 1.7
   * - IIP3, model (dBm)
     - 4.29
     - 3.49
     - 2.36
     - 5.41
     - 5.27
   * - IIP3, transistors (dBm)
     - 3.62
     - 2.65
     - 1.69
     - 5.00
     - 4.55
   * - error (dB)
     - 0.67
     - 0.84
     - 0.67
     - 0.41
     - 0.71
   * - model bench time (s)
     - 128
     - 128
     - 127
     - 158
     - 155

The model bench's time (wall seconds, with the run's benches sharing eight cores)
includes its own production trim.

Tone spacing
------------

``make spacing CORNER=tt`` at commit 1814b94, before the power-down devices and the drawn
buffer and not run again since, trims the LNA (codes 0 and 7), fits the model and reads
its IIP3 with two tones of -25 dBm placed symmetrically about 1.6 GHz. The transistors,
core extracted and buffer from its schematic, are read at 100 and 400 MHz as a check. Every IM3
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

Pins and outline
----------------

.. image:: lna_macro.png

lna_macro is 324.46 um wide and 344.11 um tall, 111,650 um2 (0.112 mm2), with its
origin at the lower left corner. The core (214.04 x 303.79 um) is on the west and the
buffer (84.82 x 327.71 um) on the east, inside two metal5 rings, vss outside and vdd
inside. Every pin is labelled on metal at the edge. rf_in, src and pk face the inductors
on the west edge, out is on the east edge, and the codes, pd and iref are on the south
edge at 0.7 um pitch. Magic writes the LEF abstract with ``lef write -pinonly``, so each
pin is the area of its label and all other metal is obstruction, and signoff's LEF check
passes on it (``signoff run signoff/lna_macro.toml``). The picture is rendered by
``layout/render.py`` from the GDS that ``make layout`` writes, and the floorplan of both
cells is described in ``layout.rst``.

The table is printed by ``python3 layout/pin_map.py build/layout/lna_macro.lef`` from the
LEF of ``make layout`` at commit be60f66. Places are the centres of the pins' edges in
um.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Edge
     - Place (um)
     - Layer
   * - rf_in
     - input
     - west
     - 0.00, 215.38
     - met4
   * - src
     - inout
     - west
     - 0.00, 200.38
     - met3
   * - pk
     - inout
     - west
     - 0.00, 311.69
     - met4
   * - g3
     - input
     - south
     - 197.44, 0.00
     - met3
   * - g2
     - input
     - south
     - 196.74, 0.00
     - met3
   * - g1
     - input
     - south
     - 196.04, 0.00
     - met3
   * - g0
     - input
     - south
     - 195.34, 0.00
     - met3
   * - a2
     - input
     - south
     - 199.54, 0.00
     - met3
   * - a1
     - input
     - south
     - 198.84, 0.00
     - met3
   * - a0
     - input
     - south
     - 198.14, 0.00
     - met3
   * - pd
     - input
     - south
     - 193.94, 0.00
     - met3
   * - iref
     - inout
     - south
     - 194.64, 0.00
     - met3
   * - out
     - output
     - east
     - 324.46, 193.10
     - met2
   * - vss
     - inout
     - ring
     - 0.40 to 2.90 in from each edge
     - met5
   * - vdd
     - inout
     - ring
     - 4.50 to 7.00 in from each edge, and a met4 tab on the north edge at 162.23, 344.11
     - met5

The plots in this note are generated by ``doc/plots.py`` from the folders of the runs
named beside each.
