import math

import numpy as np
import pytest

from noolin_lna import fit, spice, stages
from noolin_lna.spice import MeasurementError, RunResult
from noolin_lna.trim import fit_pair

KNOWN = (2.1e-3, 31e-3, -0.42, -6.5)      # c0, c1, c2, c3 of a pair current in u


def block(coefficients, half_window=0.04, count=41):
    x = np.linspace(-half_window, half_window, count)
    return x, sum(value * x ** power for power, value in enumerate(coefficients))


def parameters():
    return {"cin": 13.4e-12, "lin": 15e-9, "rlin": 18.85, "csrc": 1.1e-12, "g1": 0.031, "g2": -0.42,
            "g3": -6.5, "k3": -120.0, "k3q": 40.0, "rl": 177.0, "lpk": 5e-9, "rpk": 6.283, "cl": 0.31e-12, "b1": 0.93,
            "b2": -0.05, "b3": -0.8, "b3q": 0.3, "fq": 1.7e9}


# FITS
def test_cubic_returns_known_block():
    x, y = block(KNOWN)
    for fitted, known in zip(fit.cubic(x, y, 0.036), KNOWN):
        assert fitted == pytest.approx(known, rel=0.01)


@pytest.mark.parametrize("signs", [(1, 1, 1, 1), (1, 1, -1, -1), (-1, 1, 1, -1), (1, -1, -1, 1)])
def test_cubic_keeps_each_sign_in_its_place(signs):
    coefficients = [sign * value for sign, value in zip(signs, KNOWN)]
    x, y = block(coefficients)
    fitted = fit.cubic(x, y, 0.036)
    assert [math.copysign(1, value) for value in fitted] == [math.copysign(1, value) for value in coefficients]
    assert fitted[3] == pytest.approx(coefficients[3], rel=0.01)


def test_descending_coefficients_are_not_read_as_ascending():
    # numpy's polyfit lists the highest power first; the fit lists c0 first
    x, y = block(KNOWN)
    descending = np.polyfit(x, y, 3)
    assert fit.cubic(x, y, 0.04)[3] == pytest.approx(descending[0], rel=1e-6)
    assert fit.cubic(x, y, 0.04)[0] == pytest.approx(descending[3], rel=1e-6)


def test_pair_fit_reads_current_against_falling_src():
    # src falling raises Vgs and the current, so g1 comes back positive
    v0 = 0.05
    u, current = block(KNOWN)
    g1, g2, g3 = fit_pair(v0 - u, current, 0.036, v0=v0)
    assert (g1, g2, g3) == pytest.approx(KNOWN[1:], rel=0.01)


def test_load_resistance_and_capacitance_come_back():
    g1, rl, rpk, lpk, cl, frequency = 0.031, 177.0, 6.283, 5e-9, 0.31e-12, 2e9
    omega = 2 * math.pi * frequency
    load = 1 / (1 / (rl + rpk + 1j * omega * lpk) + 1j * omega * cl)
    assert fit.load_resistance(g1, -(rl + rpk) * g1) == pytest.approx(rl + rpk)
    assert fit.load_capacitance(g1 * load, g1, rl, rpk, lpk, frequency) == pytest.approx(cl, rel=1e-6)


def test_load_resistance_refuses_wrong_signs():
    with pytest.raises(MeasurementError, match="wrong signs"):
        fit.load_resistance(0.031, 5.0)


# MODEL CARD
def test_card_lists_parameters_by_name_in_any_order():
    given = dict(reversed(list(parameters().items())))
    card = fit.model_card("lnamodel", given)
    values = dict(item.split("=") for item in card.split()[3:])
    assert list(values) == list(fit.MODEL_PARAMETERS)
    assert float(values["g3"]) == pytest.approx(-6.5)
    assert float(values["b3"]) == pytest.approx(-0.8)


@pytest.mark.parametrize("change", [{"g3": None}, {"g3": float("nan")}, {"g4": 1.0}, {"b1": "0.9"}])
def test_card_refuses_missing_or_bad_values(change):
    values = parameters()
    for key, value in change.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    with pytest.raises(MeasurementError):
        fit.model_card("lnamodel", values)


# SIMULATION OUTPUT
def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        spice.read_table(tmp_path / "model_pair.txt", ncols=4)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "model_pair.txt"
    path.write_text("1.0e-3 2.0e-3 1.0e-3 1.2\n1.1e-3 nan? 1.1e-3 1.2\n")
    with pytest.raises(MeasurementError):
        spice.read_table(path, ncols=4)


def test_missing_ac_reading_fails():
    result = RunResult(log="", measures={"src_re": 1.0})
    with pytest.raises(MeasurementError, match="src_im was not printed"):
        stages.phasor(result, "src")


def test_too_few_points_fail():
    x, y = block(KNOWN, count=9)
    with pytest.raises(MeasurementError, match="only 7 points"):
        fit.cubic(x, y, 0.036)


def test_cascode_cubic_comes_back():
    g1, g3, k3 = 0.027, 0.2, -1500.0
    load_w1, load_w3 = 150 - 40j, 160 - 35j
    source = (0.018 * np.exp(0.3j), 0.018 * np.exp(-0.2j))
    u1, u2 = -source[0], -source[1]
    current1, current2 = g1 * u1, g1 * u2
    im3 = 0.75 * g3 * u1 ** 2 * u2.conjugate() + 0.75 * k3 * current1 ** 2 * current2.conjugate()
    out_cg = (-load_w1 * current1, -load_w3 * im3)
    assert fit.cascode_cubic(source, out_cg, g1, g3, load_w1, load_w3) == pytest.approx(complex(k3), rel=1e-6)


def test_cascode_cubic_in_quadrature_comes_back():
    g1, g3, k3 = 0.027, 0.2, -1500.0 + 900.0j
    load = 150 - 40j
    source = (0.018 * np.exp(0.3j), 0.018 * np.exp(-0.2j))
    u1, u2 = -source[0], -source[1]
    current1, current2 = g1 * u1, g1 * u2
    im3 = 0.75 * g3 * u1 ** 2 * u2.conjugate() + 0.75 * k3 * current1 ** 2 * current2.conjugate()
    out_cg = (-load * current1, -load * im3)
    assert fit.cascode_cubic(source, out_cg, g1, g3, load, load) == pytest.approx(k3, rel=1e-6)
