import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from noolin_lna.iip3 import as_waveform
from noolin_lna.spice import MeasurementError, read_table

MIN_POINTS_PER_PERIOD = 8
MIN_PERIODS = 3


# Least-squares fit of a cos + b sin + c on the simulator's own time points. Unlike
# linearize, or a trapezoid integral over a non-uniform grid, it does not bias the
# amplitude where the steps are coarse, as long as every point is accurate.
def tone_amplitude(t, v, frequency, start, stop):
    t, v = as_waveform(t, v)
    if not (frequency > 0 and stop > start):
        raise MeasurementError("need a positive frequency and a non-empty window")

    inside = (t >= start) & (t <= stop)
    periods = (stop - start) * frequency
    if periods < MIN_PERIODS:
        raise MeasurementError(f"window holds {periods:.2f} periods, fewer than {MIN_PERIODS}")
    if t[0] > start or t[-1] < stop:
        raise MeasurementError(f"waveform from {t[0]:g} to {t[-1]:g} s does not cover the window")
    if inside.sum() < MIN_POINTS_PER_PERIOD * periods:
        raise MeasurementError(f"{inside.sum()} points for {periods:.1f} periods is too coarse")

    phase = 2 * math.pi * frequency * t[inside]
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    (a, b, _), *_ = np.linalg.lstsq(basis, v[inside], rcond=None)
    return math.hypot(a, b)


def function_figures(path, frequency=1.5e9, start=1.98e-6, stop=2e-6):
    table = read_table(path)
    if table.shape[1] < 4:
        raise MeasurementError(f"{path}: need the output and the source EMF")
    t, out, emf = table[:, 0], table[:, 1], table[:, 3]
    gain = 2 * tone_amplitude(t, out, frequency, start, stop) / tone_amplitude(t, emf, frequency, start, stop)
    return {"gain_db": 20 * math.log10(gain)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noolin_lna.tone",
                                     description="Gain at one tone from a transient of the whole LNA.")
    parser.add_argument("waveform", nargs="?",
                        help="wrdata file of v(out) and v(rf_emf) (default: tone.txt in $SIGNOFF_DIR)")
    parser.add_argument("--frequency", type=float, default=1.5e9)
    parser.add_argument("--start", type=float, default=1.98e-6)
    parser.add_argument("--stop", type=float, default=2e-6)
    args = parser.parse_args(argv)
    try:
        path = args.waveform
        if path is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise MeasurementError("no waveform given and SIGNOFF_DIR is not set")
            path = Path(os.environ["SIGNOFF_DIR"]) / "tone.txt"
        figures = function_figures(path, args.frequency, args.start, args.stop)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
