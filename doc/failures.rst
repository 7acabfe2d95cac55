Design failures
===============

Each failure met while designing is kept here with its cause and its fix. Figures come
from schematic simulations (ngspice 45, sky130A) of the runs named.

First-cut sizes trimmed to the lowest gain code
-----------------------------------------------

The first cut followed the planned budget: Mmain at 2 mA and gm/Id near 9, RL of
280 ohm, a 3 mA follower. Its untrimmed gain at tt was 14.4 dB, not 13 dB, because the
follower lost only 1.4 dB instead of the 2 dB budgeted. The trim then took gain code 0,
where Mmain runs at half current, and NF at tt rose to 6.35 dB (``make trim`` at tt).

We lowered RL to 215 ohm and centred the untrimmed gain near 12.2 dB at tt, so the
trim settles near mid-scale and Mmain keeps its transconductance. The gain at ss_hot
still comes out at 9.6 dB or more after trim.

Cancellation lost to the pair's second-order term
-------------------------------------------------

At gm/Id 9 the input pair's g2 is large, and the g2 squared interaction through the
source impedance at the difference and sum frequencies outweighs g3. The trim's own
model then predicted only 1.0 dB of improvement from the auxiliary device, and the
transient showed 0.18 dB at tt.

Mmain now runs at 3 mA in 20 fingers (gm/Id near 7.5), where g2 is about half as large.
The trim's model predicts 4 dB of improvement for the pair at tt.

Follower distortion limits the output IIP3
------------------------------------------

With the denser pair, the IIP3 at out_cg rises by 1.2 dB from code zero to the trimmed
code at tt, but the IIP3 at the output does not move (5.05 against 5.23 dBm). The
source follower's third-order distortion, driven by the load current into 250 fF,
contributes about 8 dBm referred to the input. Raising the follower from 3 mA to 4 mA
gained 2.6 dB, and a drain-sense feedback variant gained nothing. The iip3_gain row
stays open (``signoff/pending``, three attempts in ``doc/attempts``).

Replica and auxiliary diode read low through DIBL
-------------------------------------------------

A plain diode replica of Mmain runs at Vds near 0.9 V against 0.3 V for Mmain, and gave
only 0.67 to 0.92 times the intended main current. The replica is now cascoded by a
replica of Mcas. The auxiliary diode (Vds 0.65 V) shows 1.44 times Maux's current
density at the same Vgs, so Maux carries 7 to 8 times the diode current instead of 10.
The auxiliary DAC was scaled up to keep codes 1 to 7 around the cancellation point.

Kit models need HSPICE compatibility
------------------------------------

Run without ``ngbehavior=hsa``, the pfet mirror units of the auxiliary DAC (w=1, l=4
per finger) fall in a bin with a negative saturation velocity and ngspice stops, and
the whole LNA finds no operating point. signoff sets the mode in its own start-up file.
The trim's runner now writes the same settings when it runs outside signoff.

Function bench too slow and reading the tone low
------------------------------------------------

Trapezoidal integration rang on the slow bias nodes for the first microsecond, at 16 to
30 Newton iterations a step, and the 2 us run took 55 s. Gear integration with a
truncation tolerance of 3 runs it in about 20 s. With long steps through the tone
window, linear interpolation lost 0.5 dB of the tone, and a trapezoid DFT on the
simulator's own points scattered by 2 dB between runs whose matrix ordering differed.
The tone is now fitted by least squares on the simulator's points (``noolin_lna.tone``),
and an isolated 6 GHz pacer in the bench keeps the step near 20 ps in the window. The
transient gain at tt then agrees with the AC gain at code 8 (12.19 against 12.19 dB).

Source resistor temperature
---------------------------

ngspice took the resistor's instance ``temp=16.85`` relative to the nominal 27 C and
held the source at 317 K, which understated NF. The trim gives the source resistor
``dtemp = 16.85 - T``, which held it at 290 K at every corner in a small check deck.

Two-tone floor from the well junction card
------------------------------------------

The follower's p-well to deep n-well junction used the kit's pw2dn subcircuit, whose
series resistance of 900e-12 is divided by the area in um2 and leaves a node behind a
few picohms. Every bin of the output spectrum then sat near -95 dBV, only 10 to 13 dB
under the IM3 products at -25 dBm per tone, so the IIP3 readings at the output were
not resolved.

The junction is now a D element on the kit's own rs = 0 card
(sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor), included from the kit inside
lna_buffer with its two multipliers tied to the combined library's corner function.
signoff's schematic reader turns a D element on a kit card into a subcircuit call and
drops the include, so signoff/lna.toml gives it the buffer's file to include as it is.
Measured at tt on the first-cut sizes (buffer bench and the trim, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - pw2dn subcircuit
     - rs = 0 card
   * - buffer supply current (DC)
     - 3.912 mA
     - 3.907 mA
   * - buffer gain at 0.7, 1.5, 2.5 GHz (AC)
     - -1.233, -1.305, -1.468 dB
     - -1.232, -1.304, -1.468 dB
   * - least gain over the band after trim (AC)
     - 11.020 dB
     - 11.021 dB
   * - NF at 1.5 GHz (.noise)
     - 5.726 dB
     - 5.726 dB
   * - floor at out, trimmed code and code zero
     - -95.9, -94.6 dBV
     - -125.9, -129.5 dBV
   * - IM3 margin over the floor
     - 13.1, 10.2 dB
     - 43.2, 47.7 dB
   * - IIP3, trimmed code and code zero
     - 5.10, 5.68 dBm
     - 5.01, 4.35 dBm

Settling leakage set the floor in a rectangular window
------------------------------------------------------

With the rs = 0 card a rectangular window still read a floor near -102 dBV that fell
as 1/k over the bins. The tones start at t = 0, their rectified part moves the
follower's DC level, and the AC-coupled output (Cout into 1 kohm, 7 ns) and the
follower's gate (75 ns) were still relaxing in the window. That leakage also reached
the product bins.

The extractor now reads the spectrum through a periodic Hann window, which keeps an
exact-bin line at its amplitude and makes such leakage fall as 1/k^3, and it leaves the
bins beside each tone and product out of the floor. In a 64 ns run at tt the Hann
reading of the 4 to 14 ns window was 5.006 dBm, the rectangular reading of a settled
34 to 44 ns window 5.001 dBm, and the rectangular reading of the 4 to 14 ns window
4.946 dBm.
