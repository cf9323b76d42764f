import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spur  # noqa: E402
from strake import bench, pump  # noqa: E402
from strake.bench import Corner  # noqa: E402
from strake.measure import MeasureError  # noqa: E402

TARGET = 1.0e9


def linear_ring(monkeypatch, at_vmid, gain, vmid=0.81):
    """Every band runs at at_vmid at vmid and moves by gain Hz/V."""
    def oscillator(corner, band, vctrl, name, cycles=20, settle_ns=15.0):
        return at_vmid + gain * ((vmid if vctrl is None else vctrl) - vmid), vmid
    monkeypatch.setattr(spur, "oscillator", oscillator)
    monkeypatch.setattr(bench, "oscillator", oscillator)
    monkeypatch.setattr(bench, "stepped_or_slower",
                        lambda corner, levels, name, max_step_ps=20: ([oscillator(corner, level.band, level.vctrl, name)[0]
                                                                       for level in levels], vmid))
    monkeypatch.setattr(bench, "vmid_op", lambda corner, name="vmid": vmid)
    return vmid


def test_lock_point_of_a_linear_band(monkeypatch):
    vmid = linear_ring(monkeypatch, 0.96e9, 0.5e9)
    vctrl, gain = spur.lock_point(None, 2, 0.96e9, vmid, TARGET)
    assert vctrl == pytest.approx(vmid + 0.08, abs=1e-9)
    assert gain == pytest.approx(0.5e9, rel=1e-9)


def test_lock_point_below_vmid(monkeypatch):
    vmid = linear_ring(monkeypatch, 1.05e9, 0.4e9)
    vctrl, _ = spur.lock_point(None, 3, 1.05e9, vmid, TARGET)
    assert vctrl == pytest.approx(vmid - 0.125, abs=1e-9)


def test_lock_point_beyond_the_control_range_fails(monkeypatch):
    vmid = linear_ring(monkeypatch, 0.8e9, 0.4e9)
    with pytest.raises(MeasureError, match="outside the control range"):
        spur.lock_point(None, 0, 0.8e9, vmid, TARGET)


def test_flat_band_fails(monkeypatch):
    vmid = linear_ring(monkeypatch, 0.96e9, 0.0)
    with pytest.raises(MeasureError):
        spur.lock_point(None, 2, 0.96e9, vmid, TARGET)


def test_spur_from_a_known_ripple(monkeypatch, capsys, tmp_path):
    vmid = linear_ring(monkeypatch, 0.98e9, 0.5e9)
    monkeypatch.setattr(spur, "corner_from_environment", lambda: Corner("tt", 1.8, 25, tmp_path, tmp_path, tmp_path))
    edges = pump.FIRST_EDGE + pump.PERIOD * np.arange(pump.CYCLES)
    time = np.arange(0.0, edges[-1] + 20e-9, 10e-12)
    wave = {"time": time, "vctrl": 0.85 + 100e-6 * np.sin(2 * np.pi * 50e6 * time)}
    lock = pump.ChargeRun(30e-12, 0.0, wave, edges)
    monkeypatch.setattr(spur.pump, "lock_offset", lambda corner, vctrl, name: (30e-12, lock, lock))
    monkeypatch.setattr(spur.pump, "charge_run", lambda corner, vctrl, delay, name: lock)
    spur.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["vctrl_lock_v"]) == pytest.approx(vmid + 0.04, abs=1e-4)
    assert float(figures["kvco_ghz_per_v"]) == pytest.approx(0.5, rel=1e-3)
    assert float(figures["v1_uv"]) == pytest.approx(100, rel=1e-3)
    # 0.5 GHz/V and 100 uV: a 50 kHz deviation on 50 MHz, sidebands at 5e-4
    assert float(figures["spur_dbc"]) == pytest.approx(20 * math.log10(5e-4), abs=0.02)
