import numpy as np
import pytest

from strake import pump
from strake.bench import Corner
from strake.measure import MeasureError

SKEW = 2e-12  # fb's pin sees 10 fF more than ref's
VDD = 1.8


# LOCK OFFSET

def fake_offsets(monkeypatch, charge_at_zero, late_current, early_current=None):
    """A pump whose charge rises by late_current for fb after ref at the sources and by early_current before."""
    early_current = late_current if early_current is None else early_current

    def offsets(corner, vctrl, name, delays=pump.DELAYS):
        return [pump.Offset(delay + SKEW, charge_at_zero + (late_current if delay > 0 else early_current) * delay, 0j)
                for delay in delays]

    monkeypatch.setattr(pump, "offsets", offsets)


def test_zero_of_a_linear_pump(monkeypatch):
    fake_offsets(monkeypatch, -0.65e-15, 28e-6)
    zero, (lower, upper), points = pump.lock_offset(None, 0.81, "test")
    assert zero * 1e12 == pytest.approx((SKEW + 0.65e-15 / 28e-6) * 1e12, rel=1e-9)
    assert (lower.offset * 1e12, upper.offset * 1e12) == (pytest.approx(SKEW * 1e12), pytest.approx(42.0))
    assert [point.offset * 1e12 for point in points] == pytest.approx([-38.0, 2.0, 42.0])


def test_zero_beyond_the_late_offset(monkeypatch):
    fake_offsets(monkeypatch, -1.3e-15, 24e-6)
    zero, (lower, upper), _ = pump.lock_offset(None, 0.81, "test")
    assert zero * 1e12 == pytest.approx((SKEW + 1.3e-15 / 24e-6) * 1e12, rel=1e-9)
    assert (lower.offset * 1e12, upper.offset * 1e12) == (pytest.approx(2.0), pytest.approx(42.0))


def test_early_zero_takes_the_early_slope(monkeypatch):
    # 21 uA with fb early and 24 uA with fb late: the late slope would put the zero 3 ps later
    fake_offsets(monkeypatch, 0.5e-15, 24e-6, early_current=21e-6)
    zero, (lower, upper), _ = pump.lock_offset(None, 0.81, "test")
    assert zero * 1e12 == pytest.approx((SKEW - 0.5e-15 / 21e-6) * 1e12, rel=1e-9)
    assert (lower.offset * 1e12, upper.offset * 1e12) == (pytest.approx(-38.0), pytest.approx(2.0))


def test_reversed_pump_fails(monkeypatch):
    fake_offsets(monkeypatch, -1e-15, -24e-6)
    with pytest.raises(MeasureError, match="does not rise"):
        pump.lock_offset(None, 0.81, "test")


# RIPPLE AT THE ZERO

def test_ripple_on_the_line_between_two_offsets():
    first = pump.Offset(10e-12, -0.5e-15, complex(50e-6, -20e-6))
    second = pump.Offset(50e-12, 0.5e-15, complex(150e-6, 60e-6))
    assert pump.ripple_at(30e-12, first, second) == pytest.approx(complex(100e-6, 20e-6))
    assert pump.ripple_at(30e-12, second, first) == pytest.approx(complex(100e-6, 20e-6))
    assert pump.ripple_at(0.0, first, second) == pytest.approx(complex(25e-6, -40e-6))


def test_ripple_at_one_offset_twice_fails():
    first = pump.Offset(10e-12, 0.0, 1e-6)
    with pytest.raises(MeasureError, match="cannot be interpolated"):
        pump.ripple_at(10e-12, first, first)


# CLOCKS

def rising_midpoints(points):
    """Times at which a PWL list crosses half way upward."""
    times = [time for time, level in points]
    levels = [0.0 if level == "0" else 1.0 for time, level in points]
    return [(times[index] + times[index + 1]) / 2 for index in range(len(levels) - 1)
            if levels[index] == 0.0 and levels[index + 1] == 1.0]


def test_groups_fall_on_the_reference_grid_with_a_gap():
    edges = pump._ref_edges(3)
    group = pump.FIRST_EDGE + pump.PERIOD * np.arange(pump.CYCLES)
    expected = np.concatenate([group + index * (pump.CYCLES * pump.PERIOD + pump.GAP) for index in range(3)])
    assert edges == pytest.approx(expected, abs=1e-15)
    assert rising_midpoints(pump._clock(edges + 40e-12)) == pytest.approx(expected + 40e-12, abs=1e-15)


# ONE RUN, SYNTHETIC WAVEFORMS

def synthetic_run(monkeypatch, tmp_path, delays, pulses, ripples, drop_fb=None):
    """A stand-in for ngspice that writes clocks at the deck's edges, a current pulse of pulses[i] coulomb 1 ns after
    the last ref edge of group i and three times that after the others, and over group i a sine of phasor
    ripples[i] on vctrl, phase from 5 ns before each edge."""
    step = 5e-12
    edges = pump._ref_edges(len(delays))
    stop = edges[-1] + pump.PERIOD - pump.LEAD + 0.5e-9
    time = np.arange(0.0, stop, step)

    def square(rising):
        level = np.zeros_like(time)
        for edge in rising:
            level += np.clip((time - edge) / pump.EDGE + 0.5, 0, 1)
            level -= np.clip((time - edge - pump.PERIOD / 2) / pump.EDGE + 0.5, 0, 1)
        return VDD * level

    fb_rising = edges + np.repeat(delays, pump.CYCLES)
    if drop_fb is not None:
        fb_rising = np.delete(fb_rising, drop_fb)

    current = np.zeros_like(time)
    vctrl = np.full_like(time, 0.85)
    width = 0.5e-9
    for index, edge in enumerate(edges):
        pulse = (1 if index % pump.CYCLES == pump.CYCLES - 1 else 3) * pulses[index // pump.CYCLES]
        inside = (time >= edge + 1e-9) & (time < edge + 1e-9 + width)
        current[inside] = pulse / width * (1 - np.cos(2 * np.pi * (time[inside] - edge - 1e-9) / width))
    for group, phasor in enumerate(ripples):
        begin = edges[group * pump.CYCLES] - pump.LEAD
        inside = (time >= begin - 1e-9) & (time < begin + pump.CYCLES * pump.PERIOD + 1e-9)
        vctrl[inside] += np.real(phasor * np.exp(2j * np.pi * pump.REF_HZ * (time[inside] - begin)))

    def run_deck(deck, folder, name):
        columns = [time, square(edges), time, square(fb_rising), time, vctrl, time, current]
        np.savetxt(folder / f"{name}.txt", np.column_stack(columns))

    monkeypatch.setattr(pump.spice, "run_deck", run_deck)
    return corner_in(tmp_path)


def corner_in(folder):
    for name in ("header.spice", "netlist.spice"):
        (folder / name).write_text("")
    return Corner("tt", VDD, 25.0, folder / "header.spice", folder / "netlist.spice", folder)


def test_offsets_charges_and_ripples_of_one_run(monkeypatch, tmp_path):
    charges = (-1.6, -0.7, 0.2)
    ripples = (complex(40e-6, 10e-6), complex(-20e-6, 80e-6), complex(5e-6, -60e-6))
    corner = synthetic_run(monkeypatch, tmp_path, pump.DELAYS, [charge * 1e-15 for charge in charges], ripples)
    points = pump.offsets(corner, 0.85, "run")
    assert [point.offset * 1e12 for point in points] == pytest.approx([-40.0, 0.0, 40.0], abs=0.05)
    assert [point.charge * 1e15 for point in points] == pytest.approx(charges, rel=1e-3)
    for point, ripple in zip(points, ripples):
        assert point.ripple == pytest.approx(ripple, abs=0.2e-6)


def test_order_of_the_delays_is_kept(monkeypatch, tmp_path):
    corner = synthetic_run(monkeypatch, tmp_path, (30e-12, -20e-12), (0.4e-15, -0.3e-15), (1e-6, 2e-6))
    first, second = pump.offsets(corner, 0.85, "run", delays=(30e-12, -20e-12))
    assert (first.offset * 1e12, second.offset * 1e12) == (pytest.approx(30.0, abs=0.05), pytest.approx(-20.0, abs=0.05))
    assert (first.charge * 1e15, second.charge * 1e15) == (pytest.approx(0.4, rel=1e-3), pytest.approx(-0.3, rel=1e-3))


def test_missing_fb_edge_fails(monkeypatch, tmp_path):
    corner = synthetic_run(monkeypatch, tmp_path, pump.DELAYS, (0.0, 0.0, 0.0), (0j, 0j, 0j), drop_fb=pump.CYCLES)
    with pytest.raises(MeasureError, match="expected"):
        pump.offsets(corner, 0.85, "run")


def test_missing_data_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pump.spice, "run_deck", lambda deck, folder, name: None)
    corner = corner_in(tmp_path)
    with pytest.raises(MeasureError, match="does not exist"):
        pump.offsets(corner, 0.85, "run")


@pytest.mark.parametrize("delays", [(10e-12,), (10e-12, 0.0, 10e-12)])
def test_too_few_delays_fail(tmp_path, delays):
    with pytest.raises(MeasureError, match="different fb delays"):
        pump.offsets(corner_in(tmp_path), 0.85, "run", delays=delays)
