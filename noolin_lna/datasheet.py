import csv
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from noolin_lna import bench, board, iip3, spice
from noolin_lna.spice import MeasurementError

FREQUENCY = 1.5e9
SMALL_DBM = -30.0
COARSE_DBM = (-15.0, -12.0, -9.0, -6.0, -3.0, 0.0)
FINE_STEP_DB = 0.5
DROP_DB = 1.0
WINDOW = 4e-9                       # six periods of 1.5 GHz on the 5 ps grid
AC_AGREEMENT_DB = 0.1
TONE_NODES = ["out", "rf_emf", "out_cg"]
HOLD = 1.5e-6                       # nearly four time constants of the bias feeds
HOLD_STEP = 20e-12
MORE_HOLDS = 2

PAD_FARAD = 150e-15
BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0

REVERSE_PORT = """
* REVERSE PORT
vreverse reverse_emf 0 dc 0 ac 0
rreverse reverse_emf out 50 noisy=0
"""
PAD = f"""
* PAD AND ESD AT RF_IN
cpad rf_in 0 {PAD_FARAD:g}
"""


# TONE READING
# The fundamental is read by the two-tone reader on its own DFT bin over a whole number of
# periods, with its Hann window, so harmonics and a slow bias drift stay off it, and it
# must stand above the spectrum's floor.
def tone_phasor(t, v, frequency, start, stop):
    (value,), _ = iip3.phasors(t, v, (frequency,), start, stop)
    return value


def tone_gain_db(t, out, emf, frequency, start, stop):
    source = abs(tone_phasor(t, emf, frequency, start, stop))
    output = abs(tone_phasor(t, out, frequency, start, stop))
    if not (source > 0 and output > 0):
        raise MeasurementError("zero amplitude at the tone's bin")
    return 20 * math.log10(2 * output / source)


# COMPRESSION POINT
def as_curve(levels, gains):
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or len(levels) < 2:
        raise MeasurementError("need matching level and gain arrays of two points or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise MeasurementError("non-finite level or gain")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("input levels must rise")
    return levels, gains


# Input level where the gain first falls drop_db under the reference, interpolated
# linearly between the two levels that bracket it. Gain expansion below it is allowed.
def compression_point(levels, gains, reference_db, drop_db=DROP_DB):
    levels, gains = as_curve(levels, gains)
    target = reference_db - drop_db
    below = np.flatnonzero(gains <= target)
    if len(below) == 0:
        raise MeasurementError(f"gain stays within {drop_db:g} dB of {reference_db:.3f} dB "
                               f"up to {levels[-1]:g} dBm")
    high = int(below[0])
    if high == 0:
        raise MeasurementError(f"gain is already {drop_db:g} dB down at {levels[0]:g} dBm")
    low = high - 1
    share = (gains[low] - target) / (gains[low] - gains[high])
    return float(levels[low] + share * (levels[high] - levels[low])), (float(levels[low]), float(levels[high]))


# The same crossing from a parabola through the three levels nearest it, as a check
# that the level step resolves the curve.
def compression_point_quadratic(levels, gains, reference_db, drop_db=DROP_DB):
    levels, gains = as_curve(levels, gains)
    if len(levels) < 3:
        raise MeasurementError("need three levels for the parabola")
    linear, _ = compression_point(levels, gains, reference_db, drop_db)
    nearest = np.sort(np.argsort(np.abs(levels - linear))[:3])
    a, b, c = np.polyfit(levels[nearest], gains[nearest] - (reference_db - drop_db), 2)
    roots = [root.real for root in np.roots([a, b, c]) if abs(root.imag) < 1e-9] if a else [-c / b]
    inside = [root for root in roots if levels[nearest[0]] <= root <= levels[nearest[-1]]]
    if not inside:
        raise MeasurementError("the parabola does not cross inside its three levels")
    return float(min(inside, key=lambda root: abs(root - linear)))


def fine_levels(bracket, step=FINE_STEP_DB):
    low, high = bracket
    count = int(round((high - low) / step))
    return [low + index * step for index in range(1, count)]


# BAND READINGS
def worst(frequency, values, largest=True):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape or values.ndim != 1 or len(values) == 0:
        raise MeasurementError("need matching frequency and value arrays")
    index = int(np.argmax(values) if largest else np.argmin(values))
    return float(values[index]), float(frequency[index])


def at_frequency(frequency, values, target=FREQUENCY):
    at = np.flatnonzero(np.isclose(np.asarray(frequency, dtype=float), target, rtol=1e-9))
    if len(at) != 1:
        raise MeasurementError(f"{target:g} Hz is not on the sweep's grid")
    return float(np.asarray(values, dtype=float)[at[0]])


# The input-referred noise is a density of the source's EMF, so the noise factor is its
# square over the 50 ohm source's own 4kTR at 290 K.
def noise_figure_db(input_noise):
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise <= 0):
        raise MeasurementError("input-referred noise is not positive")
    return 10 * np.log10(input_noise ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM))


def read_band(folder, name):
    table = spice.read_table(Path(folder) / name)
    if table.shape[1] % 2 or len(table) != bench.BAND[2]:
        raise MeasurementError(f"{name}: expected {bench.BAND[2]} rows of frequency and value pairs")
    return table[:, 0], [table[:, index] for index in range(1, table.shape[1], 2)]


# COMPRESSION RUNS
# Both board tones are put on 1.5 GHz at half the EMF each, which gives one tone of the
# full EMF without a change to the board's text.
def compression_control(gain_code, aux_code, levels, labels):
    runs = [(label, aux_code, level - 20 * math.log10(2)) for label, level in zip(labels, levels)]
    return bench.tone_control(gain_code, runs, TONE_NODES, tones=(FREQUENCY, FREQUENCY), window=WINDOW)


def level_gains(folder, labels):
    gains, cg_gains, out_mv = [], [], []
    start, stop = board.SETTLE, board.SETTLE + WINDOW
    for label in labels:
        table = spice.read_table(Path(folder) / f"tone_{label}.txt")
        if table.shape[1] != 2 * len(TONE_NODES):
            raise MeasurementError(f"tone_{label}.txt has {table.shape[1]} columns")
        t, out, emf, out_cg = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
        gains.append(tone_gain_db(t, out, emf, FREQUENCY, start, stop))
        cg_gains.append(tone_gain_db(t, out_cg, emf, FREQUENCY, start, stop))
        out_mv.append(1e3 * abs(tone_phasor(t, out, FREQUENCY, start, stop)))
    return gains, cg_gains, out_mv


def record_compression(folder, corner):
    folder = Path(folder)
    figures, text, _ = bench.trim_and_text(folder, corner)
    gain_code, aux_code = figures["gain_code"], figures["aux_code"]

    # small signal on AC and in transient, then the coarse levels
    levels = [SMALL_DBM, *COARSE_DBM]
    labels = [f"level{index}" for index in range(len(levels))]
    control = board.code_control(gain_code, aux_code)
    control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "let ac_gain = db(2*v(out))",
                'echo "ac_gain_db = $&ac_gain"', "destroy all"]
    control += compression_control(gain_code, aux_code, levels, labels)
    result = spice.run(board.deck(text, "\n".join(control)), folder, "compression_coarse")
    ac_gain = board.measure(result, "ac_gain_db")
    gains, cg_gains, out_mv = level_gains(folder, labels)
    reference, cg_reference = gains[0], cg_gains[0]
    _, bracket = compression_point(levels, gains, reference)

    # fine levels inside the bracket
    fine = fine_levels(bracket)
    fine_labels = [f"fine{index}" for index in range(len(fine))]
    control = compression_control(gain_code, aux_code, fine, fine_labels)
    spice.run(board.deck(text, "\n".join(control)), folder, "compression_fine")
    fine_gains, fine_cg, fine_mv = level_gains(folder, fine_labels)
    rows = sorted(zip(levels + fine, gains + fine_gains, cg_gains + fine_cg, out_mv + fine_mv))
    levels, gains = [row[0] for row in rows], [row[1] for row in rows]
    p1db, bracket = compression_point(levels, gains, reference)
    quadratic = compression_point_quadratic(levels, gains, reference)
    if abs(reference - ac_gain) > AC_AGREEMENT_DB:
        raise MeasurementError(f"transient gain {reference:.3f} dB at {SMALL_DBM:g} dBm against "
                               f"{ac_gain:.3f} dB on AC, over {AC_AGREEMENT_DB:g} dB apart")

    lines = [f"corner = {corner}", f"gain_code = {gain_code}", f"aux_code = {aux_code}",
             f"ac_gain_db = {ac_gain:.3f}",
             f"small_signal_gain_db = {reference:.3f} (transient at {SMALL_DBM:g} dBm)",
             f"small_signal_against_ac_db = {reference - ac_gain:+.4f}",
             f"input_p1db_dbm = {p1db:.2f} (between {bracket[0]:g} and {bracket[1]:g} dBm)",
             f"input_p1db_parabola_dbm = {quadratic:.2f}",
             f"out_amplitude_at_p1db_mv = {np.interp(p1db, levels, [row[3] for row in rows]):.0f}",
             "pin_dbm  gain_db  compression_db  out_cg_compression_db  out_mv"]
    table = []
    for level, gain, cg_gain, amplitude in rows:
        table.append((level, gain, reference - gain, cg_reference - cg_gain, amplitude))
        lines.append(f"{level:7.1f}  {gain:7.3f}  {reference - gain:14.3f}  "
                     f"{cg_reference - cg_gain:21.3f}  {amplitude:6.1f}")
    write_csv(folder / "compression.csv", ("pin_dbm", "gain_db", "compression_db",
                                           "out_cg_compression_db", "out_mv"), table)
    lines += settled_compression(text, folder, gain_code, aux_code, p1db, reference)
    return lines


# SETTLED COMPRESSION
# Under a large tone the bias feeds behind the bypass and coupling capacitors shift, and
# the gain recovers with a time constant near 0.4 us, so a reading 8 ns into the tone is
# about 0.5 dB pessimistic. Each level near the point is therefore held for HOLD with
# steps of up to HOLD_STEP and read in its last window. The levels start on the 0.5 dB
# grid above the early reading and step out until they bracket the crossing.
def held_gain(text, folder, gain_code, aux_code, level, label):
    control = [f"alterparam {item}" for item in board.code_params(gain_code, aux_code).split()]
    control += [f"alterparam tone={board.tone_emf(level - 20 * math.log10(2)):.6g}", "alterparam acmag=0",
                f"alterparam tone_f1={FREQUENCY:.6g}", f"alterparam tone_f2={FREQUENCY:.6g}", "reset",
                f"save {' '.join(TONE_NODES)}",
                f"tran {board.STEP:.6g} {HOLD:.6g} {HOLD - 2 * WINDOW:.6g} {HOLD_STEP:.6g}",
                "linearize",
                f"wrdata tone_{label}.txt {' '.join(f'v({node})' for node in TONE_NODES)}"]
    spice.run(board.deck(text, "\n".join(control)), folder, f"compression_{label}", timeout_s=1800)
    table = spice.read_table(folder / f"tone_{label}.txt")
    t, out, emf = table[:, 0], table[:, 1], table[:, 3]
    start = round((HOLD - WINDOW) / WINDOW) * WINDOW
    return tone_gain_db(t, out, emf, FREQUENCY, start, start + WINDOW)


def settled_compression(text, folder, gain_code, aux_code, early_p1db, reference):
    low = math.floor(2 * early_p1db) / 2 + FINE_STEP_DB
    held = {}
    for level in (low, low + FINE_STEP_DB):
        held[level] = held_gain(text, folder, gain_code, aux_code, level, f"held{len(held)}")
    for _ in range(MORE_HOLDS):
        levels = sorted(held)
        gains = [held[level] for level in levels]
        if gains[0] > reference - DROP_DB >= gains[-1]:
            break
        level = levels[0] - FINE_STEP_DB if gains[0] <= reference - DROP_DB else levels[-1] + FINE_STEP_DB
        held[level] = held_gain(text, folder, gain_code, aux_code, level, f"held{len(held)}")
    levels = sorted(held)
    settled, bracket = compression_point(levels, [held[level] for level in levels], reference)
    lines = [f"settled_input_p1db_dbm = {settled:.2f} (between {bracket[0]:g} and {bracket[1]:g} dBm, "
             f"each held {HOLD * 1e9:g} ns with steps of up to {HOLD_STEP * 1e12:g} ps)",
             "held_pin_dbm  held_gain_db  compression_db"]
    lines += [f"{level:12.1f}  {held[level]:12.3f}  {reference - held[level]:14.3f}" for level in levels]
    return lines


# ISOLATION
# S12 with 50 ohm at both ports: the specification's load is lifted, out is driven from
# 50 ohm and rf_in is read across the board's own 50 ohm source, so S12 = 2 v(rf_in)/EMF.
def record_isolation(folder, corner):
    folder = Path(folder)
    figures, text, _ = bench.trim_and_text(folder, corner)
    gain_code, aux_code = figures["gain_code"], figures["aux_code"]
    control = board.code_control(gain_code, aux_code)
    control += ["alter @vtone1[acmag] = 0", "alter @vreverse[acmag] = 1",
                "alter rload = 1e15", "alter cload = 0",
                f"ac lin {bench.BAND[2]} {bench.BAND[0]:.6g} {bench.BAND[1]:.6g}",
                "let s12 = db(2*v(rf_in))", "wrdata isolation.txt s12"]
    spice.run(board.deck(text + REVERSE_PORT, "\n".join(control)), folder, "isolation")
    frequency, (s12,) = read_band(folder, "isolation.txt")
    s12_worst, s12_at = worst(frequency, s12)
    lines = [f"corner = {corner}", f"gain_code = {gain_code}", f"aux_code = {aux_code}",
             f"s12_worst_db = {s12_worst:.2f} at {s12_at / 1e9:.2f} GHz",
             f"s12_at_1p5ghz_db = {at_frequency(frequency, s12):.2f}",
             "frequency_ghz  s12_db"]
    lines += [f"{f / 1e9:13.2f}  {value:6.2f}" for f, value in zip(frequency, s12)]
    write_csv(folder / "isolation.csv", ("frequency_ghz", "s12_db"),
              [(f / 1e9, value) for f, value in zip(frequency, s12)])
    return lines


# PAD CAPACITANCE
# One run at the given codes reads gain, S11 and NF over the band with the pad in place,
# then with cpad set to zero. The text must hold the pad. After .noise the integrated plot
# is the current one, so the spectra are read one plot back.
def pad_control(gain_code, aux_code):
    control = board.code_control(gain_code, aux_code)
    for state in ("pad", "bare"):
        if state == "bare":
            control += ["alter cpad = 0"]
        control += [f"ac lin {bench.BAND[2]} {bench.BAND[0]:.6g} {bench.BAND[1]:.6g}",
                    "let gain = db(2*v(out))", "let s11 = db(2*v(rf_in)-1)",
                    f"wrdata band_{state}.txt gain s11", "destroy all",
                    f"noise v(out) vtone1 lin {bench.BAND[2]} {bench.BAND[0]:.6g} {bench.BAND[1]:.6g}",
                    "setplot previous", f"wrdata noise_{state}.txt inoise_spectrum", "destroy all"]
    return control


def pad_cases(folder, text, label, gain_code, aux_code):
    spice.run(board.deck(text, "\n".join(pad_control(gain_code, aux_code))), folder, f"pad_{label}")
    cases = {}
    for state in ("pad", "bare"):
        frequency, (gain, s11) = read_band(folder, f"band_{state}.txt")
        noise_frequency, (noise,) = read_band(folder, f"noise_{state}.txt")
        if not np.allclose(frequency, noise_frequency, rtol=1e-9):
            raise MeasurementError("AC and noise sweeps differ in frequency")
        cases[state] = (frequency, gain, s11, noise_figure_db(noise))
    return cases


def record_pad(folder, corner):
    folder = Path(folder)
    plain_figures, plain_text, _ = bench.trim_and_text(folder / "trim_bare", corner)
    pad_figures, pad_text, _ = bench.trim_and_text(folder / "trim_pad", corner, fixture=PAD)
    runs = [("bare", plain_figures, plain_text + PAD), ("pad", pad_figures, pad_text)]

    lines = [f"corner = {corner}", f"pad = {PAD_FARAD * 1e15:g} fF at rf_in",
             "trimmed  measured  codes  gain_1p5_db  gain_min_db  s11_1p5_db  s11_max_db (GHz)  "
             "nf_1p5_db  nf_max_db (GHz)  s11_hold"]
    table = []
    for label, figures, text in runs:
        codes = (figures["gain_code"], figures["aux_code"])
        cases = pad_cases(folder, text, f"trim_{label}", *codes)
        for state, (frequency, gain, s11, nf) in cases.items():
            s11_max, s11_at = worst(frequency, s11)
            nf_max, nf_at = worst(frequency, nf)
            lines.append(f"{label:7}  {state:8}  {codes[0]:2d},{codes[1]}  "
                         f"{at_frequency(frequency, gain):11.2f}  {worst(frequency, gain, False)[0]:11.2f}  "
                         f"{at_frequency(frequency, s11):10.2f}  {s11_max:6.2f} ({s11_at / 1e9:.2f})  "
                         f"{at_frequency(frequency, nf):9.2f}  {nf_max:5.2f} ({nf_at / 1e9:.2f})  "
                         f"{figures['s11_hold']}")
            table += [(label, state, *codes, f / 1e9, g, s, n)
                      for f, g, s, n in zip(frequency, gain, s11, nf)]

        # the bare case at the plain trim's codes repeats the trim's own figures
        if label == "bare":
            frequency, gain, s11, nf = cases["bare"]
            lines.append(f"check against the trim: s11_max_db {worst(frequency, s11)[0] - figures['s11_max_db']:+.4f}, "
                         f"nf_db {at_frequency(frequency, nf) - figures['nf_db']:+.4f}")
    write_csv(folder / "pad.csv", ("trimmed", "measured", "gain_code", "aux_code", "frequency_ghz",
                                   "gain_db", "s11_db", "nf_db"), table)
    return lines


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.4f}" if isinstance(value, float) else value for value in row])


RECORDS = {"compression": record_compression, "isolation": record_isolation, "pad": record_pad}


def main():
    parser = board.command_line("datasheet figures of noolin-cg-lna at the trimmed codes", "build/datasheet")
    parser.add_argument("record", choices=sorted(RECORDS))
    arguments = parser.parse_args()
    started = time.time()
    try:
        if arguments.extracted:
            board.use_extracted_cells()
        lines = RECORDS[arguments.record](arguments.folder, arguments.corner)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spent = os.times()
    lines += [f"seconds = {time.time() - started:.3g}",
              f"cpu_seconds = {spent.user + spent.system + spent.children_user + spent.children_system:.3g}"]
    print("\n".join(lines))
    (Path(arguments.folder) / f"{arguments.record}_record.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
