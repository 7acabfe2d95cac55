import math

import numpy as np
import pytest

from noolin_lna import stability
from noolin_lna.spice import MeasurementError, run
from noolin_lna.stability import loop_margin, phase_margin, probe_copy, subckt_text, tian_loop_gain

FREQUENCY = np.logspace(5, 11, 601)


def two_pole(dc_gain, first, second, frequency=FREQUENCY):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(dc_gain, first, second):
    # solve |T| = 1 for f^2, then add up the two pole lags
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - dc_gain ** 2))) / (2 * a)
    crossing = math.sqrt(square)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


# Quantities the two probe runs would see on a loop whose driving side has an open-circuit
# gain a_open behind an output impedance z_out, into a gate side of impedance z_in.
def probe_runs(a_open, z_out, z_in):
    d = z_out + (1 + a_open) * z_in
    v1, i1 = z_in / d, -1 / d
    v2, i2 = z_in * z_out / d, (1 + a_open) * z_in / d
    return v1, i1, v2, i2


def write_probe(path, frequency, v, i):
    with open(path, "w") as out:
        for f, vv, ii in zip(frequency, v, i):
            out.write(f" {f:.10e} {vv.real:.10e} {vv.imag:.10e} {f:.10e} {ii.real:.10e} {ii.imag:.10e}\n")
    return path


# MARGIN
def test_two_pole_margin():
    expected, crossing = two_pole_margin(100.0, 1e6, 3e8)
    margin, at = phase_margin(FREQUENCY, two_pole(100.0, 1e6, 3e8))
    assert margin == pytest.approx(expected, abs=0.3)
    assert at == pytest.approx(crossing, rel=0.02)
    assert 60 < expected < 80


def test_closer_poles_lower_margin():
    wide, _ = phase_margin(FREQUENCY, two_pole(100.0, 1e6, 1e9))
    close, _ = phase_margin(FREQUENCY, two_pole(100.0, 1e6, 3e7))
    assert close == pytest.approx(two_pole_margin(100.0, 1e6, 3e7)[0], abs=0.3)
    assert close < 45 < wide


def test_worst_of_two_crossings():
    # a resonant bump that pulls the gain back over unity after the first crossing
    bump = 1 + 19 / (1 + 20j * (FREQUENCY / 2e9 - 2e9 / FREQUENCY))
    gain = two_pole(30.0, 1e7, 1e12) * bump
    magnitude = np.abs(gain)
    assert np.count_nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1)) == 3
    margin, at = phase_margin(FREQUENCY, gain)
    first, _ = phase_margin(FREQUENCY[FREQUENCY < 1e9], gain[FREQUENCY < 1e9])
    assert margin < first
    assert at > 1e9


def test_no_crossing_fails():
    with pytest.raises(MeasurementError, match="no unity crossing"):
        phase_margin(FREQUENCY, two_pole(0.5, 1e6, 1e9))
    with pytest.raises(MeasurementError, match="does not cross"):
        phase_margin(FREQUENCY, two_pole(1e6, 1e10, 1e12))


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="negative-feedback"):
        phase_margin(FREQUENCY, -two_pole(100.0, 1e6, 1e9))


@pytest.mark.parametrize("frequency", [FREQUENCY[::-1], np.zeros(3), FREQUENCY[:2]])
def test_bad_axis_fails(frequency):
    with pytest.raises(MeasurementError):
        phase_margin(frequency, np.full(len(frequency), 10.0 + 0j))


# TIAN
def test_tian_returns_the_loaded_loop_gain():
    # the gate side takes a share z_in / (z_in + z_out) of the open-circuit gain
    a_open = 40.0 / (1 + 1j * FREQUENCY / 1e8)
    z_out = 1 / (1e-3 + 1j * 2 * np.pi * FREQUENCY * 200e-15)
    z_in = 1 / (1j * 2 * np.pi * FREQUENCY * 300e-15) + 20
    gain = tian_loop_gain(*probe_runs(a_open, z_out, z_in))
    assert gain == pytest.approx(a_open * z_in / (z_in + z_out), rel=1e-9)


def test_voltage_injection_alone_is_wrong():
    # the voltage ratio of run 1 reads a_open + z_out / z_in, not the loaded gain
    a_open, z_out, z_in = 20.0, 500.0, 1500.0
    v1, i1, v2, i2 = probe_runs(a_open, z_out, z_in)
    assert tian_loop_gain(v1, i1, v2, i2) == pytest.approx(15.0)
    assert (1 - v1) / v1 == pytest.approx(20.0 + 1 / 3)


def test_probe_files(tmp_path):
    v1, i1, v2, i2 = probe_runs(two_pole(100.0, 1e6, 3e8), 1.0, 1e9)
    first = write_probe(tmp_path / "first.txt", FREQUENCY, v1, i1)
    second = write_probe(tmp_path / "second.txt", FREQUENCY, v2, i2)
    margin, _ = loop_margin(first, second)
    assert margin == pytest.approx(two_pole_margin(100.0, 1e6, 3e8)[0], abs=0.3)


@pytest.mark.parametrize("text", ["", "1e9 0.1 0.2 1e9 0.3\n", "1e9 0.1 0.2 1e9 0.3 x\n"])
def test_garbled_probe_file_fails(tmp_path, text):
    (tmp_path / "first.txt").write_text(text)
    (tmp_path / "second.txt").write_text("1e9 0.1 0.2 1e9 0.3 0.4\n2e9 0.1 0.2 2e9 0.3 0.4\n")
    with pytest.raises(MeasurementError):
        loop_margin(tmp_path / "first.txt", tmp_path / "second.txt")


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        loop_margin(tmp_path / "first.txt", tmp_path / "second.txt")


# NGSPICE
# A transconductor pulls the drive node down with the gate voltage. The drive node is
# 2 kohm in parallel with 0.5 pF, the gate side 1 pF in series with 100 ohm.
def test_ngspice_probe_of_a_known_loop(tmp_path):
    deck = "\n".join([
        "known loop",
        "gpull drive 0 gate_mid 0 20m",
        "rdrive drive 0 2k",
        "cdrive drive 0 0.5p",
        "rgate gate_in gate_mid 100",
        "cgate gate_mid 0 1p",
        "vloop gate_in drive dc 0 ac 1",
        "iloop 0 gate_in dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "ac dec 40 1meg 100g",
        "wrdata first.txt v(gate_in) i(vloop)",
        "alter @vloop[acmag] = 0",
        "alter @iloop[acmag] = 1",
        "ac dec 40 1meg 100g",
        "wrdata second.txt v(gate_in) i(vloop)",
        ".endc",
        ".end",
        "",
    ])
    run(deck, tmp_path, "known")
    frequency, _, _ = stability.read_probe(tmp_path / "first.txt")
    s = 2j * np.pi * frequency
    z_out = 1 / (1 / 2e3 + s * 0.5e-12)
    z_in = 100 + 1 / (s * 1e-12)
    expected = 20e-3 * z_out * z_in / (z_in + z_out) * (1 / (s * 1e-12)) / z_in
    margin, at = loop_margin(tmp_path / "first.txt", tmp_path / "second.txt")
    reference, reference_at = phase_margin(frequency, expected)
    assert margin == pytest.approx(reference, abs=0.5)
    assert at == pytest.approx(reference_at, rel=0.02)
    assert 20 < margin < 80


# PROBE COPY
BUFFER = """.subckt lna_buffer vdd vss out_cg ibias_buf out
xfollower drain gate source source sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1
xsink source shifted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1
+ ad=1 as=1 pd=1 ps=1
.ends lna_buffer"""


def test_probe_copy_breaks_the_sink_gate():
    copy = probe_copy(BUFFER).splitlines()
    assert copy[0] == ".subckt lna_buffer_probe vdd vss out_cg ibias_buf out shifted probe_gate"
    assert copy[2].startswith("xsink source probe_gate vss vss ")
    assert copy[1] == BUFFER.splitlines()[1]
    assert copy[3] == "+ ad=1 as=1 pd=1 ps=1"


def test_probe_copy_breaks_every_sink_finger():
    fingers = BUFFER.replace("xsink source shifted vss vss", "X7 vss shifted source vss")
    fingers = fingers.replace(".ends", "X8 source shifted vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15\n.ends")
    copy = probe_copy(fingers).splitlines()
    assert copy[2].startswith("X7 vss probe_gate source vss ")
    assert copy[4].startswith("X8 source probe_gate vss vss ")


@pytest.mark.parametrize("text", [BUFFER.replace("source shifted vss", "source other vss"),
                                  BUFFER.replace("lna_buffer vdd", "lna_core vdd"),
                                  BUFFER.replace("vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1\n+", "\n+")])
def test_probe_copy_needs_a_sink(text):
    with pytest.raises(MeasurementError):
        probe_copy(text)


def test_subckt_found_through_include(tmp_path):
    (tmp_path / "buffer.spice").write_text("* leaf\n" + BUFFER + "\n")
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{tmp_path / "buffer.spice"}"\n')
    assert subckt_text(tmp_path / "cells.spice", "lna_buffer") == BUFFER
    assert subckt_text(tmp_path / "cells.spice", "lna_core") is None


def test_subckt_without_ends_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(BUFFER.replace(".ends lna_buffer", ""))
    with pytest.raises(MeasurementError):
        subckt_text(tmp_path / "cells.spice", "lna_buffer")


# MU
def test_mu_file(tmp_path):
    frequency = np.linspace(0.1e9, 50e9, 500)
    mu = 1.2 - 0.1 * np.exp(-((frequency - 20e9) / 1e9) ** 2)
    (tmp_path / "mu.txt").write_text("".join(f" {f:.8e} {m:.8e}\n" for f, m in zip(frequency, mu)))
    assert stability.read_mu(tmp_path / "mu.txt") == pytest.approx(1.1, abs=1e-3)


def test_short_mu_sweep_fails(tmp_path):
    frequency = np.logspace(8, np.log10(44.7e9), 50)
    (tmp_path / "mu.txt").write_text("".join(f" {f:.8e} 1.5\n" for f in frequency))
    with pytest.raises(MeasurementError, match="does not cover"):
        stability.read_mu(tmp_path / "mu.txt")


def test_magnitude_at():
    gain = two_pole(100.0, 1e6, 1e12)
    assert stability.magnitude_at(FREQUENCY, gain, 2e9) == pytest.approx(100 / math.hypot(1, 2e3), rel=1e-3)
    with pytest.raises(MeasurementError):
        stability.magnitude_at(FREQUENCY, gain, 1e12)
