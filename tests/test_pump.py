import numpy as np
import pytest

from strake import pump
from strake.measure import MeasureError

SKEW = 2e-12  # fb's pin sees 10 fF more than ref's


def fake_pump(monkeypatch, charge_at_zero, current):
    delays = []

    def charge_run(corner, vctrl, delay, name, cycles=pump.CYCLES):
        delays.append(delay)
        offset = delay + SKEW
        return pump.ChargeRun(offset, charge_at_zero + current * offset, {}, np.array([]))

    monkeypatch.setattr(pump, "charge_run", charge_run)
    return delays


def test_zero_of_a_linear_pump(monkeypatch):
    delays = fake_pump(monkeypatch, -1.15e-15, 28e-6)
    zero, first, second = pump.lock_offset(None, 0.81, "test")
    assert zero == pytest.approx(1.15e-15 / 28e-6, rel=1e-9)
    assert delays[0] == 0.0
    assert delays[1] == pytest.approx((1.15e-15 - 28e-6 * SKEW) / pump.NOMINAL_ICP)
    assert (first.offset, second.offset) == (pytest.approx(SKEW), pytest.approx(delays[1] + SKEW))


def test_early_zero(monkeypatch):
    delays = fake_pump(monkeypatch, 0.6e-15, 22e-6)
    zero, _, _ = pump.lock_offset(None, 0.81, "test")
    assert zero == pytest.approx(-0.6e-15 / 22e-6, rel=1e-9)
    assert delays[1] < 0


def test_small_charge_still_steps_far_enough(monkeypatch):
    # 0.01 fC short at the first run's pins
    delays = fake_pump(monkeypatch, -0.01e-15 - 24e-6 * SKEW, 24e-6)
    zero, _, _ = pump.lock_offset(None, 0.81, "test")
    assert delays[1] == pytest.approx(pump.LEAST_STEP)
    assert zero == pytest.approx(SKEW + 0.01e-15 / 24e-6, rel=1e-9)


def test_reversed_pump_fails(monkeypatch):
    fake_pump(monkeypatch, -1e-15, -24e-6)
    with pytest.raises(MeasureError, match="does not rise"):
        pump.lock_offset(None, 0.81, "test")


def rising_midpoints(points):
    """Times at which a PWL list crosses half way upward."""
    times = [time for time, level in points]
    levels = [0.0 if level == "0" else 1.0 for time, level in points]
    return [(times[index] + times[index + 1]) / 2 for index in range(len(levels) - 1)
            if levels[index] == 0.0 and levels[index + 1] == 1.0]


def test_clock_edges_fall_on_the_reference_grid():
    edges = rising_midpoints(pump._clock(40e-12, 3))
    expected = pump.FIRST_EDGE + 40e-12 + pump.PERIOD * np.arange(3)
    assert edges == pytest.approx(expected, abs=1e-15)


def test_ticks_cover_both_edges():
    ticks = [time for time, _ in pump._ticks(-60e-12, 2)]
    assert min(ticks[1:]) <= pump.FIRST_EDGE - 60e-12 - pump.TICKS_BEFORE + pump.TICK
    assert max(ticks) >= pump.FIRST_EDGE + pump.PERIOD + pump.TICKS_AFTER - pump.TICK
    assert np.all(np.diff(ticks) > 0)
