import math
from typing import NamedTuple

import numpy as np

from strake import measure
from strake.measure import MeasureError
from strake.model import ModelError

BAND = (10e3, 25e6)
RIPPLE_V_PP = 10e-3
TINY = 1e-300


class RippleJitter(NamedTuple):
    frequency_hz: np.ndarray
    error_s_pp: np.ndarray           # output time error at each frequency, peak to peak
    worst_s_pp: float
    worst_hz: float
    oscillator_s_pp: float           # the three terms at the worst frequency
    output_s_pp: float
    detector_s_pp: float


# INPUT CHECKS

def _positive(name, value):
    if isinstance(value, bool):
        raise ModelError(f"{name} must be a positive finite number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a positive finite number, got {value!r}") from None
    if not (math.isfinite(number) and number > 0):
        raise ModelError(f"{name} must be a positive finite number, got {value!r}")
    return number


def _frequencies(frequency_hz, band):
    try:
        frequency = np.asarray(frequency_hz, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"frequency_hz is not numeric: {error}") from None
    if frequency.ndim != 1 or frequency.size < 2:
        raise ModelError(f"frequency_hz needs two or more frequencies in one dimension, got shape {frequency.shape}")
    if not np.all(np.isfinite(frequency)):
        raise ModelError("frequency_hz holds NaN or infinite values")
    if frequency[0] <= 0:
        raise ModelError(f"frequency_hz must be positive, starts at {frequency[0]!r}")
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise ModelError(f"frequency_hz does not increase at index {index} ({frequency[index - 1]!r} then {frequency[index]!r})")
    slack = 1e-9 * band[0], 1e-9 * band[1]
    if frequency[0] > band[0] + slack[0] or frequency[-1] < band[1] - slack[1]:
        raise ModelError(f"frequency_hz spans {frequency[0]:g} to {frequency[-1]:g} Hz and does not cover the band "
                         f"{band[0]:g} to {band[1]:g} Hz")
    return frequency


def _transfer(name, values, size):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size != size:
        raise ModelError(f"{name} has shape {array.shape}, {size} values expected (one a frequency)")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds NaN or infinite values")
    return array


def _band(band):
    try:
        low, high = band
    except (TypeError, ValueError):
        raise ModelError(f"band must be a (low, high) pair in Hz, got {band!r}") from None
    low, high = _positive("band", low), _positive("band", high)
    if high <= low:
        raise ModelError(f"band must rise from low to high, got {low:g} to {high:g} Hz")
    return low, high


# INTERPOLATION

def _log_interpolation(log_given, values, log_at):
    """Magnitude on log-log axes and unwrapped phase against log frequency.

    Real and imaginary parts are not interpolated, because across a pole or zero between two sweep points the
    phasor turns and the straight chord between them dips in magnitude (to 0.71 for a quarter turn). Pole and
    zero asymptotes are straight lines on log-log axes, so a coarse sweep carries the magnitude well. A zero
    value is held at a tiny floor, so the transfer stays near zero next to it."""
    magnitude = np.exp(np.interp(log_at, log_given, np.log(np.maximum(np.abs(values), TINY))))
    magnitude[magnitude < 1e3 * TINY] = 0.0
    phase = np.interp(log_at, log_given, np.unwrap(np.angle(values)))
    return magnitude * np.exp(1j * phase)


# SUPPLY RIPPLE

def ripple_jitter(loop, frequency_hz, vco_hz_per_v, carrier_hz, output_s_per_v=None, detector_s_per_v=None,
                  amplitude_v_pp=RIPPLE_V_PP, band=BAND, points=400):
    """Peak-to-peak output time error from a sine on vdd, at each of points log-spaced frequencies across band.

    loop: has open_loop(f), the open-loop gain G (the model's LinearLoop at a lock point).
    frequency_hz: increasing frequencies at which the transfers below are known, covering band.
    vco_hz_per_v: the oscillator's frequency deviation per volt of vdd (complex). It reaches the output as a
    time error vco / (j 2 pi f carrier_hz) through the error transfer 1 / (1 + G).
    output_s_per_v: a shift of the output edges per volt of vdd that the loop does not act on (complex, or None).
    detector_s_per_v: a shift per volt at the phase detector's input, which the output follows through
    G / (1 + G) (complex, or None).
    amplitude_v_pp: the sine's peak-to-peak amplitude on vdd.

    Returns a RippleJitter with the worst frequency and the three terms there."""
    low, high = _band(band)
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points < 2:
        raise ModelError(f"points must be a whole number of at least 2, got {points!r}")
    carrier = _positive("carrier_hz", carrier_hz)
    amplitude = _positive("amplitude_v_pp", amplitude_v_pp)
    frequency = _frequencies(frequency_hz, (low, high))
    given = {"vco_hz_per_v": vco_hz_per_v, "output_s_per_v": output_s_per_v, "detector_s_per_v": detector_s_per_v}
    transfers = {name: _transfer(name, values, frequency.size) for name, values in given.items() if values is not None}

    log_at = np.linspace(math.log(low), math.log(high), points)
    grid = np.exp(log_at)
    grid[0], grid[-1] = low, high
    log_at = np.clip(log_at, math.log(frequency[0]), math.log(frequency[-1]))
    at = {name: _log_interpolation(np.log(frequency), values, log_at) for name, values in transfers.items()}

    try:
        gain = np.asarray(loop.open_loop(grid), dtype=complex)
    except (TypeError, ValueError) as error:
        raise ModelError(f"the loop's open-loop gain is not numeric: {error}") from None
    if gain.shape != grid.shape or not np.all(np.isfinite(gain)):
        raise ModelError("the loop's open-loop gain is not a finite value at every frequency")

    # TERMS
    zero = np.zeros(points)
    oscillator = np.abs(at["vco_hz_per_v"] / (2j * np.pi * grid * carrier) / (1 + gain))
    output = np.abs(at["output_s_per_v"]) if "output_s_per_v" in at else zero
    detector = np.abs(at["detector_s_per_v"] * gain / (1 + gain)) if "detector_s_per_v" in at else zero

    # The terms' relative phases come from separate fits and benches and are not trusted to cancel, so their
    # magnitudes are added.
    error = amplitude * (oscillator + output + detector)
    worst = int(np.argmax(error))
    return RippleJitter(grid, error, float(error[worst]), float(grid[worst]), float(amplitude * oscillator[worst]),
                        float(amplitude * output[worst]), float(amplitude * detector[worst]))


def oscillator_transfer(sensitivities, transfers):
    """The oscillator's frequency deviation per volt of vdd against frequency, in Hz/V (complex).

    sensitivities: {node: the ring's frequency change in Hz per volt at that node}, real numbers.
    transfers: {node: the complex transfer from vdd to that node at each frequency}, every array the same length.
    For a regulated ring the nodes are typically vdd_osc (the regulator's transfer) and vdd itself (transfer 1)
    for what bypasses the regulator."""
    if not isinstance(sensitivities, dict) or not isinstance(transfers, dict):
        raise ModelError("sensitivities and transfers must both be dicts keyed by node")
    if not sensitivities:
        raise ModelError("sensitivities names no node")
    if set(sensitivities) != set(transfers):
        only_sensitivity = sorted(set(sensitivities) - set(transfers))
        only_transfer = sorted(set(transfers) - set(sensitivities))
        raise ModelError(f"nodes differ: sensitivities alone name {only_sensitivity}, transfers alone name {only_transfer}")

    total = None
    for node in sorted(sensitivities):
        sensitivity = sensitivities[node]
        if (isinstance(sensitivity, bool) or not isinstance(sensitivity, (int, float, np.integer, np.floating))
                or not math.isfinite(sensitivity)):
            raise ModelError(f"sensitivity of {node} must be a real finite number in Hz/V, got {sensitivity!r}")
        size = total.size if total is not None else np.size(transfers[node])
        transfer = _transfer(f"transfer of {node}", transfers[node], size)
        if transfer.size == 0:
            raise ModelError(f"transfer of {node} is empty")
        total = sensitivity * transfer if total is None else total + sensitivity * transfer
    return total


# TONE ON THE EDGES

def tone_error_pp(edge_times_s, period_s, tone_hz, settle_s=0.0):
    """Peak-to-peak time error at tone_hz on the rising edges of a locked output with a sine on vdd.

    The edges from settle_s on are fitted by least squares with an offset, a linear drift and a sine and cosine
    at tone_hz, on top of the ideal grid of one edge each period_s. The drift takes up a small difference
    between period_s and the loop's true period. The edges must be consecutive and span at least three periods
    of the tone."""
    edges = measure._array("edge_times_s", edge_times_s, 2)
    measure._increasing("edge_times_s", edges)
    period = measure._number("period_s", period_s)
    tone = measure._number("tone_hz", tone_hz)
    settle = measure._number("settle_s", settle_s)
    if period <= 0 or tone <= 0:
        raise MeasureError(f"period_s and tone_hz must be positive, got {period!r} and {tone!r}")
    if settle < 0:
        raise MeasureError(f"settle_s must not be negative, got {settle!r}")
    if tone >= 0.5 / period:
        raise MeasureError(f"tone {tone:g} Hz is at or above half the edge rate {1 / period:g} Hz, so it aliases")

    used = edges[edges >= settle]
    span = used[-1] - used[0] if used.size > 1 else 0.0
    if span < 3 / tone:
        raise MeasureError(f"{used.size} edges from {settle:g} s span {span:g} s, less than three tone periods "
                           f"({3 / tone:g} s)")
    steps = np.diff(used) / period
    if np.any(np.abs(steps - 1) > 0.5):
        index = int(np.argmax(np.abs(steps - 1) > 0.5))
        raise MeasureError(f"edges at {used[index]:g} and {used[index + 1]:g} s are {steps[index]:.3f} periods apart, "
                           "so an edge is missing or period_s is wrong")

    # FIT
    count = np.arange(used.size)
    error = used - used[0] - count * period
    angle = 2 * np.pi * tone * (used - used[0])
    basis = np.column_stack((np.ones(used.size), count / count[-1] - 0.5, np.sin(angle), np.cos(angle)))
    coefficients = np.linalg.lstsq(basis, error, rcond=None)[0]
    return float(2 * math.hypot(coefficients[2], coefficients[3]))
