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

Super source follower without a level shift
-------------------------------------------

With the sink's gate on the follower's drain, the follower and the sink share the sink's
Vgs (0.8 to 0.9 V) as their two drain-source voltages. With the output at 0.35 V the sink
kept only 0.09 V over Vdsat at the two-tone trough, and the buffer alone read 4.7 dBm of
IIP3 at tt (referred to the LNA input), below the plain follower's 7.7 dBm, with its two
input levels 0.65 dB apart. A 7.9 kohm resistor carrying 50 uA and bypassed by 5.4 pF now
sits between the follower's drain and the sink's gate, so that each device gets more than
0.5 V at tt. A cascoded sink was tried too. Its source node added a pole inside the loop,
the phase margin fell to 29 degrees and the sink kept only 0.17 V, so it was dropped.

Buffer current source mirrored from a plain diode
-------------------------------------------------

The pfet diode sat at Vsd = Vsg (1.0 to 1.25 V) while the current source sits only 0.25 to
0.6 V under vdd, and a 0.15 um pfet has about 3 mS of output conductance at 3.5 mA. The
source gave 3.4 mA at tt but 2.4 mA at ss_cold, with 65 mV over Vdsat. A 3.9 kohm resistor
in the diode lowers its Vsd by 0.4 V, and the nfet reference runs at 0.18 V of overdrive
to leave room under the diode. The buffer now draws 2.74 mA at ss_cold and 4.37 mA at
ff_cold (3.74 mA at tt), from the buffer bench on the schematic.

Longer follower for output conductance
--------------------------------------

At L = 0.3 um the follower's gm fell and its drain capacitance on the loop node rose.
The loop gain at 2 GHz fell from 4.7 to 2.5 and the buffer alone read -1.3 dBm at tt. The
follower stays near the minimum length. Its 0.16 um cuts gds by a quarter against 0.15 um,
which holds the buffer gain at ff, 85 C and 1.62 V at -1.03 dB instead of -1.40 dB.

Stability sweep short of its range
----------------------------------

The stability deck swept ``sp dec 20 0.1g 50g``, whose last point is 44.7 GHz, so the
figure said 50 GHz and was read to 44.7 GHz. The stability bench now sweeps 500 linear
points from 0.1 to 50 GHz and fails when its file does not reach 50 GHz.

Model-bin edges
---------------

First cuts of the buffer used 5 um pfet fingers and L = 0.18 um, both bin edges of the
kit's models, where the result depends on rounding. The buffer uses 6 um fingers and
L of 0.15, 0.16 or 0.17 um.

Layout script: a helper that shadowed Magic's own command
---------------------------------------------------------

A Tcl procedure named ``snap`` replaced Magic's own ``snap`` command, which the kit's
device generators call, and every generated device came out as an empty cell ("wrong #
args: should be snap value" in the Magic log). The procedure is now ``on_grid``.

Layout script: generator placement and contact rows
---------------------------------------------------

``magic::gencell`` places a device by the lower-left corner of its bounding box, so its
centre moved with its size. The script makes the cell with ``magic::gencell_makecell`` and
places its origin. With the lower gate contact row off, the generator also moved a narrow
device off its origin (0.155 um for a 0.42 um finger), and the via pads missed the contact
stripes (392 metal1 spacing errors in Magic's full rules). Both contact rows are now drawn,
and the lower row has its own metal1 strap, which also cleared 54 metal1 area errors of the
generator's lone 0.29 x 0.23 um gate pads.

Layout script: design-rule fixes
--------------------------------

Each was found by Magic's full rules on the built GDS and cleared by a change to the script.

- A 0.26 um via1 on a 0.23 um contact stripe broke the metal1 and metal2 overlap rules
  (424 via.5a and 72 met2.5 errors). Each stripe via has its own metal1 and metal2 pads.
- Square 0.4 um metal3 pads of the via stacks were under the metal3 area rule (18 met3.6
  errors). The metal3 and metal4 pads are 0.4 x 0.62 um.
- The via stack that takes a MIM top plate down to its metal2 track sat 0.9 um from the
  capacitor layer against 1.34 um (48 capm.11 errors). Capacitor rows keep 0.7 um more
  space under their channel.
- Every n diffusion must lie within 15 um of a p tap (19 LU.2 errors). Rows get a tap at
  least every 20 um, and the rows inside the DAC guard rings get n taps of their own.
- The poly bar that ties alternate gate contacts started 0.025 um above the pfet fingers'
  ends instead of overlapping them (72 poly.2 errors). It now starts 0.1 um above the
  diffusion.
- The well of the gain DAC's guard ring came 0.7 um from the next row's well against
  1.27 um (one nwell.2a error, also in the kit's KLayout deck). The array leaves 1.6 um.
- Port labels placed on a via were moved by Magic onto via2. Labels sit 0.55 um off the
  via on plain metal.

Trim probes on the flat extracted core
--------------------------------------

With lna_core taken from its layout, the trim stopped in its auxiliary sweep ("no such
device or model name m.xboard_core.xcg.xaux.msky130_fd_pr__nfet_01v8"). The extracted
netlist is flat, one device a finger, with the inner nets renamed (xcg_x and so on), so
the trim's probes by instance name found nothing. The trim now names each device by its
block, gate and channel nets as the schematic has them, finds every finger with those nets
in the netlist that is simulated (``noolin_lna/probes.py``), and sums the auxiliary
device's current over its fingers.

Wide main device loses the cancellation
---------------------------------------

Sized for x near 1.45 at ss_hot, Mmain became 112 um. The trim then lowers its current
at ss_cold to about 1 mA (9 uA/um), where its own g3 is positive (+0.106 A/V^3 at
auxiliary code zero) and its g2 squared term through the source network outgrows any g3
that Maux can add within 0.1 mA. The pair's predicted IIP3 at ss_cold moved only from
0.14 to 0.75 dBm over the auxiliary codes, and the trim took code 7 at every corner. Not
fixed, because the swing at ss_cold needs about 45 um while ss_hot needs about 112 um
(see the sixth attempt at the IIP3 improvement).

Finger size on two model bin edges
----------------------------------

The first cut's 3 um x 0.18 um fingers sat on a width and a length bin edge of
nfet_01v8 (bins at W 3 and 5 um, L 0.15, 0.18 and 0.25 um), where the result depends on
rounding. Mmain, Maux, the auxiliary diode, the replica, the dummies and Mcas now use
3.5 um x 0.15 um fingers.

Longer main channel raised the noise
------------------------------------

The plan expected a channel longer than 0.15 um to lower the noise. At ss_hot at the
trimmed code NF read 6.08 dB at L 0.2, 6.01 dB at L 0.17 and 5.69 dB at L 0.15, with
Mmain's share falling from 33.5 % to 28 to 30 %. L stays at 0.15 um.

S11 at 0.7 GHz limits x
-----------------------

With Cin at 10 pF, Lin's susceptance at 0.7 GHz and an input resistance near 30 ohm gave
an S11 of -7.86 dB at ss_hot. Cin is now 13.4 pF (eight units), which reads -8.95 dB
there on the schematic.

Higher buffer gain moved the trim and the noise
-----------------------------------------------

The super source follower loses 0.6 to 0.7 dB less than the plain follower. With the
resized pair and RL at 200 ohm, the trim at ss_hot then took gain code 7 instead of 13,
x fell, and NF rose to 6.18 dB. RL is now 183 ohm, which brings the trim at ss_hot back
to code 13 and NF to 5.79 dB with the core extracted. The same change had earlier moved
the first-cut core at ss_cold onto gain code 15, past the gain peak where Mcas leaves
saturation, in 6 of 20 mismatch samples. The downward extension of the gain DAC keeps the
trim there at codes 0 to 3.

Cascode and x node with the wider pair
--------------------------------------

The wider pair and cascode carry about twice the x-node capacitance, and the IIP3 of
Mcas's drain current over the pair's (read through 0 V sense sources in a copy of
lna_cg) fell from 14.1 to 11.2 dBm at tt. A narrower Mcas raised that reading (8 fingers
15.4 dBm) but lowered the pair's own drain-current IIP3 by more, so Mcas stays at 32
fingers.

Bias current of the wider replica
---------------------------------

With the replica at 1/20 of the wider Mmain, the gain DAC alone would have carried
186 uA at 3.7 mA. The replica is now one finger of 32, with a 6.25 uA DAC unit, and the
bias branches take 279 uA at tt at mid codes.

Trim checks S11 at the middle auxiliary code
--------------------------------------------

The trim keeps gain codes that hold S11 in a sweep at auxiliary code 4, then picks the
auxiliary code, which adds Maux's conductance. At ff, -40 C, 1.98 V with low resistance
and capacitance (a crossing, run once) it chose gain code 11, and S11 at 0.7 GHz read
-7.96 dB at auxiliary code 7, where the sweep had read -8.13 dB. The trim now checks S11
over the band at the chosen codes and, where it fails, takes the next gain code in its
order and searches the auxiliary code again (``gain_codes_tried``). At that crossing it
then chose gain code 10 and read -8.19 dB.

Trim time-out in a mismatch sample
----------------------------------

The first CI run with the core extracted stopped the trim of ss_cold sample 16 at its
5 minute limit. Its eight DC sweeps took 260 s with eight runs sharing the cores (59 to
182 s in the other samples), and the final runs did not finish. Because the make target
stopped at the first configuration that failed, lna_core's own configuration did not
run either. We raised the trim bench's limit to 10 minutes and made `make signoff` run
every configuration before it fails.

The next CI run, with the model bench beside the trim and a spacing record sharing the
cores, stopped the auxiliary sweep of samples 11 and 16 at the 300 s limit of one
ngspice run. Each DC point of the extracted core takes about 200 Newton iterations (8349
for the operating point and 41 points of one code, 21 s alone on an idle core), as
many as an operating point from the start, and the longer run limits, 900 s for that
sweep and 20 minutes for the trim and model benches, stand until the sweep is made
faster.

Model inductors as branches with a current probe
------------------------------------------------

The first model wrote each inductor as a branch voltage of L times the derivative of its
own current. OpenVAF compiled it and AC ran, but every transient stopped near 0.24 ns
with a timestep too small at the inductor's inner node. Each inductor current is now an
internal node of 1 V per A, which only needs the derivative of a node voltage.

Model without the cascode and with a quasi-static buffer
--------------------------------------------------------

The first model held the pair's DC cubic, a linear load and a buffer cubic fitted at
0.5 GHz. At tt (codes 5 and 7, core extracted) it read 4.30 dBm against 2.70 dBm, 1.6 dB
high, as high as the trim's own prediction from the pair alone. The buffer's quasi-static
b3 gave it an IIP3 far above the 11.3 dBm that the buffer alone reads at 2 GHz. With b2
and b3 read from two tones at 1.9 and 2.1 GHz on the buffer alone, tt came within
0.8 dB, ss_cold 0.7 dB and ff_cold 0.6 dB, but ss_hot read 6.17 dBm against 3.69 dBm.
At ss_hot the pair is linear and the cascode and x node set the IM3. The model now
carries the cascode's cubic k3, read from two tones forced on src alone, and the four
corners came within 0.4 dB in the same trial runs.

Two-tone floor at wide tone spacing
-----------------------------------

`make spacing` first read the transistors at 400 MHz spacing in a 10 ns window. Its
100 MHz bins held a second- or third-order product, or a Hann neighbour of one, in most
places between bin 2 and twice the top product, so the floor's median read -89 dBV and
the IM3 stood only 11.5 dB above it. The spacing runs now take a window with eight bins
to each step of the grid that all products fall on. The transistors' run at 100 MHz
spacing is then 164 ns long, which passed the 300 s limit of one ngspice run while CI
shared the cores, so those runs have a limit of one hour.

DC sweep points solved from a cold start
----------------------------------------

The trim's eight auxiliary sweeps took most of its 211 s at tt on the extracted core.
With ``rusage`` after one sweep (tt, gain code 5, auxiliary code 4) the operating point
took 188 Newton iterations and the 41 points of ``dc vforce`` 8711, about 212 a point.
The relays were not the cause (any value of the opened relay gave the same count), nor
were the tolerances, the solver or device bypass. An eight-diode chain showed it: with
``option noopiter`` set after the operating point, every point of its DC sweep started
dynamic gmin stepping. This ngspice solves every point of a DC sweep from a cold start,
and a cold start of our board fails its 100 plain Newton iterations and needs gmin
stepping for about 100 more. The pair is now swept by a one-second ramp in transient,
where each point starts from the one before. The same sweep took 813 iterations in all,
and the trim at tt took 128 s of CPU against 262 s for the DC sweep, both run side by
side on the same machine.

The fits of the two sweeps differed by up to 0.0045 A/V3 in g3 at five of the eight
codes. The DC sweep centred its grid on the operating point at full precision while the
fit centred its window on the printed value, so at those codes the grid point at
+36 mV fell just outside the window. The ramp's grid is centred on the printed value, so
the window now holds both edge points at every code. Both sweeps agree within 0.1 % in
g3 when read on the same grid.

NF at ss_hot with RL at its high corner
---------------------------------------

With ss_hot moved to high R and C, the drawn design trimmed to gain code 2 there, where
x = 0.93, and read NF 6.79 dB with the core extracted (``make noise CORNER=ss_hot`` at
commit a7574a2: Mmain 35 %, RL 24 %, source 21 %, follower 10 %). NF against code at
ss_hot on the schematic fell from 6.71 dB at x = 0.95 to 5.61 dB at x = 1.43. A wider
RL lowered NF by only 0.1 to 0.2 dB at the same x and took the drop at code 15 past
0.79 V. The gain DAC's lowest code is now 120 mirror fingers, about 2.6 mA at ss_hot,
where x is 1.42 and NF 5.52 dB, and code 15 adds 30 fingers.

S11 at ff_cold with RL at its low corner
----------------------------------------

At ff_cold with low R the trim climbed to the S11-limited code, x = 1.79, and S11 read
-8.19 dB at 0.7 GHz (same run). With the floor above, ff_cold_rhigh also sits near
x = 1.75 at the lowest code. With Lin at 15 nH and 13.4 pF of Cin the input held -8.5 dB
only up to x near 1.7 with the auxiliary device on. Lin at 20 nH with 20 pF moved that
to about 1.93 and 25 nH with 20 pF to about 2.0 (schematic, auxiliary code 7). Lin is
now 24 nH and Cin twelve units (20.4 pF). The replica's source resistor went to 966 ohm,
32 times Lin's new 30.2 ohm.

Cascode bias left behind by the floor
-------------------------------------

With the floor in place and the cascode DAC unchanged (16 units plus the code), node x
fell to 0.30 V at code 0 at ss_cold and ff_cold, because the cascode current sat at its
lowest while the main current no longer did. Mmain then had 0.22 V of Vds. The cascode
DAC and its replica copy now have a base of 26 units and bits of 1, 1, 2 and 3 units,
which rise by 27 % from code 0 to 15 as the main current does. Node x stays at 0.44 to
0.60 V at every code and corner (schematic).

Maux past its row at ss_hot
---------------------------

With the larger replica resistor, vrep sits further above src at ss_hot, where
res_high_po is at its high corner, and Maux drew 102 uA at auxiliary code 7 against the
100 uA of the ``aux_current`` row (extracted, ``make noise CORNER=ss_hot``). The
auxiliary reference went from 10 to 9 mirror fingers (5.6 uA), which gives 91.5 uA at
ss_hot in the model bench.

Gain DAC array with an odd unit count
-------------------------------------

The new gain DAC has 75 units of 2 fingers, with one odd group (bit 0). The common-
centroid placer needs an odd number of slots for that, and with 10 columns it found no
grid. It now uses 11 columns (7 rows, 2 dummies).

Replica resistor off the drawing grid
-------------------------------------

A replica resistor of l = 7.215 um put its terminal contacts a quarter grid step off,
and LVS found vrep split into three nets. The length is now 7.22 um (966 ohm).

Buffer current source short of headroom at ss_hot
-------------------------------------------------

At ss_hot the buffer's drain current source had 25.7 mV of Vsd - Vdsat at the two-tone
trough. The level shift's 50 uA came from a fixed mirror, so the drain node rose with
the resistor corner. The shift current now comes from vdd through a resistor, so the
shift follows the supply and the resistor corner drops out. The margin at ss_hot is
82 mV with the core extracted. Three trials on the way failed. A current source at
L = 0.5 um had a threshold of 1.1 V at ss_cold and put the supply mirror in triode. A
lower drain node from a smaller fixed shift cut the buffer's IIP3 at tt from 11.3 to
8.3 dBm, because the follower's Vds fell. A follower at L = 0.15 um lost 0.33 to 0.37 dB
of gain at the fast corners through its output conductance. The buffer's own noise fell
by only 9 %: the follower carries 78 % of it, and the 4 mA budget bounds its current.

Auxiliary code picked for the pair alone
----------------------------------------

The trim predicted the IIP3 of the pair's current from its DC cubic and the input
network, and kept the code where that peaked. The prediction rose at every code at every
corner, so the trim took code 7 everywhere. At ss_hot that code read 0.32 dB under code
zero at the output (CI run at commit b4ee5af, core extracted), because the stages after
the pair had moved the peak. The trim now fits the model's network, cascode and buffer
terms in the same run and predicts the output's IIP3 per code. On the extracted core it
agrees with the chain record within 0.08 dB at src and 0.35 dB at out at tt and ss_cold.

Output prediction off by more than the code's step at the hot corners
-----------------------------------------------------------------------

At ss_hot and ff_hot_1v62 the output's predicted IIP3 moves by under 0.15 dB over the
auxiliary codes and peaks inside the range, at code 5 at both (CI run at commit b31c283
and the crossings, core extracted). The two-tone reads 0.17 and 0.07 dB under code zero
at that code, so the prediction's error there is larger than what the code changes.
This is left open. Both corners hold the IIP3 row by more than 6 dB.

Dense pair in the range study
-----------------------------

The first dense-pair variant of the range study (Mmain at 14 fingers) kept the replica
resistor at 966 ohm and ran 3.65 mA instead of 2.4 mA, because the replica copies Lin's
drop at 32 times the pair's current. Those runs were discarded. The replica resistor was
set to about 420 ohm for the valid runs.

Cascode gate parked at vss
--------------------------

The first power-down switches parked vcas at vss, as vgm and vga are. At wake-up the
cascode DAC's 13 to 20 uA then had to charge the 5 pF bypass of the cascode gate over
1.3 to 1.55 V, and vcas came within 10 mV of its level only 0.85 to 1.27 us after pd fell.
Until then node x sat low and Mmain ran near triode. In the first cut of the wake bench
(schematic, with pd falling at 0.5 us and windows at 0.25, 0.5, 0.75, 1.0 and 1.5 us) the
tone at gain code 0 was 0.59 dB under its settled amplitude at 0.5 us at tt and 1.59 dB
under at ss_cold. The wake-up from the active state read 0.50 dB under at 0.5 us at tt,
so the row's 1 us was met only by the window at 1 us.

Mcas carries no current while Mmain is off, so vcas is now parked at vdd, and the stack of
lna_cas_bias is opened by a series switch so that it draws nothing there. The replica's
copy of the stack in lna_main_bias has the same switch, so the two still match. At
wake-up the stack pulls vcas down from vdd in 0.1 to 0.8 us. The tone is now within
0.34 dB of its settled amplitude 0.5 us after pd falls at every corner and at both
bounding gain codes (core extracted, see the datasheet).

Wake bench over its CPU budget
------------------------------

The first wake bench read the tone for 20 ns at 15 windows with a 6 GHz step pacer,
which held the step near 9 ps. It took 45 s of CPU a corner on the schematic and about
120 s with the core extracted, against 60 s. The pacer now runs at 2 GHz, which holds
the step near 28 ps, the windows are read for 10 ns at 0.25, 0.5 and 1.0 us and at the
reference, and the deck uses KLU, which it may because it runs no noise analysis. Against
the 12 ns windows and 2.2 GHz pacer of commit 56b3fb8, the readings moved by under
0.003 dB from 0.5 us on and by 0.02 dB at 0.25 us, where the gain still moves fast. The
bench takes 41 s of CPU at tt with the core extracted (``signoff sim``, signoff's own
share included).

Bias probes inside the extracted core
-------------------------------------

The wake bench first saved the mirror gate line and the gates of Mmain, Mcas and Maux by
their schematic paths (``xdut.xcore.xmain_bias.mirror_gate`` and the like). With the core
extracted these nets are flat inside lna_core (``xmain_bias_mirror_gate``), and ngspice
stopped with "no such vector". The bench now saves the nets of lna_core's own level
(vgm, vcas, vga, out_cg and the iref pin), which carry the same names in the schematic
and in the extraction. Each sits one 10 kohm feed ahead of its gate.

Tone windows read while the gain still moves
--------------------------------------------

The wake reader first refused any window whose fit left more than 2 % of the tone
unexplained. At ss_cold the window 0.25 us after pd falls left 2.1 %, because the gain
still rises by about 3 dB a microsecond there and the fit of a fixed amplitude cannot
follow it. A quadratic drift term did not lower it. The limit is now 5 %, which still
refuses a window with no tone or with a foreign tone in it (tests/test_wake.py).

Deep n-well junction not extracted
----------------------------------

The buffer's follower and its replica sit in isolated p-wells over deep n-well, and the
schematic holds each p-well junction as a D element on the kit's
``sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor`` card (``dwell`` and
``dwell_replica``). We settled how the tools treat it on a test cell before drawing the
buffer. ``layout/tests/dwell.tcl`` draws one nfet_01v8 (w 6, l 0.16) with its p-tap
ring tied to its source, inside a deep n-well whose n-well ring is on vdd, and a
substrate tap on vss. Its schematic, ``layout/tests/dwell_test.spice``, holds the nfet
and one such D element.

.. code-block:: sh

   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
       layout/tests/dwell.tcl < /dev/null
   signoff extract layout/tests/dwell.toml dwell_test

By hand we flattened the cell in Magic, ran ``extract all`` and ``ext2spice`` (once with
``ext2spice lvs``, once with ``cthresh 0``), and ran ``netgen -batch lvs`` with the kit's
``sky130A_setup.tcl``. What we saw:

- Magic's sky130A technology defines no device for this junction. The extracted netlist
  holds no diode under any name. The junction appears only as a linear capacitor from
  the isolated p-well's net (source) to vdd, taken from the technology's overlap of
  p-well over deep n-well (120 aF/um2). It was 12.5 fF for the test cell's 92.7 um2
  well, where the D element gives 35 fF at 1.26 V of reverse bias at tt.
- netgen by hand counts one ``sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor``
  in the schematic and none in the layout, and ends with "Netlists do not match".
- signoff's LVS fails with "model__parasitic__diode_pw2dn_noresistor: 0 in the layout,
  1 in the schematic (parallel ones as one); in the layout, port vdd lacks 1
  model__parasitic__diode_pw2dn_noresistor pin 2; in the layout, port source lacks 1
  model__parasitic__diode_pw2dn_noresistor pin 1".
- A netlist of our own (Magic's, with the D element added) given as ``extracted``
  passes pex, but LVS still compares the GDS with the schematic and fails the same way.

signoff therefore cannot match the D elements. On lna_buffer, with the estimated wire
capacitors left out of a scratch copy of the schematic, LVS fails on exactly the two D
elements, and the nets source and rep_source stay unmatched. With the D elements left
out as well, every device and net matches. When LVS fails, pex and the rows still run,
but on Magic's own net and device names (the follower's source is ``well_4_43_49_63``
and the devices are ``X0`` to ``X175``), so benches that find nets or devices by name
cannot run on it.

The kit's rs = 0 card stays in the schematic, so the two-tone floor of the kit's pw2dn
subcircuit cannot come back. The extraction holds no diode and no series resistance
either. Its linear well capacitance is about a third of the junction's, and the
junction's nonlinearity is missing from it. The buffer's IIP3 at tt rose from 11.41 to
11.68 dBm with the D elements removed from a copy of the schematic (buffer_tone bench,
``signoff sim``, commit 920c067).

We keep the two D elements in the schematic, since they are the circuit as built, and
lna_buffer's LVS stays open in signoff/pending with a reason that starts with 'tool:'.
Two own checks stand in, and ``make layout`` runs both:

- ``layout/lna_buffer_lvs.toml`` matches the drawn buffer against its schematic less the
  two D elements (``build/layout/lna_buffer_lvs.spice``, made by grep). Every other device
  and net must match, or ``signoff extract`` fails the build.
- ``layout/wells.py`` compares every isolated p-well in the buffer's GDS (deep n-well less
  n-well) with the pw2dn elements of the schematic, by area and perimeter within 2 %.
  The nfets' body terminals, which LVS does compare, tie each well to its net.

The matched extraction carries the schematic's net names. ``layout/junctions.py`` adds
the two D elements and their card back into it, and signoff/lna.toml simulates that file
(``build/extracted/lna_buffer_junctions.spice``) as the buffer's netlist. The junction is
then counted twice in part, as the D element and as Magic's linear well capacitance
(about a third of it), which errs on the slow side.

.. code-block:: sh

   klayout -zz -r layout/wells.py

The wells as drawn are 167.4 um2 with a 54.9 um perimeter for the follower and 48.6 um2
with 28.9 um for the replica, against the schematic's first 116.6 and 43.9, and 27 and
24. The follower's 28 fingers of 0.5 um pitch need about 19 um of well, not the 13 um
first estimated. The schematic now holds the drawn values.

Drawn buffer wiring above its estimates
---------------------------------------

The buffer's wire loads were first estimated at 20 to 87 fF a net. The extraction of the
drawn buffer (Magic, C only) holds 1.5 to 7 times as much, mostly because every MIM
bottom plate carries about 15 fF to the substrate with its share of channel, and because
the source, drain and shifted nets run on metal3 trunks beside each other. The buffer's
gain at 1.5 GHz moved by under 0.02 dB at every corner. Its IIP3 at tt fell further,
from 11.41 dBm on the schematic to 9.62 dBm on the extracted buffer (buffer_tone bench,
``signoff sim`` on a scratch copy of signoff/lna.toml that lists the buffer's layout,
commit 920c067). Removing the extracted capacitance of one net at a time gave 11.78 dBm
for the source, 10.82 dBm for the drain and 10.67 dBm for shifted. The output coupling
rows were then moved next to the follower, which shortens the source trunk, and the
IIP3 rose to 9.80 dBm (commit e56f6c3). With the D elements put back it read 9.32 dBm
(commit 4ee10fb), and with Cc moved to the top rows and the shift capacitors next to
Cout 9.63 dBm (commit 54a962c, buffer_tone at tt). The rows were rerun on the drawn
buffer and are met (README, Results), with the model row taken back under its limit as
the next note tells.

pk coupled to rf_in in the compact core
---------------------------------------

The first cut of the compact core ran pk on metal4 over the top of the cap column, 1 um
above the metal4 bar that joins the top row of Cin's top plates. Magic's extraction gave
10 fF between pk and rf_in, a path from the output back to the input, where the layout
at a430b8b had none (``signoff extract signoff/lna_core.toml lna_core`` and
``layout/net_caps.py``). The bus now keeps 6 um from that bar, and the coupling is 1.5 fF
at commit d24d211.

Model off by 3 dB at ss_cold on the drawn buffer
------------------------------------------------

The first full run on the drawn buffer (``signoff run signoff/lna.toml``, commit
eb5cd06) missed the model row at ss_cold: the Verilog-A model read 5.65 dBm against
the transistors' 2.65 dBm (3.0 dB against 1.5). The model's chain fitted at that
corner put out_cg at 8.3 dBm and src at 3.4 dBm, so the cascode's cubic k3 was
cancelling the pair's. k3 is read from the IM3 at out_cg with src forced, and that IM3
now holds what the drawn buffer's input draws from out_cg, which lags the fundamental by
about 90 degrees. The fit took the product's magnitude signed by its part in phase, so a
product nearly in quadrature became a large real k3 of the wrong sign. The buffer's own
IM3 lags by 100 to 140 degrees at every corner and was read the same way.

The fit now keeps both parts of k3 and b3, the imaginary ones as k3q and b3q at the
lower product's frequency fq = 2 f1 - f2, and the model adds them as
``k3q / (2 pi fq) ddt(i^3)`` and ``b3q / (2 pi fq) ddt(v^3)``, which rise with
frequency as a charge does. At ss_cold the fit now gives k3 = 250 and k3q = -2831 per
A2. The trim's prediction uses the same complex terms. The model row then
read 0.41 to 0.84 dB at the five corners (``signoff sim signoff/lna.toml model`` at each
corner, commit b5aaeb6). Driving the buffer's fit through RL and Lpk instead
was tried first and left the error at 3.2 dB, because k3 still carried the wrong sign.

Buffer faults no longer caught after the buffer was drawn
---------------------------------------------------------

The same run found neither buffer_supply_ratio nor pd_shift_reference. Both patches
changed only ``circuits/lna_buffer.spice``, while signoff/lna.toml now simulates the
buffer from its layout's extraction. Each patch now changes the layout script with the
schematic, as a designer's error would be drawn, and the fault rebuilds the buffer's
extraction (``make -f layout/Makefile build/extracted/lna_buffer_junctions.spice``)
before its row is run.

Compression read too early
--------------------------

The first compression target read the gain 4 to 8 ns into each tone. Holding one level
for 2 us (at tt and ss_cold, steps of up to 20 ps) showed the gain rising with a time
constant near 0.4 us, as the bias feeds behind the bypass and coupling capacitors settle
under the large tone, and the compression point 0.55 dB higher than the early reading
(-7.02 against -7.57 dBm at tt, commit 35923dc, buffer from its schematic). The target
now holds each level near the point for 1.5 us and reads its last window. The early
reading stays in the record. On the drawn buffer (commit 46c9990) the held point at ss_hot
is 0.15 dB under the early reading rather than over it, so the early reading is not a
bound at every corner, and the datasheet gives the held point as the input P1dB.

