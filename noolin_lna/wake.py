import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from noolin_lna.spice import MeasurementError, read_table
from noolin_lna.tone import tone_amplitude

TONE_HZ = 1.5e9
LEAD = 5e-9                 # the tone is on this long before each window is read
BAND_DB = 0.5
ENTRY_UA = 10.0
CODES = (0, 15)


# PD EDGES AND TONE WINDOWS
def crossings(t, v, level, rising):
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = [i for i in index if above[i + 1] == rising]
    return [t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in index]


# windows as (start, stop) of the part that is read, from the gate's own waveform
def windows(t, gate):
    starts = crossings(t, gate, 0.5, True)
    stops = crossings(t, gate, 0.5, False)
    if len(starts) != len(stops) or any(stop <= start for start, stop in zip(starts, stops)):
        raise MeasurementError("tone windows do not open and close in turn")
    return [(start + LEAD, stop - 1e-9) for start, stop in zip(starts, stops)]


# One wake-up: the windows after a falling pd edge and before the next rising one. The
# last of them is the settled reference. Returns the time of each window after the edge
# and its amplitude against the reference in dB.
def wake_readings(t, out, pd, gate, vdd):
    falls = crossings(t, pd, vdd / 2, False)
    rises = crossings(t, pd, vdd / 2, True)
    if not falls:
        raise MeasurementError("pd never falls")
    readings = []
    spans = windows(t, gate)
    for fall in falls:
        end = min([rise for rise in rises if rise > fall], default=t[-1])
        inside = [span for span in spans if fall < span[0] and span[1] <= end]
        if len(inside) < 2:
            raise MeasurementError(f"fewer than two tone windows after pd falls at {fall:g} s")
        amplitudes = [tone_amplitude(t, out, TONE_HZ, *span) for span in inside]
        reference = amplitudes[-1]
        if not reference > 0:
            raise MeasurementError("no tone at the settled reference")
        readings.append([(span[0] - fall, 20 * math.log10(amplitude / reference))
                         for span, amplitude in zip(inside, amplitudes)] + [(None, reference)])
    return readings


# the earliest window time from which every later window lies within the band
def wake_time(reading):
    steps = reading[:-1]
    settled = steps[-1][0]
    for delay, error in reversed(steps):
        if abs(error) > BAND_DB:
            break
        settled = delay
    return settled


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


# largest excursion of out between pd falling and the reference window, tone windows left out
def excursion(t, out, pd, gate, vdd):
    fall = crossings(t, pd, vdd / 2, False)[0]
    spans = windows(t, gate)
    reference_end = [span for span in spans if span[0] > fall][-1][1]
    quiet = (t > fall) & (t < reference_end) & (gate < 1e-6)
    if quiet.sum() < 10:
        raise MeasurementError("no tone-free points after pd falls")
    return float(np.abs(out[quiet]).max())


def read_run(path):
    table = read_table(path)
    if table.shape[1] != 10:
        raise MeasurementError(f"{path}: expected out, pd, window, supply_ua and out_cg")
    return {name: table[:, 2 * index + 1]
            for index, name in enumerate(("out", "pd", "window", "supply_ua", "out_cg"))} | {"t": table[:, 0]}


def figures(folder, vdd):
    results = {}
    for code in CODES:
        run = read_run(Path(folder) / f"wake_{code}.txt")
        readings = wake_readings(run["t"], run["out"], run["pd"], run["window"], vdd)
        for number, reading in enumerate(readings, start=1):
            label = f"code{code}" if number == 1 else f"code{code}_again"
            results[f"wake_{label}_us"] = wake_time(reading) * 1e6
            for delay, error in reading[:-1]:
                results[f"wake_{label}_at_{round(delay * 1e8) * 10}ns_db"] = error
        results[f"wake_code{code}_excursion_mv"] = excursion(run["t"], run["out"], run["pd"], run["window"], vdd) * 1e3
        if len(readings) > 1:
            results[f"wake_repeat_code{code}_db"] = abs(20 * math.log10(readings[-1][-1][1] / readings[0][-1][1]))
            results[f"entry_code{code}_ns"] = entry_time(run["t"], run["pd"], run["supply_ua"], vdd) * 1e9
    repeats = [value for name, value in results.items() if name.startswith("wake_repeat_code")]
    if not repeats:
        raise MeasurementError("no run powers down twice")
    results["wake_us"] = max(value for name, value in results.items()
                             if name.startswith("wake_code") and name.endswith("_us") and "_at_" not in name)
    results["wake_repeat_db"] = max(repeats)
    results["excursion_mv"] = max(value for name, value in results.items() if name.endswith("_excursion_mv"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noolin_lna.wake",
                                     description="Wake-up time of noolin-cg-lna from the wake bench's runs.")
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
