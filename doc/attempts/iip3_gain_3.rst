IIP3 improvement, attempt 3: feedback around the follower
=========================================================

Row: iip3_gain_mismatch. Runs: a two-tone bench of the buffer alone (1.9 and 2.1 GHz,
0.1 V per tone at out_cg through 215 ohm) at tt, ss 1.62 V -40 C, ss 1.62 V 85 C and
ff 1.98 V -40 C, schematic, outside the repository.

Design
------

The same 4 mA follower, with its gate biased at 0.83 vdd, a resistor of about 120 ohm
from vdd to its drain, and the drain signal coupled through 3.6 pF to the gate of the
sink, so the sink carries the load's signal current.

Result
------

- Input-referred IIP3 of 3.97, 2.41, 1.70 and 5.17 V at the four corners, against 3.94,
  3.73, 3.31 and 3.71 V for the plain follower. The aim was 8 V.
- Loop gain 5.5 dB at 2 GHz, phase margin about 69 degrees at tt.

Analysis
--------

The loop gain at 2 GHz is only about 2.6, because the resistor from vdd may drop no more
than 0.4 V. The sink then swings its own Vgs by the whole load current and its
nonlinearity takes over. A complementary push-pull or a pfet shunt device has no
headroom at 1.62 V: the pfet needs about 0.9 V of Vsg at ss -40 C.

A further run of the plain follower alone at tt showed where its distortion comes from.
Its input-referred IIP3 is 3.85 V into the full load, 5.86 V without the 250 fF and
8.21 V with no load, while a wider follower (2 or 3 times) gave 3.19 and 3.12 V and a
longer sink 3.25 V. The load current, not the device size, sets the distortion.

Conclusion over the three attempts
----------------------------------

With the core improving by about 4 dB at out_cg, a 3 dB gain at the output needs the
follower at about 14 dBm referred to the LNA input, 6 dB above its present figure. Bias
current buys about 3.7 dB for each doubling, which would need 10 to 12 mA in the
follower against the 15 mW power row. Within the present
topology and power the row is out of reach. Its best figure is the one that
signoff/pending prints.

Read again on the clean bench
-----------------------------

The buffer-alone runs above were made above the well junction's floor. The plain
follower and the feedback variant were read again with the kit's rs = 0 well card and the
Hann-window extractor (``python3 -m noolin_lna.buffer_tone --corner C --netlist
benches/attempts/lna_buffer_plain.spice``, and ``lna_buffer_feedback.spice``, schematic).
The core is modelled as an EMF of 85.4 mV per tone through 215 ohm, which gives the
86.6 mV per tone at out_cg that the trim at tt reads at -25 dBm per tone. The figures are
IIP3 referred to the LNA input at -25 and -28 dBm per tone, with floor margins of 31 to
42 dB. The feedback variant's netlist was rebuilt from the description above.

.. list-table::
   :header-rows: 1

   * - Buffer
     - tt (dBm)
     - ss_cold (dBm)
     - ss_hot (dBm)
     - ff_cold (dBm)
   * - plain follower
     - 7.72, 7.79
     - 7.31, 7.41
     - 5.80, 5.90
     - 8.98, 9.04
   * - feedback variant
     - 5.05, 5.35
     - -0.78, -0.20
     - -3.41, -3.47
     - 9.49, 9.67

The analysis still holds for the plain follower, whose input-referred IIP3 near 8 dBm
at tt matches the figure above. The feedback variant reads worse than recorded. Its sink
leaves saturation at the two-tone trough at ss_hot (-49 mV), and at ss_cold its two
levels disagree by 0.58 dB, so it is not a clean cubic there.
