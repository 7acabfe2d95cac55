import math

import numpy as np
import pytest

from noolin_lna import buffer_tone
from noolin_lna.buffer_tone import input_referred_dbm, mos_devices, stage_gain, trough_margins
from noolin_lna.spice import MeasurementError

BUFFER = """.subckt lna_buffer vdd vss out_cg ibias_buf out
xfollower drain gate source source sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1
+ ad=1 as=1 pd=1 ps=1
xsupply_pfet drain vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1
xsink source shifted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1
xrgate vbias gate vss sky130_fd_pr__res_high_po w=0.35 l=20
xms_level level_foot pd_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
xmp_park_bias vbias pd_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
xmn_pd_bar pd_bar pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
.ends lna_buffer"""


# LEVELS
def test_input_referred_level():
    # an EMF of the core's gain times 35.57 mV is one -25 dBm tone at the LNA input
    gain = stage_gain()
    assert gain == pytest.approx(0.0854 / 35.57e-3, rel=1e-3)
    assert input_referred_dbm(gain * 35.57e-3, gain) == pytest.approx(-25.0, abs=0.01)
    assert input_referred_dbm(2 * gain * 35.57e-3, gain) == pytest.approx(-25.0 + 20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("emf, gain", [(0.0, 2.4), (0.1, 0.0), (-0.1, 2.4), (float("nan"), 2.4)])
def test_bad_level_fails(emf, gain):
    with pytest.raises(MeasurementError):
        input_referred_dbm(emf, gain)


# DEVICES
def test_devices_of_the_subcircuit():
    devices = mos_devices(BUFFER)
    assert devices == [("xfollower", "drain", "source", "sky130_fd_pr__nfet_01v8"),
                       ("xsupply_pfet", "drain", "vdd", "sky130_fd_pr__pfet_01v8"),
                       ("xsink", "source", "vss", "sky130_fd_pr__nfet_01v8")]


def test_no_devices_fails():
    with pytest.raises(MeasurementError):
        mos_devices(".subckt lna_buffer a b\nrone a b 1k\n.ends lna_buffer")


# TROUGH
def waveforms():
    t = np.linspace(0, 10e-9, 4001)
    source = 0.55 + 0.14 * np.cos(2 * np.pi * 1.9e9 * t)
    drain = 1.2 + 0.01 * np.cos(2 * np.pi * 1.9e9 * t)
    return {"xdut.source": source, "xdut.drain": drain, "vdd": np.full(len(t), 1.8), "0": np.zeros(len(t))}


def test_trough_margins():
    devices = mos_devices(BUFFER)
    vdsat = {"xfollower": 0.1, "xsupply_pfet": -0.25, "xsink": 0.12}
    margins = trough_margins(waveforms(), devices, vdsat)
    # the follower's least Vds is at the output's peak, the sink's at its trough
    assert margins["xfollower"] == pytest.approx(1.21 - 0.69 - 0.1, abs=2e-3)
    assert margins["xsink"] == pytest.approx(0.41 - 0.12, abs=2e-3)
    assert margins["xsupply_pfet"] == pytest.approx(1.8 - 1.21 - 0.25, abs=2e-3)


def test_trough_without_a_node_fails():
    columns = waveforms()
    del columns["xdut.drain"]
    with pytest.raises(MeasurementError, match="xdut.drain"):
        trough_margins(columns, mos_devices(BUFFER), {"xfollower": 0.1, "xsupply_pfet": 0.2, "xsink": 0.1})


def test_trough_without_vdsat_fails():
    with pytest.raises(MeasurementError, match="xsink"):
        trough_margins(waveforms(), mos_devices(BUFFER), {"xfollower": 0.1, "xsupply_pfet": 0.2})


# DECK
def test_deck_runs_both_levels():
    text, nodes = buffer_tone.deck([".param vdd=1.8"], mos_devices(BUFFER))
    assert nodes == ["vdd", "xdut.drain", "xdut.source"]
    assert text.count("alterparam emf=") == 2
    assert "alterparam emf=0.0854\n" in text and "alterparam emf=0.0604586\n" in text
    assert "wrdata tone_0db.txt v(out) v(vdd) v(xdut.drain) v(xdut.source)" in text
    assert "set num_threads=1" in text
