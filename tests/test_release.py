import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import release  # noqa: E402
from strake.bench import Corner  # noqa: E402
from strake.measure import MeasureError, phase_settling_time  # noqa: E402
from strake.model import BandCurve, Params  # noqa: E402

REF_HZ = 50e6
PERIOD = 1 / REF_HZ
CORNER = Corner("tt", 1.8, 25.0, Path("header.spice"), Path("netlist.spice"), Path("."))


def model_params():
    volts = np.linspace(0.5, 1.2, 8)
    return Params(corner="tt", vdd=1.8, ref_hz=REF_HZ, vmid=0.85, bands={2: BandCurve(volts, 1e9 + 0.55e9 * (volts - 0.8))},
                  up_a=[1.5e-6 * (8 + code) for code in range(16)], down_a=[1.5e-6 * (8 + code) for code in range(16)],
                  reset_delay_s=150e-12, r_ohm=11e3, c1_f=60e-12, c2_f=2.4e-12,
                  window_lead_s=0.45e-9, window_lag_s=0.45e-9)


def state(vctrl=0.8, to_fb=1e-6, up=False, dn=False):
    """A state at release with the next fb edge to_fb of an fb period away."""
    return {"c1": vctrl, "vctrl": vctrl, "vmid": 0.85, "cycles": 20 * to_fb, "up": up, "dn": dn}


# STATE AT RELEASE

def square(time, edges, width=5e-9, ramp=50e-12):
    corners = np.concatenate([[edge - ramp / 2, edge + ramp / 2, edge + width - ramp / 2, edge + width + ramp / 2]
                              for edge in edges])
    return np.interp(time, corners, np.tile([0.0, 1.8, 1.8, 0.0], len(edges)), left=0.0, right=0.0)


def release_wave(released, fb_at, up=0.0, dn=0.0):
    time = np.linspace(0.0, released + 40e-9, 40001)
    return {"time": time, "c1": np.full_like(time, 0.84), "vctrl": np.full_like(time, 0.845), "vmid": np.full_like(time, 0.85),
            "fb": square(time, [fb_at - PERIOD, fb_at]), "up": np.full_like(time, up), "dn": np.full_like(time, dn)}


def test_state_at_release_counts_ring_cycles_to_fb():
    released, curve = 1.29e-6, model_params().bands[2]
    found = release.state_at_release(release_wave(released, released + 7e-9, up=1.8), CORNER, curve, released)
    assert found["cycles"] == pytest.approx(curve.frequency(0.845) * (7e-9 - release.VCO_DELAY - release.VCO_EDGE / 2), rel=1e-6)
    assert (found["c1"], found["vctrl"], found["vmid"]) == pytest.approx((0.84, 0.845, 0.85))
    assert found["up"] and not found["dn"]


def test_state_at_release_refuses_a_pfd_in_reset_or_no_fb():
    released, curve = 1.29e-6, model_params().bands[2]
    with pytest.raises(MeasureError, match="reset"):
        release.state_at_release(release_wave(released, released + 7e-9, up=1.8, dn=1.8), CORNER, curve, released)
    with pytest.raises(MeasureError, match="no edge"):
        release.state_at_release(release_wave(released, released - 1e-9), CORNER, curve, released)


# MODEL FROM THE RELEASE

def test_model_started_in_lock_stays_there():
    params = model_params()
    lock = params.bands[2].vctrl_at(1e9)
    times, offsets = release.model_release(params, 2, 8, state(lock), 60)
    assert times[0] == pytest.approx(0.0, abs=1e-15)
    assert np.max(np.abs(offsets)) < 1e-12
    assert phase_settling_time(times, offsets, 0.0, 20e-12)[0] == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("to_fb, low, high", [(0.1, 1.97e-9, 2e-9), (0.95, -2e-9, -1e-9)])
def test_model_starts_from_the_fb_phase_and_settles(to_fb, low, high):
    # The release edge's up pulse lasts until fb, so the ring speeds up and fb comes a little early. At 0.95 of
    # an fb period that pulse lasts 19 ns and fb leads the next ref edge by more than its 1 ns.
    params = model_params()
    lock = params.bands[2].vctrl_at(1e9)
    times, offsets = release.model_release(params, 2, 8, state(lock, to_fb), 250)
    assert low < offsets[0] < high
    assert times[0] == pytest.approx(0.0 if high > 0 else PERIOD, abs=1e-15)
    assert np.all(np.sign(offsets[:3]) == np.sign(high))
    settle, final = phase_settling_time(times, offsets, 0.0, 20e-12)
    assert 0 < settle < 4e-6 and abs(final) < 5e-12


def test_model_follows_c1_apart_from_vctrl():
    params = model_params()
    lock = params.bands[2].vctrl_at(1e9)
    low = dict(state(lock), c1=lock - 0.02)
    _, offsets = release.model_release(params, 2, 8, low, 40)
    assert offsets[10] > 200e-12  # the ring slows as vctrl falls to C1, so fb comes late


# TRANSISTOR OFFSETS

def test_transistor_offsets_from_the_release_on(capsys):
    time = np.linspace(0.0, 40 * PERIOD, 400001)
    ref = PERIOD * np.arange(1, 38)
    offsets = 1e-9 * np.exp(-ref / 0.2e-6)
    wave = {"time": time, "ref": square(time, ref), "fb": square(time, ref + offsets)}
    edge_times, found, _ = release.transistor_offsets(wave, CORNER, ref[5])
    assert edge_times[0] == pytest.approx(ref[5], abs=1e-12)
    assert found == pytest.approx(offsets[5:], abs=1e-12)
    assert "transistor_unpaired_edges = 0" in capsys.readouterr().out


def test_transistor_offsets_need_a_locked_end():
    time = np.linspace(0.0, 40 * PERIOD, 400001)
    ref = PERIOD * np.arange(1, 38)
    fb = ref[:-3] + 1e-9
    wave = {"time": time, "ref": square(time, ref), "fb": square(time, fb)}
    with pytest.raises(MeasureError, match="last 10 ref edges"):
        release.transistor_offsets(wave, CORNER, ref[5])
