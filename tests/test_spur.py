import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spur  # noqa: E402
from strake import pump  # noqa: E402
from strake.bench import Corner  # noqa: E402
from strake.measure import MeasureError  # noqa: E402

TARGET = 1.0e9
VMID = 0.81


def ring(monkeypatch, at_vmid, gain, curvature=0.0):
    """Every band runs at at_vmid at VMID and moves by gain Hz/V, plus curvature Hz/V^2. Returns the runs asked for."""
    runs = []

    def oscillator(corner, band, vctrl, name, cycles=20, settle_ns=15.0, max_step_ps=10):
        runs.append(vctrl)
        offset = (VMID if vctrl is None else vctrl) - VMID
        return at_vmid + gain * offset + curvature * offset ** 2, VMID

    monkeypatch.setattr(spur, "oscillator", oscillator)
    return runs


# LOCK POINT

def test_lock_point_of_a_linear_band(monkeypatch):
    runs = ring(monkeypatch, 0.96e9, 0.5e9)
    vctrl, gain = spur.lock_point(None, 2, 0.96e9, VMID, TARGET)
    assert vctrl == pytest.approx(VMID + 0.08, abs=1e-9)
    assert gain / 1e9 == pytest.approx(0.5, rel=1e-9)
    guess = VMID + 0.04e9 / spur.GAIN_GUESS
    assert runs == [pytest.approx(guess - spur.SPAN / 2), pytest.approx(guess + spur.SPAN / 2)]


def test_lock_point_below_vmid(monkeypatch):
    runs = ring(monkeypatch, 1.05e9, 0.4e9)
    vctrl, _ = spur.lock_point(None, 3, 1.05e9, VMID, TARGET)
    assert vctrl == pytest.approx(VMID - 0.125, abs=1e-9)
    assert max(runs) < VMID


def test_gain_of_a_curved_band_is_its_secant(monkeypatch):
    # 0.5 GHz/V at vmid, rising by 0.4 GHz/V per volt: the secant is the gain at the middle of the two runs
    ring(monkeypatch, 0.96e9, 0.5e9, curvature=0.2e9)
    vctrl, gain = spur.lock_point(None, 2, 0.96e9, VMID, TARGET)
    middle = 0.04e9 / spur.GAIN_GUESS
    assert gain / 1e9 == pytest.approx(0.5 + 0.4 * middle, rel=1e-9)
    at_middle = 0.96e9 + 0.5e9 * middle + 0.2e9 * (middle ** 2 + spur.SPAN ** 2 / 4)
    assert vctrl == pytest.approx(VMID + middle + (TARGET - at_middle) / gain, abs=1e-9)
    # the band then runs within 1 MHz of the target there
    assert 0.96e9 + 0.5e9 * (vctrl - VMID) + 0.2e9 * (vctrl - VMID) ** 2 == pytest.approx(TARGET, abs=1e6)


def test_search_frequency_only_places_the_runs(monkeypatch):
    # the search's own run read 1% fast, which moves the runs but not the lock point of a straight band
    ring(monkeypatch, 0.96e9, 0.5e9)
    vctrl, gain = spur.lock_point(None, 2, 0.9696e9, VMID, TARGET)
    assert vctrl == pytest.approx(VMID + 0.08, abs=1e-9)
    assert gain / 1e9 == pytest.approx(0.5, rel=1e-9)


def test_lock_point_beyond_the_control_range_fails(monkeypatch):
    ring(monkeypatch, 0.8e9, 0.4e9)
    with pytest.raises(MeasureError, match="outside the control range"):
        spur.lock_point(None, 0, 0.8e9, VMID, TARGET)


@pytest.mark.parametrize("gain", [0.0, -0.5e9])
def test_flat_or_reversed_band_fails(monkeypatch, gain):
    ring(monkeypatch, 0.96e9, gain)
    with pytest.raises(MeasureError, match="not positive"):
        spur.lock_point(None, 2, 0.96e9, VMID, TARGET)


# WHOLE BENCH ON STAND-INS

class Bands(list):
    vmid = VMID


@pytest.mark.parametrize("swapped", [False, True])
def test_spur_from_a_known_ripple(monkeypatch, capsys, tmp_path, swapped):
    ring(monkeypatch, 0.98e9, 0.5e9)
    monkeypatch.setattr(spur, "BandsAtVmid", lambda corner: Bands([1.3e9, 1.2e9, 1.1e9, 1.0e9, 0.98e9, 0.9e9, 0.8e9, 0.7e9]))
    monkeypatch.setattr(spur, "corner_from_environment", lambda: Corner("tt", 1.8, 25, tmp_path, tmp_path, tmp_path))
    first = pump.Offset(10e-12, -0.5e-15, 50e-6 + 20e-6j)
    second = pump.Offset(50e-12, 0.5e-15, 150e-6 - 20e-6j)
    early = pump.Offset(-30e-12, -1.5e-15, 1e-3)
    pair = (second, first) if swapped else (first, second)
    monkeypatch.setattr(spur.pump, "lock_offset", lambda corner, vctrl, name: (30e-12, pair, [early, first, second]))
    spur.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["band"]) == 4
    assert float(figures["vctrl_lock_v"]) == pytest.approx(VMID + 0.04, abs=1e-4)
    assert float(figures["kvco_ghz_per_v"]) == pytest.approx(0.5, rel=1e-3)
    assert float(figures["spe_signed_ps"]) == pytest.approx(30.0, abs=0.01)
    assert float(figures["charge_early_fc"]) == pytest.approx(-1.5, abs=1e-4)
    assert float(figures["v1_uv"]) == pytest.approx(100, rel=1e-3)
    # 0.5 GHz/V and 100 uV: a 50 kHz deviation on 50 MHz, sidebands at 5e-4
    assert float(figures["spur_dbc"]) == pytest.approx(20 * math.log10(5e-4), abs=0.02)
