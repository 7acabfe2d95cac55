# Usage: python doc/plots.py build/trim/tt, after make layout and make trim; needs matplotlib
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(folder):
    folder = Path(folder)
    corner = folder.name
    band = np.loadtxt(folder / "band.txt")
    frequency, gain, s11 = band[:, 0] / 1e9, band[:, 1], band[:, 3]

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(frequency, gain, label="gain 2 Vout/Vs")
    axis.plot(frequency, s11, label="S11")
    axis.axhline(9, color="grey", linestyle=":", linewidth=1)
    axis.axhline(-8, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title(f"Trimmed gain and S11 at {corner}, core extracted (make trim)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    output = Path(__file__).parent / f"gain_s11_{corner}.png"
    figure.savefig(output)
    print(output)


if __name__ == "__main__":
    main(sys.argv[1])
