import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

from noolin_lna import bench, fit, iip3, spice
from noolin_lna.spice import MeasurementError

ROOT = bench.ROOT
MODEL_SOURCE = ROOT / "model" / "lna.va"
MODEL_NAME = "lnamodel"

AC_HZ = 2.0e9                       # the load and src capacitances are read at band top
SRC_TONE = 0.018                    # src per tone at -25 dBm into the LNA
BUFFER_TONE = 0.085                 # out_cg per tone at -25 dBm into the LNA
BUFFER_BIAS = 50e-6

SPACING_CENTRE = 1.6e9
SPACINGS_MHZ = (20, 50, 100, 200, 400, 800)
SPACINGS_CHECKED_MHZ = (100, 400)
SPACING_TIMEOUT = 3600              # the transistors' 100 MHz run is 164 ns long


# BLOCK SIMULATIONS
# The pair and its load are read on the trim's test board with Lin's return opened and src
# forced, as the trim reads the pair; the buffer is read alone, driven at out_cg.
# The sweep leaves vforce at the operating point of src, with the relays as the AC run needs.
def core_control(gain_code, aux_code):
    control = [f"alterparam {line}" for line in bench.code_params(gain_code, aux_code).split()]
    control += ["alterparam relay_lin=1m", "alterparam relay_force=1e12", "alterparam acmag=0",
                "reset", "op", "let src_op = v(src)", "let cg_op = v(out_cg)",
                'echo "src_op = $&src_op"', 'echo "cg_op = $&cg_op"']
    control += bench.pair_sweep_control("model_pair.txt", ["v(out_cg)"])
    control += ["reset", "alter @vforce[acmag] = 1",
                f"ac lin 1 {AC_HZ:.6g} {AC_HZ:.6g}"]
    for name, vector in (("src", "v(src)"), ("rf", "v(rf_in)"), ("cg", "v(out_cg)"),
                         ("out", "v(out)"), ("force", "i(vforce)")):
        control += [f"let {name}_re = real({vector})", f"let {name}_im = imag({vector})",
                    f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']
    control += [f"alterparam force_tone={SRC_TONE:g}", "reset", "save src out_cg",
                f"tran {bench.STEP:.6g} {bench.SETTLE + bench.WINDOW:.6g} 0 {bench.STEP:.6g}",
                "linearize", "wrdata model_force.txt v(src) v(out_cg)"]
    return control


def phasor(result, name):
    return complex(bench.measure(result, f"{name}_re"), bench.measure(result, f"{name}_im"))


def core_parameters(text, folder, gain_code, aux_code):
    result = spice.run(bench.deck(text, "\n".join(core_control(gain_code, aux_code))), folder, "model_core")
    data = spice.read_table(folder / "model_pair.txt", ncols=4)
    src_op = bench.measure(result, "src_op")
    u = src_op - data[:, 0]
    _, g1, g2, g3 = fit.cubic(u, data[:, 1], bench.HALF_WINDOW)
    _, h1, _, _ = fit.cubic(u, data[:, 3], bench.HALF_WINDOW)

    lin = bench.lumped_value("lin_l")
    lpk = bench.lumped_value("lpk_l")
    rlin = 2 * math.pi * bench.lumped_value("ind_fq") * lin / bench.lumped_value("ind_q")
    rpk = 2 * math.pi * bench.lumped_value("ind_fq") * lpk / bench.lumped_value("ind_q")
    rl = fit.load_resistance(g1, h1) - rpk
    if rl <= 0:
        raise MeasurementError(f"load resistance {rl:g} ohm from the DC fits is not positive")

    # AC at src: the coupling capacitor's branch is what reaches rf_in and its 50 ohm
    omega = 2 * math.pi * AC_HZ
    src, rf, cg, out = (phasor(result, name) for name in ("src", "rf", "cg", "out"))
    into_src = -phasor(result, "force")
    through_cin = rf / 50.0
    cin = (through_cin / (src - rf)).imag / omega
    csrc = ((into_src - through_cin) / src).imag / omega
    cl = fit.load_capacitance(cg / src, g1, rl, rpk, lpk, AC_HZ)

    # two tones on src alone: what the pair's DC cubic leaves of the IM3 at out_cg
    f1, f2 = bench.TONES
    data = spice.read_table(folder / "model_force.txt", ncols=4)
    window = (bench.SETTLE, bench.SETTLE + bench.WINDOW)
    source, _ = iip3.phasors(data[:, 0], data[:, 1] - src_op, (f1, f2), *window)
    out_cg, _ = iip3.phasors(data[:, 0], data[:, 3], (f1, 2 * f1 - f2), *window)
    k3 = fit.cascode_cubic(source, out_cg, g1, g3, fit.load_impedance(rl, rpk, lpk, cl, f1),
                           fit.load_impedance(rl, rpk, lpk, cl, 2 * f1 - f2))
    return {"cin": cin, "lin": lin, "rlin": rlin, "csrc": csrc, "g1": g1, "g2": g2, "g3": g3, "k3": k3,
            "rl": rl, "lpk": lpk, "rpk": rpk, "cl": cl}, abs(out / cg), bench.measure(result, "cg_op")


def buffer_parameters(corner, folder, cg_op, gain_2ghz):
    # Two tones at out_cg at the level the core gives them; the buffer's IM2 and IM3 over its
    # gain set b2 and b3 with the sign of their part in phase with the fundamental.
    lines = spice.header_and_netlist(bench.local_leaves, corner)
    stop = bench.SETTLE + bench.WINDOW
    f1, f2 = bench.TONES
    text = f"""* lna_buffer alone, two tones at out_cg
{chr(10).join(lines)}

vsupply vdd 0 {{vdd}}
ireference 0 ibias_buf {BUFFER_BIAS:g}
vdrive1 out_cg drive_mid dc {cg_op:.6g} sin({cg_op:.6g} {BUFFER_TONE:g} {f1:.6g})
vdrive2 drive_mid 0 dc 0 sin(0 {BUFFER_TONE:g} {f2:.6g})
xbuffer vdd 0 out_cg ibias_buf out lna_buffer
rload out 0 1k
cload out 0 250f

.control
set num_threads=1
save out_cg out
tran {bench.STEP:.6g} {stop:.6g} 0 {bench.STEP:.6g}
linearize
wrdata model_buffer.txt v(out_cg) v(out)
.endc
.end
"""
    spice.run(text, folder, "model_buffer")
    data = spice.read_table(folder / "model_buffer.txt", ncols=4)
    window = (data[:, 0], bench.SETTLE, stop)
    (x1, x2), _ = iip3.phasors(window[0], data[:, 1] - cg_op, (f1, f2), *window[1:])
    (y1, _, y3, y2), _ = iip3.phasors(window[0], data[:, 3], (f1, f2, 2 * f1 - f2, f2 - f1), *window[1:])
    gain = y1 / x1
    second = y2 / (x2 * x1.conjugate())
    third = y3 / (x1 ** 2 * x2.conjugate())
    scale = gain_2ghz / abs(gain)
    return {"b1": gain_2ghz,
            "b2": scale * fit.in_phase(second, gain),
            "b3": scale * 4 / 3 * fit.in_phase(third, gain)}


# MODEL
def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise MeasurementError("openvaf not found")
    target = Path(folder) / "lna.osdi"
    try:
        done = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True,
                              text=True, errors="replace", timeout=120)
    except subprocess.TimeoutExpired:
        raise MeasurementError("openvaf timed out") from None
    if done.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed on {MODEL_SOURCE}:\n{done.stdout}{done.stderr}")
    return target


def model_two_tone(folder, parameters, label, tones=bench.TONES, window=bench.WINDOW, pin_dbm=bench.PIN_DBM):
    stop = bench.SETTLE + window
    text = f"""* noolin-cg-lna model, two tones
.control
pre_osdi lna.osdi
.endc
{fit.model_card(MODEL_NAME, parameters)}

vtone1 rf_emf tone_mid dc 0 sin(0 {bench.tone_emf(pin_dbm):.6g} {tones[0]:.6g})
vtone2 tone_mid 0 dc 0 sin(0 {bench.tone_emf(pin_dbm):.6g} {tones[1]:.6g})
rsource rf_emf rf_in 50
nlna rf_in out {MODEL_NAME}
rload out 0 1k
cload out 0 250f

.control
set num_threads=1
tran {bench.STEP:.6g} {stop:.6g} 0 {bench.STEP:.6g}
linearize
wrdata tone_{label}.txt v(out)
.endc
.end
"""
    spice.run(text, folder, f"model_{label}")
    return bench.two_tone(Path(folder), label, pin_dbm, 0, tones, window)


def spacing_tones(spacing_mhz):
    spacing = spacing_mhz * 1e6
    tones = (SPACING_CENTRE - spacing / 2, SPACING_CENTRE + spacing / 2)
    # Every tone and product falls on the grid of the two tones' common divisor. Eight bins to
    # each step of that grid leave most bins between products, where the floor's median is read.
    step = math.gcd(round(tones[0] / 1e6), round(tones[1] / 1e6)) * 1e6
    return tones, max(bench.WINDOW, 8 / step)


# BENCH
def characterise(folder, corner):
    folder = Path(folder)
    figures, text = bench.trim_and_text(folder, corner)
    gain_code, aux_code = figures["gain_code"], figures["aux_code"]
    parameters, gain_2ghz, cg_op = core_parameters(text, folder, gain_code, aux_code)
    parameters.update(buffer_parameters(corner, folder, cg_op, gain_2ghz))
    compile_model(folder)
    return figures, text, parameters


def run(folder, corner):
    folder = Path(folder)
    figures, _, parameters = characterise(folder, corner)
    model = model_two_tone(folder, parameters, "model")
    transistor = figures["iip3_dbm"]
    result = {
        "iip3_model_dbm": model["iip3_dbm"],
        "iip3_transistor_dbm": transistor,
        "iip3_error_db": abs(model["iip3_dbm"] - transistor),
        "model_floor_margin_db": model["floor_margin_db"],
        "gain_code": figures["gain_code"],
        "aux_code": figures["aux_code"],
        "maux_ua_max": max(figures[f"maux_ua_code{code}"] for code in bench.AUX_CODES),
    }
    result.update({f"model_{key}": value for key, value in parameters.items()})
    return result


def record_spacing(folder, corner):
    folder = Path(folder)
    figures, text, parameters = characterise(folder, corner)
    gain_code, aux_code = figures["gain_code"], figures["aux_code"]
    checked = {}
    for spacing in SPACINGS_CHECKED_MHZ:
        tones, window = spacing_tones(spacing)
        label = f"spacing{spacing}"
        control = bench.tone_control(gain_code, [(label, aux_code, bench.PIN_DBM)], ["out"], tones, window)
        spice.run(bench.deck(text, "\n".join(control)), folder, f"transistor_{label}", timeout_s=SPACING_TIMEOUT)
        checked[spacing] = bench.two_tone(folder, label, bench.PIN_DBM, 0, tones, window)
    lines = [f"gain_code = {gain_code}", f"aux_code = {aux_code}",
             "spacing_mhz  model_iip3_dbm  transistor_iip3_dbm  (floor margins, dB)"]
    for spacing in SPACINGS_MHZ:
        tones, window = spacing_tones(spacing)
        model = model_two_tone(folder, parameters, f"model_spacing{spacing}", tones, window)
        line = f"{spacing:11d}  {model['iip3_dbm']:14.2f}"
        if spacing in checked:
            line += f"  {checked[spacing]['iip3_dbm']:19.2f}  ({model['floor_margin_db']:.1f}, "
            line += f"{checked[spacing]['floor_margin_db']:.1f})"
        else:
            line += f"  {'':19s}  ({model['floor_margin_db']:.1f})"
        lines.append(line)
    return lines


def main():
    parser = bench.command_line("Verilog-A model of noolin-cg-lna against its transistors", "build/model")
    parser.add_argument("--spacing", action="store_true",
                        help="record the model's IIP3 against tone spacing about 1.6 GHz")
    arguments = parser.parse_args()
    started = time.time()
    try:
        if arguments.extracted:
            bench.use_extracted_core()
        if arguments.spacing:
            print("\n".join(record_spacing(arguments.folder, arguments.corner)))
            return 0
        figures = run(arguments.folder, arguments.corner)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"model_seconds = {time.time() - started:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
