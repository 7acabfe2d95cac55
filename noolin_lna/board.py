import argparse
import math
import os
from pathlib import Path

from noolin_lna import probes, spice
from noolin_lna.spice import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ["lna_cg", "lna_main_bias", "lna_aux_bias", "lna_cas_bias", "lna_core", "lna_buffer"]
HIERARCHY = ["circuits/lna_macro.spice", "circuits/lna.spice"]
CORE_NETS = "vdd 0 rf_in src pk out_cg iref g3 g2 g1 g0 a2 a1 a0 pd ibias_buf"
BUFFER_NETS = "vdd 0 out_cg ibias_buf pd out"

TONES = (1.9e9, 2.1e9)
PIN_DBM = -25.0
SETTLE = 4e-9
WINDOW = 10e-9
STEP = 5e-12                        # 2 to 5 ps read IIP3 within 0.02 dB of each other
SWEEP_SPAN = 0.04                   # force src over the operating point +- 40 mV
SWEEP_STEP = 0.002
SWEEP_SECONDS = 1.0                 # the ramp is slow enough that no capacitor carries a picoamp
HALF_WINDOW = 0.036


# CODES AND TONES
def tone_emf(pin_dbm=PIN_DBM):
    # EMF amplitude of one tone of pin_dbm available from 50 ohm
    return math.sqrt(8 * 50 * 10 ** (pin_dbm / 10) * 1e-3)


def bits(code, width):
    return [(code >> index) & 1 for index in range(width)]


def code_params(gain_code, aux_code):
    values = {f"gb{index}": bit for index, bit in enumerate(bits(gain_code, 4))}
    values.update({f"ab{index}": bit for index, bit in enumerate(bits(aux_code, 3))})
    return " ".join(f"{name}={value}" for name, value in values.items())


# A parameter takes effect only at the next reset, which costs about as much as an AC sweep
# of the board. The code is therefore also set on the pin sources (vgb0 for gb0 and so on)
# at once, and its parameters hold it through any reset that follows.
def code_control(gain_code, aux_code):
    items = code_params(gain_code, aux_code).split()
    lines = [f"alterparam {item}" for item in items]
    for item in items:
        name, bit = item.split("=")
        lines.append(f"alter v{name} dc = {bit} * @vsupply[dc]")
    return lines


# TEST BOARD
# The board carries the same parts and wiring as the top cell lna, with two relays a tester
# needs: one opens the input inductor's return, one forces src. Every run of a trim loads
# this exact text, so mismatch draws are the same in each and only parameters change.
def circuit(temp_c):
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
xboard_wires out_cg ibias_buf pd 0 lna_macro_wires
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


# Outside signoff the blocks are simulated from their schematics, or with --extracted
# from the extractions that make layout leaves (the buffer's with its well junctions).
EXTRACTED = [ROOT / "build" / "extracted" / "lna_core.spice",
             ROOT / "build" / "extracted" / "lna_buffer_junctions.spice"]
local_leaves = [ROOT / "circuits" / f"{leaf}.spice" for leaf in SCHEMATIC]


def use_extracted_cells():
    global local_leaves
    for path in EXTRACTED:
        if not path.is_file():
            raise MeasurementError(f"{path} not found (make layout)")
    local_leaves = list(EXTRACTED)


def netlist(temp_c, corner):
    lines = spice.header_and_netlist(local_leaves, corner)
    lines += [f".include {ROOT / path}" for path in HIERARCHY]
    return "* noolin-cg-lna trim\n" + "\n".join(lines) + circuit(temp_c)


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


# PAIR SWEEP
# The pair is swept by a slow ramp in transient rather than by a DC sweep, because ngspice
# solves every point of a DC sweep from a cold start, and a cold start of this board needs
# about 200 Newton iterations. In transient each point starts from the one before. The ramp
# is read back on the DC sweep's grid (SWEEP_STEP) with force as its scale, from two time
# points to each grid step. Ten points a step gave the same predicted IIP3 within 0.001 dB.
# The relays and the ramp take effect at a reset. A sweep that follows another one in the
# same run (forced) finds them in place and moves vforce itself, so it needs no reset.
# src_value names the control variable that holds src's operating point.
def force_control(src_value):
    # vforce as a parameter for a later reset and on the source at once, with no force tone
    return [f"alterparam vforce=${src_value}", f"alter @vforce[dc] = ${src_value}",
            f"alter @vforce[sin] = [ ${src_value} 0 {TONES[0]:.6g} ]"]


def pair_sweep_control(file_name, src_value, vectors=(), forced=False):
    step = SWEEP_SECONDS * SWEEP_STEP / (2 * SWEEP_SPAN)
    saved = " ".join(("v(force)", "i(vforce)") + tuple(vectors))
    control = [f"alterparam ramp_span={SWEEP_SPAN}", "alterparam relay_lin=1e12", "alterparam relay_force=1m"]
    if forced:
        control += force_control(src_value)
    else:
        control += [f"alterparam vforce=${src_value}", "reset"]
    return control + [f"tran {step:.6g} {SWEEP_SECONDS:g} 0 {step / 2:.6g}",
                      f"linearize {saved}", "setscale v(force)",
                      f"wrdata {file_name} {' '.join(('i(vforce)',) + tuple(vectors))}",
                      "alterparam ramp_span=0", "destroy all"]


# READINGS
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


# CORNER AND OPTIONS
def corner_temperature(corner):
    if "SIGNOFF_HEADER" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    return float(spice.local_corner(corner)["temp"])


# options of every command bench on the test board
def command_line(description, folder):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", folder))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        help="corner of signoff/lna.limits.toml, for runs outside signoff")
    parser.add_argument("--extracted", action="store_true",
                        help="outside signoff, simulate the drawn core and buffer from their extractions")
    return parser
