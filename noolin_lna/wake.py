import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from noolin_lna.iip3 import as_waveform
from noolin_lna.spice import MeasurementError, read_table

TONE_HZ = 1.5e9
LEAD = 5e-9                 # the tone is on this long before each window is read
BAND_DB = 0.5
SETTLE_V = 0.01
ENTRY_UA = 10.0
PARKED_AHEAD = 10e-9
RESIDUAL = 0.05             # largest RMS misfit of a window, against its tone
MIN_POINTS_PER_PERIOD = 8
CODES = (0, 15)
COLUMNS = ("out", "pd", "window", "supply_ua", "out_cg", "iref", "vgm", "vcas", "vga", "follower_gate")
NODES = COLUMNS[4:]


# TONE IN ONE WINDOW
# Least squares on the simulator's own points, with a slope beside the offset: in the
# first window after pd falls, out still drifts by a few mV as the bias settles. The gain
# also still moves across that window, which leaves a misfit of up to about 2 % there.
def window_tone(t, v, start, stop, frequency=TONE_HZ):
    t, v = as_waveform(t, v)
    inside = (t >= start) & (t <= stop)
    periods = (stop - start) * frequency
    if t[0] > start or t[-1] < stop:
        raise MeasurementError(f"waveform from {t[0]:g} to {t[-1]:g} s does not cover {start:g} to {stop:g} s")
    if periods < 3 or inside.sum() < MIN_POINTS_PER_PERIOD * periods:
        raise MeasurementError(f"window at {start:g} s holds {inside.sum()} points for {periods:.1f} periods")
    phase = 2 * math.pi * frequency * t[inside]
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase), t[inside] - start])
    coefficients, *_ = np.linalg.lstsq(basis, v[inside], rcond=None)
    amplitude = math.hypot(*coefficients[:2])
    misfit = float(np.sqrt(np.mean((v[inside] - basis @ coefficients) ** 2)))
    if not amplitude > 0 or misfit > RESIDUAL * amplitude:
        raise MeasurementError(f"window at {start:g} s: misfit {misfit:.3g} V against a tone of {amplitude:.3g} V")
    return amplitude, misfit / amplitude


# PD EDGES AND TONE WINDOWS
def crossings(t, v, level, rising):
    above = v > level
    index = [i for i in np.flatnonzero(above[1:] != above[:-1]) if above[i + 1] == rising]
    return [t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in index]


# the part of each window that is read, from the gate's own waveform
def windows(t, gate):
    starts = crossings(t, gate, 0.5, True)
    stops = crossings(t, gate, 0.5, False)
    if not starts or len(starts) != len(stops) or any(stop <= start for start, stop in zip(starts, stops)):
        raise MeasurementError("tone windows do not open and close in turn")
    return [(start + LEAD, stop - 1e-9) for start, stop in zip(starts, stops)]


# One entry for each time pd falls: the windows read before pd rises again, each as
# (delay after the edge, dB against the last window, misfit), and the last window's tone,
# which is the settled reference.
def wake_readings(t, out, pd, gate, vdd):
    falls = crossings(t, pd, vdd / 2, False)
    rises = crossings(t, pd, vdd / 2, True)
    if not falls:
        raise MeasurementError("pd never falls")
    spans = windows(t, gate)
    readings = []
    for fall in falls:
        end = min([rise for rise in rises if rise > fall], default=t[-1])
        inside = [span for span in spans if fall < span[0] and span[1] <= end]
        if len(inside) < 2:
            raise MeasurementError(f"fewer than two tone windows after pd falls at {fall:g} s")
        fits = [window_tone(t, out, *span) for span in inside]
        reference = fits[-1][0]
        steps = [(span[0] - fall, 20 * math.log10(amplitude / reference), misfit)
                 for span, (amplitude, misfit) in zip(inside, fits)]
        readings.append({"fall": fall, "steps": steps, "reference": reference, "end": inside[-1][1]})
    return readings


# the earliest window from which every later one lies within the band
def wake_time(steps):
    settled = steps[-1][0]
    for delay, error, _ in reversed(steps):
        if abs(error) > BAND_DB:
            break
        settled = delay
    return settled


# Time after the edge until the node stays within SETTLE_V of its level just before the
# reference window. Points inside tone windows are left out, since out_cg and the
# follower's gate carry the tone.
def settle_time(t, v, gate, reading):
    quiet = (t > reading["fall"]) & (t <= reading["end"]) & (np.abs(gate) < 1e-6)
    if quiet.sum() < 10:
        raise MeasurementError("no tone-free points between pd falling and the reference")
    times, values = t[quiet], v[quiet]
    off = np.flatnonzero(np.abs(values - values[-1]) > SETTLE_V)
    return (0.0 if len(off) == 0 else times[off[-1]] - reading["fall"]), float(values[-1])


def entry_time(t, pd, supply_ua, vdd):
    rises = crossings(t, pd, vdd / 2, True)
    if not rises:
        raise MeasurementError("pd never rises after the active state")
    rise = rises[-1]
    falls = [fall for fall in crossings(t, pd, vdd / 2, False) if fall > rise]
    # read up to 10 ns before the next wake-up, whose edge the current leads
    after = (t > rise) & (t < min(falls, default=t[-1] + 10e-9) - 10e-9)
    over = np.flatnonzero(supply_ua[after] > ENTRY_UA)
    if len(over) == 0:
        raise MeasurementError("the supply current is under the entry level already when pd rises")
    if over[-1] == after.sum() - 1:
        raise MeasurementError(f"the supply current never falls under {ENTRY_UA:g} uA")
    return t[after][over[-1] + 1] - rise


# largest excursion of out from pd falling to the reference, tone windows left out
def excursion(t, out, gate, reading):
    quiet = (t > reading["fall"]) & (t < reading["end"]) & (np.abs(gate) < 1e-6)
    if quiet.sum() < 10:
        raise MeasurementError("no tone-free points after pd falls")
    return float(np.abs(out[quiet]).max())


def read_run(path):
    table = read_table(path)
    if table.shape[1] != 2 * len(COLUMNS):
        raise MeasurementError(f"{path}: expected {' '.join(COLUMNS)}")
    run = {name: table[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    run["t"] = table[:, 0]
    return run


def code_figures(run, code, vdd):
    t = run["t"]
    readings = wake_readings(t, run["out"], run["pd"], run["window"], vdd)
    results, misfits = {}, []
    for number, reading in enumerate(readings, start=1):
        label = f"code{code}" if number == 1 else f"code{code}_again"
        results[f"wake_{label}_us"] = wake_time(reading["steps"]) * 1e6
        for delay, error, misfit in reading["steps"][:-1]:
            results[f"wake_{label}_at_{round(delay * 1e8) * 10}ns_db"] = error
            misfits.append(misfit)
    first = readings[0]
    results[f"wake_code{code}_excursion_mv"] = excursion(t, run["out"], run["window"], first) * 1e3
    for node in NODES:
        settle, level = settle_time(t, run[node], run["window"], first)
        results[f"settle_{node}_code{code}_us"] = settle * 1e6
        results[f"level_{node}_code{code}_v"] = level
        # read ahead of the edge, which couples into the gates through the switches
        results[f"parked_{node}_v"] = float(np.interp(first["fall"] - PARKED_AHEAD, t, run[node]))
    if len(readings) > 1:
        results[f"wake_repeat_code{code}_db"] = abs(20 * math.log10(readings[-1]["reference"] / first["reference"]))
        results[f"entry_code{code}_ns"] = entry_time(t, run["pd"], run["supply_ua"], vdd) * 1e9
    return results, max(misfits)


def worst(results, prefix, suffix):
    values = [value for name, value in results.items() if name.startswith(prefix) and name.endswith(suffix)]
    if not values:
        raise MeasurementError(f"no figure {prefix}*{suffix}")
    return max(values)


def figures(folder, vdd):
    results, misfits = {}, []
    for code in CODES:
        found, misfit = code_figures(read_run(Path(folder) / f"wake_{code}.txt"), code, vdd)
        results.update(found)
        misfits.append(misfit)
    results["wake_us"] = max(results[f"wake_code{code}{again}_us"] for code in CODES for again in ("", "_again")
                             if f"wake_code{code}{again}_us" in results)
    results["wake_repeat_db"] = worst(results, "wake_repeat_code", "_db")
    results["excursion_mv"] = worst(results, "wake_code", "_excursion_mv")
    results["wake_misfit"] = max(misfits)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noolin_lna.wake",
                                     description="Wake-up figures of noolin-cg-lna from the wake bench's runs.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    try:
        if args.folder is None or args.vdd is None:
            raise MeasurementError("need --folder and --vdd, or SIGNOFF_DIR and SIGNOFF_VDD")
        results = figures(args.folder, float(args.vdd))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
