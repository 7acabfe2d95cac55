import math

import numpy as np
import pytest

from noolin_lna import spice
from noolin_lna.spice import MeasurementError, corner_lib, header_and_netlist, read_table, run


def rc_deck(extra_netlist="", extra_control="", threads=True):
    return "\n".join([
        "rc step",
        "v1 in 0 pulse(0 1 0 1n 1n 10u 20u)",
        "r1 in out 1k",
        "c1 out 0 1n",
        extra_netlist,
        ".meas tran vend find v(out) at=4u",
        ".control",
        "set num_threads=1" if threads else "",
        "tran 10n 5u",
        "wrdata rc.txt v(out) v(in)",
        extra_control,
        ".endc",
        ".end",
        "",
    ])


# RUNS
def test_rc_deck_returns_measure(tmp_path):
    result = run(rc_deck(), tmp_path, "rc", timeout_s=20)
    expected = 1 - math.exp(-(4e-6 - 1.5e-9) / 1e-6)
    assert result.measures["vend"] == pytest.approx(expected, abs=1e-3)
    assert (tmp_path / "rc.sp").is_file()
    assert result.folder == tmp_path

    table = read_table(tmp_path / "rc.txt", ncols=4)
    assert table.shape[1] == 4
    assert np.array_equal(table[:, 0], table[:, 2])


def test_echoed_value_is_a_measure(tmp_path):
    result = run(rc_deck(extra_control="echo gain_db = -1.5e+01"), tmp_path, "echo", timeout_s=20)
    assert result.measures["gain_db"] == -15.0


# FAILURES
def test_bad_element_fails(tmp_path):
    with pytest.raises(MeasurementError, match="exited with code"):
        run(rc_deck(extra_netlist="q9 a b"), tmp_path, "bad", timeout_s=20)


def test_unknown_node_fails(tmp_path):
    # ngspice exits with code 0 here, so only the log shows the fault
    with pytest.raises(MeasurementError, match="no such vector"):
        run(rc_deck(extra_control="wrdata node.txt v(nosuch)"), tmp_path, "node", timeout_s=20)


def test_failed_measure_fails(tmp_path):
    never = ".meas tran never when v(out)=2 rise=1"
    with pytest.raises(MeasurementError, match="measure never failed"):
        run(rc_deck(extra_netlist=never), tmp_path, "never", timeout_s=20)


def test_failed_measure_allowed(tmp_path):
    never = ".meas tran never when v(out)=2 rise=1"
    result = run(rc_deck(extra_netlist=never), tmp_path, "never", timeout_s=20, may_fail=("never",))
    assert "never" not in result.measures
    assert result.measures["vend"] > 0.9


def test_allowed_measure_does_not_hide_other_errors(tmp_path):
    netlist = ".meas tran never when v(out)=2 rise=1\nq9 a b"
    with pytest.raises(MeasurementError):
        run(rc_deck(extra_netlist=netlist), tmp_path, "both", timeout_s=20, may_fail=("never",))


@pytest.mark.parametrize("text", [
    "doAnalyses: TRAN:  Timestep too small",
    "Warning: singular matrix:  check node out",
    "ERROR: something",
    "some error: here",
    "tdelay: failed",
])
def test_fatal_log_text(tmp_path, text):
    with pytest.raises(MeasurementError):
        run(rc_deck(extra_control=f"echo {text}"), tmp_path, "fatal", timeout_s=20)


def test_missing_num_threads_fails(tmp_path):
    with pytest.raises(MeasurementError, match="num_threads"):
        run(rc_deck(threads=False), tmp_path, "threads", timeout_s=20)
    assert not (tmp_path / "threads.sp").exists()


def test_num_threads_outside_control_fails(tmp_path):
    deck = "set num_threads=1\n" + rc_deck(threads=False)
    with pytest.raises(MeasurementError, match="num_threads"):
        run(deck, tmp_path, "threads", timeout_s=20)


def test_timeout_fails(tmp_path):
    deck = rc_deck().replace("tran 10n 5u", "tran 1p 10m")
    with pytest.raises(MeasurementError, match="timed out"):
        run(deck, tmp_path, "slow", timeout_s=0.5)


def test_failed_measure_forms():
    assert spice.failed_measure("Error: measure  tcross  when(WHEN) : out of interval") == "tcross"
    assert spice.failed_measure(" .meas tran tcross when v(out)=2 rise=1 failed!") == "tcross"
    assert spice.failed_measure("tcross: failed") == "tcross"
    assert spice.failed_measure("tcross              =  6.93653e-07") is None


# WRDATA TABLES
@pytest.mark.parametrize("text", [
    "",
    "0 1 0 2\n1e-9 1.5 1e-9 abc\n",
    "0 1 0 2\n1e-9 1.5 1e-9\n",
    "0 1\n2e-9 1\n1e-9 1\n",
    "0 1\n1e-9 nan\n",
    "time v(out)\n0 1\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


def test_column_count_checked(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 0 1\n 1e-9 2\n")
    assert read_table(path, ncols=2).shape == (2, 2)
    with pytest.raises(MeasurementError, match="columns"):
        read_table(path, ncols=4)


# INCLUDES AND CORNERS
def test_signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "lna.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert header_and_netlist() == [f".include {header}", f".include {netlist}"]


def test_missing_signoff_header_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "lna.spice"
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        header_and_netlist()


def test_one_signoff_variable_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "lna.spice"
    netlist.write_text("* netlist\n")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(MeasurementError, match="together"):
        header_and_netlist()


def test_local_fallback(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* models\n")
    leaf = tmp_path / "cg_pair.spice"
    leaf.write_text("* leaf\n")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    lines = header_and_netlist([leaf], corner="ff_cold")
    models = library.parent
    assert f".include {models}/continuous/parameters_fet_ff.spice" in lines
    assert f".include {models}/continuous/parameters_res_low.spice" in lines
    assert f".include {models}/rescap/res_low__cap_low__lin.spice" in lines
    assert lines[-3:] == [".temp -40", ".param vdd=1.98", f".include {leaf}"]
    tt = header_and_netlist([leaf])
    assert f".include {models}/rescap/res_typical__cap_typical.spice" in tt
    assert ".temp 27" in tt and ".param vdd=1.8" in tt
    with pytest.raises(MeasurementError, match="not found"):
        header_and_netlist([tmp_path / "absent.spice"])


def test_unknown_corner_fails():
    with pytest.raises(MeasurementError, match="unknown corner"):
        corner_lib("nokit")
    with pytest.raises(MeasurementError, match="unknown corner"):
        header_and_netlist([], corner="nokit_cold")


# COMMAND LINE
def test_command_line_error(tmp_path, capsys):
    deck = tmp_path / "threads.sp"
    deck.write_text(rc_deck(threads=False))
    assert spice.main([str(deck)]) != 0
    assert capsys.readouterr().err.startswith("error: ")
