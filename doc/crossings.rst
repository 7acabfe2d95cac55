Corner crossings
================

The locked corners pair slow devices with high resistance and fast devices with low
resistance only where a row binds (ss_hot for NF, ff_cold and ff_cold_rhigh for S11),
and they hold the supply at its low end for both slow corners. We ran the crossings that
the specification's ranges allow and the lock does not hold once, outside CI, on the
design at commit e5d75ec with the core extracted from its layout (C only). The corners
are defined in ``benches/crossings.toml`` and ``benches/crossings_core.toml``, and the
commands were::

    signoff sim benches/crossings.toml trim function buffer buffer_tone stability \
        --corner ss_cold_1v98,ff_hot_1v62,ff_hot_1v62_rc_low,ss_cold_rc_low,ss_hot_rc_low,tt_rc_low,tt_rc_high \
        --samples 0 -j 4 --out build/runs/cross10
    signoff sim benches/crossings_core.toml core --corner (the same seven) --samples 0 -j 4 \
        --out build/runs/cross10_core

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temp (C)
     - R and C
   * - ss_cold_1v98
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_1v62
     - ff
     - 1.62
     - 85
     - high
   * - ff_hot_1v62_rc_low
     - ff
     - 1.62
     - 85
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - ss_hot_rc_low
     - ss
     - 1.62
     - 85
     - low
   * - tt_rc_low
     - tt
     - 1.8
     - 27
     - low
   * - tt_rc_high
     - tt
     - 1.8
     - 27
     - high

Results
-------

Each figure comes from the runs above, at the codes that the trim picked there. Every
row of the specification and every own row is met at every crossing. The mismatch rows
were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain min (dB)
     - S11 max (dB)
     - NF (dB)
     - IIP3 trimmed, code 0 (dBm)
     - Codes
     - Sat. margin (mV)
     - Core S11 (dB)
     - Least mu, loop margin
     - Power (mW)
   * - ss_cold_1v98
     - 13.42
     - -9.91
     - 3.70
     - 4.47, 3.72
     - 0, 7
     - 278
     - -10.70
     - 1.009, 55.3 deg
     - 14.13
   * - ff_hot_1v62
     - 12.65
     - -12.48
     - 5.30
     - 2.45, 2.51
     - 0, 5
     - 112
     - -13.40
     - 1.018, 66.0 deg
     - 12.53
   * - ff_hot_1v62_rc_low
     - 10.61
     - -11.37
     - 5.57
     - 4.04, 3.84
     - 15, 7
     - 137
     - -14.55
     - 1.012, 64.5 deg
     - 11.25
   * - ss_cold_rc_low
     - 10.97
     - -10.18
     - 4.21
     - 3.27, 2.81
     - 10, 7
     - 117
     - -12.12
     - 1.007, 52.9 deg
     - 9.09
   * - ss_hot_rc_low
     - 10.88
     - -11.68
     - 5.88
     - 3.26, 3.09
     - 15, 7
     - 104
     - -14.86
     - 1.008, 52.4 deg
     - 10.42
   * - tt_rc_low
     - 10.96
     - -10.42
     - 4.91
     - 4.64, 4.17
     - 15, 7
     - 181
     - -13.07
     - 1.008, 57.7 deg
     - 12.07
   * - tt_rc_high
     - 13.14
     - -11.02
     - 4.58
     - 3.90, 3.42
     - 0, 7
     - 241
     - -12.03
     - 1.012, 58.5 deg
     - 13.26

The function bench read 11.36 to 14.20 dB of gain at mid-scale codes. Power is
specified at tt only, and 14.13 mW at ss, -40 C and 1.98 V is the highest. The buffer
alone read 7.5 to 12.9 dBm of IIP3 referred to the input, with every buffer device in
saturation at the two-tone trough (32.7 mV or more, least at ff_hot_1v62 in the
buffer's supply diode).

Notes
-----

- NF is 5.88 dB at ss, 85 C with low R and C, 0.12 dB under the row. There RL is low,
  so the trim climbs to gain code 15, and the device noise is at its hot value. The
  locked ss_hot corner with high R reads 5.52 dB, because the floor then holds x.
- The trim picked auxiliary code 5 at ff_hot_1v62, where the predicted output IIP3
  peaks inside the range. The two-tone there reads 0.07 dB under code zero.
- The previous run of the crossings, on the design before the resistor window, found NF
  6.79 dB and 6.29 dB at 85 C with high R. Those points are now the locked ss_hot corner
  and ff_hot_1v62, and read 5.52 dB (CI run) and 5.30 dB.

Power-down and auxiliary current at the crossings
-------------------------------------------------

The power-down current, wake and auxiliary current benches were run at the seven
crossings on the design with its power-down switches, core extracted, with
``signoff sim benches/crossings.toml BENCH --samples 0`` (pd_current and aux_current at
commit 13ea385, wake at commit 5ad5447; the benches and circuits are the same at both).
The trim and the other benches were not run at the crossings again on this design.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Power-down current at 85 C (uA)
     - Wake-up (us)
     - Tone at 0.5 us, codes 0 and 15 (dB)
     - Entry (ns)
     - Excursion at out (mV)
     - Maux at code 7 (uA)
   * - ss_cold_1v98
     - 0.13
     - 0.50
     - -0.28, -0.23
     - 160
     - 302
     - 80.6
   * - ff_hot_1v62
     - 3.08
     - 0.50
     - -0.28, -0.19
     - 120
     - 201
     - 96.9
   * - ff_hot_1v62_rc_low
     - 3.14
     - 0.50
     - -0.22, -0.17
     - 107
     - 224
     - 76.1
   * - ss_cold_rc_low
     - 0.10
     - 0.50
     - -0.23, -0.19
     - 97
     - 285
     - 50.3
   * - ss_hot_rc_low
     - 0.10
     - 0.50
     - -0.27, -0.21
     - 86
     - 271
     - 72.6
   * - tt_rc_low
     - 0.61
     - 0.50
     - -0.25, -0.20
     - 107
     - 282
     - 68.8
   * - tt_rc_high
     - 0.61
     - 0.50
     - -0.29, -0.23
     - 129
     - 251
     - 92.7

Every row is met. The auxiliary current comes closest at ff_hot_1v62, 96.9 uA at gain
code 15 against 100 uA, because the replica's resistor at its high corner lifts vrep
over src there as it does at ss_hot.
