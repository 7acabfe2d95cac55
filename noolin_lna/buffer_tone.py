import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from noolin_lna import iip3, spice
from noolin_lna.spice import MeasurementError
from noolin_lna.stability import subckt_text

ROOT = Path(__file__).resolve().parent.parent
BUFFER = "lna_buffer"
PORTS = {"vdd": "vdd", "vss": "0", "out_cg": "out_cg", "ibias_buf": "ibias_buf", "pd": "pd", "out": "out"}
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
POWER_DOWN_GATES = ("pd", "pd_bar")
TONES = (1.9e9, 2.1e9)
SETTLE = 4e-9
WINDOW = 10e-9
STEP = 2.5e-12
STAGE_OHMS = 215
SOURCE_OHMS = 50

# Thevenin EMF of the core per tone at -25 dBm per tone, at tt. The trim at tt (gain code 6,
# auxiliary code 5) gave 85.9 and 87.3 mV at out_cg behind the plain follower, whose input
# has a negative real part into a capacitive load and lifts out_cg 1.3 to 1.6 % over the
# EMF through 215 ohm.
STAGE_EMF = 0.0854
PIN_DBM = -25.0
LEVELS_DB = (0.0, -3.0)


def tone_emf(pin_dbm):
    # EMF amplitude of one tone available from 50 ohm
    return math.sqrt(8 * SOURCE_OHMS * 10 ** (pin_dbm / 10) * 1e-3)


def stage_gain():
    return STAGE_EMF / tone_emf(PIN_DBM)


def input_referred_dbm(emf, gain):
    # power of the rf tone whose EMF, times the core's gain, is emf
    if not (emf > 0 and gain > 0):
        raise MeasurementError(f"need a positive EMF and gain, got {emf:g} and {gain:g}")
    return 10 * math.log10((emf / gain) ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def level_label(level_db):
    return f"{abs(level_db):g}db"


# BUFFER DEVICES
# The power-down switches and their inverter sit in triode or off by design, so they
# are left out of the saturation margin. They are found by their gates, because the
# extraction renames every device.
def mos_devices(text):
    devices = []
    for line in text.splitlines():
        words = line.split()
        if (len(words) >= 6 and words[0].lower().startswith("x") and words[5] in MODELS
                and words[2] not in POWER_DOWN_GATES):
            devices.append((words[0].lower(), words[1], words[3], words[5]))
    if not devices:
        raise MeasurementError(f"no MOS devices in the {BUFFER} subcircuit")
    return devices


def top_node(node):
    return PORTS.get(node, f"xdut.{node}")


def vector(node):
    return "0" if node == "0" else f"v({node})"


def trough_margins(columns, devices, vdsat):
    margins = {}
    for name, drain, source, _ in devices:
        if name not in vdsat:
            raise MeasurementError(f"no Vdsat for {name}")
        for node in (drain, source):
            if top_node(node) not in columns:
                raise MeasurementError(f"no waveform of {top_node(node)} for {name}")
        vds = np.abs(columns[top_node(drain)] - columns[top_node(source)])
        margins[name] = float(vds.min() - abs(vdsat[name]))
    return margins


def deck(lines, devices):
    stop = SETTLE + WINDOW
    nodes = sorted({top_node(node) for _, drain, source, _ in devices for node in (drain, source)} - {"0"})
    control = ["op"]
    for name, _, _, model in devices:
        control += [f"let vdsat_{name} = @m.xdut.{name}.m{model}[vdsat]",
                    f'echo "vdsat_{name} = $&vdsat_{name}"']
    for level in LEVELS_DB:
        control += [f"alterparam emf={STAGE_EMF * 10 ** (level / 20):.6g}", "reset",
                    f"save out {' '.join(node for node in nodes if node != 'out')}",
                    f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
                    "linearize",
                    f"wrdata tone_{level_label(level)}.txt v(out) {' '.join(vector(node) for node in nodes)}",
                    "destroy all"]
    text = f"""* lna_buffer two-tone from the core's Thevenin model
{chr(10).join(lines)}
.param emf={STAGE_EMF:.6g}

vsupply vdd 0 {{vdd}}
ireference 0 ibias_buf 50u
rreference ibias_buf 0 1meg
rpd 0 pd 1k

* CORE MODEL
vtone1 stage tone_mid dc {{vdd-0.8}} sin({{vdd-0.8}} {{emf}} {TONES[0]:.6g})
vtone2 tone_mid 0 dc 0 sin(0 {{emf}} {TONES[1]:.6g})
rstage stage out_cg {STAGE_OHMS}

xdut vdd 0 out_cg ibias_buf pd out lna_buffer

* MIXER LOAD
rload out 0 1k
cload out 0 250f

.control
set num_threads=1
{chr(10).join(control)}
.endc
.end
"""
    return text, nodes


def measure(folder, corner, netlist=None):
    folder = Path(folder)
    if netlist is None:
        source = Path(os.environ.get("SIGNOFF_NETLIST", ROOT / "circuits" / f"{BUFFER}.spice"))
        lines = spice.header_and_netlist([ROOT / "circuits" / f"{BUFFER}.spice"], corner)
    else:
        source = Path(netlist).resolve()
        lines = spice.local_header(corner)[0] + [f".include {source}"]
    body = subckt_text(source, BUFFER)
    if body is None:
        raise MeasurementError(f"no .subckt {BUFFER} in {source}")
    devices = mos_devices(body)
    text, nodes = deck(lines, devices)
    result = spice.run(text, folder, "buffer_tone")
    vdsat = {name: result.measures[f"vdsat_{name}"] for name, _, _, _ in devices
             if f"vdsat_{name}" in result.measures}

    gain = stage_gain()
    figures = {}
    for level in LEVELS_DB:
        label = level_label(level)
        table = spice.read_table(folder / f"tone_{label}.txt", ncols=2 * (len(nodes) + 1))
        t = table[:, 0]
        emf = STAGE_EMF * 10 ** (level / 20)
        tone = iip3.two_tone(t, table[:, 1], TONES[0], TONES[1], input_referred_dbm(emf, gain),
                             SETTLE, SETTLE + WINDOW)
        figures[f"buf_iip3_{label}_dbm"] = tone["iip3_dbm"]
        figures[f"buf_floor_margin_{label}_db"] = tone["floor_margin_db"]
        if level == LEVELS_DB[0]:
            inside = t >= SETTLE
            columns = {node: table[inside, 2 * index + 3] for index, node in enumerate(nodes)}
            columns["0"] = np.zeros(inside.sum())
            margins = trough_margins(columns, devices, vdsat)
    first, second = (figures[f"buf_iip3_{level_label(level)}_dbm"] for level in LEVELS_DB)
    figures["buf_iip3_dbm"] = first
    figures["buf_iip3_spread_db"] = abs(first - second)
    figures["buf_sat_margin_mv"] = 1e3 * min(margins.values())
    for name, margin in margins.items():
        figures[f"buf_sat_margin_{name}_mv"] = 1e3 * margin
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m noolin_lna.buffer_tone",
                                     description="IIP3 of lna_buffer alone, referred to the LNA input.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/buffer_tone"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--netlist", default=None,
                        help="another file defining lna_buffer, run outside signoff")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.folder, args.corner, args.netlist)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
