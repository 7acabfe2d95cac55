Layout of the core and the macro
================================

lna_macro holds the drawn core (lna_core) and the drawn buffer (lna_buffer) side by side
inside two metal5 supply rings. The signal runs west to east. rf_in enters the core's west
edge into the Cin block, src and the pair follow in the signal row, Mcas and RL sit east
of the pair, out_cg leaves the core's east edge into the buffer, and out leaves the
buffer's east edge. The bias blocks and the DACs lie south of the signal row.

.. image:: lna_macro.png

Core floorplan
--------------

``layout/lna_core.tcl`` draws the core in Magic from the kit's device generators. Rows are
placed from south to north, each with a metal2 channel above it, as before. What changed
is where the rows go and how their nets meet.

.. image:: lna_core.png

- The MIM units form a column on the west side. Cin is a block of three by four units at
  the top, beside the signal row, with its top plates joined by metal4 bars to a spine on
  the west edge (rf_in) and its bottom plates merged into one metal3 plate (src). The
  nine gate bypass units form a block of three by three below it, one grid row per gate
  net, with one merged vss plate. xc_ref closes the last mirror row, over the mirrors'
  n-well, which is vdd as its bottom plate is.
- Each cap terminal reaches the nearest channel track of its net through a metal3 jog in
  a 9 um strip between the cap column and the rows.
- The signal row holds the pair with the auxiliary diode in its guard ring, then Mcas
  and the two RL legs, all on one centre line and one channel. x never leaves that
  channel. Mcas has x on its outer stripes, on the pair's side.
- The rows beside the cap column hold the gain DAC, the switches and code logic, the
  replica and stack devices with the power-down nfets, and the feed resistors. The
  auxiliary DAC and the mirrors run the full width below the cap column.
- Nets that reach more than one channel run on metal3 trunks east of the rows. Trunks
  whose spans do not overlap share a column, so the trunks take 27 um of width instead
  of 58 um. Tracks and trunks keep a 0.7 um pitch.
- pk runs on metal4 over the top of the cap column to the west edge. It is kept 6 um
  above the top rf_in bar, because at 1 um the two coupled by 10 fF.

The core's ports sit on its edges. The macro reads their places from the GDS labels
(``layout/pins.py``), so the core can change without edits to the macro script.

.. list-table::
   :header-rows: 1

   * - Edge
     - Ports
     - Layer
   * - west
     - rf_in (metal4), src (metal3), pk (metal4)
     - as named
   * - east
     - out_cg, ibias_buf, pd, vdd, vss, every track of the last four
     - metal2
   * - south
     - g3, g2, g1, g0, a2, a1, a0, pd, iref
     - metal3

Macro
-----

``layout/lna_macro.tcl`` reads ``build/layout/lna_core.gds`` and
``build/layout/lna_buffer.gds`` with the pin lists that ``layout/pins.py`` writes beside
them, and places both cells 1.2 um inside the rings. The 9.2 um gap between the cells
holds a metal3 strap per supply, running from ring to ring, and a metal3 jog for each of
pd, ibias_buf and out_cg. Every vdd and vss pin of the core's east edge and of the
buffer's west edge is tied to its strap, and each strap drops onto its ring through a
via stack at both ends. The buffer is placed upside down, and the core lifted within
the buffer's height, where that shortens the out_cg jog. With the buffer's
pins as drawn today neither helps. The buffer stays upright and the out_cg jog is 108 um
long, from the core's signal row, 296 um above the core's foot, down to the buffer's
out_cg pin, 188 um above its own.

The rings are 2.5 um of metal5 with 1.6 um between them, vss outside. Every port wire
passes under them on metal2, metal3 or metal4. Magic writes the LEF abstract with
``lef write -pinonly``, so each pin is the area of its label and the rest of the metal
is obstruction.

.. list-table::
   :header-rows: 1

   * - Port
     - x (um)
     - y (um)
     - Edge
     - Layer
   * - rf_in
     - 0.50
     - 215.39
     - west
     - metal4
   * - src
     - 0.50
     - 200.39
     - west
     - metal3
   * - pk
     - 0.50
     - 311.69
     - west
     - metal4
   * - out
     - 323.96
     - 193.10
     - east
     - metal2
   * - pd
     - 193.94
     - 0.50
     - south
     - metal3
   * - iref
     - 194.64
     - 0.50
     - south
     - metal3
   * - g0, g1, g2, g3
     - 195.34, 196.04, 196.74, 197.44
     - 0.50
     - south
     - metal3
   * - a0, a1, a2
     - 198.14, 198.84, 199.54
     - 0.50
     - south
     - metal3
   * - vss
     - outer ring, 0.4 to 2.9 um in from each edge
     -
     - all four
     - metal5
   * - vdd
     - inner ring, 4.5 to 7.0 um in from each edge, and a tab at x 162.23
     - 343.61 (tab)
     - north (tab)
     - metal5, metal4 (tab)

Places are the centres of the pins' label areas, each 1 um deep from the edge, in the
macro's own coordinates, as ``klayout -zz -rd gds=build/layout/lna_macro.gds -r
layout/pins.py`` lists them for the run below. They move with the buffer's pins.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Box (um)
     - Area (mm2)
     - Budget (mm2)
   * - lna_core at a430b8b
     - 463 x 450
     - 0.208
     -
   * - lna_core
     - 214.04 x 303.79
     - 0.0650
     - 0.075
   * - lna_buffer as copied
     - 84.82 x 327.71
     - 0.0278
     -
   * - lna_macro
     - 324.46 x 344.11
     - 0.1117
     - 0.12

The core's figure is signoff's lna_core.area_um2 (65,022 um2) from
``signoff run signoff/lna_core.toml`` at commit a1afaac. The macro's is the box that
``layout/lna_macro.tcl`` prints, at the same commit, with the buffer GDS built by the
buffer's own script at its branch's commit a674afc. The macro is as tall as the buffer,
which leaves 24 um of height unused above the core.

Capacitance of the RF nets
--------------------------

Both columns come from Magic's C-only extraction through signoff. The first figure is
the capacitance to vss, and the second is the sum of every capacitor on the net, which
for rf_in and src includes about 0.95 pF between the Cin plates.

.. list-table::
   :header-rows: 1

   * - Net
     - a430b8b (fF)
     - a1afaac (fF)
   * - rf_in
     - 47.1 / 973.8
     - 10.6 / 975.0
   * - src
     - 205.0 / 1173.2
     - 171.7 / 1178.4
   * - x (xcg_x)
     - 10.2 / 72.3
     - 7.8 / 68.0
   * - out_cg
     - 7.6 / 37.5
     - 6.4 / 34.1
   * - pk
     - 4.1 / 6.6
     - 16.5 / 20.9

Most of src is the bottom plate of the twelve Cin units over the substrate. pk rose
because it now crosses the core to the west edge, where the inductors are. Its node is
held near vdd by Lpk, so the added 12 fF does not load the signal. The figures were made
as follows.

.. code-block:: sh

   git archive a430b8b | tar -x -C build/scratch/before
   (cd build/scratch/before && make -f layout/Makefile)
   python3 layout/net_caps.py build/scratch/before/build/extracted/lna_core.spice rf_in src xcg_x out_cg pk
   make -f layout/Makefile
   python3 layout/net_caps.py build/extracted/lna_core.spice rf_in src xcg_x out_cg pk

The wires that join the cells add the following, read as the flat macro's extraction
(``build/signoff/lna_macro/netlists/lna_macro.spice``) less the two cells' own, at commit
a1afaac with the buffer above.

.. list-table::
   :header-rows: 1

   * - Net
     - To vss (fF)
     - In all (fF)
   * - out_cg
     - 6.0
     - 11.7
   * - ibias_buf
     - 0.9
     - 1.5
   * - pd
     - 2.6
     - 5.8

Checks
------

``signoff run signoff/lna_core.toml`` at commit a1afaac ends SIGNOFF PASS. Magic's DRC and
the kit's KLayout deck find no violation, LVS matches 147 devices and 16 ports, the
s11_core row reads -10.77 dB at its worst corner (ff_cold_rhigh), and the planted
pair_finger fault is caught by LVS.

The macro was checked with a scratch configuration of kind analog that lists
``build/layout/lna_macro.lef`` and a copy of ``circuits/lna_buffer.spice``. The DRC (Magic
and KLayout) and the LEF checks pass. LVS of the flat macro against
``circuits/lna_macro.spice`` matches 186 devices and 15 ports once the buffer's copy
loses its eight wire-load capacitors and its two pw2dn junctions. With the junctions
kept, the two isolated p-wells of the buffer are the only nets left unmatched, which is
the limitation of the buffer's own LVS.

Open points
-----------

- ``make layout`` still builds the core alone, because the rule for the buffer's GDS
  lives on the buffer's branch. Once both are merged, the macro can join the ``all``
  target of ``layout/Makefile``.
- The out_cg jog of 108 um would shrink to a few microns if the buffer's out_cg pin sat
  near 296 um above its foot, level with the core's signal row.
- The macro's LVS needs the buffer's wire-load capacitors gone and its pw2dn junctions
  matched, as the buffer's own LVS does.
