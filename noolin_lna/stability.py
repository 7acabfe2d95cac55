import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from noolin_lna import board, spice
from noolin_lna.spice import MeasurementError

GAIN_CODES = (0, 8, 15)
AUX_CODES = (0, 7)
MU_SWEEP = "lin 500 0.1g 50g"
LOOP_SWEEP = "dec 40 1meg 100g"
LOOP_GAIN_HZ = 2e9
BUFFER = "lna_buffer"
PROBE = "lna_buffer_probe"
SINK_GATE = "shifted"
SINK_CHANNEL = ("source", "vss")
SINK_MODEL = "sky130_fd_pr__nfet_01v8"


# LOOP GAIN
# Tian's two-injection formula. Run 1 drives the series source at the sink's gate, run 2
# the shunt current into the gate side; v is the gate-side voltage and i the current
# through the series source, from the gate side into the driving side. Both sides of the
# break are capacitances of the same order (about 0.27 and 0.25 pF at 2 GHz) and the
# sink's Cgd feeds the output back into its gate, so one voltage injection would misread
# the loop; the two runs give the return ratio of the single loop through that point.
def tian_loop_gain(v1, i1, v2, i2):
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    inner = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1 / (1 - 1 / inner)
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain is not finite at every frequency")
    return gain


def phase_margin(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise MeasurementError("need matching frequency and loop gain arrays of three points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz, no unity crossing")
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop phase {phase[0]:.0f} deg at {frequency[0]:g} Hz, not a negative-feedback loop")

    crossings = np.flatnonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1))
    if len(crossings) == 0:
        raise MeasurementError("loop gain does not cross unity inside the sweep")
    margins = []
    for index in crossings:
        # interpolate in log frequency against log magnitude
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        at = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
        margins.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), at))
    return min(margins)


def magnitude_at(frequency, gain, at):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz is outside the sweep")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.abs(gain)))))


def read_probe(path):
    # wrdata of v(loop_gate) and i(vloop): frequency, real, imaginary for each vector
    table = spice.read_table(path, ncols=6)
    if not np.array_equal(table[:, 0], table[:, 3]):
        raise MeasurementError(f"{path}: the two vectors have different frequency columns")
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def loop_gain(first, second):
    frequency, v1, i1 = read_probe(first)
    other, v2, i2 = read_probe(second)
    if not np.array_equal(frequency, other):
        raise MeasurementError(f"{first} and {second} hold different sweeps")
    return frequency, tian_loop_gain(v1, i1, v2, i2)


def loop_margin(first, second):
    return phase_margin(*loop_gain(first, second))


# PROBE COPY
def subckt_text(path, name, seen=None):
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return None
    seen.add(path.resolve())
    lines = spice.read_lines(path)
    inside = None
    for number, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = number
        elif keyword == ".ends" and inside is not None:
            return "\n".join(lines[inside:number + 1])
        elif keyword in (".include", ".inc") and inside is None and len(words) > 1:
            target = Path(os.path.expandvars(words[1].strip("\"'")))
            if not target.is_absolute():
                target = path.parent / target
            if target.is_file():
                found = subckt_text(target, name, seen)
                if found is not None:
                    return found
    if inside is not None:
        raise MeasurementError(f"{path}: .subckt {name} has no .ends")
    return None


# The sink is found by its nets, since the extraction splits it into one device a finger.
def sink_lines(lines):
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if (len(words) >= 6 and words[0].lower().startswith("x") and words[5] == SINK_MODEL
                and words[2] == SINK_GATE and {words[1], words[3]} == set(SINK_CHANNEL)):
            found.append(index)
    return found


def probe_copy(text):
    lines = text.splitlines()
    header = lines[0].split()
    if len(header) < 3 or header[0].lower() != ".subckt" or header[1].lower() != BUFFER:
        raise MeasurementError(f"not the {BUFFER} subcircuit")
    sinks = sink_lines(lines)
    if not sinks:
        raise MeasurementError(f"{BUFFER} holds no sink device (gate {SINK_GATE}, channel {' '.join(SINK_CHANNEL)})")
    for index in sinks:
        words = lines[index].split()
        words[2] = "probe_gate"
        lines[index] = " ".join(words)
    lines[0] = " ".join([".subckt", PROBE] + header[2:] + [SINK_GATE, "probe_gate"])
    return "\n".join(lines)


def netlist_file():
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    return board.ROOT / "circuits" / f"{BUFFER}.spice"


def deck(text, control):
    return f"{text}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n"


def code_lines(gain_code, aux_code):
    return [f"alterparam {item}" for item in board.code_params(gain_code, aux_code).split()]


# LOOP DECK
# The trim's own test board with the buffer replaced by the probe copy. The two probe
# sources sit between the copy's exposed sink gate and the net that drove it.
def loop_deck(corner, temp_c):
    body = subckt_text(netlist_file(), BUFFER)
    if body is None:
        raise MeasurementError(f"no .subckt {BUFFER} in {netlist_file()}")
    text = board.netlist(temp_c, corner)
    original = "xboard_buffer vdd 0 out_cg ibias_buf pd out lna_buffer"
    if text.count(original) != 1:
        raise MeasurementError("the trim board does not place the buffer as expected")
    text = text.replace(original, f"xboard_buffer vdd 0 out_cg ibias_buf pd out loop_drive loop_gate {PROBE}")
    text += f"""
{probe_copy(body)}

* LOOP PROBE
vloop loop_gate loop_drive dc 0 ac 1
iloop 0 loop_gate dc 0 ac 0
"""
    control = ["alterparam acmag=0", "save loop_gate loop_drive vloop#branch"]
    for gain_code in GAIN_CODES:
        for aux_code in AUX_CODES:
            label = f"{gain_code}_{aux_code}"
            control += code_lines(gain_code, aux_code)
            control += ["reset",
                        "alter @vloop[acmag] = 1", "alter @iloop[acmag] = 0",
                        f"ac {LOOP_SWEEP}", f"wrdata loop_{label}_v.txt v(loop_gate) i(vloop)",
                        "alter @vloop[acmag] = 0", "alter @iloop[acmag] = 1",
                        f"ac {LOOP_SWEEP}", f"wrdata loop_{label}_i.txt v(loop_gate) i(vloop)",
                        "destroy all"]
    return deck(text, "\n".join(control))


# TWO-PORT DECK
def mu_deck(corner):
    lines = spice.header_and_netlist([board.ROOT / "circuits" / f"{leaf}.spice" for leaf in board.SCHEMATIC], corner)
    lines += [f".include {board.ROOT / path}" for path in board.HIERARCHY]
    text = "* noolin-cg-lna two-port\n" + "\n".join(lines) + f"""
vsupply vdd 0 {{vdd}}
.include {board.ROOT / "benches" / "pins.spice"}
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50
xdut rf_in out iref g3 g2 g1 g0 a2 a1 a0 pd vdd 0 lna
"""
    control = []
    for gain_code in GAIN_CODES:
        for aux_code in AUX_CODES:
            control += code_lines(gain_code, aux_code)
            control += ["reset", f"sp {MU_SWEEP}",
                        "let delta = S_1_1*S_2_2 - S_1_2*S_2_1",
                        "let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1))",
                        f"wrdata mu_{gain_code}_{aux_code}.txt mu",
                        "destroy all"]
    return deck(text, "\n".join(control))


def read_mu(path):
    table = spice.read_table(path)
    if table.shape[1] < 2:
        raise MeasurementError(f"{path}: no mu column")
    mu = table[:, 1]
    if table.shape[1] >= 3 and np.any(np.abs(table[:, 2]) > 1e-9 * np.abs(mu).max()):
        raise MeasurementError(f"{path}: mu has an imaginary part")
    if table[0, 0] > 0.1e9 * 1.001 or table[-1, 0] < 50e9 * 0.999:
        raise MeasurementError(f"{path}: sweep {table[0, 0]:g} to {table[-1, 0]:g} Hz does not cover 0.1 to 50 GHz")
    return float(mu.min())


def run(folder, corner):
    folder = Path(folder)
    temp_c = board.corner_temperature(corner)
    spice.run(mu_deck(corner), folder, "mu")
    spice.run(loop_deck(corner, temp_c), folder, "loop")
    figures = {}
    for gain_code in GAIN_CODES:
        for aux_code in AUX_CODES:
            label = f"{gain_code}_{aux_code}"
            figures[f"mu_code{label}"] = read_mu(folder / f"mu_{label}.txt")
            frequency, gain = loop_gain(folder / f"loop_{label}_v.txt", folder / f"loop_{label}_i.txt")
            margin, crossing = phase_margin(frequency, gain)
            figures[f"loop_pm_code{label}_deg"] = margin
            figures[f"loop_crossing_code{label}_ghz"] = crossing / 1e9
            figures[f"loop_gain_2ghz_code{label}"] = magnitude_at(frequency, gain, LOOP_GAIN_HZ)
    figures["mu_min"] = min(value for name, value in figures.items() if name.startswith("mu_code"))
    figures["loop_pm_deg"] = min(value for name, value in figures.items() if name.startswith("loop_pm_code"))
    figures["loop_gain_2ghz"] = min(value for name, value in figures.items() if name.startswith("loop_gain_2ghz_code"))
    return figures


def main():
    parser = argparse.ArgumentParser(description="two-port mu and buffer loop margin of noolin-cg-lna")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/stability"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        help="corner of signoff/lna.limits.toml, for runs outside signoff")
    arguments = parser.parse_args()
    try:
        figures = run(arguments.folder, arguments.corner)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
