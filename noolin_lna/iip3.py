import argparse
import sys

import numpy as np

from noolin_lna.spice import MeasurementError, read_table

UNIFORM_TOLERANCE = 1e-6
CYCLE_TOLERANCE = 1e-6
FLOOR_MARGIN_DB = 20.0


def read_waveform(path):
    table = read_table(path)
    if table.shape[1] < 2:
        raise MeasurementError(f"{path}: need a time and a value column")
    return table[:, 0], table[:, 1]


# A periodic Hann window reads a line on an exact bin at its full amplitude, and spreads it
# only into the two bins beside it. A bias node that is still relaxing after the tones
# start then leaks as 1/k^3 instead of 1/k, which a rectangular window let set the floor.
def hann(count):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


# complex amplitude of each bin
def complex_spectrum(v):
    window = hann(len(v))
    return 2.0 * np.fft.rfft(v * window) / window.sum()


def spectrum(v):
    return np.abs(complex_spectrum(v))


# The floor is the median of the bins from the second up to twice the highest product,
# less the tones, the products and the bins beside them. Second-order products and a few
# higher-order ones are left in, so the floor reads high rather than low.
def floor_amplitude(amplitudes, signal_bins):
    top = 2 * max(signal_bins)
    taken = {bin + step for bin in signal_bins for step in (-1, 0, 1)}
    others = [bin for bin in range(2, top + 1) if bin not in taken]
    if top >= len(amplitudes) or len(others) < 8:
        raise MeasurementError(f"window too short to read a floor up to bin {top}")
    return float(np.median(amplitudes[others]))


def as_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasurementError("time and value arrays differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds non-finite samples")
    return t, v


# samples from start up to stop, which must be uniformly spaced
def window_samples(t, v, start, stop):
    t, v = as_waveform(t, v)
    if not all(np.isfinite([start, stop])):
        raise MeasurementError("non-finite window argument")
    if not stop > start:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    slack = 1e-6 * (stop - start)
    inside = (t >= start - slack) & (t < stop - slack)
    window_t = t[inside]
    if len(window_t) < 4:
        raise MeasurementError(f"only {len(window_t)} samples in {start:g} to {stop:g} s")
    steps = np.diff(window_t)
    step = steps.mean()
    if (steps.max() - steps.min()) / step >= UNIFORM_TOLERANCE:
        raise MeasurementError("samples in the window are not uniformly spaced (linearize the transient)")
    return v[inside], step


# the DFT bin of each labelled frequency, which must hold a whole number of its cycles
def whole_bins(frequencies, count, step):
    length = count * step
    bins = {}
    for label, frequency in frequencies.items():
        if not frequency > 0:
            raise MeasurementError(f"{label} = {frequency:g} Hz is not a positive frequency")
        cycles = frequency * length
        whole = round(cycles)
        if whole < 1 or abs(cycles - whole) > CYCLE_TOLERANCE * cycles:
            raise MeasurementError(f"window of {length:g} s holds {cycles:.6f} cycles of "
                                   f"{label} = {frequency:g} Hz, not a whole number")
        if 2 * whole >= count:
            raise MeasurementError(f"{label} = {frequency:g} Hz is not below Nyquist "
                                   f"({0.5 / step:g} Hz)")
        bins[label] = whole
    return bins


def two_tone(t, v, f1, f2, pin_dbm, start, stop, floor_margin_db=FLOOR_MARGIN_DB):
    if not all(np.isfinite([f1, f2, pin_dbm])):
        raise MeasurementError("non-finite tone or power argument")
    window_v, step = window_samples(t, v, start, stop)

    # DFT bins
    tones = {"f1": f1, "f2": f2, "2f1-f2": 2 * f1 - f2, "2f2-f1": 2 * f2 - f1}
    labelled = whole_bins(tones, len(window_v), step)
    bins = set(labelled.values())
    if len(bins) < 4:
        raise MeasurementError("tones and products share a DFT bin")
    if min(abs(a - b) for a in bins for b in bins if a != b) < 2:
        raise MeasurementError("tones and products lie in neighbouring DFT bins")
    lines = spectrum(window_v)
    amplitudes = {label: float(lines[index]) for label, index in labelled.items()}

    # intercept from the weaker fundamental and the stronger product
    fundamental = min(amplitudes["f1"], amplitudes["f2"])
    product = max(amplitudes["2f1-f2"], amplitudes["2f2-f1"])
    if fundamental <= 0 or product <= 0:
        raise MeasurementError("zero amplitude at a tone or product bin")
    p1 = 10 * np.log10(fundamental ** 2 / 2)
    p3 = 10 * np.log10(product ** 2 / 2)

    # resolution: the stronger product must stand clear of the floor
    floor = floor_amplitude(lines, bins)
    margin = 20 * np.log10(product / floor) if floor > 0 else np.inf
    if margin < floor_margin_db:
        raise MeasurementError(f"IM3 product only {margin:.1f} dB above the spectrum's floor "
                               f"({20 * np.log10(floor):.1f} dBV), need {floor_margin_db:g} dB")
    return {
        "iip3_dbm": float(pin_dbm + (p1 - p3) / 2),
        "p1_dbm": float(p1),
        "p3_dbm": float(p3),
        "amp_f1": float(amplitudes["f1"]),
        "amp_f2": float(amplitudes["f2"]),
        "amp_2f1_f2": float(amplitudes["2f1-f2"]),
        "amp_2f2_f1": float(amplitudes["2f2-f1"]),
        "floor_dbv": float(20 * np.log10(floor)) if floor > 0 else -np.inf,
        "floor_margin_db": float(margin),
    }


# Complex amplitudes at whole-cycle frequencies of one window, with the floor margin of the
# weakest of them. The Hann window keeps each line's phase on its own bin.
def phasors(t, v, frequencies, start, stop, floor_margin_db=FLOOR_MARGIN_DB):
    window_v, step = window_samples(t, v, start, stop)
    bins = list(whole_bins(dict(enumerate(frequencies)), len(window_v), step).values())
    amplitudes = complex_spectrum(window_v)
    values = [complex(amplitudes[index]) for index in bins]
    floor = floor_amplitude(np.abs(amplitudes), set(bins))
    weakest = min(abs(value) for value in values)
    margin = 20 * np.log10(weakest / floor) if floor > 0 else np.inf
    if margin < floor_margin_db:
        raise MeasurementError(f"weakest line only {margin:.1f} dB above the spectrum's floor, "
                               f"need {floor_margin_db:g} dB")
    return values, float(margin)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noolin_lna.iip3",
                                     description="Two-tone IIP3 from an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--f1", type=float, required=True)
    parser.add_argument("--f2", type=float, required=True)
    parser.add_argument("--pin", type=float, required=True, help="input power per tone, dBm")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        t, v = read_waveform(args.file)
        result = two_tone(t, v, args.f1, args.f2, args.pin, args.start, args.stop)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {result['iip3_dbm']:.4f}")
    print(f"p1_db = {result['p1_dbm']:.4f}")
    print(f"p3_db = {result['p3_dbm']:.4f}")
    print(f"floor_margin_db = {result['floor_margin_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
