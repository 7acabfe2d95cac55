import math
from pathlib import Path

from noolin_lna import board, fit, iip3, spice
from noolin_lna.spice import MeasurementError

AC_HZ = 2.0e9                       # the load and src capacitances are read at band top
SRC_TONE = 0.018                    # src per tone at -25 dBm into the LNA
BUFFER_TONE = 0.085                 # out_cg per tone at -25 dBm into the LNA
BUFFER_BIAS = 50e-6


# BLOCK SIMULATIONS
# The pair and its load are read on the trim's test board with Lin's return opened and src
# forced, as the trim reads the pair; the buffer is read alone, driven at out_cg.
# The operating point is taken with the relays as loaded, and the sweep leaves vforce at
# the operating point of src, with the relays as the AC run needs.
def core_control(gain_code, aux_code):
    control = board.code_control(gain_code, aux_code)
    control += ["op", "let src_op = v(src)", "let cg_op = v(out_cg)",
                'echo "src_op = $&src_op"', 'echo "cg_op = $&cg_op"', 'set src_value = "$&src_op"']
    control += board.pair_sweep_control("model_pair.txt", "src_value", ["v(out_cg)"])
    return control + tail_control()


# AC at src and two tones on src alone, after a pair sweep at the same codes
def tail_control():
    control = ["alterparam acmag=0", "alter @vtone1[acmag] = 0", "alter @vforce[acmag] = 1",
               f"ac lin 1 {AC_HZ:.6g} {AC_HZ:.6g}"]
    for name, vector in (("src", "v(src)"), ("rf", "v(rf_in)"), ("cg", "v(out_cg)"),
                         ("out", "v(out)"), ("force", "i(vforce)")):
        control += [f"let {name}_re = real({vector})", f"let {name}_im = imag({vector})",
                    f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']
    control += [f"alterparam force_tone={SRC_TONE:g}", "reset", "save src out_cg",
                f"tran {board.STEP:.6g} {board.SETTLE + board.WINDOW:.6g} 0 {board.STEP:.6g}",
                "linearize", "wrdata model_force.txt v(src) v(out_cg)"]
    return control


def phasor(result, name):
    return complex(board.measure(result, f"{name}_re"), board.measure(result, f"{name}_im"))


def core_parameters(result, folder, pair_file, src_op):
    data = spice.read_table(folder / pair_file, ncols=4)
    u = src_op - data[:, 0]
    _, g1, g2, g3 = fit.cubic(u, data[:, 1], board.HALF_WINDOW)
    _, h1, _, _ = fit.cubic(u, data[:, 3], board.HALF_WINDOW)

    lin = board.lumped_value("lin_l")
    lpk = board.lumped_value("lpk_l")
    rlin = 2 * math.pi * board.lumped_value("ind_fq") * lin / board.lumped_value("ind_q")
    rpk = 2 * math.pi * board.lumped_value("ind_fq") * lpk / board.lumped_value("ind_q")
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
    f1, f2 = board.TONES
    data = spice.read_table(folder / "model_force.txt", ncols=4)
    window = (board.SETTLE, board.SETTLE + board.WINDOW)
    source, _ = iip3.phasors(data[:, 0], data[:, 1] - src_op, (f1, f2), *window)
    out_cg, _ = iip3.phasors(data[:, 0], data[:, 3], (f1, 2 * f1 - f2), *window)
    k3 = fit.cascode_cubic(source, out_cg, g1, g3, fit.load_impedance(rl, rpk, lpk, cl, f1),
                           fit.load_impedance(rl, rpk, lpk, cl, 2 * f1 - f2))
    return {"cin": cin, "lin": lin, "rlin": rlin, "csrc": csrc, "g1": g1, "g2": g2, "g3": g3,
            "k3": k3.real, "k3q": k3.imag, "rl": rl, "lpk": lpk, "rpk": rpk, "cl": cl}, abs(out / cg)


def buffer_parameters(corner, folder, cg_op, gain_2ghz):
    # Two tones at out_cg at the level the core gives them. The buffer's IM2 over its gain
    # sets b2 with the sign of its part in phase with the fundamental. Its IM3 lags the
    # fundamental by 100 to 140 degrees on the drawn buffer, so b3 takes the part in phase
    # and b3q the part in quadrature at 2 f1 - f2 (fq).
    lines = spice.header_and_netlist(board.local_leaves, corner)
    stop = board.SETTLE + board.WINDOW
    f1, f2 = board.TONES
    text = f"""* lna_buffer alone, two tones at out_cg
{chr(10).join(lines)}

vsupply vdd 0 {{vdd}}
ireference 0 ibias_buf {BUFFER_BIAS:g}
rpd 0 pd 1k
vdrive1 out_cg drive_mid dc {cg_op:.6g} sin({cg_op:.6g} {BUFFER_TONE:g} {f1:.6g})
vdrive2 drive_mid 0 dc 0 sin(0 {BUFFER_TONE:g} {f2:.6g})
xbuffer vdd 0 out_cg ibias_buf pd out lna_buffer
rload out 0 1k
cload out 0 250f

.control
set num_threads=1
save out_cg out
tran {board.STEP:.6g} {stop:.6g} 0 {board.STEP:.6g}
linearize
wrdata model_buffer.txt v(out_cg) v(out)
.endc
.end
"""
    spice.run(text, folder, "model_buffer")
    data = spice.read_table(folder / "model_buffer.txt", ncols=4)
    window = (data[:, 0], board.SETTLE, stop)
    (x1, x2), _ = iip3.phasors(window[0], data[:, 1] - cg_op, (f1, f2), *window[1:])
    (y1, _, y3, y2), _ = iip3.phasors(window[0], data[:, 3], (f1, f2, 2 * f1 - f2, f2 - f1), *window[1:])
    gain = y1 / x1
    second = y2 / (x2 * x1.conjugate())
    third = fit.rotate(y3 / (x1 ** 2 * x2.conjugate()), gain)
    scale = gain_2ghz / abs(gain)
    return {"b1": gain_2ghz,
            "b2": scale * fit.in_phase(second, gain),
            "b3": scale * 4 / 3 * third.real,
            "b3q": scale * 4 / 3 * third.imag,
            "fq": 2 * f1 - f2}


def terms_from_run(result, folder, corner, pair_file, src_op, cg_op):
    folder = Path(folder)
    parameters, gain_2ghz = core_parameters(result, folder, pair_file, src_op)
    parameters.update(buffer_parameters(corner, folder, cg_op, gain_2ghz))
    return parameters


def fit_terms(text, folder, corner, gain_code, aux_code):
    result = spice.run(board.deck(text, "\n".join(core_control(gain_code, aux_code))), folder, "model_core")
    return terms_from_run(result, folder, corner, "model_pair.txt", board.measure(result, "src_op"),
                          board.measure(result, "cg_op"))
