import argparse
import math
import sys

import numpy as np

from noolin_lna import fit
from noolin_lna.spice import MeasurementError, read_table

IIP3_CAP_DBM = 40.0
TIE_DIGITS = 9  # values equal to 1e-9 count as a tie, which goes to the lower code


def check_codes(table, what):
    if not table:
        raise MeasurementError(f"empty {what} table")
    for code, values in table.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise MeasurementError(f"{what} code {code!r} is not an integer")
        values = np.asarray(values, dtype=float)
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{what} code {code}: non-finite value {values.tolist()}")


def choose_gain_code(table, target_db=12.0, s11_limit_db=-8.0):
    ranked, hold = rank_gain_codes(table, target_db, s11_limit_db)
    return ranked[0], hold


# codes that hold S11, nearest the target first; with none, the best S11 code alone
def rank_gain_codes(table, target_db=12.0, s11_limit_db=-8.0):
    check_codes(table, "gain")
    for code, values in table.items():
        if not 0 <= code <= 15 or len(values) != 2:
            raise MeasurementError(f"gain code {code}: expected code 0..15 with (gain, s11)")

    holding = [code for code, (gain, s11) in table.items() if s11 <= s11_limit_db]
    if not holding:
        best = min(table, key=lambda code: (round(table[code][1], TIE_DIGITS), code))
        return [best], 0
    ranked = sorted(holding, key=lambda code: (round(abs(table[code][0] - target_db), TIE_DIGITS), code))
    return ranked, 1


def fit_pair(v, i, half_window=0.036, *, v0):
    if not math.isfinite(v0):
        raise MeasurementError("non-finite operating point of the pair sweep")
    _, g1, g2, g3 = fit.cubic(v0 - np.asarray(v, dtype=float), i, half_window)
    return g1, g2, g3


def predict_iip3_dbm(g1, g2, g3, f1=1.9e9, f2=2.1e9, rs=50.0, c_in=10e-12, l_in=15e-9,
                     q_in=8.0, f_q=1.6e9, c_src=1.0e-12):
    arguments = (g1, g2, g3, f1, f2, rs, c_in, l_in, q_in, f_q, c_src)
    if not all(math.isfinite(value) for value in arguments):
        raise MeasurementError(f"non-finite argument in {arguments}")
    if g1 <= 0 or rs <= 0 or f1 <= 0 or f2 <= 0 or f1 == f2:
        raise MeasurementError(f"bad pair or tone values g1={g1} rs={rs} f1={f1} f2={f2}")
    r_l = 2 * math.pi * f_q * l_in / q_in

    def source_branch(w):
        return rs + 1 / (1j * w * c_in)

    def y_ext(w):
        return 1 / source_branch(w) + 1 / (r_l + 1j * w * l_in) + 1j * w * c_src

    def y(w):
        return y_ext(w) + g1

    def intercept(w1, w2):
        w3 = 2 * w1 - w2
        g3_eff = g3 - (2 * g2 ** 2 / 3) * (1 / y(2 * w1) + 2 / y(w1 - w2))
        if abs(g3_eff) < 1e-15:
            return IIP3_CAP_DBM

        # responses per volt of source EMF
        v1_w1 = 1 / (source_branch(w1) * y(w1))
        v1_w2 = 1 / (source_branch(w2) * y(w2))
        v3 = -0.75 * g3_eff * v1_w1 ** 2 * np.conj(v1_w2) / y(w3)
        fundamental = abs(g1 * v1_w1)
        product = abs(y_ext(w3) * v3)

        # |g1 v1| vs = |Y_ext v3| vs^3 at the intercept
        vs_squared = fundamental / product
        power = vs_squared / (8 * rs)
        return min(10 * math.log10(power / 1e-3), IIP3_CAP_DBM)

    w1 = 2 * math.pi * f1
    w2 = 2 * math.pi * f2
    return float(min(intercept(w1, w2), intercept(w2, w1)))


def choose_aux_code(fits, **network):
    check_codes(fits, "auxiliary")
    predicted = {}
    for code, values in fits.items():
        if len(values) != 3:
            raise MeasurementError(f"auxiliary code {code}: expected (g1, g2, g3)")
        predicted[code] = predict_iip3_dbm(*values, **network)
    best = min(predicted, key=lambda code: (-round(predicted[code], TIE_DIGITS), code))
    return best, predicted


def read_rows(path, width):
    table = read_table(path, ncols=width)
    codes = table[:, 0]
    if np.any(codes != np.round(codes)):
        raise MeasurementError(f"{path}: codes in the first column must be integers")
    return {int(row[0]): tuple(row[1:]) for row in table}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noolin_lna.trim",
                                     description="Trim decisions from measured tables.")
    commands = parser.add_subparsers(dest="command", required=True)
    gain = commands.add_parser("gain", help="rows of: code gain_db s11_max_db")
    gain.add_argument("file")
    gain.add_argument("--target", type=float, default=12.0)
    gain.add_argument("--s11-limit", type=float, default=-8.0)
    fit = commands.add_parser("fit", help="wrdata of the source pin sweep: v i")
    fit.add_argument("file")
    fit.add_argument("--v0", type=float, required=True)
    fit.add_argument("--half-window", type=float, default=0.036)
    aux = commands.add_parser("aux", help="rows of: code g1 g2 g3")
    aux.add_argument("file")
    args = parser.parse_args(argv)

    try:
        if args.command == "gain":
            code, hold = choose_gain_code(read_rows(args.file, 3), args.target, args.s11_limit)
            print(f"gain_code = {code}")
            print(f"s11_hold = {hold}")
        elif args.command == "fit":
            table = read_table(args.file)
            if table.shape[1] < 2:
                raise MeasurementError(f"{args.file}: need a voltage and a current column")
            g1, g2, g3 = fit_pair(table[:, 0], table[:, 1], args.half_window, v0=args.v0)
            print(f"g1 = {g1:.6e}\ng2 = {g2:.6e}\ng3 = {g3:.6e}")
        else:
            code, predicted = choose_aux_code(read_rows(args.file, 4))
            for each in sorted(predicted):
                print(f"iip3_dbm_{each} = {predicted[each]:.4f}")
            print(f"aux_code = {code}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
