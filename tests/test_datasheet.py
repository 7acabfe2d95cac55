import math

import numpy as np
import pytest

from noolin_lna import bench, datasheet
from noolin_lna.datasheet import (compression_point, compression_point_quadratic, fine_levels,
                                  noise_figure_db, tone_gain_db)
from noolin_lna.spice import MeasurementError

F = datasheet.FREQUENCY
STEP = 5e-12
START = 4e-9
STOP = 8e-9
A1 = 4.0
A3 = -30.0


def sample_times(stop=9e-9):
    return np.arange(round(stop / STEP) + 1) * STEP


def emf_amplitude(pin_dbm):
    return math.sqrt(8 * 50 * 10 ** (pin_dbm / 10) * 1e-3)


def cubic_output(t, pin_dbm):
    # a cubic behind a matched input, which sees half the EMF, with a slow drift at out
    emf = emf_amplitude(pin_dbm) * np.sin(2 * np.pi * F * t + 0.4)
    x = emf / 2
    return emf, A1 * x + A3 * x ** 3 + 0.01 * np.exp(-t / 3e-9)


def cubic_p1db_dbm():
    # single-tone gain a1 + 3/4 a3 A^2 of the half EMF A
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * A1 / abs(A3))
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)


# TONE READING
def test_gain_of_a_linear_stage():
    t = sample_times()
    emf = 0.02 * np.sin(2 * np.pi * F * t)
    out = 0.045 * np.sin(2 * np.pi * F * t + 1.3) + 0.01 * np.sin(2 * np.pi * 2 * F * t) + 0.3
    assert tone_gain_db(t, out, emf, F, START, STOP) == pytest.approx(20 * math.log10(4.5), abs=1e-6)


def test_drift_stays_off_the_tone():
    t = sample_times()
    emf, out = cubic_output(t, -40.0)
    assert tone_gain_db(t, out, emf, F, START, STOP) == pytest.approx(20 * math.log10(A1), abs=0.005)


def test_window_of_no_whole_periods():
    t = sample_times()
    emf = np.sin(2 * np.pi * F * t)
    with pytest.raises(MeasurementError, match="whole number"):
        tone_gain_db(t, emf, emf, F, START, START + 2.5e-9)


def test_silent_output():
    t = sample_times()
    with pytest.raises(MeasurementError, match="zero amplitude"):
        tone_gain_db(t, np.zeros_like(t), np.sin(2 * np.pi * F * t), F, START, STOP)


# COMPRESSION POINT
def test_cubic_compression_from_waveforms():
    t = sample_times()
    coarse = [-40.0, -20.0, -15.0, -12.0, -9.0, -6.0, -3.0]
    gains = [tone_gain_db(t, *cubic_output(t, level)[::-1], F, START, STOP) for level in coarse]
    reference = gains[0]
    _, bracket = compression_point(coarse, gains, reference)
    fine = fine_levels(bracket)
    levels = sorted(coarse + fine)
    gains = [tone_gain_db(t, *cubic_output(t, level)[::-1], F, START, STOP) for level in levels]
    p1db, _ = compression_point(levels, gains, reference)
    assert p1db == pytest.approx(cubic_p1db_dbm(), abs=0.02)
    assert compression_point_quadratic(levels, gains, reference) == pytest.approx(cubic_p1db_dbm(), abs=0.02)


def test_interpolation_between_two_levels():
    p1db, bracket = compression_point([-30, -10, -8, -6], [12.0, 11.8, 11.4, 10.0], 12.0)
    assert bracket == (-8.0, -6.0)
    assert p1db == pytest.approx(-8 + 2 * 0.4 / 1.4)


def test_expansion_before_compression():
    p1db, _ = compression_point([-30, -20, -10, -5], [12.0, 12.3, 11.5, 10.5], 12.0)
    assert p1db == pytest.approx(-7.5)


def test_no_crossing_and_compressed_start():
    with pytest.raises(MeasurementError, match="stays within"):
        compression_point([-30, -10], [12.0, 11.5], 12.0)
    with pytest.raises(MeasurementError, match="already"):
        compression_point([-30, -10], [10.0, 9.0], 12.0)


def test_levels_must_rise():
    with pytest.raises(MeasurementError, match="rise"):
        compression_point([-30, -10, -20], [12.0, 11.5, 10.0], 12.0)
    with pytest.raises(MeasurementError, match="non-finite"):
        compression_point([-30, -10], [12.0, float("nan")], 12.0)


def test_fine_levels():
    assert fine_levels((-9.0, -6.0)) == [-8.5, -8.0, -7.5, -7.0, -6.5]
    assert fine_levels((-9.0, -8.5)) == []


# BAND READINGS
def test_worst_and_on_grid():
    frequency = np.linspace(0.7e9, 2.5e9, 37)
    values = -70 + (frequency - 0.7e9) / 1e9
    assert datasheet.worst(frequency, values) == (pytest.approx(-68.2), 2.5e9)
    assert datasheet.worst(frequency, values, largest=False) == (pytest.approx(-70.0), 0.7e9)
    assert datasheet.at_frequency(frequency, values) == pytest.approx(-69.2)
    with pytest.raises(MeasurementError, match="grid"):
        datasheet.at_frequency(frequency[::2], values[::2], 1.55e9)


def test_noise_figure():
    source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert noise_figure_db([source, math.sqrt(2) * source]) == pytest.approx([0.0, 10 * math.log10(2)])
    with pytest.raises(MeasurementError):
        noise_figure_db([source, 0.0])


def test_band_file(tmp_path):
    frequency = np.linspace(*bench.BAND[:2], bench.BAND[2])
    path = tmp_path / "band.txt"
    np.savetxt(path, np.column_stack([frequency, frequency * 0 + 12, frequency, frequency * 0 - 11]))
    read_frequency, (gain, s11) = datasheet.read_band(tmp_path, "band.txt")
    assert np.allclose(read_frequency, frequency) and gain[0] == 12 and s11[-1] == -11
    np.savetxt(path, np.column_stack([frequency, frequency * 0 + 12])[:-1])
    with pytest.raises(MeasurementError, match="rows"):
        datasheet.read_band(tmp_path, "band.txt")


# SETTLED COMPRESSION
def fake_holds(monkeypatch, gain_of_level):
    held = []

    def held_gain(text, folder, gain_code, aux_code, level, label):
        held.append(level)
        return gain_of_level(level)

    monkeypatch.setattr(datasheet, "held_gain", held_gain)
    return held


def test_settled_point_steps_up_until_bracketed(monkeypatch):
    # 1 dB of compression at -6.3 dBm, 0.55 dB above an early reading of -6.85 dBm
    held = fake_holds(monkeypatch, lambda level: 12.0 - max(0.0, level + 7.3))
    lines = datasheet.settled_compression("", ".", 0, 7, -6.85, 12.0)
    assert held == [-6.5, -6.0]
    assert lines[0].startswith("settled_input_p1db_dbm = -6.30")


def test_settled_point_steps_down(monkeypatch):
    held = fake_holds(monkeypatch, lambda level: 12.0 - max(0.0, level + 8.4))
    lines = datasheet.settled_compression("", ".", 0, 7, -7.2, 12.0)
    assert held == [-7.0, -6.5, -7.5]
    assert lines[0].startswith("settled_input_p1db_dbm = -7.40")


def test_settled_point_not_bracketed_fails(monkeypatch):
    fake_holds(monkeypatch, lambda level: 12.0)
    with pytest.raises(MeasurementError):
        datasheet.settled_compression("", ".", 0, 7, -7.2, 12.0)
