import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from noolin_lna import iip3, probes, spice, trim
from noolin_lna.spice import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ["lna_cg", "lna_main_bias", "lna_aux_bias", "lna_cas_bias", "lna_core", "lna_buffer"]
HIERARCHY = ["circuits/lna.spice"]
CORE_NETS = "vdd 0 rf_in src pk out_cg iref g3 g2 g1 g0 a2 a1 a0 pd ibias_buf"
BUFFER_NETS = "vdd 0 out_cg ibias_buf pd out"

GAIN_CODES = range(16)
AUX_CODES = range(8)
MID_GAIN = 8
MID_AUX = 4
TARGET_DB = 12.0
S11_LIMIT_DB = -8.0

BAND = (0.7e9, 2.5e9, 37)          # 50 MHz steps, 1.5 GHz on the grid
NOISE_HZ = 1.5e9
TONES = (1.9e9, 2.1e9)
PIN_DBM = -25.0
SETTLE = 4e-9
WINDOW = 10e-9
STEP = 2.5e-12
SWEEP_SPAN = 0.04                   # force src over the operating point +- 40 mV
SWEEP_STEP = 0.002
SWEEP_SECONDS = 1.0                 # the ramp is slow enough that no capacitor carries a picoamp
HALF_WINDOW = 0.036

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


def tone_emf(pin_dbm=PIN_DBM):
    # EMF amplitude of one tone of pin_dbm available from 50 ohm
    return math.sqrt(8 * 50 * 10 ** (pin_dbm / 10) * 1e-3)


def bits(code, width):
    return [(code >> index) & 1 for index in range(width)]


def code_params(gain_code, aux_code):
    values = {f"gb{index}": bit for index, bit in enumerate(bits(gain_code, 4))}
    values.update({f"ab{index}": bit for index, bit in enumerate(bits(aux_code, 3))})
    return " ".join(f"{name}={value}" for name, value in values.items())


# TEST BOARD
# The board carries the same parts and wiring as the top cell lna, with two relays a tester
# needs: one opens the input inductor's return, one forces src. Every run of a trim loads
# this exact text, so mismatch draws are the same in each and only parameters change.
def board(temp_c):
    rs_dtemp = 16.85 - temp_c
    return f"""
* TEST BOARD
.param tone=0 acmag=1 relay_lin=1m relay_force=1e12 vforce=0 ramp_span=0
.param tone_f1={TONES[0]:.6g} tone_f2={TONES[1]:.6g} force_tone=0

vsupply vdd 0 {{vdd}}
.include {ROOT / "benches" / "pins.spice"}

* 50 ohm source at 290 K, two tones
vtone1 rf_emf tone_mid dc 0 ac {{acmag}} sin(0 {{tone}} {{tone_f1}})
vtone2 tone_mid 0 dc 0 sin(0 {{tone}} {{tone_f2}})
rsource rf_emf rf_in 50 dtemp={rs_dtemp:.4f}

xboard_core {CORE_NETS} lna_core
xboard_buffer {BUFFER_NETS} lna_buffer
llin src lin_mid {{lin_l}}
rlin lin_mid lin_return {{2*3.14159265*ind_fq*lin_l/ind_q}}
rrelay_lin lin_return 0 {{relay_lin}}
lpk vdd pk_mid {{lpk_l}}
rpk pk_mid pk {{2*3.14159265*ind_fq*lpk_l/ind_q}}

* src force for the pair sweep, and for two tones on src alone
vforce force force_mid dc {{vforce}} sin({{vforce}} {{force_tone}} {{tone_f1}})
vforce_tone force_mid force_ramp dc 0 sin(0 {{force_tone}} {{tone_f2}})
vforce_ramp force_ramp 0 dc 0 pwl(0 {{-ramp_span}} {SWEEP_SECONDS:g} {{ramp_span}})
rrelay_force force src {{relay_force}}

* mixer-like load, noiseless
rload out 0 1k noisy=0
cload out 0 250f
"""


# Outside signoff the blocks are simulated from their schematics, or with --extracted the
# core from the C-only extraction that make layout leaves.
EXTRACTED_CORE = ROOT / "build" / "extracted" / "lna_core.spice"
local_leaves = [ROOT / "circuits" / f"{leaf}.spice" for leaf in SCHEMATIC]


def use_extracted_core():
    global local_leaves
    if not EXTRACTED_CORE.is_file():
        raise MeasurementError(f"{EXTRACTED_CORE} not found (make layout)")
    local_leaves = [EXTRACTED_CORE, ROOT / "circuits" / "lna_buffer.spice"]


def netlist(temp_c, corner):
    lines = spice.header_and_netlist(local_leaves, corner)
    lines += [f".include {ROOT / path}" for path in HIERARCHY]
    return "* noolin-cg-lna trim\n" + "\n".join(lines) + board(temp_c)


# DEVICE PROBES
# Devices and nets are named as the schematic has them and found in the netlist that is
# simulated, which holds the drawn core flat and finger by finger under signoff.
def probe_board():
    schematic = "\n".join("\n".join(spice.read_lines(ROOT / "circuits" / f"{leaf}.spice"))
                          for leaf in SCHEMATIC)
    netlist_file = os.environ.get("SIGNOFF_NETLIST")
    if netlist_file:
        simulated = probes.read_netlist(netlist_file)
    else:
        simulated = "\n".join(probes.read_netlist(leaf) for leaf in local_leaves)
    return probes.Board(simulated, schematic, {"xboard_core": ("lna_core", CORE_NETS.split()),
                                               "xboard_buffer": ("lna_buffer", BUFFER_NETS.split())})


def deck(text, control):
    return f"{text}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n"


# GAIN CODE SEARCH
def gain_sweep(text, folder, aux_code):
    control = []
    for code in GAIN_CODES:
        control += [f"alterparam {line}" for line in code_params(code, aux_code).split()]
        control += ["reset",
                    f"ac lin {BAND[2]} {BAND[0]:.6g} {BAND[1]:.6g}",
                    "let gain = db(2*v(out))",
                    "let s11 = db(2*v(rf_in)-1)",
                    f"wrdata gain_{code}.txt gain s11"]
    spice.run(deck(text, "\n".join(control)), folder, "gain_sweep")
    table = {}
    for code in GAIN_CODES:
        data = spice.read_table(folder / f"gain_{code}.txt", ncols=4)
        frequency, gain, s11 = data[:, 0], data[:, 1], data[:, 3]
        at = np.flatnonzero(np.isclose(frequency, NOISE_HZ, rtol=1e-9))
        if len(at) != 1 or len(frequency) != BAND[2]:
            raise MeasurementError(f"gain sweep of code {code}: 1.5 GHz not on the grid")
        table[code] = (float(gain[at[0]]), float(s11.max()), float(gain.min()))
    return table


# PAIR SWEEP
# The pair is swept by a slow ramp in transient rather than by a DC sweep, because ngspice
# solves every point of a DC sweep from a cold start, and a cold start of this board needs
# about 200 Newton iterations. In transient each point starts from the one before. The ramp
# is read back on the DC sweep's grid (SWEEP_STEP) with force as its scale.
def pair_sweep_control(file_name, vectors=()):
    step = SWEEP_SECONDS * SWEEP_STEP / (2 * SWEEP_SPAN)
    saved = " ".join(("v(force)", "i(vforce)") + tuple(vectors))
    return ['set src_value = "$&src_op"', "alterparam vforce=$src_value",
            f"alterparam ramp_span={SWEEP_SPAN}",
            "alterparam relay_lin=1e12", "alterparam relay_force=1m", "reset",
            f"tran {step:.6g} {SWEEP_SECONDS:g} 0 {step / 10:.6g}",
            f"linearize {saved}", "setscale v(force)",
            f"wrdata {file_name} {' '.join(('i(vforce)',) + tuple(vectors))}",
            "alterparam ramp_span=0", "destroy all"]


# AUXILIARY CODE SEARCH
def aux_sweep(text, folder, gain_code, aux_devices):
    # fingers drawn with drain and source exchanged report a negative drain current
    aux_current = " + ".join(f"abs({probes.mos(path, model)}[id])" for path, model in aux_devices)
    control = []
    for code in AUX_CODES:
        control += [f"alterparam {line}" for line in code_params(gain_code, code).split()]
        control += ["alterparam relay_lin=1m", "alterparam relay_force=1e12", "reset", "op",
                    "let src_op = v(src)", f"let aux_ua = ({aux_current})*1e6",
                    f'echo "src_op_{code} = $&src_op"', f'echo "maux_ua_code{code} = $&aux_ua"']
        control += pair_sweep_control(f"pair_{code}.txt")
    result = spice.run(deck(text, "\n".join(control)), folder, "aux_sweep")
    fits, currents = {}, {}
    for code in AUX_CODES:
        data = spice.read_table(folder / f"pair_{code}.txt", ncols=2)
        v0 = measure(result, f"src_op_{code}")
        fits[code] = trim.fit_pair(data[:, 0], data[:, 1], half_window=HALF_WINDOW, v0=v0)
        currents[code] = measure(result, f"maux_ua_code{code}")
    return fits, currents


def band_s11_db(text, folder, gain_code, aux_code):
    control = [f"alterparam {line}" for line in code_params(gain_code, aux_code).split()]
    control += ["reset", f"ac lin {BAND[2]} {BAND[0]:.6g} {BAND[1]:.6g}",
                "let s11 = db(2*v(rf_in)-1)", "let s11_worst = maximum(s11)",
                'echo "s11_worst = $&s11_worst"']
    return measure(spice.run(deck(text, "\n".join(control)), folder, "s11_check"), "s11_worst")


def lumped_value(name):
    # the lumped inductors' values, as the top cell lna defines them
    for line in spice.read_lines(ROOT / "circuits" / "lna.spice"):
        words = line.replace("=", " = ").split()
        if words and words[0].lower() == ".param" and name in words:
            value = words[words.index(name) + 2]
            return float(value.lower().replace("n", "e-9"))
    raise MeasurementError(f"no .param {name} in circuits/lna.spice")


def measure(result, name):
    if name not in result.measures:
        raise MeasurementError(f"{name} was not printed")
    value = result.measures[name]
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


# FIGURES AT THE CHOSEN CODES
def final_runs(text, folder, gain_code, aux_code, board_probes):
    drains = sorted({board_probes.node(block, net) for _, block, _, drain, source in SATURATED
                     for net in (drain, source)} - {"0"})
    control = [f"alterparam {line}" for line in code_params(gain_code, aux_code).split()]
    control += ["reset", "op"]
    for name, block, gate, drain, source in SATURATED:
        path, model = board_probes.devices(block, gate, (drain, source))[0]
        control += [f"let vdsat_{name} = {probes.mos(path, model)}[vdsat]",
                    f'echo "vdsat_{name} = $&vdsat_{name}"']
    control += [f"ac lin {BAND[2]} {BAND[0]:.6g} {BAND[1]:.6g}",
                "let gain = db(2*v(out))",
                "let s11 = db(2*v(rf_in)-1)",
                "wrdata band.txt gain s11",
                f"noise v(out) vtone1 lin 1 {NOISE_HZ:.6g} {NOISE_HZ:.6g} 1",
                "let nf = db(onoise_spectrum/onoise_rsource)",
                'echo "nf_db = $&nf"',
                "setplot noise1",
                "print all > noise.txt"]
    control += tone_control(gain_code, [("on", aux_code, PIN_DBM), ("off", 0, PIN_DBM)],
                            ["out"] + drains)
    result = spice.run(deck(text, "\n".join(control)), folder, "final")
    return result, drains


# TWO-TONE RUNS
# One transient for each (label, auxiliary code, dBm per tone), writing tone_LABEL.txt
# with the nodes in the order given.
def tone_control(gain_code, runs, nodes, tones=TONES, window=WINDOW):
    stop = SETTLE + window
    control = []
    for label, aux_code, pin_dbm in runs:
        control += [f"alterparam {line}" for line in code_params(gain_code, aux_code).split()]
        control += [f"alterparam tone={tone_emf(pin_dbm):.6g}", "alterparam acmag=0",
                    f"alterparam tone_f1={tones[0]:.6g}", f"alterparam tone_f2={tones[1]:.6g}", "reset",
                    f"save {' '.join(nodes)}",
                    f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
                    "linearize",
                    f"wrdata tone_{label}.txt {' '.join(f'v({node})' for node in nodes)}",
                    "destroy all"]
    return control


def sat_margin_mv(result, drains, folder, aux_code, board_probes):
    data = spice.read_table(folder / "tone_on.txt")
    time_axis = data[:, 0]
    columns = {node: data[:, 2 * (index + 1) + 1] for index, node in enumerate(drains)}
    columns["0"] = np.zeros_like(time_axis)
    window = time_axis >= SETTLE
    margins = []
    for name, block, _, drain, source in SATURATED:
        if name == "aux" and aux_code == 0:
            continue                # Maux is off at code zero
        vds = (columns[board_probes.node(block, drain)] - columns[board_probes.node(block, source)])[window]
        margins.append(vds.min() - measure(result, f"vdsat_{name}"))
    return 1e3 * min(margins)


def two_tone(folder, label, pin_dbm=PIN_DBM, column=0, tones=TONES, window=WINDOW):
    data = spice.read_table(folder / f"tone_{label}.txt")
    if data.shape[1] < 2 * column + 2:
        raise MeasurementError(f"tone_{label}.txt has no column {column}")
    return iip3.two_tone(data[:, 0], data[:, 2 * column + 1], tones[0], tones[1], pin_dbm,
                         SETTLE, SETTLE + window)


def corner_temperature(corner):
    if "SIGNOFF_HEADER" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    return float(spice.local_corner(corner)["temp"])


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


def trim_and_text(folder, corner):
    text = netlist(corner_temperature(corner), corner)
    folder = Path(folder)

    table = gain_sweep(text, folder, MID_AUX)
    ranked, s11_hold = trim.rank_gain_codes(
        {code: values[:2] for code, values in table.items()}, TARGET_DB, S11_LIMIT_DB)

    # The gain sweep holds the auxiliary code at mid-scale, and the chosen auxiliary code
    # can lower the input resistance further. Where S11 then fails, the next code is taken.
    # The model's network, cascode and buffer terms are fitted at mid-scale for each gain code.
    from noolin_lna import stages   # stages imports this module

    board_probes = probe_board()
    for attempt, gain_code in enumerate(ranked):
        fits, currents = aux_sweep(text, folder, gain_code, board_probes.devices(*AUX_DEVICE))
        terms = stages.fit_terms(text, folder, corner, gain_code, MID_AUX)
        aux_code, predicted = trim.choose_aux_code(fits, terms)
        if not s11_hold or band_s11_db(text, folder, gain_code, aux_code) <= S11_LIMIT_DB:
            break
        if attempt == len(ranked) - 1:
            s11_hold = 0

    result, drains = final_runs(text, folder, gain_code, aux_code, board_probes)
    band = spice.read_table(folder / "band.txt", ncols=4)
    tone_on = two_tone(folder, "on")
    tone_off = two_tone(folder, "off")
    iip3_on, iip3_off = tone_on["iip3_dbm"], tone_off["iip3_dbm"]

    figures = {
        "gain_min_db": float(band[:, 1].min()),
        "s11_max_db": float(band[:, 3].max()),
        "nf_db": measure(result, "nf_db"),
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
    fingers = probe_board().devices("lna_cg", "gate_main", ("x", "src"))
    sums = {quantity: " + ".join(f"abs({probes.mos(path, model)}[{quantity}])" for path, model in fingers)
            for quantity in ("gm", "gmbs", "id")}
    control = []
    for label, code in (("trimmed", gain_code), ("top", GAIN_CODES[-1])):
        control += [f"alterparam {line}" for line in code_params(code, aux_code).split()]
        control += ["reset", "op",
                    f"let gm_{label} = {sums['gm']} + {sums['gmbs']}", f"let id_{label} = {sums['id']}",
                    f"let drop_{label} = v(vdd) - v(out_cg)",
                    f'echo "gm_{label} = $&gm_{label}"', f'echo "id_{label} = $&id_{label}"',
                    f'echo "drop_{label} = $&drop_{label}"']
    result = spice.run(deck(text, "\n".join(control)), Path(folder), "sizing")
    gm, current = measure(result, "gm_trimmed"), measure(result, "id_trimmed")
    return [f"main_gm_ms = {gm * 1e3:.4g}", f"main_id_ma = {current * 1e3:.4g}",
            f"k_per_v = {gm / current:.4g}", f"x = {gm * 50:.4g}",
            f"drop_code{GAIN_CODES[-1]}_v = {measure(result, 'drop_top'):.4g}"]


def record_levels(folder, corner, levels):
    folder = Path(folder)
    figures, text, _ = trim_and_text(folder, corner)
    gain_code, aux_code = figures["gain_code"], figures["aux_code"]
    runs = [(f"level{index}_{label}", code, level)
            for index, level in enumerate(levels)
            for label, code in (("on", aux_code), ("off", 0))]
    spice.run(deck(text, "\n".join(tone_control(gain_code, runs, ["out"]))), folder, "levels")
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
    runs = [(f"chain{code}", code, PIN_DBM) for code in AUX_CODES]
    spice.run(deck(text, "\n".join(tone_control(gain_code, runs, nodes))), folder, "chain")
    lines = [f"gain_code = {gain_code}", f"aux_code = {figures['aux_code']}",
             "IIP3 in dBm, two-tone (predicted from the pair's fit and the model's terms)",
             "aux_code  maux_ua  " + "  ".join(f"{node:>16}" for node in nodes) + "  floor margin (dB)"]
    for code in AUX_CODES:
        results = [two_tone(folder, f"chain{code}", PIN_DBM, column) for column in range(len(nodes))]
        predicted = [trim.predict_iip3_dbm(*fits[code], terms, node) for node in nodes]
        lines.append(f"{code:8d}  {figures[f'maux_ua_code{code}']:7.1f}  "
                     + "  ".join(f"{result['iip3_dbm']:7.2f} ({guess:6.2f})"
                                 for result, guess in zip(results, predicted))
                     + "  " + " ".join(f"{result['floor_margin_db']:5.1f}" for result in results))
    return lines


# options of every command bench on the test board
def command_line(description, folder):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", folder))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        help="corner of signoff/lna.limits.toml, for runs outside signoff")
    parser.add_argument("--extracted", action="store_true",
                        help="outside signoff, simulate the core from build/extracted/lna_core.spice")
    return parser


def main():
    parser = command_line("production trim of noolin-cg-lna", "build/trim")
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
            use_extracted_core()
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
            listing = noise_listing(Path(arguments.folder), probe_board().source_name)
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
