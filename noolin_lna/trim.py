import argparse
import math
import sys

import numpy as np

from noolin_lna import fit
from noolin_lna.spice import MeasurementError, read_lines, read_table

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


# IIP3 PREDICTION
# The model's equations carried to third order in phasors: the pair's cubic on src through
# the input network, the cascode's cubic on the pair current, the load and the buffer's
# cubic on out_cg. Second-order terms at 2 w1 and w1 - w2 mix back in the pair and in
# the buffer. Amplitudes are per volt of source EMF.
STAGE_TERMS = ("cin", "lin", "rlin", "csrc", "k3", "k3q", "rl", "lpk", "rpk", "cl", "b1", "b2", "b3", "b3q", "fq")


def chain_phasors(g1, g2, g3, terms, wa, wb, rs=50.0):
    def source_branch(w):
        return rs + 1 / (1j * w * terms["cin"])

    def y_ext(w):
        return 1 / source_branch(w) + 1 / (terms["rlin"] + 1j * w * terms["lin"]) + 1j * w * terms["csrc"]

    def y(w):
        return y_ext(w) + g1

    def out_cg(current, w):
        admittance = 1 / (terms["rl"] + terms["rpk"] + 1j * w * terms["lpk"]) + 1j * w * terms["cl"]
        return -current / admittance

    # first order, u = -v(src)
    ua = -1 / (source_branch(wa) * y(wa))
    ub = -1 / (source_branch(wb) * y(wb))

    # second order at 2 wa and wa - wb
    u_sum = -g2 * 0.5 * ua ** 2 / y(2 * wa)
    u_beat = -g2 * ua * ub.conjugate() / y(wa - wb)

    # third order at 2 wa - wb
    w3 = 2 * wa - wb
    u3 = -(g2 * (u_sum * ub.conjugate() + u_beat * ua) + 0.75 * g3 * ua ** 2 * ub.conjugate()) / y(w3)
    pair_a, pair_b = g1 * ua, g1 * ub
    # The cascode's and the buffer's cubics have parts in quadrature that grow with
    # frequency, k3q and b3q at fq.
    rise = 1j * w3 / (2 * math.pi * terms["fq"])
    cascode3 = -y_ext(w3) * u3 + 0.75 * (terms["k3"] + rise * terms["k3q"]) * pair_a ** 2 * pair_b.conjugate()

    va, vb = out_cg(pair_a, wa), out_cg(pair_b, wb)
    v_sum = out_cg(-y_ext(2 * wa) * u_sum, 2 * wa)
    v_beat = out_cg(-y_ext(wa - wb) * u_beat, wa - wb)
    v3 = out_cg(cascode3, w3)
    buffer3 = terms["b3"] + rise * terms["b3q"]
    out = (terms["b1"] * v3 + terms["b2"] * (v_sum * vb.conjugate() + v_beat * va)
           + 0.75 * buffer3 * va ** 2 * vb.conjugate())

    # fundamental at wa and product at 2 wa - wb on each node
    return {"src": (-ua, -u3), "out_cg": (va, v3), "out": (terms["b1"] * va, out)}


def predict_iip3_dbm(g1, g2, g3, terms, node="out", f1=1.9e9, f2=2.1e9, rs=50.0):
    missing = [name for name in STAGE_TERMS if name not in terms]
    if missing:
        raise MeasurementError(f"stage terms missing {missing}")
    arguments = (g1, g2, g3, f1, f2, rs) + tuple(terms[name] for name in STAGE_TERMS)
    if not all(math.isfinite(value) for value in arguments):
        raise MeasurementError(f"non-finite argument in {arguments}")
    if g1 <= 0 or rs <= 0 or f1 <= 0 or f2 <= 0 or f1 == f2 or terms["cin"] <= 0 or terms["rl"] <= 0:
        raise MeasurementError(f"bad pair, network or tone values g1={g1} rs={rs} f1={f1} f2={f2}")

    # weaker fundamental against stronger product, as the two-tone bench reads them
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    lower = chain_phasors(g1, g2, g3, terms, w1, w2, rs)[node]
    upper = chain_phasors(g1, g2, g3, terms, w2, w1, rs)[node]
    fundamental = min(abs(lower[0]), abs(upper[0]))
    product = max(abs(lower[1]), abs(upper[1]))
    if product < 1e-30:
        return IIP3_CAP_DBM
    power = fundamental / product / (8 * rs)
    return float(min(10 * math.log10(power / 1e-3), IIP3_CAP_DBM))


# AUXILIARY CODE
# The code where the predicted output IIP3 peaks, which can leave the pair overcompensated
# against the cascode and the buffer.
def choose_aux_code(fits, terms):
    check_codes(fits, "auxiliary")
    predicted = {}
    for code, values in fits.items():
        if len(values) != 3:
            raise MeasurementError(f"auxiliary code {code}: expected (g1, g2, g3)")
        predicted[code] = predict_iip3_dbm(*values, terms)
    best = min(predicted, key=lambda code: (-round(predicted[code], TIE_DIGITS), code))
    return best, predicted


def read_terms(path):
    terms = {}
    for line in read_lines(path):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise MeasurementError(f"{path}: expected name = value, got {line!r}")
        try:
            terms[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: {name.strip()} is not a number") from None
    unknown = sorted(set(terms) - set(STAGE_TERMS))
    if unknown:
        raise MeasurementError(f"{path}: unknown stage terms {unknown}")
    return terms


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
    aux.add_argument("--terms", required=True, help="lines of: name = value, the model's stage terms")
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
            code, predicted = choose_aux_code(read_rows(args.file, 4), read_terms(args.terms))
            for each in sorted(predicted):
                print(f"iip3_dbm_{each} = {predicted[each]:.4f}")
            print(f"aux_code = {code}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
