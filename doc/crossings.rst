Corner crossings
================

The locked corners pair slow devices with high resistance and fast devices with low
resistance only where a row binds (ss_hot for NF, ff_cold and ff_cold_rhigh for S11),
and they hold the supply at its low end for both slow corners. We ran seven crossings
that the lock does not hold once, outside CI, on the design at commit 46c9990 with both
drawn cells extracted from their layouts (C only): the core, and the buffer with its two
well junctions put back as signoff/lna.toml loads it. Five more crossings that the
specification's ranges allow were not run: ss at 1.98 V and 85 C with high R and C, ff at
1.98 V and 85 C with low R and C, ff at 1.62 V and -40 C with low R and C, tt at 1.62 V
and 85 C, and tt at 1.98 V and -40 C. The seven are defined in ``benches/crossings.toml``
and ``benches/crossings_core.toml``, and the commands were::

    signoff sim benches/crossings.toml trim function buffer buffer_tone stability \
        pd_current aux_current wake \
        --corner ss_cold_1v98,ff_hot_1v62,ff_hot_1v62_rc_low,ss_cold_rc_low,ss_hot_rc_low,tt_rc_low,tt_rc_high \
        --samples 0 -j 2 --out build/runs/cross15
    signoff sim benches/crossings_core.toml core --corner (the same seven) --samples 0 -j 1 \
        --out build/runs/cross15_core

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
row of the specification and every own row is met at each of the seven crossings. Two
rows that the lock sets at tt only read over their tt limits here and are not rows at
these corners: the stretch NF of 4.5 dB (five crossings over it, 5.96 dB at most) and
the power-down current of 1 uA at 27 C (3.19 uA at ff, 85 C; the 85 C row of 10 uA is
met). The mismatch rows were not run at the crossings.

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
     - 13.34
     - -9.93
     - 3.75
     - 4.25, 3.59
     - 0, 7
     - 280
     - -10.75
     - 1.0101, 57.0 deg
     - 14.09
   * - ff_hot_1v62
     - 12.37
     - -12.49
     - 5.38
     - 2.45, 2.46
     - 0, 5
     - 121
     - -13.46
     - 1.0199, 68.2 deg
     - 12.66
   * - ff_hot_1v62_rc_low
     - 10.56
     - -11.41
     - 5.63
     - 3.65, 3.48
     - 15, 7
     - 145
     - -14.71
     - 1.0137, 67.3 deg
     - 11.37
   * - ss_cold_rc_low
     - 10.95
     - -10.21
     - 4.26
     - 2.36, 2.09
     - 10, 7
     - 123
     - -12.23
     - 1.0086, 55.5 deg
     - 9.07
   * - ss_hot_rc_low
     - 10.86
     - -11.73
     - 5.96
     - 2.52, 2.43
     - 15, 7
     - 114
     - -15.06
     - 1.0096, 55.2 deg
     - 10.40
   * - tt_rc_low
     - 10.92
     - -10.45
     - 4.96
     - 4.16, 3.78
     - 15, 7
     - 190
     - -13.20
     - 1.0096, 60.2 deg
     - 12.14
   * - tt_rc_high
     - 13.05
     - -11.04
     - 4.65
     - 3.73, 3.29
     - 0, 7
     - 252
     - -12.09
     - 1.0140, 60.6 deg
     - 13.32

The buffer alone, driven through the core's Thevenin model, and the function bench's gain
from a supply ramp at mid-scale codes:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Buffer gain at 1.5 GHz (dB)
     - Buffer IIP3, referred to the input (dBm)
     - Buffer sat. margin (mV)
     - Loop gain at 2 GHz
     - Function gain (dB)
   * - ss_cold_1v98
     - -0.55
     - 10.48
     - 325
     - 4.33
     - 13.91
   * - ff_hot_1v62
     - -1.05
     - 7.70
     - 24
     - 3.06
     - 12.98
   * - ff_hot_1v62_rc_low
     - -1.07
     - 8.90
     - 143
     - 2.95
     - 11.23
   * - ss_cold_rc_low
     - -0.60
     - 5.96
     - 145
     - 3.65
     - 11.94
   * - ss_hot_rc_low
     - -0.59
     - 5.72
     - 114
     - 3.40
     - 11.69
   * - tt_rc_low
     - -0.75
     - 8.77
     - 199
     - 3.68
     - 11.70
   * - tt_rc_high
     - -0.70
     - 9.76
     - 229
     - 3.75
     - 13.56

Power is specified at tt only, and 14.09 mW at ss, -40 C and 1.98 V is the highest.

Notes
-----

- NF is 5.96 dB at ss, 85 C with low R and C, 0.04 dB under the row. There RL is low,
  so the trim climbs to gain code 15, and the device noise is at its hot value. The
  locked ss_hot corner with high R reads less (Results of the README), because the
  gain DAC's floor then holds x. On the design at commit e5d75ec, before the power-down
  devices and the drawn buffer, this crossing read 5.88 dB.
- The buffer's least saturation margin is 24 mV at ff, 85 C, 1.62 V with high R and C.
  It is met, and it is the smallest of the buffer's margins in these runs; at the locked
  corners the least is 93 mV, at ss_hot (README, Results: the CI run at commit e43da8a).
- The trim picked auxiliary code 5 at ff_hot_1v62, where the predicted output IIP3
  peaks inside the range. The two-tone there reads 0.01 dB under code zero.
- The buffer's loop gain at 2 GHz is 2.95 to 4.33 here, under the plan's budget of
  about 15, as at the locked corners (README, Open items).

Power-down and auxiliary current at the crossings
-------------------------------------------------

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
     - 0.14
     - 0.50
     - -0.28, -0.22
     - 156
     - 289
     - 80.6
   * - ff_hot_1v62
     - 3.13
     - 0.50
     - -0.28, -0.22
     - 127
     - 196
     - 96.9
   * - ff_hot_1v62_rc_low
     - 3.19
     - 0.50
     - -0.22, -0.17
     - 116
     - 218
     - 76.1
   * - ss_cold_rc_low
     - 0.11
     - 0.50
     - -0.23, -0.19
     - 104
     - 271
     - 50.3
   * - ss_hot_rc_low
     - 0.11
     - 0.50
     - -0.27, -0.21
     - 89
     - 262
     - 72.6
   * - tt_rc_low
     - 0.62
     - 0.50
     - -0.24, -0.20
     - 119
     - 272
     - 68.8
   * - tt_rc_high
     - 0.62
     - 0.50
     - -0.29, -0.23
     - 138
     - 242
     - 92.7

Every row is met at these seven crossings. The auxiliary current comes closest at
ff_hot_1v62, 96.9 uA at gain code 15 against 100 uA, because the replica's resistor at
its high corner lifts vrep over src there as it does at ss_hot. The power-down current
is highest at ff, 85 C, where the off devices leak most.

The auxiliary current row fails at ss, 1.98 V and 85 C with high R and C, one of the
crossings not run here, where the high supply adds to the lift of vrep by the replica's
resistor and so raises vga and Maux's current above 100 uA at auxiliary code 7.
