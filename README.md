# noolin-cg-lna

noolin-cg-lna is a trimmed wideband common-gate LNA hard macro for the multi-band
receiver of an IoT radio SoC, on SKY130 (sky130A). It covers 0.7 to 2.5 GHz from a
50 ohm source into a mixer-like load of 1 kohm in parallel with 250 fF. An auxiliary
nfet beside the input device, biased in weak or moderate inversion, cancels part of the
input device's third-order transconductance (derivative superposition). A 4-bit gain
code trims the input device's current and a 3-bit auxiliary code the auxiliary gate
bias, both chosen by a Python production trim. A power-down pin stops every branch and
wakes the LNA within 0.5 us.

```
 lna_macro, 324 x 344 um
 +-----------------------------------------------------+-----------------------------------+
 | lna_core                                            | lna_buffer                        |
 pk ---- RL ---- out_cg ------------------------------------ Cc -- follower -- Cout ------- out
 |                 |                                   |   (super source follower: supply  |
 |   vcas ---- Mcas                                    |    pfet on the drain, sink driven |
 |                 | x                                 |    from the drain through a shift)|
 |   vgm -- Mmain || Maux -- vga                       |                                   |
 |                 |                                   |                                   |
 src --------------+                                   |                                   |
 rf_in -- Cin -----+                                   |                                   |
 |                                                     |                                   |
 |   lna_main_bias, lna_aux_bias, lna_cas_bias, DACs ---- ibias_buf, pd                     |
 +--- g3..g0  a2..a0  pd  iref ------------------------+-----------------------------------+
   vdd and vss: metal5 rings around both cells
```

Lin (24 nH, from src to vss) and Lpk (5 nH, from vdd to pk) sit outside the macro, with
a series resistance that gives Q = 8 at 1.6 GHz. The macro holds two drawn cells. The
core (lna_cg and its three bias blocks) is drawn by `layout/lna_core.tcl`, the buffer by
`layout/lna_buffer.tcl`, and `layout/lna_macro.tcl` places both and writes the LEF
abstract. Every row is simulated on the two cells' C-only extractions. A Verilog-A model
(`model/lna.va`), fitted at each corner from block simulations of the two extracted
cells, gives the macro's gain, input match and IIP3 to an SoC's top-level simulation.

## Ports

| Port | Direction | Edge | Use |
|---|---|---|---|
| rf_in | input | west | RF from a 50 ohm source |
| src | inout | west | to Lin, whose other end is on vss |
| pk | inout | west | to Lpk, whose other end is on vdd |
| out | output | east | AC-coupled output into 1 kohm in parallel with 250 fF |
| iref | input | south | 50 uA sunk by the SoC bias generator (compliance down to 0.46 V) |
| g3..g0 | input | south | gain code, CMOS levels, mid-scale 1000 |
| a2..a0 | input | south | auxiliary code, 000 grounds the auxiliary gate, mid-scale 100 |
| pd | input | south | power-down, CMOS levels, 1 stops every branch; 0 in operation |
| vdd, vss | supply | rings | 1.62 to 1.98 V, -40 to 85 C; metal5 rings around the macro |

The pin map with each pin's place and layer, from the LEF, is in the datasheet.
`circuits/lna_macro.v` is the macro's black box for the SoC's netlist.

## Results

Every figure below comes from the CI run `bash .ci/run` in a fresh clone with an empty
HOME on 2026-12-24 at commit e43da8a, which took 13 min 23 s and 81.1 CPU-minutes (user
time) on 8 cores. In it `signoff run signoff/lna.toml` ended SIGNOFF OPEN on the
out-of-reach row only, `signoff run signoff/lna_core.toml` SIGNOFF PASS, and
`signoff/lna_buffer.toml` and `signoff/lna_macro.toml` SIGNOFF OPEN on their LVS rows
only, which stand as tool rows (Layout). Both drawn cells, the core (lna_cg and its
three bias blocks) and the buffer, are simulated from their extracted layouts (C only),
so every figure of the whole LNA is marked "extracted"; the macro's rows come from the
macro's own flat extraction. The trim picks its codes in each run.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_cold_rhigh |
|---|---|---|---|---|---|---|
| gain, least over the band (dB, extracted) | at least 9 | 11.92 | 13.22 | 12.82 | 10.89 | 13.02 |
| S11, greatest over the band (dB, extracted) | at most -8 | -11.41 | -10.36 | -12.95 | -9.39 | -9.96 |
| NF at 1.5 GHz (dB, extracted) | at most 6 | 4.91 | 3.89 | 5.76 | 3.87 | 3.59 |
| IIP3 at the trimmed auxiliary code (dBm, extracted) | at least -5 | 3.62 | 2.65 | 1.69 | 5.00 | 4.55 |
| IIP3 at auxiliary code zero (dBm, extracted) | | 3.11 | 2.32 | 1.72 | 4.45 | 3.92 |
| IIP3 improvement, the linearizer's benefit (dB, extracted) | at least 3 (mismatch row) | **0.51** | **0.33** | **-0.03** | **0.55** | **0.64** |
| IM3 over the spectrum's floor (dB, extracted) | at least 20 | 44.7 | 43.6 | 42.1 | 46.1 | 44.2 |
| gain at 1.5 GHz at code 8, before trim (dB, extracted) | | 12.74 | 13.83 | 13.49 | 11.62 | 13.43 |
| gain at 1.5 GHz at the trimmed code (dB, extracted) | | 12.54 | 13.65 | 13.32 | 11.77 | 13.26 |
| gain code, auxiliary code | | 0, 7 | 0, 7 | 0, 3 | 15, 7 | 0, 7 |
| saturation margin at the two-tone trough (mV, extracted) | at least 0 | 253 | 167 | 93 | 246 | 267 |
| function gain from a supply ramp, mid-scale codes (dB, extracted) | at least 6 (9 at tt) | 12.74 | 13.83 | 13.50 | 11.62 | 13.44 |
| power, mid-scale codes (mW, extracted) | at most 15 | 12.74 | | | | |
| least two-port mu, 0.1 to 50 GHz (extracted) | at least 1 | 1.0117 | 1.0124 | 1.0145 | 1.0088 | 1.0124 |
| buffer loop phase margin (degrees, extracted) | at least 45 | 60.4 | 56.5 | 56.8 | 67.9 | 66.4 |
| buffer loop gain at 2 GHz (extracted) | | 3.72 | 3.70 | 3.42 | 4.16 | 4.38 |
| buffer alone, IIP3 referred to the input (dBm, extracted) | | 9.63 | 7.68 | 6.70 | 12.54 | 13.17 |
| buffer saturation margin, buffer alone (mV, extracted) | at least 0 | 268 | 167 | 95 | 257 | 306 |
| model IIP3 at 1.9 and 2.1 GHz (dBm, model) | | 4.29 | 3.49 | 2.36 | 5.41 | 5.27 |
| transistors' IIP3 in the same run (dBm, extracted) | | 3.62 | 2.65 | 1.69 | 5.00 | 4.55 |
| model error (dB) | at most 1.5 | 0.67 | 0.84 | 0.67 | 0.41 | 0.71 |
| Maux at auxiliary code 7, larger of gain codes 0 and 15 (uA, extracted) | at most 100 | 80.5 | 69.1 | 91.8 | 54.8 | 77.3 |
| buffer gain at 0.7, 1.5, 2.5 GHz, in the LNA's buffer bench (dB, extracted) | | -0.81, -0.72, -0.55 | -0.64, -0.54, -0.33 | -0.67, -0.55, -0.30 | -1.05, -1.01, -0.92 | -0.99, -0.96, -0.88 |
| power-down current, 2 us after pd rises (uA, extracted) | at most 1 at tt | 0.076 | | | | |
| power-down current at 85 C (uA, extracted) | at most 10 | 0.62 | 0.11 | 0.11 | 6.05 | 5.85 |
| wake-up, tone within 0.5 dB, gain codes 0 and 15 (us, extracted) | at most 1 | 0.50 | 0.50 | 0.50 | 0.50 | 0.50 |
| settled gain, second wake-up against the first (dB, extracted) | at most 0.1 at tt | 0.0005 | | | | |
| power-down entry, supply under 10 uA (ns, extracted) | | 134 | 111 | 104 | 134 | 178 |
| excursion at out during wake-up (mV, extracted) | | 256 | 252 | 235 | 273 | 243 |
| lna_core alone: S11 at 1.5 GHz, mid-scale codes (dB, core extracted) | at most -8 | -12.58 | -11.23 | -13.85 | -11.59 | -10.74 |
| lna_buffer alone: gain at 1.5 GHz into the load (dB, buffer extracted) | at least -1.5 | -0.74 | -0.56 | -0.58 | -1.01 | -0.96 |
| lna_macro: gain at 1.5 GHz, mid-scale codes (dB, macro extracted) | at least 9 | 12.71 | 13.78 | 13.43 | 11.60 | 13.41 |
| lna_macro: S11 at 1.5 GHz, mid-scale codes (dB, macro extracted) | at most -8 | -12.57 | -11.22 | -13.83 | -11.58 | -10.71 |

| Cell | Area (um2) | Limit |
|---|---|---|
| lna_core | 65,022 | |
| lna_buffer | 27,796 | |
| lna_macro | 111,650 | at most 120,000 (0.12 mm2) |

The 20 fixed-seed mismatch samples at ss_cold (both cells extracted) chose gain code 0
and auxiliary code 7 in every sample. They gave a trimmed gain at 1.5 GHz of 13.44 to
13.73 dB, a least gain over the band of 12.97 to 13.33 dB (met), S11 of -10.99 to
-10.06 dB (met), IIP3 of 2.04 to 3.08 dBm, and an IIP3 improvement of 0.25 to 0.42 dB
(missed, recorded as out of reach). The stretch rows read NF 4.91 dB against 4.5 dB
(missed) and IIP3 3.62 dBm against 0 dBm (met) at tt. lna_core, lna_buffer and lna_macro
have no DRC error; lna_core matches its schematic in LVS, and lna_buffer and lna_macro
match theirs but for the two well junctions that Magic does not extract (Layout).
lna_macro's LEF passes signoff's checks. The four planted faults were caught: the
buffer's supply mirror ratio by the power row (32.8 mW), an Maux finger on Mmain's gate
by LVS of lna_core, the auxiliary diode at half its fingers by the auxiliary current row
(106 to 174 uA over the corners), and the buffer's level-shift reference left on in
power-down by the power-down current row (23.8 uA). Misses are in bold and stand in
`signoff/pending`.

The linearizer's benefit is the improvement row above: 0.33 to 0.64 dB at tt, ss_cold,
ff_cold and ff_cold_rhigh, where the trim keeps auxiliary code 7, and -0.03 dB at
ss_hot, where the output's prediction is flat within 0.06 dB over codes 1 to 7 and peaks
at code 3, and the two-tone there reads under code zero. The seven crossings of "Corner
crossings", run on this design at commit 46c9990 with both cells extracted and every
bench of the whole LNA but the mismatch rows, meet every row, with NF at most 5.96 dB
(ss, 85 C, low R and C) and S11 at most -9.93 dB.

The gain lands more than 1 dB above 12 dB at ss_cold, ss_hot and ff_cold_rhigh, and
0.54 dB above at tt, at gain code 0 in each case. That code is the gain DAC's floor,
which is set by NF at ss_hot with RL at its high corner (see Resistor window). At
ff_cold, where RL is at its low corner, the trim climbs to code 15 and stops 0.23 dB
under 12 dB.

The trim's prediction of the output's IIP3 at each auxiliary code, from the pair's DC
fit at that code and the model's terms fitted at the middle code, and Maux's current, at
the gain code chosen at each corner (`trim.iip3_predicted_code0_dbm` and the rest):

| Corner | | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | predicted IIP3 (dBm) | 3.87 | 4.02 | 4.10 | 4.16 | 4.22 | 4.27 | 4.32 | 4.37 |
| ss_cold | predicted IIP3 (dBm) | 3.23 | 3.35 | 3.40 | 3.45 | 3.48 | 3.52 | 3.54 | 3.57 |
| ss_hot | predicted IIP3 (dBm) | 2.30 | 2.35 | 2.36 | 2.36 | 2.36 | 2.35 | 2.34 | 2.33 |
| ff_cold | predicted IIP3 (dBm) | 4.99 | 5.16 | 5.23 | 5.30 | 5.35 | 5.40 | 5.45 | 5.49 |
| ff_cold_rhigh | predicted IIP3 (dBm) | 4.66 | 4.89 | 4.99 | 5.08 | 5.15 | 5.22 | 5.28 | 5.34 |
| tt | Maux (uA) | 0 | 13.7 | 23.7 | 33.7 | 43.9 | 54.2 | 64.7 | 75.3 |
| ss_cold | Maux (uA) | 0 | 11.6 | 20.2 | 29.0 | 37.8 | 46.9 | 56.2 | 65.8 |
| ss_hot | Maux (uA) | 0 | 16.8 | 29.0 | 41.2 | 53.5 | 66.0 | 78.7 | 91.6 |
| ff_cold | Maux (uA) | 0 | 9.6 | 16.8 | 24.1 | 31.5 | 39.1 | 46.9 | 54.8 |
| ff_cold_rhigh | Maux (uA) | 0 | 12.6 | 21.9 | 31.3 | 40.7 | 50.4 | 60.2 | 70.1 |

At code zero Maux carries under 20 pA. Maux's current at one code spreads by 1.7 times
over the corners. The replica's source resistor is res_high_po standing for Lin's fixed
resistance, so vrep sits above src where RL is high (ss_hot) and below it where RL is
low (ff_cold).

## Resistor window

The trim fixes x/(1 + x) RL, so RL at its corners decides x. With RL high and hot
(ss_hot) the previous design trimmed to x = 0.93 and read NF 6.79 dB, and with RL low
and cold (ff_cold) it climbed to x = 1.79, where S11 read -8.19 dB (both with the core
extracted, the trim with `--noise` at commit a7574a2). Three changes hold both:

- The gain DAC's lowest code is a floor of 120 mirror fingers, about 2.6 mA at ss_hot,
  where x = 1.42 and NF is 5.52 dB at auxiliary code 7. Code 15 adds 30 fingers, which
  keeps the drop across RL at code 15 at ss_hot at 0.73 V. The cascode DAC rises with
  the code as the main current does, so node x stays at 0.44 to 0.60 V (schematic).
- Lin is 24 nH and Cin 20.4 pF (twelve MIM units). S11 holds -8.5 dB up to x near 2.0
  with the auxiliary device at its top code (schematic). The replica's source resistor
  is 966 ohm, 32 times Lin's 30.2 ohm.
- The buffer's level shift now takes its current from vdd, so its current source keeps
  82 mV of margin at ss_hot at the two-tone trough. The buffer's own output noise fell
  by 9 % (buffer alone from a 215 ohm source, schematic).

RL stays at 183 ohm (tt), sized at ff_cold, where the trim stops at code 15 with 10.94
dB over the band. These runs, the trim with `--noise` (`make noise`) at each corner at
commit 3d1e63e, before the power-down devices (not run again on this design), record
Mmain at the trimmed codes:

| Corner | Gain code | Mmain (mA) | k = (gm + gmb)/Id (S/A) | x | D at code 15 (V) | NF (dB) | Trimmed gain (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 2.51 | 12.16 | 1.52 | 0.60 | 4.85 | 12.73 |
| ss_cold | 0 | 2.51 | 13.30 | 1.67 | 0.66 | 3.82 | 13.92 |
| ss_hot | 0 | 2.64 | 10.76 | 1.42 | 0.73 | 5.52 | 13.64 |
| ff_cold | 15 | 2.90 | 12.66 | 1.84 | 0.48 | 3.84 | 11.88 |
| ff_cold_rhigh | 0 | 2.72 | 12.95 | 1.76 | 0.72 | 3.55 | 13.64 |

Those runs picked auxiliary code 7 at every corner. The trim of the CI run picks code 3
at ss_hot, where it reads NF 5.76 dB with both cells extracted.

The contributions to the output noise at 1.5 GHz in the same runs:

| Source | ss_hot (%) | ff_cold (%) | ff_cold_rhigh (%) |
|---|---|---|---|
| Mmain | 33.7 | 24.1 | 25.9 |
| 50 ohm source | 28.1 | 41.3 | 44.2 |
| RL (both legs) | 21.8 | 22.4 | 19.5 |
| buffer follower | 8.7 | 6.4 | 4.9 |
| Mcas | 2.0 | 1.1 | 1.2 |
| buffer supply pfet | 1.9 | 1.6 | 1.2 |
| Maux | 1.7 | 0.7 | 1.0 |
| Lin's resistance | 1.0 | 1.0 | 1.0 |
| Lpk's resistance | 0.7 | 0.9 | 0.6 |
| buffer sink | 0.4 | 0.3 | 0.3 |
| every other device | 0.1 or less each | 0.1 or less each | 0.1 or less each |

The gain at 1.5 GHz at ss_hot against the gain code (CI run, `trim.gain_code0_db` to
`trim.gain_code15_db`) rises steadily from 13.32 dB at code 0 to 13.58 dB at code 15:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | 13.32 | 13.35 | 13.37 | 13.40 | 13.42 | 13.44 | 13.46 | 13.48 | 13.49 | 13.51 | 13.52 | 13.54 | 13.55 | 13.56 | 13.57 | 13.58 |

## Records outside CI

The chain record was made on the extracted core at commit e5d75ec, and the level and
spacing records at commit 1814b94, whose circuits differ from it only in two comments.
Both are older than the power-down devices and the drawn buffer and were not run again on
this design, whose trim picks the same codes (0, 7) at tt; their figures describe the
earlier design, with the buffer from its schematic. Each
`make` target runs the production trim first.

### Linearity chain

`make chain CORNER=tt` and `make chain CORNER=ss_cold` give the IIP3 at src, out_cg and
out for every auxiliary code at the trimmed gain code (0 at both corners), with tones
at 1.9 and 2.1 GHz and -25 dBm each, and beside each reading the trim's prediction from
the pair's fit at that code and the model's terms. The weaker of the two IM3 products
stands 43 to 55 dB above the spectrum's floor in every reading.

| Corner | Auxiliary code | Maux (uA) | src (dBm) | predicted | out_cg (dBm) | predicted | out (dBm) | predicted |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 3.37 | 3.39 | 3.72 | 4.08 | 3.31 | 3.66 |
| tt | 1 | 13.6 | 3.54 | 3.55 | 3.91 | 4.26 | 3.48 | 3.83 |
| tt | 2 | 23.6 | 3.62 | 3.62 | 4.02 | 4.36 | 3.57 | 3.91 |
| tt | 3 | 33.6 | 3.68 | 3.68 | 4.11 | 4.44 | 3.65 | 3.98 |
| tt | 4 | 43.7 | 3.73 | 3.73 | 4.19 | 4.52 | 3.72 | 4.04 |
| tt | 5 | 54.0 | 3.78 | 3.78 | 4.27 | 4.58 | 3.78 | 4.10 |
| tt | 6 | 64.4 | 3.82 | 3.82 | 4.35 | 4.65 | 3.84 | 4.15 |
| tt | 7 | 75.0 | 3.86 | 3.85 | 4.42 | 4.71 | 3.90 | 4.20 |
| ss_cold | 0 | 0 | 2.81 | 2.89 | 3.36 | 3.48 | 2.79 | 2.98 |
| ss_cold | 1 | 11.5 | 3.02 | 3.08 | 3.55 | 3.66 | 2.94 | 3.14 |
| ss_cold | 2 | 20.1 | 3.10 | 3.16 | 3.64 | 3.75 | 3.02 | 3.21 |
| ss_cold | 3 | 28.8 | 3.18 | 3.23 | 3.73 | 3.82 | 3.08 | 3.27 |
| ss_cold | 4 | 37.7 | 3.24 | 3.29 | 3.80 | 3.89 | 3.14 | 3.33 |
| ss_cold | 5 | 46.8 | 3.30 | 3.34 | 3.87 | 3.95 | 3.19 | 3.38 |
| ss_cold | 6 | 56.1 | 3.36 | 3.39 | 3.93 | 4.00 | 3.23 | 3.42 |
| ss_cold | 7 | 65.5 | 3.40 | 3.43 | 3.98 | 4.05 | 3.27 | 3.46 |

The prediction is within 0.08 dB of the two-tone at src and within 0.35 dB at out at
every code, and its swing at out from code 0 to 7 is 0.54 dB at tt and 0.48 dB at
ss_cold against 0.59 and 0.48 dB measured. Both the prediction and the two-tone still
rise at code 7 at both corners. The range is bounded there by the auxiliary current
row, which ss_hot reaches first (91.5 uA at code 7). Scaled copies of the DAC put the
output's peak at 125 to 140 uA at ss_cold, 0.03 dB above its value at 100 uA, and at
350 to 400 uA at tt (schematic, "IIP3 improvement at the resistor window's ss_cold point"). The buffer alone,
driven through the core's Thevenin model (buffer_tone bench of the CI run, buffer
extracted), has an IIP3 referred to the LNA input of 9.63 dBm at tt and 7.68 dBm at
ss_cold.

### Input level

`make levels CORNER=tt` reads the IIP3 at out at -31, -28 and -25 dBm per tone, at the
trimmed codes (0, 7) and at auxiliary code zero.

| Auxiliary code | -31 dBm | -28 dBm | -25 dBm | Spread (dB) |
|---|---|---|---|---|
| 7 | 3.997 | 3.963 | 3.897 | 0.100 |
| 0 | 3.394 | 3.365 | 3.311 | 0.082 |

Both spreads are inside 0.3 dB. The floor margin is 39.0 dB at -31 dBm.

### Tone spacing

`make spacing CORNER=tt` reads the model's IIP3 with tones placed about 1.6 GHz at the
trimmed codes (0, 7), and the transistors at 100 and 400 MHz.

| Spacing (MHz) | 20 | 50 | 100 | 200 | 400 | 800 |
|---|---|---|---|---|---|---|
| model (dBm) | 4.26 | 4.25 | 4.23 | 4.13 | 3.91 | 3.64 |
| transistors, core extracted (dBm) | | | 4.67 | | 3.78 | |

The datasheet sets this beside the trend that the reference paper reports.

### Compression, isolation and pad

`make compression`, `make isolation` and `make pad` ran at the five corners at commit
46c9990, with both drawn cells extracted (C only), and the datasheet's section "Compression,
isolation and pad capacitance" gives their tables. With each level held 1.5 us so that the bias settles, the input 1 dB compression
point at 1.5 GHz is -8.51 dBm at worst (ss_hot) and -6.64 dBm at best (ff_cold). Read
4 to 8 ns after the tone starts it is 0.19 to 0.58 dB lower at four corners and 0.15 dB
higher at ss_hot. S12 with 50 ohm at both ports is -63.0 dB or lower over the band,
greatest at 2.5 GHz. With 150 fF of pad capacitance at rf_in the trim picks the same codes
at every corner, S11 over the band is -9.25 dB at worst (ff_cold, 0.7 GHz) and NF at
1.5 GHz 5.77 dB at worst (ss_hot). At ss_hot the NF is over 6 dB at the band's edges
(6.27 dB at 0.7 GHz without the pad, 6.30 dB at 2.5 GHz with it).

## Power-down

pd high stops every branch. The reference diode's link from drain to gate opens and the
mirror gate line goes to vdd, so every DAC and bias current stops, and the SoC's sink
then holds the iref pin near 0 V. vgm and vga go to vss, vcas goes to vdd with its bias
stack opened, and in the buffer the supply pfet's gate goes to vdd, the level shift's
reference branch and the replica's level resistor open, the sink's gate goes to vss and
the follower's gate and vbias go to vdd. No switch sits in series with a signal-path
device or with RL. lna_main_bias makes pd's complement once for the core, and
lna_buffer, a cell of its own with pd as its only control pin, makes its own.

Each node is parked where its current stops and as close to its operating level as that
allows, so wake-up is a short settling. vcas was first parked at vss, where the
cascode DAC took up to 1.3 us to charge it, and is parked at vdd now (Design failures, "Cascode gate parked at vss").
The tone at out is within 0.39 dB of its settled amplitude 0.5 us after pd falls at
every corner and at both bounding gain codes. `benches/pd_current.sp` carries the
power-down current rows and fault, and `benches/wake.sp` with `noolin_lna/wake.py` the
wake rows. The datasheet gives the settling chain at each corner, the wake-up waveform,
the entry time and the excursion at out.

## Layout

![lna_macro](doc/lna_macro.png)

`layout/lna_core.tcl` and `layout/lna_buffer.tcl` draw the two cells in Magic from the
kit's device generators, and `layout/lna_macro.tcl` places them inside metal5 supply
rings and writes the LEF abstract. The signal runs west to east: rf_in into the Cin
block, src and the pair, Mcas and RL in one signal row, out_cg across a 2.8 um jog into
the buffer's Cc rows, and out on the east edge. The MIM units stand in columns beside
the nets they serve, and the bias rows and DACs lie south of the signal row. Mmain, Maux
and the auxiliary diode share one interdigitated, common-centroid row with dummies at
both ends, the gain DAC units form a common-centroid array, and the buffer's follower and
replica sit in isolated p-wells over deep n-well.

| Cell | Box (um) | Area (um2) |
|---|---|---|
| lna_core | 214.04 x 303.79 | 65,022 (208,368 at commit a430b8b) |
| lna_buffer | 84.82 x 327.71 | 27,796 |
| lna_macro | 324.46 x 344.11 | 111,650, against 120,000 |

The areas are signoff's figures from the CI run that Results names. `make layout` writes
the GDS files, the LEF and the C-only extractions to `build/`, and none is committed.
"Layout of the core and the macro" gives the floorplans, the joining wires and the RF nets' extracted
capacitance against the old core's, and the datasheet the pin map.

Magic's sky130A technology extracts no device for the junction between the buffer's
isolated p-wells and the deep n-well, which the schematic holds as two D elements on the
kit's rs = 0 card. signoff's LVS of lna_buffer and lna_macro therefore stays open on
those two elements, listed in `signoff/pending` with reasons that start with 'tool:'.
`make layout` runs the two checks that stand in: LVS of each cell against its schematic
less the two elements (`layout/lna_buffer_lvs.toml`, `layout/lna_macro_lvs.toml`), and
`layout/wells.py`, which compares the drawn wells with the elements by area and
perimeter. signoff/lna.toml simulates the buffer's matched extraction with the two
elements put back (`layout/junctions.py`), as Design failures tells under "Deep n-well
junction not extracted".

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

One binding row is missed: the IIP3 improvement of the mismatch run, worst 0.25 dB
against 3 dB in the CI run above, with both cells extracted. The lock records it as out
of reach, naming attempts 4 and 6 and the bounds record, so it may stand open at a
release. It was judged again at the ss_cold point that the gain DAC's floor sets
(2.5 mA, 22 uA/um), with the auxiliary code picked for the output, and is out of reach
within this architecture and its rows. The auxiliary device's own g2, acting through the
input network, takes back most of its g3, and the drawn Maux sits in moderate inversion
at the row's currents. A pair dense enough to be cancelled fails NF at ss_hot and still
stops under 3 dB. The runs are in "IIP3 improvement at the resistor window's ss_cold
point", and the six earlier attempts in their own records. The bounds record also gives
the criterion by which the auxiliary device gains anything at src, with a source-driven
probe of the kit's nfet: the drawn Maux reads g3/g2 of 6.6 V^-1 against a threshold of
8.0 V^-1.

Two items stand open on signoff itself: LVS of lna_buffer and of lna_macro, whose two
well junctions Magic's sky130A technology does not extract (Layout). They are listed in
`signoff/pending` with reasons that start with 'tool:', and `make layout` runs the own
checks that stand in. So lna_buffer and lna_macro end SIGNOFF OPEN rather than SIGNOFF
PASS, in CI and at a release, and only SIGNOFF PASS is signed off.

`signoff run --release` ran on each configuration in a clone of commit 0d6478c, next to
the lock, after `make layout`: lna ends SIGNOFF OPEN with only the out-of-reach row open
(lock 2 of 2, spec 20 of 21, faults 3 of 3), lna_core ends SIGNOFF PASS, and lna_buffer
and lna_macro end SIGNOFF FAIL on their LVS alone, because a release bar admits no open
row and the two 'tool:' rows above are open. Their other checks pass (lna_buffer: lock,
pex, spec, DRC; lna_macro: also the LEF).

At ss_hot and at the crossing ff_hot_1v62 the output's prediction peaks inside the
auxiliary range, and the two-tone at the trim's code reads up to 0.03 dB under code zero
(0.01 dB at the crossing), because the prediction's error there is larger than what the
code changes.

Five crossings of the specification's ranges were not run, and at one of them, ss at
1.98 V and 85 C with high R and C, the aux_current row fails ("Corner crossings"). Both
are listed in `signoff/pending`.

At ss_hot the NF exceeds 6 dB at the band's edges, 6.27 dB at 0.7 GHz and 6.19 dB at
2.5 GHz (make pad, without the pad), and 6.30 dB at 2.5 GHz with 150 fF of pad
capacitance. The specification sets NF at 1.5 GHz only, where ss_hot reads 5.76 dB, so
no limit is missed, but a receiver that needs 6 dB over the whole band does not get it
at that corner.

Several budgets of "noolin-cg-lna architecture" are also missed, though no limit of the
specification is: the auxiliary code is 7 at tt and ss_cold, bounded by the auxiliary
current row; the buffer reaches 9.6 dBm against 20 dBm (6.7 dBm at ss_hot) and its loop
gain at 2 GHz 3.7 against about 15, both lower on the drawn buffer than on its
schematic; a trim takes 110 to 153 s of CPU in CI against the 45 s planned; and the wake bench
takes up to 74 s of CPU a corner at the cold corners against the design review's 60 s. The
trimmed gain is 1.3 to 1.7 dB above 12 dB at three corners, as the gain DAC's floor
allows. On a slower machine CI misses its 150 CPU-minutes (CI time).

## Production trim

The trim runs as a tester would (`noolin_lna/bench.py`), on a test board that the model
and stability benches share (`noolin_lna/board.py`).

- The sixteen gain codes are swept on AC with the auxiliary code at mid-scale. The codes
  whose S11 stays at or below -8 dB over 0.7 to 2.5 GHz are ranked by their distance
  from 12 dB at 1.5 GHz. Where no code holds S11, the codes are ranked by S11 and
  `s11_hold = 0` is printed.
- With the first code of the ranking fixed, the input inductor's return is opened and
  src is forced over its operating point plus and minus 40 mV for each auxiliary code,
  by a one-second ramp in transient read back on a 2 mV grid. The pair current is
  fitted to a cubic over plus and minus 36 mV.
- At the same gain code and the middle auxiliary code, the model's terms are fitted as
  the model bench fits them: the input network and src capacitance from AC, the load
  from the DC ramp and AC, the cascode's cubic from two tones forced on src, and the
  buffer's gain and second and third-order terms from two tones on the buffer alone
  (`noolin_lna/stages.py`).
- The output's IIP3 is predicted for each auxiliary code from the pair's cubic at that
  code and those terms, carried to third order in phasors through the model's
  equations (`noolin_lna/trim.py`). The code where it peaks is kept, which may leave
  the pair overcompensated against the cascode and the buffer.
- S11 is checked again over the band at the chosen pair of codes, because the
  auxiliary device lowers the input resistance. Where it fails, the next gain code of
  the ranking is taken and the auxiliary search repeats (`gain_codes_tried`).
- The figures are then measured at the chosen codes: AC gain and S11 over the band, NF
  at 1.5 GHz from .noise with the source at 290 K and a noiseless load, and a two-tone
  transient at 1.9 and 2.1 GHz and -25 dBm per tone at the trimmed auxiliary code and at
  code zero (`noolin_lna/iip3.py`). The IIP3 reader fails when the stronger IM3 product
  stands less than 20 dB above the floor, the median of the spectrum's other bins.

Every ngspice run of a trim loads the same netlist text, so a mismatch sample keeps its
draw, and codes, relays and tones change through parameters. A parameter takes effect
only at a reset, which costs about as much as an AC sweep of the board. The codes are
therefore also set on the pin sources with `alter`, and a ramp that follows another in
the same run moves vforce the same way, so the board is reset only where a relay, the
ramp or a tone changes. The pair is swept by a ramp rather than by `dc`, because this
ngspice solves every point of a DC sweep from a cold start, and a cold start of the
board needs about 200 Newton iterations. One sweep at tt took 8711 iterations as a DC
sweep and 813 as a ramp. In one run with both side by
side on the extracted core at tt, the trim took 262 s of CPU with the DC sweep (commit
60672f3) and 128 s with the ramp (commit a7574a2), a ratio of 2.05. The model's terms
add a 14 ns two-tone run on the board. In the CI run at commit b31c283, with signoff's
runs sharing the eight cores, a trim took 141 to 159 s at the corners and 115 to 164 s in
the mismatch samples, and the model bench 158 to 165 s with its own trim.

The trim was later cut to four ngspice runs, without a change in what it measures:

- The codes are set without a reset, and only the first of the eight ramps resets the
  board (40 resets down to 4).
- The model's core terms at the middle auxiliary code are read in the auxiliary sweep's
  run, from its ramp at that code, rather than from a run of their own.
- S11 at the chosen codes is read from the final run's AC sweep, which skips the noise
  and two-tone runs where S11 fails and another gain code remains.
- The ramp takes two time points to each 2 mV grid step rather than ten, which moves
  every predicted IIP3 by under 0.001 dB at ss_hot.
- The two-tone runs step at 5 ps rather than 2.5 ps. At tt, steps of 2 to 6.25 ps read
  the trimmed IIP3 with a spread of 0.02 dB. The cascode's cubic read at 2.5 ps
  stands 0.02 to 0.035 dB away in predicted IIP3 from a 1.25 ps run at tt, ss_cold and
  ss_hot, and at 5 ps within 0.006 dB.

On the extracted core at tt, with both side by side in one run, the trim took 124 s of
CPU at commit 894e020 and 73 s at commit 59ed664, a ratio of 0.59. Both picked codes 0
and 7 and read the same gain, S11 and NF, and IIP3 within 0.01 dB (3.884 and 3.893 dBm).
In the CI run above a trim took 73 to 100 s of CPU at the corners and 71 to 91 s in the
mismatch samples. On the schematic at the five corners the trim picked the same codes as
before. The
trimmed and code-zero IIP3 moved by at most 0.01 dB, every predicted IIP3 by a common
0.03 dB or less, the saturation margin by under 0.1 mV and the floor margin down by 1.4
to 3.4 dB (38.5 dB at least). Gain, S11, NF and Maux's currents were unchanged. In one
run with both side by side on the schematic at tt, the trim took 21.7 s of CPU at commit
428593e and 10.9 s at commit a481f96, a ratio of 1.99.

## Auxiliary current

The aux_current row holds Maux's current to the 0.1 mA that the DAC table allows. A short
command bench reads it (`noolin_lna/aux_current.py`), so the half-diode fault, which
reruns the row at every corner, no longer reruns a trim. On the trim's test board with
pd low and auxiliary code 7, the bench runs a 2 us transient at gain codes 0 and 15 and
sums Maux's fingers at its end, each in magnitude, found by their gate and channel nets
as the trim finds them. The current is read from a transient because a failed operating
point silently becomes a transient one. A reading that still moves by more than 0.05 uA
in the last 0.2 us fails.

In the CI run above, with both cells extracted, the row reads 80.5, 69.1, 91.8, 54.8 and
77.3 uA at tt, ss_cold, ss_hot, ff_cold and ff_cold_rhigh, each at gain code 15, so at
these five corners the auxiliary DAC needs no smaller LSB. At one crossing outside the
lock the row fails (Open items). On the schematic the bench reads, in uA:

| Corner | gain code 0 | gain code 15 | auxiliary diode at half its fingers, codes 0 and 15 |
|---|---|---|---|
| tt | 75.30 | 80.46 | 143.5, 152.7 |
| ss_cold | 65.32 | 68.43 | 130.5, 136.1 |
| ss_hot | 91.42 | 91.43 | 177.7, 178.0 |
| ff_cold | 52.23 | 55.28 | 97.5, 103.2 |
| ff_cold_rhigh | 70.60 | 78.12 | 127.8, 140.6 |

A run takes about 2 s of CPU on the schematic.

## CI time

CI must fit 150 CPU-minutes (user time of `bash .ci/run`) and 30 minutes on 8 cores, so
that a 2-core machine finishes within CI's 120 minutes. The run at commit e43da8a took
81.1 CPU-minutes and 13 min 23 s on 8 cores, against 200 CPU-minutes and 38 minutes at
commit ad20616. The run at commit 561d297, whose gain, NF and aux_current rows are those
of e43da8a, took 181 CPU-minutes and 28 min 52 s on 8 cores of a slower machine, so the
150 CPU-minutes are missed there. On that machine the wake bench alone at tt took 114 s
of CPU against 57.5 s, and the faults 102 s against 48 s in signoff/lna.toml. Each
planted fault reruns its row on a short bench. Side by side in one run on 8 cores, with
each fault's build and bench run alone on a patched copy, the faults took, in wall and
CPU seconds:

| Fault | Row it fails | Commit ad20616 | Commit 3423f3a, buffer from its schematic |
|---|---|---|---|
| buffer_supply_ratio | power (function bench, tt) | 36, 34 | 38, 34 |
| aux_diode_half | aux_current | 202, 832 (model bench, five corners) | 42, 54 (its own bench, five corners) |
| pair_finger | LVS of lna_core (`signoff run --only faults` on a copy of its configuration with this fault alone) | 57, 31 | 59, 33 |
| pd_shift_reference | pd_current (tt) | | 8, 10 |

In the CI run at commit e43da8a the faults took 48 s in signoff/lna.toml and 26 s in
signoff/lna_core.toml. The wake bench took 41 to 51 s of CPU a corner before the buffer
was drawn, and on both drawn cells at commit e43da8a 57.5 s at tt, 58.1 s at ss_hot and
73.0 to 74.2 s at ss_cold, ff_cold and ff_cold_rhigh, over the 60 s that the design
review set (`signoff sim signoff/lna.toml wake --corner C --samples 0` under
`/usr/bin/time`, two or three corners side by side, signoff's own share included).

## Use

| Command | What it does |
|---|---|
| `make test` | the Python tests, the layout and its extraction, then `signoff run` on each configuration in `signoff/` |
| `make layout` | the GDS of lna_core, lna_buffer and lna_macro, the macro's LEF, the C-only extractions and the two own checks of the buffer's well junctions, in `build/` |
| `make trim CORNER=tt` | the production trim on the extracted core and buffer at one corner, outside signoff |
| `make noise CORNER=ss_hot` | the trim, the noise contributions at 1.5 GHz and Mmain's k, x and drop |
| `make chain CORNER=tt` | the trim, then IIP3 at src, out_cg and out for every auxiliary code |
| `make levels CORNER=tt` | the trim, then IIP3 at -31, -28 and -25 dBm at both auxiliary codes |
| `make spacing CORNER=tt` | the trim and the model's fits, then the model's IIP3 against tone spacing, with the transistors at 100 and 400 MHz |
| `make compression CORNER=tt` | the trim, then the input 1 dB compression point at 1.5 GHz |
| `make isolation CORNER=tt` | the trim, then S12 over the band with 50 ohm at both ports |
| `make pad CORNER=ss_hot` | the trim with and without 150 fF at rf_in, then gain, S11 and NF over the band with and without it |
| `make sim BENCH=function CORNER=tt` | one bench at one corner through signoff |
| `bash .ci/run` | installs the Python packages, runs `make test` and prints `signoff/pending` |

`make trim`, `noise`, `chain`, `levels`, `spacing`, `compression`, `isolation` and `pad` need
`make layout` first. The crossings of
device and passive corners run with the commands in "Corner crossings".

The project needs ngspice 45, OpenVAF, Magic 8.3, Netgen 1.5 and KLayout 0.30, the
sky130A kit under `$PDK_ROOT`, Python 3.11 with the packages pinned in
`requirements.txt` (numpy, pytest), and `signoff`, the project's sign-off tool. `signoff
run` judges the benches, the layout's DRC and LVS and the planted faults against the
locked rows in `signoff/lna.limits.toml`, and its last line is its verdict. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `doc/plots.py` needs matplotlib, which CI does not install.

## Documents

- `doc/datasheet.rst`: the macro for its user, with the trim, the results, power-down
  and wake-up, the model and its tone-spacing record.
- `doc/layout.rst`: the floorplans of the core, the buffer and the macro, the joining
  wires and the RF nets' extracted capacitance.
- `doc/design_review.rst`: the review's findings and what covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/attempts/`: the six recorded attempts at the IIP3 improvement row made before
  the resistor window, and its bounds at the resistor window's ss_cold point.
- `doc/crossings.rst`: the once-only runs at the crossings of device, supply,
  temperature and passive corners.

The reference for the common-gate stage and its distortion is H. Zhang, X. Fan and
E. Sanchez-Sinencio, "A Low-Power, Linearized, Ultra-Wideband LNA Design Technique",
IEEE Journal of Solid-State Circuits, 2009 (Sections III and IV).
