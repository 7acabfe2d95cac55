import numpy as np
import pytest

from noolin_lna import bench, board, spice
from noolin_lna.spice import MeasurementError

G1 = 0.022
G2 = 0.06
G3 = -0.11
V0 = 0.04
# Lin's resistance at DC, from the top cell's lumped values
R_LIN = 2 * np.pi * board.lumped_value("ind_fq") * board.lumped_value("lin_l") / board.lumped_value("ind_q")
# the pair's own current at V0 flows through Lin and the closed relay, so V0 is the operating point
I0 = V0 / (R_LIN + 1e-3)

# A cubic pair on the trim's own test board. Its Lin (30 ohm at DC) would add 33 mS to
# g1 if the sweep left the inductor's return closed.
TOY = f"""
.subckt toy_cg src vss
xaux vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends toy_cg

.subckt lna_core vdd vss rf_in src pk out_cg iref g3 g2 g1 g0 a2 a1 a0 pd ibias_buf
xcg src vss toy_cg
bpair vss src i = {I0} + {G1}*({V0}-v(src)) + {G2}*({V0}-v(src))*({V0}-v(src)) + {G3}*({V0}-v(src))*({V0}-v(src))*({V0}-v(src))
rdrain pk out_cg 280
rbias ibias_buf vss 10k
rreference vdd iref 20k
.ends lna_core

.subckt lna_buffer vdd vss out_cg ibias_buf pd out
rcouple out_cg out 1k
.ends lna_buffer
"""


TOY_AUX = [("xboard_core.xcg.xaux", "sky130_fd_pr__nfet_01v8")]


def toy_text():
    lines, corner = spice.local_header("tt")
    lines += [f".include {board.ROOT / path}" for path in board.HIERARCHY]
    return "* toy board\n" + "\n".join(lines) + TOY + board.circuit(corner["temp"])


def test_sweep_returns_the_pair_and_not_the_inductor(tmp_path):
    fits, _ = bench.aux_sweep(toy_text(), tmp_path, 8, TOY_AUX)
    for g1, g2, g3 in fits.values():
        assert g1 == pytest.approx(G1, rel=1e-3)
        assert g2 == pytest.approx(G2, rel=1e-2)
        assert g3 == pytest.approx(G3, rel=1e-2)


def test_sweep_with_inductor_attached_is_wrong(tmp_path):
    # the same sweep with Lin's return left closed sees about 1/R_LIN more
    text = toy_text().replace("rrelay_lin lin_return 0 {relay_lin}", "rrelay_lin lin_return 0 1m")
    fits, _ = bench.aux_sweep(text, tmp_path, 8, TOY_AUX)
    g1 = fits[0][0]
    assert g1 == pytest.approx(G1 + 1 / R_LIN, rel=0.02)


def test_code_parameters():
    assert board.code_params(8, 4) == "gb0=0 gb1=0 gb2=0 gb3=1 ab0=0 ab1=0 ab2=1"
    assert board.code_params(5, 3) == "gb0=1 gb1=0 gb2=1 gb3=0 ab0=1 ab1=1 ab2=0"


def test_codes_reach_the_pins_with_and_without_reset(tmp_path):
    pins = ("g3", "g2", "g1", "g0", "a2", "a1", "a0")
    control = []
    for label, code, reset in (("direct", (5, 3), []), ("reset", (10, 4), ["reset"])):
        control += board.code_control(*code) + reset + ["op"]
        control += [f"let {label}_{pin} = v({pin})" for pin in pins]
        control += [f'echo "{label}_{pin} = $&{label}_{pin}"' for pin in pins]
    result = spice.run(board.deck(toy_text(), "\n".join(control)), tmp_path, "codes")
    expected = {"direct": (0, 1, 0, 1, 0, 1, 1), "reset": (1, 0, 1, 0, 1, 0, 0)}
    for label, bits in expected.items():
        assert [board.measure(result, f"{label}_{pin}") for pin in pins] == pytest.approx(
            [1.8 * bit for bit in bits], abs=1e-6)


def test_tone_level():
    # -25 dBm available from 50 ohm is 35.57 mV of EMF per tone
    assert board.tone_emf() == pytest.approx(35.57e-3, rel=1e-3)


def test_garbled_sweep_fails(tmp_path):
    text = toy_text().replace("bpair vss src i =", "bpair vss src i = garbled +")
    with pytest.raises(MeasurementError):
        bench.aux_sweep(text, tmp_path, 8, TOY_AUX)


def test_noise_listing(tmp_path):
    # a hand-written excerpt of ngspice's noise1 plot, totals of 0.36, 0.25 and 0.25 in power
    (tmp_path / "noise.txt").write_text((board.ROOT / "tests/cases/noise_listing.txt").read_text())
    listing = dict(bench.noise_listing(tmp_path))
    assert listing == pytest.approx({"xboard_core.xcg.xmain": 0.36,
                                     "xboard_core.xcg.xrl1": 0.25, "rsource": 0.25})


def test_noise_listing_without_total_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("onoise_rsource = 5e-10\n")
    with pytest.raises(MeasurementError):
        bench.noise_listing(tmp_path)
