import pytest

from noolin_lna import aux_current, board, spice
from noolin_lna.spice import MeasurementError

MODEL = "sky130_fd_pr__nfet_01v8"

# Two fingers of a diode-connected auxiliary device fed from a current that follows a2 and
# g3, so 36 uA at gain code 0 and 72 uA at gain code 15 with auxiliary code 7 at 1.8 V.
# The second finger is drawn with drain and source exchanged, as an extraction may give it.
TOY = f"""
.subckt toy_cg x vss
xaux1 x x vss vss {MODEL} w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xaux2 vss x x vss {MODEL} w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends toy_cg

.subckt lna_core vdd vss rf_in src pk out_cg iref g3 g2 g1 g0 a2 a1 a0 pd ibias_buf
xcg x vss toy_cg
bfeed vdd x i = 20u*v(a2) + 20u*v(g3)
rdrain pk out_cg 280
rbias ibias_buf vss 10k
rreference vdd iref 20k
.ends lna_core

.subckt lna_buffer vdd vss out_cg ibias_buf pd out
rcouple out_cg out 1k
.ends lna_buffer
"""

TOY_AUX = [("xboard_core.xcg.xaux1", MODEL), ("xboard_core.xcg.xaux2", MODEL)]


def toy_text(toy=TOY):
    lines, corner = spice.local_header("tt")
    lines += [f".include {board.ROOT / path}" for path in board.HIERARCHY]
    return "* toy board\n" + "\n".join(lines) + toy + board.circuit(corner["temp"])


def test_fingers_add_up_in_magnitude(tmp_path):
    figures = aux_current.read_currents(toy_text(), tmp_path, TOY_AUX)
    assert figures["maux_ua_code0"] == pytest.approx(36.0, rel=1e-3)
    assert figures["maux_ua_code15"] == pytest.approx(72.0, rel=1e-3)
    assert figures["maux_ua_max"] == figures["maux_ua_code15"]


def test_garbled_netlist_fails(tmp_path):
    text = toy_text(TOY.replace("bfeed vdd x i =", "bfeed vdd x i = garbled +"))
    with pytest.raises(MeasurementError):
        aux_current.read_currents(text, tmp_path, TOY_AUX)


def test_missing_finger_fails(tmp_path):
    with pytest.raises(MeasurementError):
        aux_current.read_currents(toy_text(), tmp_path, TOY_AUX + [("xboard_core.xcg.xaux3", MODEL)])


def test_drifting_current_fails(tmp_path):
    text = toy_text(TOY.replace("+ 20u*v(g3)", "+ 20u*v(g3) + time"))
    with pytest.raises(MeasurementError, match="moves"):
        aux_current.read_currents(text, tmp_path, TOY_AUX)


def test_short_record_fails(tmp_path):
    path = tmp_path / "maux_code0.txt"
    path.write_text("0 36.0\n1e-6 36.0\n")
    with pytest.raises(MeasurementError, match="ends at"):
        aux_current.settled_current(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        aux_current.settled_current(tmp_path / "maux_code0.txt")
