# noolin-cg-lna

noolin-cg-lna is a trimmed wideband common-gate LNA hard macro for the multi-band
receiver of an IoT radio SoC, on SKY130 (sky130A). It covers 0.7 to 2.5 GHz from a
50 ohm source into a mixer-like load of 1 kohm in parallel with 250 fF. An auxiliary
nfet beside the input device, biased in weak or moderate inversion, cancels part of the
input device's third-order transconductance (derivative superposition). A 4-bit gain
code trims the input device's current and a 3-bit auxiliary code the auxiliary gate
bias, both chosen by a Python production trim.

```
  vdd -- Lpk -- pk -- RL -- out_cg -- Cc -- follower -- Cout -- out -- 1 kohm || 250 fF
                               |           (super source follower: supply pfet on the
                     vcas -- Mcas           drain, sink driven from the drain through a
                               | x          level shift)
           vgm -- Mmain || Maux -- vga
                               | src -- Lin -- vss
  rf_in -- Cin ----------------+

  iref, g3..g0 -- lna_main_bias (gain DAC, replica) -- vgm, vrep, bias currents
  a2..a0, vrep -- lna_aux_bias (DAC into a diode)   -- vga
  lna_cas_bias (code-following stack)               -- vcas
```

Lin (15 nH) and Lpk (5 nH) are lumped models with a series resistance that gives Q = 8
at 1.6 GHz. They sit outside the core. The core (lna_cg and the three bias blocks) is
drawn in Magic by `layout/lna_core.tcl` and simulated from its C-only extraction. The
buffer is simulated from its schematic. A Verilog-A model (`model/lna.va`), fitted at
each corner from block simulations of the extracted core and the buffer, gives the
macro's gain, input match and IIP3 to an SoC's top-level simulation.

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

Every figure below comes from the CI run `bash .ci/run` in a fresh clone with an empty
HOME on 2026-12-23 at commit 6ba1914, which took 1119 s and whose `signoff run
signoff/lna.toml` ended SIGNOFF OPEN and `signoff run signoff/lna_core.toml` SIGNOFF
PASS. The core (lna_cg and its three bias blocks) is simulated from its extracted
layout (C only) and the buffer from its schematic, so every figure of the whole LNA is
marked "core extracted". The trim picks its codes in each run.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain, least over the band (dB, core extracted) | at least 9 | 11.05 | 11.04 | 10.70 | 11.42 |
| S11, greatest over the band (dB, core extracted) | at most -8 | -10.88 | -13.23 | -9.12 | -11.77 |
| NF at 1.5 GHz (dB, core extracted) | at most 6 | 5.32 | 5.08 | 5.79 | 4.40 |
| IIP3 at the trimmed auxiliary code (dBm, core extracted) | at least -5 | 2.70 | -0.64 | 3.69 | 1.04 |
| IIP3 at auxiliary code zero (dBm, core extracted) | | 2.07 | -1.24 | 3.74 | 0.40 |
| IIP3 improvement (dB, core extracted) | at least 3 (mismatch row) | **0.63** | **0.60** | **-0.05** | **0.64** |
| IM3 over the spectrum's floor (dB, core extracted) | at least 20 | 45.2 | 40.7 | 41.3 | 45.0 |
| gain at 1.5 GHz at code 8, before trim (dB, core extracted) | | 12.66 | 13.87 | 11.46 | 13.56 |
| gain at 1.5 GHz at the trimmed code (dB, core extracted) | | 12.11 | 11.95 | 12.01 | 12.23 |
| gain code, auxiliary code | | 5, 7 | 1, 7 | 13, 7 | 2, 7 |
| saturation margin at the two-tone trough (mV, core extracted) | at least 0 | 256 | 107 | 129 | 287 |
| function gain from a supply ramp, mid-scale codes (dB, core extracted) | at least 6 (9 at tt) | 12.66 | 13.86 | 11.46 | 13.56 |
| power, mid-scale codes (mW, core extracted) | at most 15 | 11.85 | | | |
| least two-port mu, 0.1 to 50 GHz (core extracted) | at least 1 | 1.0108 | 1.0124 | 1.0085 | 1.0120 |
| buffer loop phase margin (degrees, core extracted) | at least 45 | 58.5 | 53.9 | 51.8 | 66.1 |
| buffer loop gain at 2 GHz (core extracted) | | 4.66 | 4.41 | 4.42 | 5.03 |
| buffer alone, IIP3 referred to the input (dBm, schematic) | | 11.30 | 9.15 | 8.17 | 14.49 |
| buffer saturation margin, buffer alone (mV, schematic) | at least 0 | 266 | 93 | 126 | 322 |
| model IIP3 at 1.9 and 2.1 GHz (dBm, model) | | 3.09 | -0.28 | 3.95 | 1.32 |
| transistors' IIP3 in the same run (dBm, core extracted) | | 2.70 | -0.64 | 3.69 | 1.04 |
| model error (dB) | at most 1.5 | 0.39 | 0.36 | 0.26 | 0.28 |
| largest Maux current at the trimmed gain code (uA, core extracted) | at most 100 | 81.4 | 68.6 | 78.5 | 73.0 |
| buffer gain at 0.7, 1.5, 2.5 GHz (dB, schematic) | | -0.79, -0.74, -0.62 | -0.62, -0.54, -0.39 | -0.70, -0.62, -0.45 | -0.96, -0.94, -0.89 |

The 20 fixed-seed mismatch samples at ss_cold (core extracted) chose gain codes 0 to 3
and auxiliary code 7 in every sample. They gave a trimmed gain at 1.5 GHz of 11.74 to
12.26 dB, a least gain over the band of 10.83 to 11.33 dB (met), S11 of -13.71 to -12.50
dB (met), IIP3 of -0.87 to -0.20 dBm, and an IIP3 improvement of 0.53 to 0.64 dB
(missed). The stretch rows read NF 5.32 dB against 4.5 dB (missed) and IIP3 2.70 dBm
against 0 dBm (met) at tt. lna_core alone, with its layout, has no DRC error, matches
its schematic in LVS, covers 136,570 um2 and meets its own row, S11 of the core at 1.5
GHz at mid-scale codes. The three planted faults were caught: the buffer's supply mirror
ratio by the power row, an Maux finger on Mmain's gate by LVS, and the auxiliary diode
at half its fingers by the auxiliary current row of the model bench (133 to 156 uA over
the corners, and the model's IIP3 at tt moved from 3.09 to 2.60 dBm). Misses are in bold
and stand in `signoff/pending`.

The trim's DC fits at each auxiliary code, at the gain code chosen at each corner, give
the pair's predicted IIP3 and Maux's current:

| Corner | | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | predicted IIP3 (dBm) | 3.38 | 3.67 | 3.74 | 3.87 | 3.95 | 3.99 | 4.07 | 4.13 |
| ss_cold | predicted IIP3 (dBm) | 0.12 | 0.30 | 0.38 | 0.46 | 0.52 | 0.59 | 0.65 | 0.71 |
| ss_hot | predicted IIP3 (dBm) | 6.96 | 7.21 | 7.34 | 7.45 | 7.54 | 7.61 | 7.68 | 7.73 |
| ff_cold | predicted IIP3 (dBm) | 1.44 | 1.64 | 1.73 | 1.80 | 1.87 | 1.93 | 2.00 | 2.06 |
| tt | Maux (uA) | 0 | 14.9 | 25.7 | 36.6 | 47.5 | 58.7 | 70.0 | 81.4 |
| ss_cold | Maux (uA) | 0 | 11.8 | 20.7 | 29.9 | 39.1 | 48.7 | 58.5 | 68.6 |
| ss_hot | Maux (uA) | 0 | 14.4 | 24.9 | 35.4 | 46.0 | 56.7 | 67.5 | 78.5 |
| ff_cold | Maux (uA) | 0 | 13.0 | 22.6 | 32.4 | 42.2 | 52.3 | 62.6 | 73.1 |

At code zero Maux carries under 20 pA. The predicted swing from code zero to code 7 at
ss_cold is 0.6 dB, against the 4.3 dB that "noolin-cg-lna architecture", section
Budgets, asks for.

## Records outside CI

These runs were made on the extracted core at commit 0e5595e, whose circuits are those
of the CI run above. Each `make` target runs the production trim first.

### Linearity chain

`make chain CORNER=tt` and `make chain CORNER=ss_cold` give the IIP3 at src, out_cg and
out for every auxiliary code at the trimmed gain code (5 at tt, 1 at ss_cold), with
tones at 1.9 and 2.1 GHz and -25 dBm each. The weaker of the two IM3 products stands 41
to 66 dB above the spectrum's floor in every reading.

| Auxiliary code | tt src | tt out_cg | tt out | ss_cold src | ss_cold out_cg | ss_cold out (dBm) |
|---|---|---|---|---|---|---|
| 0 | 2.53 | 2.32 | 2.07 | 0.47 | -1.00 | -1.24 |
| 1 | 2.67 | 2.52 | 2.25 | 0.57 | -0.79 | -1.04 |
| 2 | 2.72 | 2.63 | 2.35 | 0.57 | -0.69 | -0.96 |
| 3 | 2.77 | 2.72 | 2.43 | 0.56 | -0.61 | -0.88 |
| 4 | 2.80 | 2.81 | 2.51 | 0.55 | -0.53 | -0.82 |
| 5 | 2.83 | 2.89 | 2.58 | 0.54 | -0.47 | -0.75 |
| 6 | 2.85 | 2.96 | 2.64 | 0.52 | -0.40 | -0.70 |
| 7 | 2.87 | 3.03 | 2.70 | 0.51 | -0.34 | -0.64 |

The buffer alone, driven through the core's Thevenin model (buffer_tone bench of the
same CI run), has an IIP3 referred to the LNA input of 11.30 dBm at tt and 9.15 dBm at
ss_cold. At tt the IIP3 rises from code zero to code 7 by 0.3 dB at src, 0.7 dB at
out_cg and 0.6 dB at out.

### Input level

`make levels CORNER=tt` reads the IIP3 at out at -31, -28 and -25 dBm per tone, at the
trimmed codes (5, 7) and at auxiliary code zero.

| Auxiliary code | -31 dBm | -28 dBm | -25 dBm | Spread (dB) |
|---|---|---|---|---|
| 7 | 2.752 | 2.735 | 2.700 | 0.053 |
| 0 | 2.106 | 2.093 | 2.071 | 0.036 |

Both spreads are inside 0.3 dB. The floor margin is 39.4 dB at -31 dBm.

### Tone spacing

`make spacing CORNER=tt` at commit 550ad1f reads the model's IIP3 with tones placed
about 1.6 GHz at the trimmed codes (5, 7), and the transistors at 100 and 400 MHz.

| Spacing (MHz) | 20 | 50 | 100 | 200 | 400 | 800 |
|---|---|---|---|---|---|---|
| model (dBm) | 3.55 | 3.52 | 3.41 | 3.12 | 2.68 | 1.87 |
| transistors, core extracted (dBm) | | | 3.63 | | 2.29 | |

The datasheet sets this beside the trend that the reference paper reports.

### Noise and sizing at ss_hot

`make noise CORNER=ss_hot` trims to gain code 13 and auxiliary code 7 and reads
NF = 5.79 dB at 1.5 GHz. The contributions to the output noise are:

| Source | Share (%) |
|---|---|
| Mmain | 29.4 |
| 50 ohm source | 26.4 |
| RL (both legs) | 24.3 |
| buffer follower | 10.8 |
| buffer supply pfet | 2.8 |
| Mcas | 1.6 |
| Lin's resistance | 1.6 |
| Maux | 1.1 |
| Lpk's resistance | 1.0 |
| buffer sink | 0.5 |
| every other device | under 0.2 each |

The same run records Mmain at the trimmed codes with gm + gmb = 31.6 mS at 3.24 mA, so
k = (gm + gmb)/Id = 9.74 S/A and x = (gm + gmb) Rs = 1.58. The drop from vdd to out_cg
at gain code 15 is D = 0.61 V.

## Layout

![lna_core](doc/lna_core.png)

`layout/lna_core.tcl` draws the core in Magic from the kit's device generators. Mmain,
Maux and the auxiliary diode share one interdigitated, common-centroid row of
3.5 um x 0.15 um fingers with dummies at both ends, the gain DAC units form a
common-centroid array, and guard rings surround the pair and the DACs. Every port is
labelled on metal. `make layout` writes the GDS and the C-only extraction to `build/`,
and neither is committed. `layout/render.py` draws the picture above from the GDS.

## Model

`model/lna.va` is a small-signal Verilog-A model of the LNA about its operating point at
one pair of codes, with ports rf_in and out at 0 V DC. It compiles with `openvaf
model/lna.va` and loads in ngspice with `pre_osdi lna.osdi`, placed as `nlna rf_in out
lnamodel` under a `.model lnamodel noolin_lna` card. The model bench prints the card's
parameters (`model_g1`, `model_k3` and the rest) at each corner for the codes the trim
picks there, and `python3 -m noolin_lna.model --corner tt --extracted` prints them
outside signoff after `make layout`. The datasheet gives the equations, the block
simulation behind each parameter and the values at each corner.

## Open items

One binding row is missed with the core extracted: the IIP3 improvement of the mismatch
run, worst 0.53 dB against 3 dB. The chain record shows why. The trim sets the pair's
current density at each corner, and at the density that 12 dB of gain needs the pair
is already close to its own linear point, so the auxiliary device moves the pair's
IIP3 by under 1 dB at ss_cold. The buffer and the cascode and x node then add their
own IM3 at about 11 dBm each referred to the input. Six attempts and the analysis are
in `doc/attempts`.

Several budgets of "noolin-cg-lna architecture" are also missed, though no limit of the
specification is: NF at ss_hot is 5.79 dB against the 5.5 dB budget, IIP3 at the trimmed
code is -0.64 dBm at ss_cold against 0 dBm, the auxiliary code is 7 at every corner and
not between 2 and 5, the buffer reaches 11.3 dBm against 20 dBm and its loop gain at 2
GHz 4.7 against about 15, and the pair's swing at ss_cold is 0.6 dB against 4.3 dB. The
crossings at 85 C with high resistance miss the NF limit (`doc/crossings.rst`).
`signoff/pending` lists each open item with its reason.

## Production trim

The trim runs as a tester would (`noolin_lna/bench.py`).

- The sixteen gain codes are swept on AC with the auxiliary code at mid-scale. The codes
  whose S11 stays at or below -8 dB over 0.7 to 2.5 GHz are ranked by their distance
  from 12 dB at 1.5 GHz. Where no code holds S11, the codes are ranked by S11 and
  `s11_hold = 0` is printed.
- With the first code of the ranking fixed, the input inductor's return is opened and
  src is forced over its operating point plus and minus 40 mV in 2 mV steps for each
  auxiliary code. The pair current is fitted to a cubic over plus and minus 36 mV, and
  the IIP3 is predicted from g1, g2, g3 and the input network (`noolin_lna/trim.py`).
  The code with the highest predicted IIP3 is kept.
- S11 is checked again over the band at the chosen pair of codes, because the
  auxiliary device lowers the input resistance. Where it fails, the next gain code of
  the ranking is taken and the auxiliary search repeats (`gain_codes_tried`).
- The figures are then measured at the chosen codes: AC gain and S11 over the band, NF
  at 1.5 GHz from .noise with the source at 290 K and a noiseless load, and a two-tone
  transient at 1.9 and 2.1 GHz and -25 dBm per tone at the trimmed auxiliary code and at
  code zero (`noolin_lna/iip3.py`). The IIP3 reader fails when the stronger IM3 product
  stands less than 20 dB above the floor, the median of the spectrum's other bins.

Every ngspice run of a trim loads the same netlist text, so a mismatch sample keeps its
draw, and codes and relays change through parameters. In the CI run above, with eight
runs sharing the eight cores, a trim took 143 to 193 s at the corners and 130 to 332 s
in the mismatch samples, almost all of it ngspice, and the model bench 181 to 242 s
with its own trim. Alone on the idle machine, `signoff
sim signoff/lna.toml trim --corner tt --samples 0` took 211 s at commit 0037690.

## Use

| Command | What it does |
|---|---|
| `make test` | the Python tests, the layout and its extraction, then `signoff run` on each configuration in `signoff/` |
| `make layout` | lna_core's GDS and its C-only extraction in `build/` |
| `make trim CORNER=tt` | the production trim on the extracted core at one corner, outside signoff |
| `make noise CORNER=ss_hot` | the trim, the noise contributions at 1.5 GHz and Mmain's k, x and drop |
| `make chain CORNER=tt` | the trim, then IIP3 at src, out_cg and out for every auxiliary code |
| `make levels CORNER=tt` | the trim, then IIP3 at -31, -28 and -25 dBm at both auxiliary codes |
| `make spacing CORNER=tt` | the trim and the model's fits, then the model's IIP3 against tone spacing, with the transistors at 100 and 400 MHz |
| `make sim BENCH=function CORNER=tt` | one bench at one corner through signoff |
| `bash .ci/run` | installs the Python packages, runs `make test` and prints `signoff/pending` |

`make trim`, `noise`, `chain`, `levels` and `spacing` need `make layout` first. The crossings of
device and passive corners run with the commands in `doc/crossings.rst`.

The project needs ngspice 45, OpenVAF, Magic 8.3, Netgen 1.5 and KLayout 0.30, the
sky130A kit under `$PDK_ROOT`, Python 3.11 with the packages pinned in
`requirements.txt` (numpy, pytest), and `signoff`, the project's sign-off tool. `signoff
run` judges the benches, the layout's DRC and LVS and the planted faults against the
locked rows in `signoff/lna.limits.toml`, and its last line is its verdict. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `doc/plots.py` needs matplotlib, which CI does not install.

## Documents

- `doc/datasheet.rst`: the macro for its user, with the trim, the results, the model
  and its tone-spacing record.
- `doc/design_review.rst`: the review's findings and what covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/attempts/`: the six recorded attempts at the IIP3 improvement row.
- `doc/crossings.rst`: the once-only runs at the crossings of device, supply,
  temperature and passive corners.

The reference for the common-gate stage and its distortion is H. Zhang, X. Fan and
E. Sanchez-Sinencio, "A Low-Power, Linearized, Ultra-Wideband LNA Design Technique",
IEEE Journal of Solid-State Circuits, 2009 (Sections III and IV).
