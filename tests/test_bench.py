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
