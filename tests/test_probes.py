import pytest

from noolin_lna.probes import Board, mos, parse, read_netlist
from noolin_lna.spice import MeasurementError

NFET = "sky130_fd_pr__nfet_01v8"

SCHEMATIC = f"""
.subckt pair drain source gate vss
xmain drain gate tail vss {NFET} w=6 l=0.18 nf=2 $ two fingers
xother drain bias tail vss {NFET} w=3 l=0.18 nf=1
rtail tail source 10
rbias bias vss 1k
.ends pair
.subckt core vdd vss out
xpair out inner vdd vss pair
xload vdd inner vss {NFET}
+ w=1 l=0.15
.ends core
"""

# the same core drawn and extracted: inner nets renamed INSTANCE_NET, one device a finger,
# the second finger of xmain with drain and source exchanged
FLAT = f"""
.subckt core vdd vss out
X0 out vdd xpair_tail vss {NFET} w=3 l=0.18
X1 xpair_tail vdd out vss {NFET} w=3 l=0.18
X2 out xpair_bias xpair_tail vss {NFET} w=3 l=0.18
X3 vdd inner vss vss {NFET} w=1 l=0.15
R0 xpair_tail inner 10
C0 out vss 1f
.ends core
"""

PLACEMENTS = {"xboard": ("core", ["supply", "0", "output"])}


def test_schematic_names():
    board = Board(SCHEMATIC, SCHEMATIC, PLACEMENTS)
    assert board.node("pair", "tail") == "xboard.xpair.tail"
    assert board.node("pair", "source") == "xboard.inner"
    assert board.node("pair", "drain") == "output"
    assert board.node("pair", "vss") == "0"
    assert board.devices("pair", "gate", ("drain", "tail")) == [("xboard.xpair.xmain", NFET)]


def test_flat_names_find_every_finger():
    board = Board(FLAT, SCHEMATIC, PLACEMENTS)
    assert board.node("pair", "tail") == "xboard.xpair_tail"
    assert board.node("pair", "source") == "xboard.inner"
    assert board.node("pair", "drain") == "output"
    assert board.devices("pair", "gate", ("drain", "tail")) == [("xboard.x0", NFET), ("xboard.x1", NFET)]
    assert board.devices("pair", "bias", ("tail", "drain")) == [("xboard.x2", NFET)]


def test_continuation_and_comments():
    circuits = parse(SCHEMATIC)
    assert circuits["core"].instances["xload"] == (["vdd", "inner", "vss"], NFET)
    assert circuits["pair"].instances["xmain"] == (["drain", "gate", "tail", "vss"], NFET)


def test_missing_device_fails():
    board = Board(FLAT, SCHEMATIC, PLACEMENTS)
    with pytest.raises(MeasurementError, match="no device"):
        board.devices("pair", "gate", ("drain", "source"))


def test_missing_block_fails():
    board = Board(SCHEMATIC, SCHEMATIC, PLACEMENTS)
    with pytest.raises(MeasurementError, match="no block"):
        board.node("buffer", "out")
    with pytest.raises(MeasurementError, match="no .subckt"):
        Board("* empty\n", SCHEMATIC, PLACEMENTS).devices("pair", "gate", ("drain", "tail"))


def test_garbled_instance_fails():
    with pytest.raises(MeasurementError, match="without nets"):
        parse(".subckt core a\nxbroken\n.ends\n")


def test_probe_name():
    assert mos("xboard.x0", NFET) == "@m.xboard.x0.msky130_fd_pr__nfet_01v8"


def test_includes_are_read(tmp_path):
    (tmp_path / "pair.spice").write_text(SCHEMATIC)
    (tmp_path / "top.spice").write_text('* top\n.include "pair.spice"\n')
    assert "core" in parse(read_netlist(tmp_path / "top.spice"))
    (tmp_path / "broken.spice").write_text(".include absent.spice\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        read_netlist(tmp_path / "broken.spice")


def test_flat_fingers_named_by_their_schematic_device():
    board = Board(FLAT, SCHEMATIC, PLACEMENTS)
    assert board.source_name("xboard.x0") == "xboard.xpair.xmain"
    assert board.source_name("xboard.x1") == "xboard.xpair.xmain"
    assert board.source_name("xboard.x2") == "xboard.xpair.xother"
    assert board.source_name("xboard.x3.x0") == "xboard.x3.x0"     # no such schematic device
    assert board.source_name("rsource") == "rsource"
    schematic = Board(SCHEMATIC, SCHEMATIC, PLACEMENTS)
    assert schematic.source_name("xboard.xpair.xmain") == "xboard.xpair.xmain"
