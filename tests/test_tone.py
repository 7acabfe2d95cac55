import math

import numpy as np
import pytest

from noolin_lna import tone
from noolin_lna.spice import MeasurementError

F = 1.5e9


def coarse_grid(start, stop, seed=3):
    # uneven steps of 20 to 90 ps, as a transient with a loose tolerance takes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(20e-12, 90e-12, size=int((stop - start) / 20e-12) + 10)
    t = start + np.concatenate([[0], np.cumsum(steps)])
    return t[t <= stop + 90e-12]


def test_amplitude_on_uneven_grid():
    t = coarse_grid(1.97e-6, 2.001e-6)
    v = 0.3 + 0.092 * np.sin(2 * math.pi * F * t + 0.7) + 0.01 * np.sin(2 * math.pi * 3 * F * t)
    assert tone.tone_amplitude(t, v, F, 1.98e-6, 2e-6) == pytest.approx(0.092, rel=2e-3)


def test_gain_file(tmp_path):
    t = coarse_grid(1.97e-6, 2.001e-6)
    emf = 35.57e-3 * np.sin(2 * math.pi * F * (t - 1.975e-6))
    out = 0.0914 * np.sin(2 * math.pi * F * t + 1.1)
    path = tmp_path / "tone.txt"
    np.savetxt(path, np.column_stack([t, out, t, emf]))
    gain = tone.function_figures(path)["gain_db"]
    assert gain == pytest.approx(20 * math.log10(2 * 0.0914 / 35.57e-3), abs=0.02)
    # swapping output and source must give the inverse, so a swapped column shows
    np.savetxt(path, np.column_stack([t, emf, t, out]))
    assert tone.function_figures(path)["gain_db"] < 0


def test_window_not_covered():
    t = coarse_grid(1.97e-6, 1.99e-6)
    with pytest.raises(MeasurementError, match="does not cover"):
        tone.tone_amplitude(t, np.sin(2 * math.pi * F * t), F, 1.98e-6, 2e-6)


def test_too_coarse():
    t = np.linspace(1.97e-6, 2.001e-6, 100)
    with pytest.raises(MeasurementError, match="too coarse"):
        tone.tone_amplitude(t, np.sin(2 * math.pi * F * t), F, 1.98e-6, 2e-6)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        tone.function_figures(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-9 0.1 1e-9 0.2\n2e-9 nan? 2e-9 0.3\n")
    with pytest.raises(MeasurementError):
        tone.function_figures(garbled)
    assert tone.main([str(garbled)]) != 0
