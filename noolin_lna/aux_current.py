import sys
from pathlib import Path

from noolin_lna import bench, board, probes, spice
from noolin_lna.spice import MeasurementError

AUX_CODE = bench.AUX_CODES[-1]
GAIN_CODES = (bench.GAIN_CODES[0], bench.GAIN_CODES[-1])
STOP = 2e-6                         # longer than a wake-up from pd, in case the operating point failed
MAX_STEP = 10e-9
TAIL = 0.2e-6
SETTLED_UA = 0.05


# Maux's current is read at the end of a transient rather than from op, because a failed
# operating point silently becomes a transient one. Extracted fingers may have drain and
# source exchanged and report a negative current, so each finger's current is taken in
# magnitude.
def control(aux_devices):
    saved = [f"{probes.mos(path, model)}[id]" for path, model in aux_devices]
    total = " + ".join(f"abs({vector})" for vector in saved)
    lines = ["alter vpdb dc = 0"]
    for gain_code in GAIN_CODES:
        lines += board.code_control(gain_code, AUX_CODE)
        lines += [f"save {' '.join(saved)}",
                  f"tran {MAX_STEP:.6g} {STOP:.6g} 0 {MAX_STEP:.6g}",
                  f"let maux_ua = ({total})*1e6",
                  f"wrdata maux_code{gain_code}.txt maux_ua",
                  "destroy all"]
    return "\n".join(lines)


def settled_current(path):
    data = spice.read_table(path, ncols=2)
    time_axis, current = data[:, 0], data[:, 1]
    if time_axis[-1] < STOP * (1 - 1e-6):
        raise MeasurementError(f"{path} ends at {time_axis[-1]:g} s, before {STOP:g} s")
    tail = current[time_axis >= STOP - TAIL]
    if len(tail) < 2:
        raise MeasurementError(f"{path}: fewer than two points in the last {TAIL:g} s")
    if tail.max() - tail.min() > SETTLED_UA:
        raise MeasurementError(f"{path}: Maux's current moves by {tail.max() - tail.min():.3g} uA "
                               f"in the last {TAIL:g} s")
    return float(current[-1])


def read_currents(text, folder, aux_devices):
    folder = Path(folder)
    spice.run(board.deck(text, control(aux_devices)), folder, "aux_current")
    figures = {f"maux_ua_code{code}": settled_current(folder / f"maux_code{code}.txt")
               for code in GAIN_CODES}
    figures["maux_ua_max"] = max(figures.values())
    return figures


def main():
    parser = board.command_line(f"Maux's current at auxiliary code {AUX_CODE} of noolin-cg-lna",
                                "build/aux_current")
    arguments = parser.parse_args()
    try:
        if arguments.extracted:
            board.use_extracted_cells()
        text = board.netlist(board.corner_temperature(arguments.corner), arguments.corner)
        aux_devices = board.probe_board().devices(*bench.AUX_DEVICE)
        figures = read_currents(text, arguments.folder, aux_devices)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
