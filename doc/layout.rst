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

``layout/lna_core.tcl`` draws the core in Magic from the kit's device generators, with
the drawing procedures of ``layout/devices.tcl``, which the buffer and the macro share.
Rows are placed from south to north, each with a metal2 channel above it, as before. What changed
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

Buffer floorplan
----------------

``layout/lna_buffer.tcl`` draws the buffer with the same procedures (``layout/devices.tcl``).
Rows run from south to north:

.. image:: lna_buffer.png

- the supply pfet (38 fingers) with its diode beside it, then the replica pfets;
- the nfets, the sink first with the shift and reference mirrors beside it;
- the follower and the replica, each in its own isolated p-well over deep n-well with
  its p-tap ring, the resistors between them keeping the two deep n-wells 6.3 um apart;
- seven rows of two MIM units: Cout nearest the follower, then the shift capacitors and
  the filter, and Cc on top. Every bottom plate is on the driven side.

Trunks run on metal3 west of the rows. The ports leave on the west edge, where the core
is, and out leaves on the east edge. out_cg leaves on the track above the middle row of
Cc, 292.9 um above the buffer's foot, which puts it level with the core's out_cg in the
macro. With Cc on top and the shift capacitors next to Cout, the buffer alone reads an
IIP3 of 9.63 dBm at tt against 9.32 dBm with Cc in the middle (buffer_tone bench,
``signoff sim`` at tt, the layouts of commits 54a962c and 4ee10fb).

Macro
-----

``layout/lna_macro.tcl`` reads ``build/layout/lna_core.gds`` and
``build/layout/lna_buffer.gds`` with the pin lists that ``layout/pins.py`` writes beside
them, and places both cells 1.2 um inside the rings. The 9.2 um gap between the cells
holds a metal3 strap per supply, running from ring to ring, and a metal3 jog for each of
pd, ibias_buf and out_cg. Every vdd and vss pin of the core's east edge and of the
buffer's west edge is tied to its strap, and each strap drops onto its ring through a
via stack at both ends. The script can place the buffer upside down, or lift the shorter
cell within the other's height, where either shortens the out_cg jog. Neither is needed:
out_cg runs from the core's signal row into the buffer's Cc rows with a jog of 2.8 um.

The rings are 2.5 um of metal5 with 1.6 um between them, vss outside. Every port wire
passes under them on metal2, metal3 or metal4. Magic writes the LEF abstract with
``lef write -pinonly``, so each pin is the area of its label and the rest of the metal
is obstruction. The pin map is in the datasheet (Pins and outline).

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
     -
   * - lna_buffer
     - 84.82 x 327.71
     - 0.0278
     -
   * - lna_macro
     - 324.46 x 344.11
     - 0.1117
     - 0.12

The areas are signoff's figures (lna_core.area_um2, lna_buffer.area_um2 and
lna_macro.area_um2: 65,022, 27,796 and 111,650 um2) from ``signoff run`` of each cell's
configuration at commit eb5cd06. The macro is as tall as the buffer, which leaves 24 um
of height unused above the core.

Capacitance of the RF nets
--------------------------

Both columns come from Magic's C-only extraction through signoff. The first figure is
the capacitance to vss, and the second is the sum of every capacitor on the net, which
for rf_in and src includes about 0.95 pF between the Cin plates.

.. list-table::
   :header-rows: 1

   * - Net
     - a430b8b (fF)
     - eb5cd06 (fF)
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
(``build/extracted/lna_macro.spice``, from ``layout/lna_macro_lvs.toml``) less the two
cells' own, with ``layout/net_caps.py`` at commit 54a962c. ``circuits/lna_macro.spice``
holds the totals as the joining wires that the simulated top level places beside the two
leaves.

.. list-table::
   :header-rows: 1

   * - Net
     - To vss (fF)
     - In all (fF)
   * - out_cg
     - 1.3
     - 4.1
   * - ibias_buf
     - 0.9
     - 1.5
   * - pd
     - 2.6
     - 5.8

Checks
------

Each drawn cell has its own configuration of kind analog, and ``make layout`` runs two
own checks of the buffer's well junctions (Design failures, Deep n-well junction not
extracted).

.. list-table::
   :header-rows: 1

   * - Configuration
     - DRC (Magic and KLayout)
     - LVS
     - Own row
   * - signoff/lna_core.toml
     - clean
     - matched
     - s11_core
   * - signoff/lna_buffer.toml
     - clean
     - open ('tool:'), every device and net but the two well junctions matched by
       ``layout/lna_buffer_lvs.toml``
     - buffer_gain
   * - signoff/lna_macro.toml
     - clean, LEF checked
     - open ('tool:'), every device and net but the two well junctions matched by
       ``layout/lna_macro_lvs.toml``
     - gain_macro, s11_macro

The verdicts and figures of each configuration are in the README (Results).
