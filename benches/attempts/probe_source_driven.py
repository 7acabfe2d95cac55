import argparse
import sys
from pathlib import Path

import numpy as np

from noolin_lna import fit, spice
from noolin_lna.spice import MeasurementError

DECK = Path(__file__).with_suffix(".sp")
TABLE = "probe_source_driven.txt"
CASES = (("narrow", 56, 0.15, 16), ("wide", 448, 0.15, 128), ("long", 448, 0.3, 128))

# network term and Mmain's g2 at ss_cold at the gain DAC's floor, from the bounds record
NETWORK_OHMS = 51.0
MAIN_G2 = 0.105
THERMAL_VOLTAGE = 8.617333e-5 * (273.15 - 40)


def threshold(g2):
    return (2 / 3) * (2 * MAIN_G2 + g2) * NETWORK_OHMS


def net_cubic(g2, g3):
    return g3 - (2 / 3) * (2 * MAIN_G2 * g2 + g2 ** 2) * NETWORK_OHMS


# g3/g2 of an ideal source-driven device, exp(u/UT), fitted over the same window
def ideal_ratio(source, half_window):
    _, _, g2, g3 = fit.cubic(-source, np.exp(-source / THERMAL_VOLTAGE), half_window)
    return g3 / g2


def measure(folder, half_window):
    result = spice.run(DECK.read_text(), folder, DECK.stem)
    table = spice.read_table(Path(folder) / TABLE, ncols=2 * len(CASES))
    source = table[:, 0]
    rows = []
    for column, (name, width, length, fingers) in enumerate(CASES):
        # u = -vs, so the drain current rises with u as the pair's does with the trim's u
        _, g1, g2, g3 = fit.cubic(-source, table[:, 2 * column + 1], half_window)
        current = table[np.argmin(np.abs(source)), 2 * column + 1]
        rows.append({"case": name, "w_um": width, "l_um": length, "fingers": fingers,
                     "vg": result.measures[f"vg_{name}"], "i_ua": current * 1e6,
                     "g1_ms": g1 * 1e3, "slope": g1 * THERMAL_VOLTAGE / current,
                     "n": current / (g1 * THERMAL_VOLTAGE), "g2": g2, "g3": g3, "ratio": g3 / g2,
                     "threshold": threshold(g2), "net": net_cubic(g2, g3)})
    return rows, ideal_ratio(source, half_window)


def main(argv=None):
    parser = argparse.ArgumentParser(description="nfet_01v8 driven from its source at ss, -40 C, "
                                                 "against the auxiliary device's threshold at src.")
    parser.add_argument("--folder", default="build/probe")
    parser.add_argument("--half-window", type=float, default=0.036)
    args = parser.parse_args(argv)
    try:
        rows, ideal = measure(args.folder, args.half_window)
    except (MeasurementError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"cubic fit over +-{args.half_window * 1e3:g} mV of vs, u = -vs, UT = {THERMAL_VOLTAGE * 1e3:.2f} mV")
    print(f"{'case':8} {'W um':>5} {'L um':>5} {'nf':>4} {'Vg V':>7} {'I uA':>7} {'g1 mS':>7} "
          f"{'g1UT/I':>7} {'n':>5} {'g2 A/V2':>8} {'g3 A/V3':>8} {'g3/g2':>6} {'thresh':>6} {'net A/V3':>9}")
    for row in rows:
        print(f"{row['case']:8} {row['w_um']:5g} {row['l_um']:5g} {row['fingers']:4d} {row['vg']:7.4f} "
              f"{row['i_ua']:7.2f} {row['g1_ms']:7.3f} {row['slope']:7.3f} {row['n']:5.2f} "
              f"{row['g2']:8.4f} {row['g3']:8.4f} {row['ratio']:6.2f} {row['threshold']:6.2f} "
              f"{row['net']:+9.4f}")
    print(f"ideal exp(u/UT) over the same window: g3/g2 = {ideal:.2f} (1/(3 UT) = {1 / (3 * THERMAL_VOLTAGE):.2f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
