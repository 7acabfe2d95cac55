import math

import numpy as np
import pytest

from noolin_lna import trim
from noolin_lna.spice import MeasurementError
from noolin_lna.trim import choose_aux_code, choose_gain_code, fit_pair, predict_iip3_dbm, rank_gain_codes

# Coupling capacitor and shunt inductor far out of the way, no capacitance at src, a flat
# 100 ohm load and a linear buffer of unit gain
BARE = dict(cin=1.0, lin=1.0, rlin=0.0, csrc=0.0, k3=0.0, k3q=0.0, rl=100.0, lpk=0.0, rpk=0.0, cl=0.0,
            b1=1.0, b2=0.0, b3=0.0, b3q=0.0, fq=1.7e9)
DRAWN = dict(cin=20.4e-12, lin=24e-9, rlin=30.16, csrc=1e-12, k3=0.0, k3q=0.0, rl=180.0, lpk=5e-9, rpk=6.283,
             cl=0.3e-12, b1=0.9, b2=0.0, b3=0.0, b3q=0.0, fq=1.7e9)


# GAIN CODE
def test_gain_code_skips_failing_s11():
    table = {
        5: (10.9, -11.0),
        6: (11.4, -10.5),
        7: (11.9, -7.5),  # nearest to 12 dB, fails S11
        8: (12.3, -9.0),
        9: (12.8, -8.5),
    }
    assert choose_gain_code(table) == (8, 1)


@pytest.mark.parametrize("below, above, expected", [(11.8, 12.3, 3), (11.7, 12.2, 4)])
def test_gain_code_nearer_neighbour(below, above, expected):
    assert choose_gain_code({3: (below, -10.0), 4: (above, -10.0)}) == (expected, 1)


def test_gain_code_tie_goes_low():
    assert choose_gain_code({6: (12.25, -10.0), 5: (11.75, -10.0)}) == (5, 1)


def test_gain_code_s11_limit_is_inclusive():
    assert choose_gain_code({2: (12.0, -8.0), 3: (13.0, -9.0)}) == (2, 1)


def test_gain_code_fallback():
    table = {0: (9.0, -7.0), 1: (10.0, -6.1), 2: (12.0, -7.9), 3: (13.0, -5.0)}
    assert choose_gain_code(table) == (2, 0)


@pytest.mark.parametrize("table", [
    {},
    {1: (float("nan"), -10.0)},
    {1: (12.0, float("inf"))},
    {16: (12.0, -10.0)},
    {1.5: (12.0, -10.0)},
])
def test_gain_code_bad_table(table):
    with pytest.raises(MeasurementError):
        choose_gain_code(table)


# PAIR FIT
V0 = 0.62


def sweep(step=1e-3, span=0.1):
    return V0 + np.arange(-round(span / step), round(span / step) + 1) * step


def test_fit_returns_cubic():
    v = sweep()
    u = V0 - v
    i = 1.2e-3 + 0.031 * u + 0.21 * u ** 2 - 1.7 * u ** 3
    g1, g2, g3 = fit_pair(v, i, v0=V0)
    assert g1 == pytest.approx(0.031, rel=1e-6)
    assert g2 == pytest.approx(0.21, rel=1e-6)
    assert g3 == pytest.approx(-1.7, rel=1e-6)


def bessel_i(order, z, terms=30):
    return sum((z / 2) ** (2 * m + order) / (math.factorial(m) * math.factorial(m + order))
               for m in range(terms))


def im3_error(n_ut, half_window, amplitude=17.8e-3, i_bias=2e-3):
    v = sweep()
    i = i_bias * np.exp((V0 - v) / n_ut)
    _, _, g3 = fit_pair(v, i, half_window, v0=V0)
    predicted = 0.75 * abs(g3) * amplitude ** 3

    # exp(z cos a + z cos b) holds 2 I1(z) I2(z) cos(2a - b)
    z = amplitude / n_ut
    exact = 2 * i_bias * bessel_i(1, z) * bessel_i(2, z)
    return predicted / exact - 1


@pytest.mark.parametrize("n_ut", [0.034, 0.027])
def test_fit_window_predicts_exponential_im3(n_ut):
    assert abs(im3_error(n_ut, 0.036)) < 0.02


def test_wide_fit_window_misses_im3():
    assert abs(im3_error(0.027, 0.050)) > 0.02


def test_bessel_series():
    assert bessel_i(1, 1.0) == pytest.approx(0.565159103992485, rel=1e-12)
    assert bessel_i(2, 1.0) == pytest.approx(0.135747669767038, rel=1e-12)


@pytest.mark.parametrize("v, i", [
    (sweep(step=10e-3), 1e-3 * np.ones(21)),
    (V0 - np.arange(1, 40) * 1e-3, 1e-3 * np.ones(39)),
    (sweep(), np.where(np.arange(201) == 100, np.nan, 1e-3)),
    (sweep(), np.ones(200)),
])
def test_fit_bad_sweep(v, i):
    with pytest.raises(MeasurementError):
        fit_pair(v, i, v0=V0)


# IIP3 PREDICTION
def test_prediction_matches_hand_value():
    # With g1 = 1/rs and the network out of the way, Y = Y_ext + g1 = 2/rs and i_s = vs/rs,
    # so v1 = vs/2 and the fundamental drain current is g1 vs/2 = vs/(2 rs).
    # v3 = -(3/4) g3 (vs/2)^3 / (2/rs), and the product current Y_ext v3 has magnitude
    # (3/64) |g3| vs^3. Equal currents give vs^2 = 32 / (3 rs |g3|),
    # so P = vs^2 / (8 rs) = 4 / (3 rs^2 |g3|). The flat load and linear buffer keep it.
    rs = 50.0
    g3 = -0.05
    expected = 10 * math.log10(4 / (3 * rs ** 2 * abs(g3)) / 1e-3)
    for node in ("src", "out_cg", "out"):
        assert predict_iip3_dbm(1 / rs, 0.0, g3, BARE, node, rs=rs) == pytest.approx(expected, abs=0.05)
        assert predict_iip3_dbm(1 / rs, 0.0, -g3, BARE, node, rs=rs) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("terms", [BARE, DRAWN])
def test_doubling_g3_costs_3db(terms):
    single = predict_iip3_dbm(0.02, 0.0, -0.05, terms)
    double = predict_iip3_dbm(0.02, 0.0, -0.10, terms)
    assert single - double == pytest.approx(10 * math.log10(2), abs=0.01)


def test_g2_adds_to_g3():
    # Y = 2/rs at 2 w1 and at w1 - w2, so g3_eff = g3 - (2 g2^2 / 3)(rs/2 + rs) = g3 - g2^2 rs
    plain = predict_iip3_dbm(0.02, 0.0, -0.05, BARE)
    shifted = predict_iip3_dbm(0.02, 0.02, -0.05, BARE)
    assert plain - shifted == pytest.approx(10 * math.log10(0.07 / 0.05), abs=0.01)


@pytest.mark.parametrize("g2", [0.02, 0.1, -0.1])
def test_g2_lowers_intercept(g2):
    assert predict_iip3_dbm(0.02, g2, -0.05, DRAWN) < predict_iip3_dbm(0.02, 0.0, -0.05, DRAWN)


def test_weaker_fundamental_against_stronger_product():
    # With g2 = 0 and only a capacitor at src, Y_ext = 1/rs + j w c and i_s = vs/rs, so
    # v1(w) = 1/(rs Y(w)) and the product at src is (3/4) |g3| |v1(wa)|^2 |v1(wb)| / |Y(w3)|.
    rs, g1, g3, c = 50.0, 0.02, -0.05, 2e-12

    def y(f):
        return 1 / rs + 2j * math.pi * f * c + g1

    def v1(f):
        return abs(1 / (rs * y(f)))

    def product(fa, fb):
        return 0.75 * abs(g3) * v1(fa) ** 2 * v1(fb) / abs(y(2 * fa - fb))

    fundamental = min(v1(1.9e9), v1(2.1e9))
    worst = max(product(1.9e9, 2.1e9), product(2.1e9, 1.9e9))
    assert abs(product(1.9e9, 2.1e9) / product(2.1e9, 1.9e9) - 1) > 0.02
    expected = 10 * math.log10(fundamental / worst / (8 * rs) / 1e-3)
    terms = dict(BARE, csrc=c)
    assert predict_iip3_dbm(g1, 0.0, g3, terms, "src", rs=rs) == pytest.approx(expected, abs=0.01)


def test_buffer_cubic_hand_value():
    # A linear pair gives out_cg = R g1 vs / 2, and b3 alone gives the product
    # (3/4) |b3| (R g1 vs / 2)^3, so vs^2 = 16 b1 / (3 |b3| R^2 g1^2) and with
    # g1 = 1/rs, P = 2 b1 rs / (3 |b3| R^2).
    rs, load, b1, b3 = 50.0, 100.0, 0.9, -2.0
    terms = dict(BARE, b1=b1, b3=b3)
    expected = 10 * math.log10(2 * b1 * rs / (3 * abs(b3) * load ** 2) / 1e-3)
    assert predict_iip3_dbm(1 / rs, 0.0, 0.0, terms) == pytest.approx(expected, abs=0.01)
    assert predict_iip3_dbm(1 / rs, 0.0, 0.0, terms, "out_cg") == trim.IIP3_CAP_DBM


def test_buffer_quadrature_cubic_rises_with_frequency():
    # b3q at fq = 2 f1 - f2 gives the lower product as b3 does, and the upper product at
    # 2 f2 - f1 larger by the ratio of the two frequencies, which the reader then takes
    f1, f2 = 1.9e9, 2.1e9
    in_phase = predict_iip3_dbm(0.02, 0.0, 0.0, dict(BARE, b3=-2.0), f1=f1, f2=f2)
    quadrature = predict_iip3_dbm(0.02, 0.0, 0.0, dict(BARE, b3q=-2.0, fq=2 * f1 - f2), f1=f1, f2=f2)
    ratio = (2 * f2 - f1) / (2 * f1 - f2)
    assert quadrature == pytest.approx(in_phase - 10 * math.log10(ratio), abs=0.01)


def test_cascode_cubic_equals_buffer_cubic():
    # Through a flat load R, k3 on the pair current acts as b3 = b1 k3 / R^2 on out_cg
    k3 = -900.0
    cascode = predict_iip3_dbm(0.02, 0.05, -0.2, dict(BARE, k3=k3))
    buffer = predict_iip3_dbm(0.02, 0.05, -0.2, dict(BARE, b3=k3 / 100.0 ** 2))
    assert cascode == pytest.approx(buffer, abs=1e-9)


def test_buffer_square_mixes_the_pair_square():
    plain = dict(DRAWN, b2=0.0)
    mixed = dict(DRAWN, b2=0.8)
    assert predict_iip3_dbm(0.03, 0.1, 0.0, mixed, "out_cg") == predict_iip3_dbm(0.03, 0.1, 0.0, plain, "out_cg")
    assert predict_iip3_dbm(0.03, 0.1, 0.0, mixed) != pytest.approx(predict_iip3_dbm(0.03, 0.1, 0.0, plain))
    assert predict_iip3_dbm(0.03, 0.0, 0.0, mixed) == trim.IIP3_CAP_DBM


def test_cancelled_chain_is_capped():
    assert predict_iip3_dbm(0.02, 0.0, 0.0, DRAWN) == trim.IIP3_CAP_DBM
    assert predict_iip3_dbm(0.02, 0.0, 1e-13, DRAWN) == trim.IIP3_CAP_DBM


@pytest.mark.parametrize("values, terms", [
    ((float("nan"), 0.0, -0.05), DRAWN),
    ((0.02, 0.0, float("inf")), DRAWN),
    ((0.0, 0.0, -0.05), DRAWN),
    ((0.02, 0.0, -0.05), dict(DRAWN, b3=float("nan"))),
    ((0.02, 0.0, -0.05), {name: value for name, value in DRAWN.items() if name != "k3"}),
])
def test_prediction_bad_input(values, terms):
    with pytest.raises(MeasurementError):
        predict_iip3_dbm(*values, terms)


# AUXILIARY CODE
def test_aux_code_nearest_cancellation():
    fits = {0: (0.02, 0.0, -0.05), 1: (0.021, 0.0, -0.02), 2: (0.022, 0.0, 0.001), 3: (0.023, 0.0, 0.03)}
    code, predicted = choose_aux_code(fits, DRAWN)
    assert code == 2
    assert sorted(predicted) == [0, 1, 2, 3]
    assert predicted[2] == max(predicted.values())


def test_aux_code_overcompensates_the_pair():
    # With the bare network the pair's product current is (3/8) g3 v1^3 and the cascode's
    # (3/4) k3 g1^3 v1^3, so g3 = -2 k3 g1^3 cancels the chain: 0.02 for k3 = -1250.
    fits = {0: (0.02, 0.0, -0.02), 1: (0.02, 0.0, 0.0), 2: (0.02, 0.0, 0.02), 3: (0.02, 0.0, 0.04)}
    code, predicted = choose_aux_code(fits, dict(BARE, k3=-1250.0))
    assert code == 2
    assert predicted[1] < predicted[2] and predicted[3] < predicted[2]


@pytest.mark.parametrize("below, above, expected", [(-0.010, 0.006, 3), (-0.006, 0.010, 2)])
def test_aux_code_nearer_neighbour(below, above, expected):
    fits = {2: (0.02, 0.0, below), 3: (0.02, 0.0, above)}
    assert choose_aux_code(fits, BARE)[0] == expected


def test_aux_code_tie_goes_low():
    assert choose_aux_code({5: (0.02, 0.0, 0.01), 4: (0.02, 0.0, -0.01)}, BARE)[0] == 4


@pytest.mark.parametrize("fits", [{}, {0: (0.02, 0.0, float("nan"))}, {0: (0.02, 0.0)}])
def test_aux_code_bad_input(fits):
    with pytest.raises(MeasurementError):
        choose_aux_code(fits, DRAWN)


# COMMAND LINE
def test_command_line(tmp_path, capsys):
    table = tmp_path / "gain.txt"
    table.write_text("6 11.4 -10.5\n7 11.9 -7.5\n8 12.3 -9.0\n")
    assert trim.main(["gain", str(table)]) == 0
    assert capsys.readouterr().out.splitlines() == ["gain_code = 8", "s11_hold = 1"]

    table.write_text("6 11.4 -10.5\n7 11.9\n")
    assert trim.main(["gain", str(table)]) != 0
    assert capsys.readouterr().err.startswith("error: ")

    fits = tmp_path / "fits.txt"
    fits.write_text("0 0.02 0.0 -0.05\n1 0.021 0.0 -0.02\n2 0.022 0.0 0.001\n")
    terms = tmp_path / "terms.txt"
    terms.write_text("# drawn design\n" + "".join(f"{name} = {value}\n" for name, value in DRAWN.items()))
    assert trim.main(["aux", str(fits), "--terms", str(terms)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "aux_code = 2"

    terms.write_text("cin = 20e-12\nk4 = 1\n")
    assert trim.main(["aux", str(fits), "--terms", str(terms)]) != 0
    assert "unknown stage terms" in capsys.readouterr().err


# RANKING
@pytest.mark.parametrize("order", [1, -1])
def test_rank_holds_s11_and_orders_by_distance(order):
    rows = [(0, (11.2, -9.0)), (1, (11.9, -9.0)), (2, (12.3, -8.5)), (3, (12.05, -7.5)), (4, (12.6, -9.0))]
    table = dict(rows[::order])
    assert rank_gain_codes(table) == ([1, 2, 4, 0], 1)


def test_rank_without_a_holding_code():
    assert rank_gain_codes({5: (12.0, -7.0), 6: (12.5, -7.9)}) == ([6], 0)
