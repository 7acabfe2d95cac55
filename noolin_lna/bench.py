import os
import sys
import time
from pathlib import Path

import numpy as np

from noolin_lna import board, iip3, probes, spice, stages, trim
from noolin_lna.spice import MeasurementError

GAIN_CODES = range(16)
AUX_CODES = range(8)
MID_GAIN = 8
MID_AUX = 4
TARGET_DB = 12.0
S11_LIMIT_DB = -8.0

BAND = (0.7e9, 2.5e9, 37)          # 50 MHz steps, 1.5 GHz on the grid
NOISE_HZ = 1.5e9
# devices whose Vds - Vdsat makes sat_margin_mv: name, block, gate, upper and lower channel net
SATURATED = [
    ("main", "lna_cg", "gate_main", "x", "src"),
    ("aux", "lna_cg", "gate_aux", "x", "src"),
    ("cas", "lna_cg", "gate_cas", "out_cg", "x"),
    ("follower", "lna_buffer", "gate", "drain", "source"),
    ("sink", "lna_buffer", "shifted", "source", "vss"),
    ("supply", "lna_buffer", "vbp", "vdd", "drain"),
]
AUX_DEVICE = ("lna_cg", "gate_aux", ("x", "src"))


# GAIN CODE SEARCH
def gain_sweep(text, folder, aux_code):
    control = []
    for code in GAIN_CODES:
        control += board.code_control(code, aux_code)
        control += [f"ac lin {BAND[2]} {BAND[0]:.6g} {BAND[1]:.6g}",
                    "let gain = db(2*v(out))",
                    "let s11 = db(2*v(rf_in)-1)",
                    f"wrdata gain_{code}.txt gain s11"]
    spice.run(board.deck(text, "\n".join(control)), folder, "gain_sweep")
    table = {}
    for code in GAIN_CODES:
        data = spice.read_table(folder / f"gain_{code}.txt", ncols=4)
        frequency, gain, s11 = data[:, 0], data[:, 1], data[:, 3]
        at = np.flatnonzero(np.isclose(frequency, NOISE_HZ, rtol=1e-9))
        if len(at) != 1 or len(frequency) != BAND[2]:
            raise MeasurementError(f"gain sweep of code {code}: 1.5 GHz not on the grid")
        table[code] = (float(gain[at[0]]), float(s11.max()), float(gain.min()))
    return table


# AUXILIARY CODE SEARCH
# Every code's operating point is taken first, with the relays as loaded, so the codes
# change on the pin sources alone. The ramps follow, and only the first needs a reset.
# The ramp at model_code also records out_cg for the model's terms.
def aux_control(gain_code, aux_devices, model_code=None):
    # fingers drawn with drain and source exchanged report a negative drain current
    aux_current = " + ".join(f"abs({probes.mos(path, model)}[id])" for path, model in aux_devices)
    control = []
    for code in AUX_CODES:
        control += board.code_control(gain_code, code)
        control += ["op", "let src_op = v(src)", f"let aux_ua = ({aux_current})*1e6",
                    f'echo "src_op_{code} = $&src_op"', f'echo "maux_ua_code{code} = $&aux_ua"',
                    f'set src_value{code} = "$&src_op"']
        if code == model_code:
            control += ["let cg_op = v(out_cg)", f'echo "cg_op_{code} = $&cg_op"']
        control += ["destroy all"]
    for code in AUX_CODES:
        vectors = ["v(out_cg)"] if code == model_code else []
        control += board.code_control(gain_code, code)
        control += board.pair_sweep_control(f"pair_{code}.txt", f"src_value{code}", vectors,
                                            forced=code != AUX_CODES[0])
    return control


def read_aux_sweep(result, folder, model_code=None):
    fits, currents = {}, {}
    for code in AUX_CODES:
        data = spice.read_table(folder / f"pair_{code}.txt", ncols=4 if code == model_code else 2)
        v0 = board.measure(result, f"src_op_{code}")
        fits[code] = trim.fit_pair(data[:, 0], data[:, 1], half_window=board.HALF_WINDOW, v0=v0)
        currents[code] = board.measure(result, f"maux_ua_code{code}")
    return fits, currents


def aux_sweep(text, folder, gain_code, aux_devices):
    result = spice.run(board.deck(text, "\n".join(aux_control(gain_code, aux_devices))), folder, "aux_sweep")
    return read_aux_sweep(result, folder)


# The model's core terms at the middle code come from the same run, after the sweep.
def aux_sweep_and_terms(text, folder, corner, gain_code, aux_devices):
    control = aux_control(gain_code, aux_devices, MID_AUX)
    control += board.code_control(gain_code, MID_AUX) + board.force_control(f"src_value{MID_AUX}")
    control += stages.tail_control()
    result = spice.run(board.deck(text, "\n".join(control)), folder, "aux_sweep")
    fits, currents = read_aux_sweep(result, folder, MID_AUX)
    terms = stages.terms_from_run(result, folder, corner, f"pair_{MID_AUX}.txt",
                                  board.measure(result, f"src_op_{MID_AUX}"),
                                  board.measure(result, f"cg_op_{MID_AUX}"))
    return fits, currents, terms


# FIGURES AT THE CHOSEN CODES
# With s11_gate the run stops after the AC sweep where S11 fails over the band, so the trim
# can move to its next gain code without paying for the noise and two-tone runs.
def final_runs(text, folder, gain_code, aux_code, board_probes, s11_gate=False):
    drains = sorted({board_probes.node(block, net) for _, block, _, drain, source in SATURATED
                     for net in (drain, source)} - {"0"})
    control = board.code_control(gain_code, aux_code)
    control += ["op"]
    for name, block, gate, drain, source in SATURATED:
        path, model = board_probes.devices(block, gate, (drain, source))[0]
        control += [f"let vdsat_{name} = {probes.mos(path, model)}[vdsat]",
                    f'echo "vdsat_{name} = $&vdsat_{name}"']
    control += [f"ac lin {BAND[2]} {BAND[0]:.6g} {BAND[1]:.6g}",
                "let gain = db(2*v(out))",
                "let s11 = db(2*v(rf_in)-1)",
                "wrdata band.txt gain s11",
                "let s11_worst = maximum(s11)",
                'echo "s11_worst = $&s11_worst"']
    rest = [f"noise v(out) vtone1 lin 1 {NOISE_HZ:.6g} {NOISE_HZ:.6g} 1",
            "let nf = db(onoise_spectrum/onoise_rsource)",
            'echo "nf_db = $&nf"',
            "setplot noise1",
            "print all > noise.txt"]
    rest += tone_control(gain_code, [("on", aux_code, board.PIN_DBM), ("off", 0, board.PIN_DBM)],
                         ["out"] + drains)
    if s11_gate:
        rest = [f"if s11_worst <= {S11_LIMIT_DB:g}"] + rest + ["end"]
    result = spice.run(board.deck(text, "\n".join(control + rest)), folder, "final")
    return result, drains


# TWO-TONE RUNS
# One transient for each (label, auxiliary code, dBm per tone), writing tone_LABEL.txt
# with the nodes in the order given.
def tone_control(gain_code, runs, nodes, tones=board.TONES, window=board.WINDOW):
    stop = board.SETTLE + window
    control = []
    for label, aux_code, pin_dbm in runs:
        control += [f"alterparam {line}" for line in board.code_params(gain_code, aux_code).split()]
        control += [f"alterparam tone={board.tone_emf(pin_dbm):.6g}", "alterparam acmag=0",
                    f"alterparam tone_f1={tones[0]:.6g}", f"alterparam tone_f2={tones[1]:.6g}", "reset",
                    f"save {' '.join(nodes)}",
                    f"tran {board.STEP:.6g} {stop:.6g} 0 {board.STEP:.6g}",
                    "linearize",
                    f"wrdata tone_{label}.txt {' '.join(f'v({node})' for node in nodes)}",
                    "destroy all"]
    return control


def sat_margin_mv(result, drains, folder, aux_code, board_probes):
    data = spice.read_table(folder / "tone_on.txt")
    time_axis = data[:, 0]
    columns = {node: data[:, 2 * (index + 1) + 1] for index, node in enumerate(drains)}
    columns["0"] = np.zeros_like(time_axis)
    window = time_axis >= board.SETTLE
    margins = []
    for name, block, _, drain, source in SATURATED:
        if name == "aux" and aux_code == 0:
            continue                # Maux is off at code zero
        vds = (columns[board_probes.node(block, drain)] - columns[board_probes.node(block, source)])[window]
        margins.append(vds.min() - board.measure(result, f"vdsat_{name}"))
    return 1e3 * min(margins)


def two_tone(folder, label, pin_dbm=board.PIN_DBM, column=0, tones=board.TONES, window=board.WINDOW):
    data = spice.read_table(folder / f"tone_{label}.txt")
    if data.shape[1] < 2 * column + 2:
        raise MeasurementError(f"tone_{label}.txt has no column {column}")
    return iip3.two_tone(data[:, 0], data[:, 2 * column + 1], tones[0], tones[1], pin_dbm,
                         board.SETTLE, board.SETTLE + window)


def noise_listing(folder, rename=lambda device: device):
    # ngspice names a MOS total onoise.m.PATH.MODEL and a kit resistor's parts
    # onoise_r.PATH.rbody and .rhead; partial terms (.id, _thermal, ...) are skipped
    values = {}
    for line in spice.read_lines(folder / "noise.txt"):
        name, equals, value = line.partition("=")
        if equals:
            values[name.strip()] = float(value.split()[0])
    total = values.get("onoise_spectrum")
    if not total:
        raise MeasurementError("no onoise_spectrum in noise.txt")
    shares = {}
    for name, value in values.items():
        if name.startswith("onoise.m.") and name.endswith("_01v8"):
            device = name[len("onoise.m."):].rsplit(".", 1)[0]
        elif name.startswith("onoise_r.") and name.endswith((".rbody", ".rhead")):
            device = name[len("onoise_r."):].rsplit(".", 1)[0]
        elif (name.startswith("onoise_") and "." not in name
              and not name.endswith(("_thermal", "_1overf", "_spectrum"))):
            device = name[len("onoise_"):]
        else:
            continue
        device = rename(device)
        shares[device] = shares.get(device, 0.0) + value ** 2 / total ** 2
    if not shares:
        raise MeasurementError("no noise contributions in noise.txt")
    return sorted(shares.items(), key=lambda item: -item[1])


# fixture is board text added after the board, such as a pad capacitance at rf_in
def trim_and_text(folder, corner, fixture=""):
    text = board.netlist(board.corner_temperature(corner), corner) + fixture
    folder = Path(folder)

    table = gain_sweep(text, folder, MID_AUX)
    ranked, s11_hold = trim.rank_gain_codes(
        {code: values[:2] for code, values in table.items()}, TARGET_DB, S11_LIMIT_DB)

    # The gain sweep holds the auxiliary code at mid-scale, and the chosen auxiliary code
    # can lower the input resistance further. Where S11 then fails, the next code is taken.
    # The model's network, cascode and buffer terms are fitted at mid-scale for each gain code.
    board_probes = board.probe_board()
    for attempt, gain_code in enumerate(ranked):
        fits, currents, terms = aux_sweep_and_terms(text, folder, corner, gain_code,
                                                    board_probes.devices(*AUX_DEVICE))
        aux_code, predicted = trim.choose_aux_code(fits, terms)
        last = attempt == len(ranked) - 1
        result, drains = final_runs(text, folder, gain_code, aux_code, board_probes, bool(s11_hold) and not last)
        if not s11_hold or board.measure(result, "s11_worst") <= S11_LIMIT_DB:
            break
        if last:
            s11_hold = 0

    band = spice.read_table(folder / "band.txt", ncols=4)
    tone_on = two_tone(folder, "on")
    tone_off = two_tone(folder, "off")
    iip3_on, iip3_off = tone_on["iip3_dbm"], tone_off["iip3_dbm"]

    figures = {
        "gain_min_db": float(band[:, 1].min()),
        "s11_max_db": float(band[:, 3].max()),
        "nf_db": board.measure(result, "nf_db"),
        "iip3_dbm": iip3_on,
        "iip3_off_dbm": iip3_off,
        "iip3_gain_db": iip3_on - iip3_off,
        "gain_code": gain_code,
        "aux_code": aux_code,
        "gain_untrimmed_db": table[MID_GAIN][0],
        "gain_trimmed_db": table[gain_code][0],
        "s11_hold": s11_hold,
        "gain_codes_tried": attempt + 1,
        "sat_margin_mv": sat_margin_mv(result, drains, folder, aux_code, board_probes),
        "floor_margin_db": min(tone_on["floor_margin_db"], tone_off["floor_margin_db"]),
    }
    for code in AUX_CODES:
        figures[f"maux_ua_code{code}"] = currents[code]
        figures[f"iip3_predicted_code{code}_dbm"] = predicted[code]
    for code in GAIN_CODES:
        figures[f"gain_code{code}_db"] = table[code][0]
    return figures, text, (fits, terms)


# RECORDS OUTSIDE SIGNOFF
# k = (gm + gmb)/Id and x = (gm + gmb) Rs of Mmain at the trimmed codes, and the drop from
# vdd to out_cg (Lpk's resistance and RL) at the highest gain code
def record_sizing(text, folder, gain_code, aux_code):
    fingers = board.probe_board().devices("lna_cg", "gate_main", ("x", "src"))
    sums = {quantity: " + ".join(f"abs({probes.mos(path, model)}[{quantity}])" for path, model in fingers)
            for quantity in ("gm", "gmbs", "id")}
    control = []
    for label, code in (("trimmed", gain_code), ("top", GAIN_CODES[-1])):
        control += board.code_control(code, aux_code)
        control += ["op",
                    f"let gm_{label} = {sums['gm']} + {sums['gmbs']}", f"let id_{label} = {sums['id']}",
                    f"let drop_{label} = v(vdd) - v(out_cg)",
                    f'echo "gm_{label} = $&gm_{label}"', f'echo "id_{label} = $&id_{label}"',
                    f'echo "drop_{label} = $&drop_{label}"']
    result = spice.run(board.deck(text, "\n".join(control)), Path(folder), "sizing")
    gm, current = board.measure(result, "gm_trimmed"), board.measure(result, "id_trimmed")
    return [f"main_gm_ms = {gm * 1e3:.4g}", f"main_id_ma = {current * 1e3:.4g}",
            f"k_per_v = {gm / current:.4g}", f"x = {gm * 50:.4g}",
            f"drop_code{GAIN_CODES[-1]}_v = {board.measure(result, 'drop_top'):.4g}"]


def record_levels(folder, corner, levels):
    folder = Path(folder)
    figures, text, _ = trim_and_text(folder, corner)
    gain_code, aux_code = figures["gain_code"], figures["aux_code"]
    runs = [(f"level{index}_{label}", code, level)
            for index, level in enumerate(levels)
            for label, code in (("on", aux_code), ("off", 0))]
    spice.run(board.deck(text, "\n".join(tone_control(gain_code, runs, ["out"]))), folder, "levels")
    lines = [f"gain_code = {gain_code}", f"aux_code = {aux_code}"]
    for label, code in (("on", aux_code), ("off", 0)):
        readings = []
        for index, level in enumerate(levels):
            result = two_tone(folder, f"level{index}_{label}", level)
            readings.append(result["iip3_dbm"])
            lines.append(f"iip3_code{code}_at_{level:g}dbm = {result['iip3_dbm']:.3f} "
                         f"(floor margin {result['floor_margin_db']:.1f} dB)")
        lines.append(f"iip3_code{code}_spread_db = {max(readings) - min(readings):.3f}")
    return lines


def record_chain(folder, corner):
    folder = Path(folder)
    figures, text, (fits, terms) = trim_and_text(folder, corner)
    gain_code = figures["gain_code"]
    nodes = ["src", "out_cg", "out"]
    runs = [(f"chain{code}", code, board.PIN_DBM) for code in AUX_CODES]
    spice.run(board.deck(text, "\n".join(tone_control(gain_code, runs, nodes))), folder, "chain")
    lines = [f"gain_code = {gain_code}", f"aux_code = {figures['aux_code']}",
             "IIP3 in dBm, two-tone (predicted from the pair's fit and the model's terms)",
             "aux_code  maux_ua  " + "  ".join(f"{node:>16}" for node in nodes) + "  floor margin (dB)"]
    for code in AUX_CODES:
        results = [two_tone(folder, f"chain{code}", board.PIN_DBM, column) for column in range(len(nodes))]
        predicted = [trim.predict_iip3_dbm(*fits[code], terms, node) for node in nodes]
        lines.append(f"{code:8d}  {figures[f'maux_ua_code{code}']:7.1f}  "
                     + "  ".join(f"{result['iip3_dbm']:7.2f} ({guess:6.2f})"
                                 for result, guess in zip(results, predicted))
                     + "  " + " ".join(f"{result['floor_margin_db']:5.1f}" for result in results))
    return lines


def main():
    parser = board.command_line("production trim of noolin-cg-lna", "build/trim")
    parser.add_argument("--noise", action="store_true",
                        help="also list the noise contributions at 1.5 GHz and Mmain's k, x and drop")
    parser.add_argument("--levels", type=float, nargs="+",
                        help="record IIP3 at these dBm per tone at both auxiliary codes")
    parser.add_argument("--chain", action="store_true",
                        help="record IIP3 at src, out_cg and out at every auxiliary code")
    arguments = parser.parse_args()
    started = time.time()
    try:
        if arguments.extracted:
            board.use_extracted_cells()
        if arguments.levels or arguments.chain:
            if arguments.levels:
                lines, record = record_levels(arguments.folder, arguments.corner, arguments.levels), "levels"
            else:
                lines, record = record_chain(arguments.folder, arguments.corner), "chain"
            print("\n".join(lines))
            (Path(arguments.folder) / f"{record}_record.txt").write_text("\n".join(lines) + "\n")
            return 0
        figures, text, _ = trim_and_text(Path(arguments.folder), arguments.corner)
        listing, sizing = [], []
        if arguments.noise:
            listing = noise_listing(Path(arguments.folder), board.probe_board().source_name)
            sizing = record_sizing(text, arguments.folder, figures["gain_code"], figures["aux_code"])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    spent = os.times()
    print(f"trim_seconds = {time.time() - started:.3g}")
    print(f"trim_cpu_seconds = {spent.user + spent.system + spent.children_user + spent.children_system:.3g}")
    for name, share in listing:
        print(f"noise share {share * 100:6.2f} %  {name}")
    if sizing:
        print("\n".join(sizing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
