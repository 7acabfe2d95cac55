import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

from noolin_lna import bench, board, fit, spice, stages
from noolin_lna.spice import MeasurementError

ROOT = board.ROOT
MODEL_SOURCE = ROOT / "model" / "lna.va"
MODEL_NAME = "lnamodel"

SPACING_CENTRE = 1.6e9
SPACINGS_MHZ = (20, 50, 100, 200, 400, 800)
SPACINGS_CHECKED_MHZ = (100, 400)
SPACING_TIMEOUT = 3600              # the transistors' 100 MHz run is 164 ns long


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


def model_two_tone(folder, parameters, label, tones=board.TONES, window=board.WINDOW, pin_dbm=board.PIN_DBM):
    stop = board.SETTLE + window
    text = f"""* noolin-cg-lna model, two tones
.control
pre_osdi lna.osdi
.endc
{fit.model_card(MODEL_NAME, parameters)}

vtone1 rf_emf tone_mid dc 0 sin(0 {board.tone_emf(pin_dbm):.6g} {tones[0]:.6g})
vtone2 tone_mid 0 dc 0 sin(0 {board.tone_emf(pin_dbm):.6g} {tones[1]:.6g})
rsource rf_emf rf_in 50
nlna rf_in out {MODEL_NAME}
rload out 0 1k
cload out 0 250f

.control
set num_threads=1
tran {board.STEP:.6g} {stop:.6g} 0 {board.STEP:.6g}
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
    return tones, max(board.WINDOW, 8 / step)


# BENCH
def characterise(folder, corner):
    folder = Path(folder)
    figures, text, _ = bench.trim_and_text(folder, corner)
    gain_code, aux_code = figures["gain_code"], figures["aux_code"]
    parameters = stages.fit_terms(text, folder, corner, gain_code, aux_code)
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
        control = bench.tone_control(gain_code, [(label, aux_code, board.PIN_DBM)], ["out"], tones, window)
        spice.run(board.deck(text, "\n".join(control)), folder, f"transistor_{label}", timeout_s=SPACING_TIMEOUT)
        checked[spacing] = bench.two_tone(folder, label, board.PIN_DBM, 0, tones, window)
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
    parser = board.command_line("Verilog-A model of noolin-cg-lna against its transistors", "build/model")
    parser.add_argument("--spacing", action="store_true",
                        help="record the model's IIP3 against tone spacing about 1.6 GHz")
    arguments = parser.parse_args()
    started = time.time()
    try:
        if arguments.extracted:
            board.use_extracted_cells()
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
