import math

import numpy as np
import pytest

from noolin_lna import wake
from noolin_lna.spice import MeasurementError

VDD = 1.8
FALL = 0.5e-6
STEP = 20e-12
DELAYS = (0.25e-6, 0.5e-6, 0.75e-6, 1.0e-6, 2.5e-6)
WINDOW = 20e-9


# A synthetic wake-up: out carries the tone inside each window with an amplitude that
# rises as 1 - exp(-t/tau) after pd falls, and pd falls once with a 100 ps edge.
def synthetic(tau, delays=DELAYS, amplitude=0.014, second=None):
    opens = [FALL + delay - wake.LEAD for delay in delays]
    if second is not None:
        opens += [second + delay - wake.LEAD for delay in delays]
    edges = [(FALL, False)] + ([] if second is None else [(second - 1e-6, True), (second, False)])
    pieces = [np.arange(0, opens[0], 5e-9)] + [np.arange(edge - 1e-9, edge + 1e-9, 10e-12) for edge, _ in edges]
    for index, start in enumerate(opens):
        pieces.append(np.arange(start - 1e-9, start + wake.LEAD + WINDOW + 2e-9, STEP))
        stop = opens[index + 1] - 1e-9 if index + 1 < len(opens) else start + wake.LEAD + WINDOW + 10e-9
        pieces.append(np.arange(start + wake.LEAD + WINDOW + 2e-9 + 5e-9, stop, 5e-9))
    t = np.unique(np.concatenate(pieces))

    gate = np.zeros_like(t)
    for start in opens:
        gate += np.interp(t, [start - 0.5e-9, start + 0.5e-9, start + wake.LEAD + WINDOW + 1e-9,
                              start + wake.LEAD + WINDOW + 2e-9], [0, 1, 1, 0], left=0, right=0)
    pd = np.full_like(t, VDD)
    for edge, rising in edges:
        step = np.clip((t - edge) / 100e-12, 0, 1)
        pd = np.where(t >= edge, VDD * step if rising else VDD * (1 - step), pd)
    since = np.clip(t - FALL, 0, None)
    if second is not None:
        since = np.where(t >= second, np.clip(t - second, 0, None), since)
    envelope = amplitude * (1 - np.exp(-since / tau))
    out = gate * envelope * np.sin(2 * math.pi * wake.TONE_HZ * t)
    return t, out, pd, gate


def test_known_settling_time():
    # 0.5 dB under the final amplitude is 1 - exp(-t/tau) = 0.944, t = 2.88 tau
    tau = 0.2e-6
    t, out, pd, gate = synthetic(tau)
    (reading,) = wake.wake_readings(t, out, pd, gate, VDD)
    errors = [error for _, error, _ in reading["steps"]]
    for (delay, error, _), expected in zip(reading["steps"], DELAYS):
        assert delay == pytest.approx(expected, abs=0.2e-9)
        # the fit reads the envelope near the middle of the window
        final = 1 - math.exp(-(DELAYS[-1] + WINDOW / 2) / tau)
        middle = 1 - math.exp(-(expected + WINDOW / 2) / tau)
        assert error == pytest.approx(20 * math.log10(middle / final), abs=0.02)
    assert errors[-1] == 0
    assert wake.wake_time(reading["steps"]) == pytest.approx(0.75e-6, abs=0.2e-9)


def test_slower_wake_reads_later():
    t, out, pd, gate = synthetic(0.4e-6)
    (reading,) = wake.wake_readings(t, out, pd, gate, VDD)
    assert wake.wake_time(reading["steps"]) == pytest.approx(2.5e-6, abs=0.2e-9)


def test_a_window_that_leaves_the_band_again_counts():
    steps = [(0.25e-6, -0.2, 0), (0.5e-6, -0.7, 0), (0.75e-6, -0.1, 0), (2.5e-6, 0.0, 0)]
    assert wake.wake_time(steps) == pytest.approx(0.75e-6)
    steps = [(0.25e-6, -0.7, 0), (0.5e-6, -0.2, 0), (0.75e-6, 0.6, 0), (2.5e-6, 0.0, 0)]
    assert wake.wake_time(steps) == pytest.approx(2.5e-6)


def test_pd_that_never_falls_fails():
    t, out, _, gate = synthetic(0.1e-6)
    with pytest.raises(MeasurementError):
        wake.wake_readings(t, out, np.full_like(t, VDD), gate, VDD)


def test_rising_edge_is_not_a_wake_up():
    # the same waveform with pd inverted rises at the edge and never falls
    t, out, pd, gate = synthetic(0.1e-6)
    with pytest.raises(MeasurementError):
        wake.wake_readings(t, out, VDD - pd, gate, VDD)


def test_second_wake_up_and_repeat():
    t, out, pd, gate = synthetic(0.1e-6, second=4.1e-6)
    first, again = wake.wake_readings(t, out, pd, gate, VDD)
    assert first["fall"] == pytest.approx(FALL + 50e-12, abs=10e-12)
    assert again["fall"] == pytest.approx(4.1e-6 + 50e-12, abs=10e-12)
    assert again["reference"] == pytest.approx(first["reference"], rel=1e-4)


def test_window_without_a_tone_fails():
    t, out, pd, gate = synthetic(0.1e-6)
    with pytest.raises(MeasurementError):
        wake.wake_readings(t, np.zeros_like(out), pd, gate, VDD)


def test_noisy_window_fails():
    t, out, pd, gate = synthetic(0.1e-6)
    noisy = out + gate * 0.01 * np.sin(2 * math.pi * 7.3e9 * t + 0.4)
    with pytest.raises(MeasurementError):
        wake.wake_readings(t, noisy, pd, gate, VDD)


def test_settle_time_of_a_node():
    t, out, pd, gate = synthetic(0.1e-6)
    (reading,) = wake.wake_readings(t, out, pd, gate, VDD)
    # a node falling from 1.8 V to 1.2 V with tau 0.2 us is within 10 mV after tau ln(60)
    node = 1.2 + 0.6 * np.exp(-np.clip(t - FALL, 0, None) / 0.2e-6)
    settle, level = wake.settle_time(t, node, gate, reading)
    assert settle == pytest.approx(0.2e-6 * math.log(60), abs=10e-9)
    assert level == pytest.approx(1.2, abs=1e-4)


def test_entry_time():
    t = np.linspace(0, 2e-6, 20001)
    pd = np.where(t < 1e-6, 0.0, VDD)
    supply = np.where(t < 1e-6, 7000.0, 7000.0 * np.exp(-(t - 1e-6) / 20e-9))
    # 7000 uA falls under 10 uA after 20 ns ln(700)
    assert wake.entry_time(t, pd, supply, VDD) == pytest.approx(20e-9 * math.log(700), abs=1e-9)
    with pytest.raises(MeasurementError):
        wake.entry_time(t, pd, np.full_like(t, 50.0), VDD)


def test_worst_code_in_both_orders(tmp_path):
    for slow, fast in ((0, 15), (15, 0)):
        for code, tau in ((slow, 0.4e-6), (fast, 0.1e-6)):
            t, out, pd, gate = synthetic(tau, second=4.1e-6 if code == 0 else None)
            supply = np.where(pd > VDD / 2, 0.05, 7000.0)
            if code == 0:
                entering = (t > 3.1e-6) & (t < 3.3e-6)
                supply[entering] = 7000.0 * np.exp(-(t[entering] - 3.1e-6) / 20e-9)
            columns = [out, pd, gate, supply]
            columns += [np.full_like(t, 1.0 + 0.1 * index) for index in range(len(wake.NODES))]
            table = np.column_stack([value for column in columns for value in (t, column)])
            np.savetxt(tmp_path / f"wake_{code}.txt", table)
        results = wake.figures(tmp_path, VDD)
        assert results["wake_us"] == pytest.approx(2.5, abs=1e-3)
        assert results[f"wake_code{fast}_us"] == pytest.approx(0.5, abs=1e-3)


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        wake.figures(tmp_path, VDD)
    (tmp_path / "wake_0.txt").write_text("0 0 0 1\n1e-9 0 x 1\n")
    with pytest.raises(MeasurementError):
        wake.read_run(tmp_path / "wake_0.txt")
