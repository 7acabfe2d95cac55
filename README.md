# noolin-cg-lna

noolin-cg-lna is a trimmed wideband common-gate LNA hard macro for the multi-band
receiver of an IoT radio SoC, on SKY130 (sky130A). It covers 0.7 to 2.5 GHz from a
50 ohm source into a mixer-like load of 1 kohm in parallel with 250 fF. An auxiliary
nfet beside the input device, biased in weak inversion, is meant to cancel the input
device's third-order transconductance (derivative superposition). A 4-bit gain code
trims the input device's current and a 3-bit auxiliary code the auxiliary gate bias,
both chosen by a Python production trim.

```
  vdd -- Lpk -- pk -- RL -- out_cg -- Cc -- follower -- Cout -- out -- 1 kohm || 250 fF
                               |
                     vcas -- Mcas
                               | x
           vgm -- Mmain || Maux -- vga
                               | src -- Lin -- vss
  rf_in -- Cin ----------------+

  iref, g3..g0 -- lna_main_bias (gain DAC, replica) -- vgm, vrep, bias currents
  a2..a0, vrep -- lna_aux_bias (DAC into a diode)   -- vga
  lna_cas_bias (code-following stack)               -- vcas
```

Lin (15 nH) and Lpk (5 nH) are lumped models with a series resistance that gives Q = 8
at 1.6 GHz. They sit outside the core, which holds lna_cg and the three bias blocks.

## Ports

| Port | Direction | Use |
|---|---|---|
| rf_in | input | RF from a 50 ohm source |
| out | output | AC-coupled output into 1 kohm in parallel with 250 fF |
| iref | input | 50 uA sunk by the SoC bias generator (compliance down to 0.46 V) |
| g3..g0 | input | gain code, CMOS levels, mid-scale 1000 |
| a2..a0 | input | auxiliary code, 000 grounds the auxiliary gate, mid-scale 100 |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

## Results

Every figure below is from the schematic (no block is drawn or extracted yet), from the
CI run `bash .ci/run` in a fresh clone with an empty HOME on 2026-12-23, at commit
587e9d4, whose `signoff run signoff/lna.toml` ended SIGNOFF OPEN. The circuits and
benches have not changed since. The trim picks its codes in each run.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain, least over the band (dB) | at least 9 | 11.02 | 11.54 | 9.57 | 11.82 |
| S11, greatest over the band (dB) | at most -8 | -12.18 | -13.38 | -12.48 | -12.60 |
| NF at 1.5 GHz (dB) | at most 6 | 5.73 | 5.15 | **6.78** | 4.74 |
| IIP3 at the trimmed auxiliary code (dBm) | at least -5 | 5.05 | 1.38 | 0.85 | 2.14 |
| IIP3 at auxiliary code zero (dBm) | | 5.23 | 0.53 | 1.44 | 0.76 |
| IIP3 improvement (dB) | at least 3 (mismatch row) | **-0.19** | **0.85** | **-0.59** | **1.38** |
| gain at code 8 before trim, 1.5 GHz (dB) | | 12.19 | 13.32 | 10.70 | 13.54 |
| gain code, auxiliary code | | 6, 5 | 0, 5 | 13, 3 | 0, 7 |
| saturation margin (mV) | at least 0 | 216 | 173 | 70 | 193 |
| function gain from a supply ramp (dB) | at least 6 (9 at tt) | 12.19 | 13.32 | 10.70 | 13.53 |
| power (mW) | at most 15 | 13.39 | | | |
| least two-port mu, 0.1 to 20 GHz | at least 1 | 1.051 | 1.057 | 1.045 | 1.056 |
| buffer gain at 0.7, 1.5, 2.5 GHz (dB) | | -1.23, -1.30, -1.47 | -1.12, -1.18, -1.32 | -1.29, -1.39, -1.60 | -1.26, -1.31, -1.43 |

The 20 fixed-seed mismatch samples at ss_cold gave a trimmed gain of 10.08 to 11.65 dB
(met), S11 of -14.07 to -12.35 dB (met) and an IIP3 improvement of -2.41 to 1.40 dB
(missed). The stretch rows read NF 5.73 dB against 4.5 dB (missed) and IIP3 5.05 dBm
against 0 dBm (met) at tt. Misses are in bold and stand in `signoff/pending`.

Maux current at each auxiliary code, at the trimmed gain code, from the same run:

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 (uA) |
|---|---|---|---|---|---|---|---|
| tt | 19.0 | 33.1 | 47.3 | 61.5 | 76.0 | 90.7 | 105 |
| ss_cold | 16.4 | 28.8 | 41.5 | 54.5 | 67.8 | 81.3 | 95.1 |
| ss_hot | 17.7 | 30.9 | 44.2 | 57.7 | 71.4 | 85.2 | 99.2 |
| ff_cold | 15.0 | 25.8 | 36.7 | 47.5 | 58.6 | 69.7 | 81.0 |

At code zero Maux carries under 10 nA. The noise at ss_hot at its trimmed code
(`make noise CORNER=ss_hot`, schematic) comes 33 % from Mmain, 21 % from the source,
25 % from RL, 15 % from the follower and its sink and under 2 % from each other device.

A trim run took 20 to 24 s of CPU on one otherwise idle core (`make trim` at each
corner). Inside that CI run, where 24 trims and the other benches share the 8 cores, a
trim took 29 to 59 s of CPU, and the whole CI run took 153 s.

## Open items

Two binding rows are missed on the schematic: NF at ss_hot and the IIP3 improvement of
the mismatch run. The cancellation works in the core (the IIP3 at out_cg rises by
1.2 dB at tt in `make trim`), but the follower's own third-order distortion into the capacitive load
sets the output IIP3 near 5 dBm at tt, so the improvement does not reach the output.
The analysis and three attempts are in `doc/attempts`. The core is not drawn yet, and
the Verilog-A model and the crossing of passives against transistors are still to come.
`signoff/pending` lists each item with its reason.

## Production trim

The trim runs as a tester would (`noolin_lna/bench.py`).

- The sixteen gain codes are swept on AC with the auxiliary code at mid-scale. The code
  nearest 12 dB at 1.5 GHz among those whose S11 stays at or below -8 dB over 0.7 to
  2.5 GHz is kept. Where no code holds S11, the best S11 code is kept and
  `s11_hold = 0` is printed.
- With that code fixed, the input inductor's return is opened and src is forced over
  its operating point plus and minus 40 mV for each auxiliary code. The pair current is
  fitted to a cubic over plus and minus 36 mV, and the IIP3 is predicted from g1, g2,
  g3 and the input network (`noolin_lna/trim.py`). The code with the highest predicted
  IIP3 is kept.
- The figures are then measured at the chosen codes: AC gain and S11 over the band, NF
  at 1.5 GHz from .noise with the source at 290 K and a noiseless load, and a two-tone
  transient at 1.9 and 2.1 GHz and -25 dBm per tone at the trimmed auxiliary code and at
  code zero (`noolin_lna/iip3.py`).

Every ngspice run of a trim loads the same netlist text, so a mismatch sample keeps its
draw, and codes and relays change through parameters.

## Use

| Command | What it does |
|---|---|
| `make test` | the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make trim CORNER=tt` | the production trim on the schematic at one corner, outside signoff |
| `make noise CORNER=ss_hot` | the trim, then the noise contributions at 1.5 GHz |
| `make sim BENCH=function CORNER=tt` | one bench at one corner through signoff |
| `bash .ci/run` | installs the Python packages, runs `make test` and prints `signoff/pending` |

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3.11 with the
packages pinned in `requirements.txt` (numpy, pytest), and `signoff`, the project's
sign-off tool. `signoff run` judges the benches against the locked rows in
`signoff/lna.limits.toml` and ends with its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Documents

- `doc/datasheet.rst`: gain before and after trim, the chosen codes and the trim.
- `doc/design_review.rst`: the review's findings and what covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/attempts/`: the three recorded attempts at the IIP3 improvement row.
- `doc/crossings.rst`: the once-only run at fast and hot at 1.62 V.

The reference for the common-gate stage and its distortion is H. Zhang, X. Fan and
E. Sanchez-Sinencio, "A Low-Power, Linearized, Ultra-Wideband LNA Design Technique",
IEEE Journal of Solid-State Circuits, 2009 (Sections III and IV).
