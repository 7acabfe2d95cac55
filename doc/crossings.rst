Corner crossings
================

The specification's ranges allow crossings that the four signoff corners do not hold.
Each was run once outside CI, on the schematic, with the command given.

Fast and hot at low supply
--------------------------

``signoff sim signoff/lna.toml BENCH --corner ff_cold --at temp=85 --at vdd=1.62
--samples 0`` for the trim, function, buffer and stability benches (ff devices, res and
cap high, 85 C, 1.62 V), run on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - gain, least over the band
     - 11.13 dB
     - met
   * - S11, greatest over the band
     - -14.52 dB
     - met
   * - NF at 1.5 GHz
     - 6.82 dB
     - missed (at most 6 dB)
   * - IIP3 at the trimmed code, at code zero
     - 2.70 dBm, 2.68 dBm
     - met, improvement 0.02 dB
   * - gain code, auxiliary code, untrimmed gain
     - 1, 5, 12.68 dB
     -
   * - saturation margin
     - 219 mV
     - met
   * - function gain, power
     - 12.67 dB, 12.02 mW
     - met
   * - buffer gain at 0.7, 1.5, 2.5 GHz
     - -1.31, -1.38, -1.56 dB
     -
   * - least two-port mu
     - 1.068
     - met

NF misses here as at ss_hot, and for the same reason: at 85 C every device adds noise
at 358 K against the 290 K source. The miss is listed in ``signoff/pending``.

Slow and cold
-------------

This crossing is the ss_cold corner itself, which every signoff run holds.

Passives against transistors
----------------------------

Not run yet. The locked corners pair slow devices with low resistance only when hot,
and fast devices with high resistance only when cold, so the other pairings need runs
of their own.
