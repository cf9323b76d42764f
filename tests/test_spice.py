from pathlib import Path

import pytest

from strake.measure import MeasureError
from strake.spice import deck, run_deck, values

CASES = Path(__file__).parent / "cases"

RC_BODY = """v1 in 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)
x1 in out rc
.option method=trap
.control
tran 10p 20n
meas tran tpd trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
let freq_ghz = 1e-9 / 10n
echo "freq_ghz = $&freq_ghz"
.endc
"""


def write_rc_cells(folder):
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = folder / "rc.spice"
    netlist.write_text(".subckt rc a b\nr1 a b 1k\nc1 b 0 1p\n.ends\n")
    return header, netlist


# VALUES

def test_values_of_ngspice_log():
    # kept ngspice-45 log with a meas line, an echo, a print and a failed meas
    assert values((CASES / "meas_sample.log").read_text()) == {"tpd": 6.935673e-10, "freq_ghz": 1.5, "x": 1.5}


def test_values_takes_first_number():
    text = "freq_ghz = 1.023e+00\ntpd                 =  3.2e-11 targ=  1.1e-09 trig=  1.0e-09\nDoing analysis at TEMP = 27.0\n"
    assert values(text) == {"freq_ghz": 1.023, "tpd": 3.2e-11}


def test_values_garbled():
    with pytest.raises(MeasureError, match=r"line 2: figure freq_ghz has no valid number"):
        values("tpd = 1e-11\nfreq_ghz = 1.0x3\n")
    with pytest.raises(MeasureError, match=r"figure freq has no valid number"):
        values("freq = \n")
    with pytest.raises(MeasureError, match=r"figure gain has no valid number"):
        values("gain = nan\n")
    with pytest.raises(MeasureError, match=r"figure tpd = 2e-11 repeats with a different value"):
        values("tpd = 1e-11\ntpd = 2e-11\n")


# DECK

def test_deck_layout(tmp_path):
    header, netlist = write_rc_cells(tmp_path)
    extra = tmp_path / "extra.spice"
    extra.write_text("* nothing\n")
    lines = deck(header, netlist, "r9 a 0 1k\n", includes=[extra]).splitlines()
    assert lines[0].startswith("*")
    assert lines[1:4] == [f".include {header.resolve()}", f".include {netlist.resolve()}", f".include {extra.resolve()}"]
    assert lines[4:] == ["r9 a 0 1k", ".end"]


def test_deck_missing_include(tmp_path):
    header, netlist = write_rc_cells(tmp_path)
    with pytest.raises(MeasureError, match=r"include file .*absent.spice does not exist"):
        deck(header, tmp_path / "absent.spice", "")


# RUN_DECK

def test_run_deck_rc(tmp_path):
    header, netlist = write_rc_cells(tmp_path)
    log = run_deck(deck(header, netlist, RC_BODY), tmp_path / "run", "rc")
    assert (tmp_path / "run" / "rc.sp").is_file()
    assert (tmp_path / "run" / "rc.log").read_text() == log
    figures = values(log)
    assert figures["freq_ghz"] == pytest.approx(0.1)
    # 50% of an rc of 1 ns after the input's own 50% point
    assert 0.6e-9 < figures["tpd"] < 0.8e-9


def test_run_deck_failed_meas(tmp_path):
    header, netlist = write_rc_cells(tmp_path)
    body = RC_BODY.replace("val=0.9 rise=1 targ", "val=5 rise=1 targ")
    with pytest.raises(MeasureError, match=r"reported: .*tpd"):
        run_deck(deck(header, netlist, body), tmp_path, "failed")


def test_run_deck_unknown_command(tmp_path):
    header, netlist = write_rc_cells(tmp_path)
    body = RC_BODY.replace(".endc", "frobnicate 3\n.endc")
    with pytest.raises(MeasureError, match=r"no such command"):
        run_deck(deck(header, netlist, body), tmp_path, "unknown")


def test_run_deck_missing_include(tmp_path):
    with pytest.raises(MeasureError, match=r"exited with code 1"):
        run_deck("* missing include\n.include /nonexistent/cells.spice\nr1 a 0 1k\n.op\n.end\n", tmp_path, "include")


def test_run_deck_timeout(tmp_path):
    text = "* long run\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 1m\n.endc\n.end\n"
    with pytest.raises(MeasureError, match=r"timed out after 0.5 s"):
        run_deck(text, tmp_path, "long", timeout_s=0.5)
