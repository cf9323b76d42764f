import math

import numpy as np
import pytest

from strake.measure import MeasureError, cycle_charges, fourier_amplitude, spur_dbc, zero_offset

PERIOD = 20e-9


def pulses(edges, widths, amplitude, leak=0.0, stop=100e-9, step=1e-12):
    """A current of amplitude for widths after each edge, on top of a constant leak."""
    time = np.arange(0.0, stop, step)
    current = np.full_like(time, leak)
    for edge, width in zip(edges, widths):
        current[(time >= edge) & (time < edge + width)] += amplitude
    return time, current


# CYCLE_CHARGES

def test_charge_of_each_pulse():
    edges = [10e-9, 30e-9, 50e-9]
    time, current = pulses(edges, [100e-12, 200e-12, 50e-12], 24e-6)
    charges = cycle_charges(time, current, edges, PERIOD, PERIOD / 4)
    assert charges * 1e15 == pytest.approx([2.4, 4.8, 1.2], abs=0.03)


def test_leak_counts_for_the_whole_period():
    edges = [10e-9, 30e-9]
    time, current = pulses(edges, [0.0, 0.0], 0.0, leak=-20e-9)
    assert cycle_charges(time, current, edges, PERIOD, 5e-9) * 1e15 == pytest.approx([-0.4, -0.4], rel=1e-3)


def test_window_past_the_data_fails():
    time, current = pulses([10e-9], [100e-12], 24e-6, stop=25e-9)
    with pytest.raises(MeasureError, match="outside the data"):
        cycle_charges(time, current, [10e-9], PERIOD, 5e-9)


def test_lead_of_a_whole_period_fails():
    time, current = pulses([10e-9], [100e-12], 24e-6)
    with pytest.raises(MeasureError, match="lead < period"):
        cycle_charges(time, current, [30e-9], PERIOD, PERIOD)


def test_garbled_current_fails():
    time, current = pulses([10e-9], [100e-12], 24e-6)
    current[500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        cycle_charges(time, current, [10e-9], PERIOD, 5e-9)


# ZERO_OFFSET

def test_zero_of_a_pump_line():
    # 24 uA from 1 fC short at no offset: zero 41.7 ps late
    offsets = np.array([0.0, 50e-12])
    assert zero_offset(offsets, -1e-15 + 24e-6 * offsets) == pytest.approx(41.67e-12, rel=1e-3)


def test_zero_is_the_same_in_both_orders():
    assert zero_offset([50e-12, 0.0], [0.2e-15, -1e-15]) == pytest.approx(zero_offset([0.0, 50e-12], [-1e-15, 0.2e-15]))


def test_early_zero_is_negative():
    assert zero_offset([0.0, -20e-12], [0.5e-15, 0.02e-15]) == pytest.approx(-20.83e-12, rel=1e-3)


def test_falling_charge_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        zero_offset([0.0, 50e-12], [1e-15, -0.2e-15])


def test_one_offset_twice_fails():
    with pytest.raises(MeasureError, match="no slope"):
        zero_offset([10e-12, 10e-12], [0.0, 1e-15])


def test_three_points_fail():
    with pytest.raises(MeasureError, match="exactly two"):
        zero_offset([0.0, 1e-12, 2e-12], [0.0, 1e-15, 2e-15])


# FOURIER_AMPLITUDE

def test_amplitude_of_a_sine_on_a_ramp():
    time = np.linspace(0.0, 100e-9, 20001)
    value = 0.85 + 2e3 * time + 300e-6 * np.sin(2 * np.pi * 50e6 * time + 0.4)
    assert fourier_amplitude(time, value, 50e6, 30e-9, 2) == pytest.approx(300e-6, rel=1e-3)


def test_second_harmonic_is_not_the_fundamental():
    time = np.linspace(0.0, 100e-9, 20001)
    value = 300e-6 * np.sin(2 * np.pi * 100e6 * time)
    assert fourier_amplitude(time, value, 50e6, 20e-9, 2) < 1e-9
    assert fourier_amplitude(time, value, 100e6, 20e-9, 4) == pytest.approx(300e-6, rel=1e-3)


def test_uneven_samples_give_the_same_amplitude():
    time = np.sort(np.concatenate([np.linspace(0.0, 60e-9, 3001), np.linspace(20.05e-9, 20.5e-9, 400)]))
    time = np.unique(time)
    value = 1e-3 * np.cos(2 * np.pi * 50e6 * time)
    assert fourier_amplitude(time, value, 50e6, 10e-9, 2) == pytest.approx(1e-3, rel=1e-3)


def test_half_cycles_fail():
    time = np.linspace(0.0, 100e-9, 2001)
    with pytest.raises(MeasureError, match="whole number"):
        fourier_amplitude(time, np.zeros_like(time), 50e6, 0.0, 1.5)


def test_window_beyond_the_data_fails():
    time = np.linspace(0.0, 30e-9, 2001)
    with pytest.raises(MeasureError, match="outside the data"):
        fourier_amplitude(time, np.zeros_like(time), 50e6, 0.0, 2)


# SPUR_DBC

def test_spur_of_narrowband_fm():
    # 0.5 GHz/V and 100 uV give a 50 kHz deviation, an index of 1e-3 and sidebands at 5e-4
    assert spur_dbc(0.5e9, 100e-6, 50e6) == pytest.approx(20 * math.log10(5e-4))
    assert spur_dbc(0.5e9, 200e-6, 50e6) - spur_dbc(0.5e9, 100e-6, 50e6) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, ripple", [(0.0, 1e-4), (0.5e9, 0.0), (-0.5e9, 1e-4), (float("nan"), 1e-4)])
def test_spur_needs_positive_inputs(kvco, ripple):
    with pytest.raises(MeasureError):
        spur_dbc(kvco, ripple, 50e6)
