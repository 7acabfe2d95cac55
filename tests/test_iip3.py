import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from noolin_lna import iip3
from noolin_lna.iip3 import read_waveform, two_tone
from noolin_lna.spice import MeasurementError, run

F1 = 1.9e9
F2 = 2.1e9
F_LOWER = 2 * F1 - F2
F_UPPER = 2 * F2 - F1
START = 4e-9
STOP = 14e-9
STEP = 5e-12
ROOT = Path(__file__).resolve().parents[1]


def dbm(amplitude, r=50.0):
    return 10 * math.log10(amplitude ** 2 / (2 * r) / 1e-3)


def sample_times(step=STEP, stop=16e-9):
    return np.arange(round(stop / step) + 1) * step


def tones(t, parts):
    return sum(amplitude * np.cos(2 * np.pi * frequency * t + phase)
               for frequency, amplitude, phase in parts)


def write_wrdata(path, t, v):
    # ngspice repeats the scale column before every further vector
    with open(path, "w") as out:
        for time, value in zip(t, v):
            out.write(f" {time:.8e} {value:.8e} {time:.8e} {0.1 * value:.8e} \n")
    return path


# CUBIC
@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
def test_cubic_intercept(tmp_path, f1, f2):
    a1 = 10.0
    a_iip3 = 0.5
    a3 = -4 / 3 * a1 / a_iip3 ** 2  # A_IIP3 = sqrt(4/3 |a1/a3|)
    amplitude = 5e-3
    t = sample_times()
    x = tones(t, [(F1, amplitude, 0.3), (F2, amplitude, 1.1)])
    path = write_wrdata(tmp_path / "cubic.txt", t, a1 * x + a3 * x ** 3)

    result = two_tone(*read_waveform(path), f1, f2, dbm(amplitude), START, STOP)
    assert result["iip3_dbm"] == pytest.approx(dbm(a_iip3), abs=0.1)
    assert result["amp_2f1_f2"] == pytest.approx(0.75 * abs(a3) * amplitude ** 3, rel=1e-3)


# UNEQUAL SIDES
@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
@pytest.mark.parametrize("lower, upper", [(4e-4, 1e-4), (1e-4, 4e-4)])
def test_stronger_product_wins(f1, f2, lower, upper):
    t = sample_times()
    v = tones(t, [(F1, 0.1, 0.0), (F2, 0.1, 0.5), (F_LOWER, lower, 1.0), (F_UPPER, upper, 2.0)])
    result = two_tone(t, v, f1, f2, -25.0, START, STOP)
    expected = -25.0 + (20 * math.log10(0.1) - 20 * math.log10(4e-4)) / 2
    assert result["iip3_dbm"] == pytest.approx(expected, abs=1e-6)

    amplitudes = {F1: result["amp_f1"], F2: result["amp_f2"],
                  2 * f1 - f2: result["amp_2f1_f2"], 2 * f2 - f1: result["amp_2f2_f1"]}
    assert amplitudes[F1] == pytest.approx(0.1, rel=1e-6)
    assert amplitudes[F_LOWER] == pytest.approx(lower, rel=1e-5)
    assert amplitudes[F_UPPER] == pytest.approx(upper, rel=1e-5)


@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
@pytest.mark.parametrize("first, second", [(0.1, 0.05), (0.05, 0.1)])
def test_weaker_fundamental_wins(f1, f2, first, second):
    t = sample_times()
    v = tones(t, [(F1, first, 0.0), (F2, second, 0.5), (F_LOWER, 2e-4, 1.0), (F_UPPER, 2e-4, 2.0)])
    result = two_tone(t, v, f1, f2, -25.0, START, STOP)
    expected = -25.0 + (20 * math.log10(0.05) - 20 * math.log10(2e-4)) / 2
    assert result["iip3_dbm"] == pytest.approx(expected, abs=1e-6)
    assert result["p1_dbm"] == pytest.approx(10 * math.log10(0.05 ** 2 / 2), abs=1e-6)


# FLOOR
# Every bin of the window but the tones, the products and their neighbours carries a line
# of the given amplitude. Their phases step by a quarter turn from bin to bin at the window's
# start, so the Hann window's spread from the two neighbours cancels and each line reads true.
SIGNAL_BINS = {17, 19, 21, 23}


def floor_lines(t, amplitude):
    length = STOP - START
    taken = {bin + step for bin in SIGNAL_BINS for step in (-1, 0, 1)}
    return sum(amplitude * np.cos(2 * np.pi * bin * (t - START) / length + np.pi / 2 * bin)
               for bin in range(1, 60) if bin not in taken)


@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
@pytest.mark.parametrize("below_db, passes", [(10, False), (30, True)])
def test_floor_under_product(f1, f2, below_db, passes):
    a1 = 10.0
    a_iip3 = 0.5
    a3 = -4 / 3 * a1 / a_iip3 ** 2
    amplitude = 5e-3
    t = sample_times()
    x = tones(t, [(F1, amplitude, 0.3), (F2, amplitude, 1.1)])
    product = 0.75 * abs(a3) * amplitude ** 3
    v = a1 * x + a3 * x ** 3 + floor_lines(t, product * 10 ** (-below_db / 20))
    if passes:
        result = two_tone(t, v, f1, f2, dbm(amplitude), START, STOP)
        assert result["iip3_dbm"] == pytest.approx(dbm(a_iip3), abs=0.1)
        assert result["floor_margin_db"] == pytest.approx(below_db, abs=0.1)
    else:
        with pytest.raises(MeasurementError, match="floor"):
            two_tone(t, v, f1, f2, dbm(amplitude), START, STOP)


def test_floor_reads_the_median():
    # a few strong lines among the other bins do not move the median
    t = sample_times()
    v = tones(t, [(F1, 0.1, 0.0), (F2, 0.1, 0.5), (F_LOWER, 1e-3, 1.0), (F_UPPER, 1e-3, 2.0)])
    v = v + floor_lines(t, 1e-6) + tones(t, [(0.2e9, 1e-2, 0.0), (4.0e9, 1e-2, 0.0)])
    result = two_tone(t, v, F1, F2, -25.0, START, STOP)
    assert result["floor_dbv"] == pytest.approx(-120.0, abs=0.1)
    assert result["floor_margin_db"] == pytest.approx(60.0, abs=0.1)


def test_drift_does_not_set_the_floor():
    # an output still relaxing with a 7 ns time constant, as an AC-coupled load does
    t = sample_times()
    v = tones(t, [(F1, 0.1, 0.0), (F2, 0.1, 0.5), (F_LOWER, 1e-4, 1.0), (F_UPPER, 1e-4, 2.0)])
    v = v + 5e-3 * np.exp(-t / 7e-9)
    result = two_tone(t, v, F1, F2, -25.0, START, STOP)
    assert result["iip3_dbm"] == pytest.approx(5.0, abs=0.05)
    assert result["floor_margin_db"] > 30


# WINDOW AND BINS
def test_window_not_whole_periods_fails():
    t = sample_times()
    v = tones(t, [(F1, 0.1, 0.0), (F2, 0.1, 0.0)])
    with pytest.raises(MeasurementError, match="whole number"):
        two_tone(t, v, F1, F2, -25.0, START, 14.05e-9)


def test_product_above_nyquist_fails():
    # 45 samples in 10 ns: the tones sit in bins 19 and 21, the upper product in bin 23 > 22.5
    t = sample_times(step=10e-9 / 45, stop=12e-9)
    v = tones(t, [(F1, 0.1, 0.0), (F2, 0.1, 0.0)])
    with pytest.raises(MeasurementError, match="Nyquist"):
        two_tone(t, v, F1, F2, -25.0, 0.0, 10e-9)


def test_negative_product_fails():
    t = sample_times()
    v = tones(t, [(1e9, 0.1, 0.0), (F2, 0.1, 0.0)])
    with pytest.raises(MeasurementError, match="2f1-f2"):
        two_tone(t, v, 1e9, F2, -25.0, START, STOP)


def test_uneven_samples_fail():
    t = sample_times()
    t[1000] += 1e-13
    v = tones(t, [(F1, 0.1, 0.0), (F2, 0.1, 0.0)])
    with pytest.raises(MeasurementError, match="uniformly"):
        two_tone(t, v, F1, F2, -25.0, START, STOP)


# FILES
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_waveform(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    " 0.0e+00 1.0e-03\n 5.0e-12 garbled\n",
    " 0.0e+00 1.0e-03\n 5.0e-12 1.0e-03 2.0\n",
    " 5.0e-12 1.0e-03\n 5.0e-12 2.0e-03\n",
    " 0.0e+00\n 5.0e-12\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_waveform(path)


# COMMAND LINE
def command(*args):
    return subprocess.run([sys.executable, "-m", "noolin_lna.iip3", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path):
    t = sample_times()
    v = tones(t, [(F1, 0.1, 0.0), (F2, 0.1, 0.5), (F_LOWER, 1e-4, 1.0), (F_UPPER, 1e-4, 2.0)])
    path = write_wrdata(tmp_path / "tones.txt", t, v)
    done = command(path, "--f1", F1, "--f2", F2, "--pin", -25, "--start", START, "--stop", STOP)
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.splitlines()[0].removeprefix("iip3_dbm = "))
    assert value == pytest.approx(5.0, abs=1e-3)

    done = command(tmp_path / "absent.txt", "--f1", F1, "--f2", F2, "--pin", -25,
                   "--start", START, "--stop", STOP)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")


# NGSPICE
def test_ngspice_cubic(tmp_path):
    amplitude = 5e-3
    deck = "\n".join([
        "two-tone cubic",
        f"v1 a 0 sin(0 {amplitude} {F1})",
        f"v2 in a sin(0 {amplitude} {F2})",
        "b1 out 0 v = 10*v(in) - 53.3333333*v(in)*v(in)*v(in)",
        "r1 out 0 1k",
        ".control",
        "set num_threads=1",
        f"tran {STEP} 14n 0 {STEP}",
        "linearize",
        "wrdata cubic.txt v(out) v(in)",
        ".endc",
        ".end",
        "",
    ])
    run(deck, tmp_path, "cubic", timeout_s=60)
    t, v = read_waveform(tmp_path / "cubic.txt")
    result = two_tone(t, v, F1, F2, dbm(amplitude), START, STOP)
    assert result["iip3_dbm"] == pytest.approx(dbm(0.5), abs=0.1)


# PHASORS
def test_phasors_return_amplitude_and_phase():
    t = np.arange(4000) * 2.5e-12
    v = 0.1 * np.cos(2 * np.pi * 1.9e9 * t + 0.4) + 1e-4 * np.cos(2 * np.pi * 1.7e9 * t - 1.1)
    (first, product), margin = iip3.phasors(t, v, (1.9e9, 1.7e9), 0.0, 10e-9)
    assert abs(first) == pytest.approx(0.1, rel=1e-6)
    assert np.angle(first) == pytest.approx(0.4, abs=1e-6)
    assert np.angle(product) == pytest.approx(-1.1, abs=1e-4)
    assert margin > 20


def test_phasors_fail_near_the_floor():
    t = np.arange(4000) * 2.5e-12
    noise = np.random.default_rng(7).normal(0, 1e-4, t.size)
    v = 0.1 * np.cos(2 * np.pi * 1.9e9 * t) + 1e-5 * np.cos(2 * np.pi * 1.7e9 * t) + noise
    with pytest.raises(MeasurementError, match="floor"):
        iip3.phasors(t, v, (1.9e9, 1.7e9), 0.0, 10e-9)
