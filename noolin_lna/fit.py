import math

import numpy as np

from noolin_lna.spice import MeasurementError

MINIMUM_POINTS = 15

# parameters of model/lna.va, in the order the model card lists them
MODEL_PARAMETERS = ("cin", "lin", "rlin", "csrc", "g1", "g2", "g3", "k3", "k3q", "rl", "lpk", "rpk", "cl",
                    "b1", "b2", "b3", "b3q", "fq")


def cubic(x, y, half_window):
    """Coefficients c0, c1, c2, c3 of y = c0 + c1 x + c2 x^2 + c3 x^3 over |x| <= half_window."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasurementError("fit abscissa and ordinate differ in shape")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("non-finite value in the fitted data")
    if not half_window > 0:
        raise MeasurementError(f"bad fit half window {half_window}")

    inside = np.abs(x) <= half_window * (1 + 1e-9)
    if inside.sum() < MINIMUM_POINTS:
        raise MeasurementError(f"only {inside.sum()} points within +-{half_window:g} of the centre, "
                               f"need {MINIMUM_POINTS}")
    if not (np.any(x[inside] > 0) and np.any(x[inside] < 0)):
        raise MeasurementError("the fitted data do not reach both sides of the centre")

    # scaled to the window to keep the normal equations well conditioned
    scaled = x[inside] / half_window
    design = np.vstack([scaled ** power for power in range(4)]).T
    coefficients = np.linalg.lstsq(design, y[inside], rcond=None)[0]
    return tuple(float(value) for value in coefficients / half_window ** np.arange(4))


def load_resistance(g1, h1):
    # At DC the whole pair current flows through RL and Lpk's resistance, so the slope of
    # out_cg against u is -(RL + rpk) g1.
    if not (g1 > 0 and h1 < 0):
        raise MeasurementError(f"pair slope {g1:g} S and out_cg slope {h1:g} V/V have the wrong signs")
    return -h1 / g1


def load_capacitance(transfer, g1, rl, rpk, lpk, frequency):
    # out_cg over src in AC is g1 Z_L, Z_L the load branch (rl, rpk, lpk) beside cl
    if transfer == 0:
        raise MeasurementError("zero AC transfer from src to out_cg")
    admittance = g1 / transfer - 1 / load_impedance(rl, rpk, lpk, 0.0, frequency)
    return max(admittance.imag / (2 * math.pi * frequency), 0.0)


def model_card(name, parameters):
    names = set(parameters)
    missing = [key for key in MODEL_PARAMETERS if key not in names]
    unknown = sorted(names - set(MODEL_PARAMETERS))
    if missing or unknown:
        raise MeasurementError(f"model parameters missing {missing} or unknown {unknown}")
    for key in MODEL_PARAMETERS:
        value = parameters[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"model parameter {key} = {value!r} is not a finite number")
    values = " ".join(f"{key}={parameters[key]:.8g}" for key in MODEL_PARAMETERS)
    return f".model {name} noolin_lna {values}"


def load_impedance(rl, rpk, lpk, cl, frequency):
    omega = 2 * math.pi * frequency
    return 1 / (1 / (rl + rpk + 1j * omega * lpk) + 1j * omega * cl)


def in_phase(product, fundamental):
    # a product's magnitude, signed by its part in phase with the fundamental
    return math.copysign(abs(product), (product / fundamental).real)


def rotate(product, fundamental):
    # a product in the fundamental's frame: its real part in phase, its imaginary part in quadrature
    return complex(product / (fundamental / abs(fundamental)))


def cascode_cubic(source, out_cg, g1, g3, load_w1, load_w3):
    """k3 of the cascode's current against the pair's, from src forced with two tones.

    The result is complex, its imaginary part in quadrature with the fundamental at
    2 f1 - f2, because the buffer's input also distorts out_cg.

    source holds the src phasors at f1 and f2, out_cg those at f1 and 2 f1 - f2, and the
    loads are the out_cg impedances at f1 and 2 f1 - f2.
    """
    u1, u2 = -source[0], -source[1]
    fundamental = g1 * u1
    pair_im3 = 0.75 * g3 * u1 ** 2 * u2.conjugate()
    cascode_im3 = -out_cg[1] / load_w3 - pair_im3
    cubic_term = cascode_im3 / (0.75 * fundamental ** 2 * (g1 * u2).conjugate())
    return rotate(cubic_term, -out_cg[0] / (load_w1 * fundamental))
