# Usage: PYTHONPATH=. python doc/plots.py [PLOT ...], after make layout, make pad and make
# compression at the five corners, make chain at tt and ss_cold, make spacing at tt and a
# signoff run of signoff/lna.toml; needs matplotlib. It writes the datasheet's PNG plots.
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from noolin_lna import bench, board, model, wake

BUILD = Path("build")
DOC = Path(__file__).parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_cold_rhigh")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)
    print(DOC / name)


def band_at_trim(corner):
    # pad.csv of make pad: the rows trimmed and measured without the pad are the trim's own codes
    table = np.genfromtxt(BUILD / "pad" / corner / "pad.csv", delimiter=",", names=True, dtype=None,
                          encoding="utf-8")
    bare = (table["trimmed"] == "bare") & (table["measured"] == "bare")
    return table["frequency_ghz"][bare], table["gain_db"][bare], table["s11_db"][bare], table["nf_db"][bare]


def gain_s11():
    figure, (gain_axis, s11_axis, nf_axis) = plt.subplots(1, 3, figsize=(10, 3.2), dpi=100)
    for corner in CORNERS:
        frequency, gain, s11, nf = band_at_trim(corner)
        gain_axis.plot(frequency, gain, label=corner)
        s11_axis.plot(frequency, s11, label=corner)
        nf_axis.plot(frequency, nf, label=corner)
    gain_axis.axhline(9, color="grey", linestyle=":", linewidth=1)
    s11_axis.axhline(-8, color="grey", linestyle=":", linewidth=1)
    nf_axis.axvline(1.5, color="grey", linestyle=":", linewidth=1)
    gain_axis.set_ylabel("gain 2 Vout/Vs (dB)")
    s11_axis.set_ylabel("S11 (dB)")
    nf_axis.set_ylabel("NF (dB)")
    for axis in (gain_axis, s11_axis, nf_axis):
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    gain_axis.legend(fontsize=7, loc="lower right")
    figure.suptitle("Trimmed gain, S11 and NF, core and buffer extracted (make pad, without the pad)",
                    fontsize=9)
    save(figure, "gain_s11.png")


def held_levels(corner):
    # the held table of make compression's record: level, gain and compression
    lines = (BUILD / "compression" / corner / "compression_record.txt").read_text().splitlines()
    start = lines.index("held_pin_dbm  held_gain_db  compression_db") + 1
    rows = []
    for line in lines[start:]:
        words = line.split()
        if len(words) != 3 or words[1] == "=":
            break
        rows.append([float(word) for word in words])
    return np.array(rows)


def compression():
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        table = np.genfromtxt(BUILD / "compression" / corner / "compression.csv", delimiter=",", names=True)
        line, = axis.plot(table["pin_dbm"], table["compression_db"], marker=".", label=corner)
        held = held_levels(corner)
        axis.plot(held[:, 0], held[:, 2], marker="o", linestyle="none", fillstyle="none",
                  color=line.get_color())
    axis.axhline(1, color="grey", linestyle=":", linewidth=1)
    axis.set_xlim(-16, 0.5)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("compression (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    figure.suptitle("Gain compression at 1.5 GHz, core and buffer extracted (make compression);\n"
                    "dots 4 to 8 ns into the tone, circles held 1.5 us", fontsize=8)
    save(figure, "compression.png")


def chain_predictions(folder):
    # the bracketed figures of chain_record.txt, one row per auxiliary code
    rows = {}
    for line in (folder / "chain_record.txt").read_text().splitlines():
        words = line.replace("(", " ").replace(")", " ").split()
        if len(words) == 11 and words[0].isdigit():
            rows[int(words[0])] = [float(words[index]) for index in (3, 5, 7)]
    return [rows[code] for code in bench.AUX_CODES]


def chain():
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=100, sharey=False)
    for axis, corner in zip(axes, ("tt", "ss_cold")):
        folder = BUILD / "chain" / corner
        predicted = chain_predictions(folder)
        for column, node in enumerate(("src", "out_cg", "out")):
            values = [bench.two_tone(folder, f"chain{code}", board.PIN_DBM, column)["iip3_dbm"]
                      for code in bench.AUX_CODES]
            line, = axis.plot(list(bench.AUX_CODES), values, marker="o", label=node)
            axis.plot(list(bench.AUX_CODES), [row[column] for row in predicted], linestyle="--",
                      color=line.get_color(), linewidth=1)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("auxiliary code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("IIP3 (dBm)")
    axes[0].legend(fontsize=8)
    figure.suptitle("IIP3 at the trimmed gain code, core extracted, dashed as predicted (make chain)",
                    fontsize=9)
    save(figure, "iip3_aux.png")


def spacing():
    folder = BUILD / "spacing" / "tt"
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    spacings = model.SPACINGS_MHZ
    values = []
    for spacing_mhz in spacings:
        tones, window = model.spacing_tones(spacing_mhz)
        values.append(bench.two_tone(folder, f"model_spacing{spacing_mhz}", board.PIN_DBM, 0, tones, window)["iip3_dbm"])
    axis.semilogx(spacings, values, marker="o", label="model")
    checked = []
    for spacing_mhz in model.SPACINGS_CHECKED_MHZ:
        tones, window = model.spacing_tones(spacing_mhz)
        checked.append(bench.two_tone(folder, f"spacing{spacing_mhz}", board.PIN_DBM, 0, tones, window)["iip3_dbm"])
    axis.semilogx(model.SPACINGS_CHECKED_MHZ, checked, "s", label="transistors, core extracted")
    axis.set_xticks(spacings, [str(value) for value in spacings])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("tone spacing about 1.6 GHz (MHz)")
    axis.set_ylabel("IIP3 (dBm)")
    axis.set_title("IIP3 against tone spacing at tt, trimmed codes (make spacing)", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, "iip3_spacing.png")


def wake_up():
    run = wake.read_run(BUILD / "signoff" / "lna" / "spec" / "wake" / "tt" / "wake_0.txt")
    fall = wake.crossings(run["t"], run["pd"], 0.9, False)[0]
    shown = (run["t"] > fall - 0.1e-6) & (run["t"] < fall + 1.2e-6)
    microseconds = (run["t"][shown] - fall) * 1e6
    figure, (bias_axis, out_axis) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for node, label in (("vgm", "vgm"), ("vcas", "vcas"), ("vga", "vga"), ("out_cg", "out_cg"),
                        ("follower_gate", "follower gate")):
        bias_axis.plot(microseconds, run[node][shown], label=label, linewidth=1)
    bias_axis.set_ylabel("V")
    bias_axis.legend(fontsize=7, ncol=5, loc="lower right")
    out_axis.plot(microseconds, run["out"][shown] * 1e3, linewidth=0.6, color="black")
    out_axis.set_ylabel("out (mV)")
    out_axis.set_xlabel("time after pd falls (us)")
    for axis in (bias_axis, out_axis):
        axis.grid(alpha=0.3)
    figure.suptitle("Wake-up at tt, gain code 0, auxiliary code 7, core and buffer extracted (wake bench)",
                    fontsize=9)
    save(figure, "wake_up.png")


if __name__ == "__main__":
    for plot in sys.argv[1:] or ("gain_s11", "compression", "chain", "spacing", "wake_up"):
        globals()[plot]()
