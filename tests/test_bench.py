import pytest

from strake import bench
from strake.measure import MeasureError


def test_bits_msb_first():
    assert bench.bits(8, ("trim3", "trim2", "trim1", "trim0")) == [
        "vtrim3 trim3 0 {vdd*1}", "vtrim2 trim2 0 {vdd*0}", "vtrim1 trim1 0 {vdd*0}", "vtrim0 trim0 0 {vdd*0}"]
    assert bench.bits(1, ("band2", "band1", "band0"))[-1] == "vband0 band0 0 {vdd*1}"
    assert bench.bits(6, ("band2", "band1", "band0"))[0] == "vband2 band2 0 {vdd*1}"


@pytest.mark.parametrize("code", [-1, 8])
def test_bits_out_of_range(code):
    with pytest.raises(MeasureError, match="does not fit 3 bits"):
        bench.bits(code, bench.BAND_BITS)


def _environment(monkeypatch, tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "125", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)} | changes
    for key, value in values.items():
        if value is None:
            monkeypatch.delenv(key, raising=False)
        else:
            monkeypatch.setenv(key, value)


def test_corner_from_environment(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path)
    corner = bench.corner_from_environment()
    assert (corner.name, corner.vdd, corner.temp) == ("ss_hot", 1.71, 125.0)


def test_corner_missing_variable(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path, SIGNOFF_NETLIST=None)
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST unset"):
        bench.corner_from_environment()


def test_corner_garbled_supply(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path, SIGNOFF_VDD="1.8V")
    with pytest.raises(MeasureError, match="unreadable corner setting"):
        bench.corner_from_environment()


def test_corner_missing_header(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path, SIGNOFF_HEADER=str(tmp_path / "absent.spice"))
    with pytest.raises(MeasureError, match="absent.spice does not exist"):
        bench.corner_from_environment()


def test_bands_at_vmid_rejects_a_ninth_band(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path)
    with pytest.raises(IndexError):
        bench.BandsAtVmid(bench.corner_from_environment())[8]


# TEMPERATURE OF A RUN

STUB_CELLS = """.subckt bias vdd vss en fast ilsb_p ibase_n vcasp vcasn vmid
rtop vdd vmid 17k
rbottom vmid vss 19k
rlsb ilsb_p vss 1meg
rbase ibase_n vss 1meg
rcasp vcasp vss 1meg
rcasn vcasn vss 1meg
.ends bias
.subckt vtoi vdd vss vctrl ibase_n vbp vbn
rbp vbp vss 1meg
rbn vbn vss 1meg
.ends vtoi
.subckt ring vdd vss vbp vbn band2 band1 band0 out
vclock out vss pulse(0 1.8 0.1n 20p 20p 0.48n 1n)
rn1 n1 vss 1k
.ends ring
.subckt prescaler vdd vss clk out
rout out vss 1meg
.ends prescaler
.subckt outbuf vdd vss in out
rout in out 1k
.ends outbuf
"""


def _stub_corner(monkeypatch, tmp_path, header_temp, corner_temp):
    _environment(monkeypatch, tmp_path, SIGNOFF_TEMP=str(corner_temp), SIGNOFF_VDD="1.8")
    (tmp_path / "header.spice").write_text(f"* stub header\n.temp {header_temp}\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(STUB_CELLS)
    return bench.corner_from_environment()


def test_at_temperature_replaces_the_header_line(monkeypatch, tmp_path):
    corner = _stub_corner(monkeypatch, tmp_path, 25, 25)
    cold = bench.at_temperature(corner, -40)
    assert cold.temp == -40.0 and cold.header != corner.header
    assert ".temp -40" in cold.header.read_text().splitlines()
    assert ".temp 25" in corner.header.read_text().splitlines()
    assert (cold.name, cold.vdd, cold.netlist) == (corner.name, corner.vdd, corner.netlist)


@pytest.mark.parametrize("header", ["* no temperature\n.param vdd=1.8\n", ".temp 25\n.TEMP 125\n"])
def test_at_temperature_needs_one_temp_line(monkeypatch, tmp_path, header):
    corner = _stub_corner(monkeypatch, tmp_path, 25, 25)
    corner.header.write_text(header)
    with pytest.raises(MeasureError, match=r"exactly 1 expected"):
        bench.at_temperature(corner, 125)


def test_oscillator_reads_frequency_at_the_asked_temperature(monkeypatch, tmp_path):
    corner = _stub_corner(monkeypatch, tmp_path, 25, 25)
    hot = bench.at_temperature(corner, 125)
    frequency, vmid = bench.oscillator(hot, 3, 0.85, "stub_hot", cycles=10, settle_ns=2.0)
    assert frequency == pytest.approx(1e9, rel=1e-3)
    assert vmid == pytest.approx(1.8 * 19 / 36, rel=1e-3)


def test_oscillator_rejects_a_run_at_the_wrong_temperature(monkeypatch, tmp_path):
    corner = _stub_corner(monkeypatch, tmp_path, 25, 125)
    with pytest.raises(MeasureError, match=r"ran at 25 C, not at the corner's 125 C"):
        bench.oscillator(corner, 0, None, "stub_wrong", cycles=10, settle_ns=2.0)
