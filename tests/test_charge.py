import math

import numpy as np
import pytest

from strake.measure import (MeasureError, bracketing_zero, cycle_charges, fourier_amplitude, fourier_phasor, phase_margin,
                            spur_dbc, zero_offset)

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
    assert zero_offset(offsets, -1e-15 + 24e-6 * offsets) * 1e12 == pytest.approx(41.67, rel=1e-3)


def test_zero_is_the_same_in_both_orders():
    assert zero_offset([50e-12, 0.0], [0.2e-15, -1e-15]) == pytest.approx(zero_offset([0.0, 50e-12], [-1e-15, 0.2e-15]))


def test_early_zero_is_negative():
    assert zero_offset([0.0, -20e-12], [0.5e-15, 0.02e-15]) * 1e12 == pytest.approx(-20.83, rel=1e-3)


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


# FOURIER_PHASOR

def test_phasor_of_a_shifted_cosine():
    time = np.linspace(0.0, 100e-9, 20001)
    start = 27e-9
    value = 0.85 + 300e-6 * np.cos(2 * np.pi * 50e6 * (time - start) + 0.4)
    assert fourier_phasor(time, value, 50e6, start, 1) == pytest.approx(300e-6 * np.exp(0.4j), abs=0.3e-6)


def test_sine_lags_a_cosine_by_a_quarter_cycle():
    time = np.linspace(0.0, 100e-9, 20001)
    value = 200e-6 * np.sin(2 * np.pi * 50e6 * (time - 10e-9))
    assert fourier_phasor(time, value, 50e6, 10e-9, 2) == pytest.approx(-200e-6j, abs=0.2e-6)


def test_phase_counts_from_the_window_start():
    time = np.linspace(0.0, 100e-9, 20001)
    value = 1e-3 * np.cos(2 * np.pi * 50e6 * time)
    whole = fourier_phasor(time, value, 50e6, 20e-9, 1)
    half = fourier_phasor(time, value, 50e6, 30e-9, 1)
    assert whole == pytest.approx(1e-3, abs=1e-6)
    assert half == pytest.approx(-1e-3, abs=1e-6)
    assert abs(whole) == pytest.approx(fourier_amplitude(time, value, 50e6, 30e-9, 1), rel=1e-9)


def test_garbled_ripple_fails():
    time = np.linspace(0.0, 100e-9, 2001)
    value = np.zeros_like(time)
    value[900] = np.inf
    with pytest.raises(MeasureError, match="NaN"):
        fourier_phasor(time, value, 50e6, 20e-9, 2)
    with pytest.raises(MeasureError, match="outside the data"):
        fourier_phasor(time[:500], value[:500], 50e6, 20e-9, 2)


# SPUR_DBC

def test_spur_of_narrowband_fm():
    # 0.5 GHz/V and 100 uV give a 50 kHz deviation, an index of 1e-3 and sidebands at 5e-4
    assert spur_dbc(0.5e9, 100e-6, 50e6) == pytest.approx(20 * math.log10(5e-4))
    assert spur_dbc(0.5e9, 200e-6, 50e6) - spur_dbc(0.5e9, 100e-6, 50e6) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, ripple", [(0.0, 1e-4), (0.5e9, 0.0), (-0.5e9, 1e-4), (float("nan"), 1e-4)])
def test_spur_needs_positive_inputs(kvco, ripple):
    with pytest.raises(MeasureError):
        spur_dbc(kvco, ripple, 50e6)


# PHASE_MARGIN

def two_poles(frequency, gain, first, second):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_margin_of_two_poles():
    frequency = np.logspace(3, 10, 1401)
    loop = two_poles(frequency, 1000, 1e5, 100e6)
    f = np.logspace(7, 9, 200001)
    magnitude = np.abs(two_poles(f, 1000, 1e5, 100e6))
    exact = f[np.argmin(np.abs(magnitude - 1))]
    expected = 180 + np.degrees(np.angle(two_poles(exact, 1000, 1e5, 100e6)))
    margin, frequency_at = phase_margin(frequency, loop)
    assert frequency_at == pytest.approx(exact, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 50 < margin < 54


def test_a_third_pole_costs_margin():
    frequency = np.logspace(3, 10, 1401)
    loop = two_poles(frequency, 1000, 1e5, 100e6)
    slower = loop / (1 + 2j * np.pi * frequency / 200e6)
    assert phase_margin(frequency, slower)[0] < phase_margin(frequency, loop)[0] - 15


def test_least_margin_of_two_crossings_in_both_orders():
    # the gain falls through 1 near 1 MHz, rises again and falls through 1 near 100 MHz
    frequency = np.logspace(4, 10, 601)
    magnitude = np.interp(np.log10(frequency), [4, 5.9, 6.1, 7.0, 7.2, 7.9, 8.1, 10], [100, 2, 0.5, 0.5, 3, 2, 0.5, 0.01])
    for first, second in ((-100.0, -140.0), (-140.0, -100.0)):
        phase = np.interp(np.log10(frequency), [4, 5.9, 6.1, 7.5, 7.9, 8.1, 10], [0, first, first, first, second, second, second])
        margin, crossing = phase_margin(frequency, magnitude * np.exp(1j * np.radians(phase)))
        assert margin == pytest.approx(40, abs=0.5)
        assert crossing == pytest.approx(1e6 if first < second else 1e8, rel=0.1)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(MeasureError, match="not negative feedback"):
        phase_margin(frequency, -two_poles(frequency, 1000, 1e5, 100e6))


def test_gain_below_one_fails():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(MeasureError, match="no crossover"):
        phase_margin(frequency, two_poles(frequency, 0.5, 1e5, 100e6))


def test_gain_that_never_falls_fails():
    frequency = np.logspace(3, 6, 301)
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin(frequency, two_poles(frequency, 1000, 1e5, 100e6))


def test_garbled_gain_fails():
    frequency = np.logspace(3, 10, 701)
    loop = two_poles(frequency, 1000, 1e5, 100e6)
    loop[300] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        phase_margin(frequency, loop)


# BRACKETING_ZERO

OFFSETS = [-40e-12, 0.0, 40e-12]


def test_zero_between_the_late_pair():
    zero, pair = bracketing_zero(OFFSETS, [-1.5e-15, -0.6e-15, 0.36e-15])
    assert zero * 1e12 == pytest.approx(25.0, rel=1e-9)
    assert pair == (1, 2)


def test_zero_between_the_early_pair_uses_its_slope():
    # 20 uA early and 25 uA late: the early pair puts the zero at -15 ps, the late slope would put it at -12 ps
    zero, pair = bracketing_zero(OFFSETS, [-0.5e-15, 0.3e-15, 1.3e-15])
    assert zero * 1e12 == pytest.approx(-15.0, rel=1e-9)
    assert pair == (0, 1)


def test_points_in_any_order():
    zero, pair = bracketing_zero(OFFSETS[::-1], [1.3e-15, 0.3e-15, -0.5e-15])
    assert zero * 1e12 == pytest.approx(-15.0, rel=1e-9)
    assert pair == (2, 1)


@pytest.mark.parametrize("charges, expected, pair", [([0.2e-15, 1.2e-15, 2.2e-15], -48.0, (0, 1)),
                                                     ([-2.2e-15, -1.2e-15, -0.2e-15], 48.0, (1, 2))])
def test_zero_outside_takes_the_nearer_end_pair(charges, expected, pair):
    zero, used = bracketing_zero(OFFSETS, charges)
    assert zero * 1e12 == pytest.approx(expected, rel=1e-9)
    assert used == pair


def test_charge_that_falls_anywhere_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        bracketing_zero(OFFSETS, [-1e-15, 0.5e-15, 0.4e-15])


def test_shared_offset_fails():
    with pytest.raises(MeasureError, match="share an offset"):
        bracketing_zero([0.0, 0.0, 40e-12], [-1e-15, -0.9e-15, 0.5e-15])


@pytest.mark.parametrize("charges", [[-1e-15, 0.5e-15], [-1e-15, float("nan"), 0.5e-15]])
def test_short_or_garbled_charges_fail(charges):
    with pytest.raises(MeasureError):
        bracketing_zero(OFFSETS, charges)

