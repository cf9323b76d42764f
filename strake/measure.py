import math
import os

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from the given input."""


# INPUT CHECKS

def _array(name, data, minimum=1):
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _increasing(name, array):
    steps = np.diff(array)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{name} does not increase at index {index} ({array[index - 1]!r} then {array[index]!r})")


def _waveform(time, value):
    time = _array("time", time, 2)
    value = _array("value", value, 2)
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} samples but value has {value.size}")
    _increasing("time", time)
    return time, value


def _after(time, value, t_start):
    t_start = _number("t_start", t_start)
    inside = time >= t_start
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 samples at or after t_start = {t_start:g} s (data ends at {time[-1]:g} s)")
    return time[inside], value[inside], t_start


# FILE READING

def _locate_fault(path, width):
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if fields and len(fields) != width:
                return f"line {number} has {len(fields)} fields where the first row has {width}"
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    hint = " (a wr_vecnames header is not supported)" if number == 1 else ""
                    return f"line {number}: {field!r} is not a number{hint}"
    return None


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors into {'time': ..., name: ...}."""
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"names must be distinct, non-empty and exclude 'time': {names!r}")
    if not os.path.isfile(path):
        raise MeasureError(f"wrdata file {path} does not exist")

    with open(path) as handle:
        first = next((line for line in handle if line.strip()), None)
    if first is None:
        raise MeasureError(f"wrdata file {path} holds no rows")
    width = len(first.split())
    if width != 2 * len(names):
        raise MeasureError(f"{path}: {width} columns, expected {2 * len(names)} (a time and a value column for each of {names})")

    try:
        table = np.loadtxt(path, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        fault = _locate_fault(path, width) or str(error)
        raise MeasureError(f"{path}: {fault}") from None
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[0]} row, at least 2 needed")
    if not np.all(np.isfinite(table)):
        row = int(np.argmax(~np.all(np.isfinite(table), axis=1))) + 1
        raise MeasureError(f"{path}: data row {row} holds NaN or infinite values")

    time = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], time):
            raise MeasureError(f"{path}: time column {column + 1} differs from column 1, vectors from different plots?")
    try:
        _increasing("time", time)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = table[:, 2 * index + 1]
    return result


# EDGES AND PERIODS

def crossings(time, value, level, edge):
    """Linearly interpolated times at which value crosses level on a 'rise' or 'fall' edge (may be empty)."""
    time, value = _waveform(time, value)
    level = _number("level", level)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # a sample exactly at level counts as above it, so each crossing is found once
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _rising_in_window(time, value, level, t_start, t_stop):
    edges = crossings(time, value, level, "rise")
    low = -math.inf if t_start is None else _number("t_start", t_start)
    high = math.inf if t_stop is None else _number("t_stop", t_stop)
    if high <= low:
        raise MeasureError(f"t_stop ({high:g} s) must be after t_start ({low:g} s)")
    edges = edges[(edges >= low) & (edges <= high)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings of {level:g} in the window, at least 3 needed")
    return edges


def periods(time, value, level, t_start=None, t_stop=None):
    """Intervals between successive rising crossings of level inside [t_start, t_stop]."""
    return np.diff(_rising_in_window(time, value, level, t_start, t_stop))


def frequency(time, value, level, t_start=None, t_stop=None):
    """Mean frequency in Hz from the first to the last rising crossing inside [t_start, t_stop]."""
    edges = _rising_in_window(time, value, level, t_start, t_stop)
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_offset_series(ref_edges, fb_edges):
    """Paired ref edge times and signed fb - ref times for ref edges with an fb edge within half a ref period."""
    ref = _array("ref_edges", ref_edges, 2)
    fb = _array("fb_edges", fb_edges, 1)
    _increasing("ref_edges", ref)
    _increasing("fb_edges", fb)

    half = 0.5 * float(np.median(np.diff(ref)))
    position = np.searchsorted(fb, ref)
    after = np.minimum(position, fb.size - 1)
    before = np.maximum(position - 1, 0)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), fb[before], fb[after])
    offsets = nearest - ref
    paired = np.abs(offsets) < half
    if np.count_nonzero(paired) < 2:
        raise MeasureError(f"{np.count_nonzero(paired)} ref edges have an fb edge within half a ref period ({half:g} s), at least 2 needed")
    return ref[paired], offsets[paired]


def edge_offsets(ref_edges, fb_edges):
    """Signed fb - ref times (positive when fb is late) for ref edges with an fb edge within half a ref period."""
    return edge_offset_series(ref_edges, fb_edges)[1]


# STEP RESPONSE

def settling_time(time, value, final, tolerance, t_start):
    """Time from t_start until value enters final +- tolerance for the last time and stays inside."""
    time, value = _waveform(time, value)
    time, value, t_start = _after(time, value, t_start)
    final = _number("final", final)
    tolerance = _number("tolerance", tolerance)
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance!r}")

    outside = np.abs(value - final) > tolerance
    if np.all(outside):
        raise MeasureError(f"value never enters {final:g} +- {tolerance:g} after t_start = {t_start:g} s")
    if outside[-1]:
        raise MeasureError(f"value is still outside {final:g} +- {tolerance:g} at the last sample ({time[-1]:g} s)")
    if not np.any(outside):
        raise MeasureError(f"value stays inside {final:g} +- {tolerance:g} from t_start = {t_start:g} s on, so no step is seen")

    last = int(np.nonzero(outside)[0][-1])
    bound = final + math.copysign(tolerance, value[last] - final)
    fraction = (bound - value[last]) / (value[last + 1] - value[last])
    return time[last] + fraction * (time[last + 1] - time[last]) - t_start


def overshoot(time, value, initial, final, t_start):
    """Peak excursion beyond final in the step direction as a fraction of |final - initial| (0 if none)."""
    time, value = _waveform(time, value)
    time, value, t_start = _after(time, value, t_start)
    initial = _number("initial", initial)
    final = _number("final", final)
    if final == initial:
        raise MeasureError(f"initial and final are both {final:g}, so there is no step")

    step = final - initial
    excess = float(np.max(math.copysign(1.0, step) * (value - final)))
    return max(excess, 0.0) / abs(step)



def phase_settling_time(edge_times, offsets, t_start, tolerance, final_cycles=10):
    """(time from t_start to the first ref edge after which every fb - ref offset stays within tolerance of the
    final offset, the final offset), the final offset being the mean of the last final_cycles edges. Only edges
    at or after t_start count. A run whose last final_cycles offsets are not all within tolerance of their mean
    has not settled, and fails."""
    times = _array("edge_times", edge_times, 1)
    values = _array("offsets", offsets, 1)
    if times.size != values.size:
        raise MeasureError(f"{times.size} edge times but {values.size} offsets")
    _increasing("edge_times", times)
    t_start = _number("t_start", t_start)
    tolerance = _number("tolerance", tolerance)
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance!r}")
    if not isinstance(final_cycles, int) or final_cycles < 1:
        raise MeasureError(f"final_cycles must be a positive count, got {final_cycles!r}")

    inside = times >= t_start
    times, values = times[inside], values[inside]
    if times.size <= final_cycles:
        raise MeasureError(f"{times.size} edges at or after t_start = {t_start:g} s, more than {final_cycles} needed")
    final = float(np.mean(values[-final_cycles:]))
    outside = np.abs(values - final) > tolerance
    if np.any(outside[-final_cycles:]):
        worst = float(np.max(np.abs(values[-final_cycles:] - final)))
        raise MeasureError(f"not settled: the last {final_cycles} offsets stray up to {worst:g} s from their mean, "
                           f"more than {tolerance:g} s")
    first = int(np.nonzero(outside)[0][-1]) + 1 if np.any(outside) else 0
    return float(times[first] - t_start), final

# POWER

def average_power(time, supply_current, vdd, t_start, t_stop):
    """Mean of -vdd*i in W over [t_start, t_stop], i being ngspice's source current (negative when delivering)."""
    time, current = _waveform(time, supply_current)
    vdd = _number("vdd", vdd)
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd!r}")
    if t_stop <= t_start:
        raise MeasureError(f"t_stop ({t_stop:g} s) must be after t_start ({t_start:g} s)")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is outside the data ({time[0]:g} to {time[-1]:g} s)")

    inner = (time > t_start) & (time < t_stop)
    edges = np.interp([t_start, t_stop], time, current)
    window_time = np.concatenate(([t_start], time[inner], [t_stop]))
    window_current = np.concatenate(([edges[0]], current[inner], [edges[1]]))
    charge = np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time))
    return -vdd * charge / (t_stop - t_start)


# BANDS

def band_overlap_pct(lows, highs):
    """Least overlap of adjacent bands (band 0 fastest) in percent of the wider span, negative for a gap."""
    lows = _array("lows", lows, 2)
    highs = _array("highs", highs, 2)
    if lows.size != highs.size:
        raise MeasureError(f"{lows.size} lows but {highs.size} highs")
    if np.any(highs <= lows):
        band = int(np.argmax(highs <= lows))
        raise MeasureError(f"band {band} has high {highs[band]:g} <= low {lows[band]:g}")
    if np.any(np.diff(lows) >= 0) or np.any(np.diff(highs) >= 0):
        raise MeasureError("bands must get slower with the band number (lows and highs both decreasing)")

    spans = highs - lows
    overlap = highs[1:] - lows[:-1]
    wider = np.maximum(spans[1:], spans[:-1])
    return float(np.min(100.0 * overlap / wider))


def _search_target(freq_at_vmid, target_hz):
    """target_hz as a positive number, once freq_at_vmid is known to hold eight bands."""
    try:
        size = len(freq_at_vmid)
    except TypeError:
        raise MeasureError(f"freq_at_vmid is not a sequence: {freq_at_vmid!r}") from None
    if size != 8:
        raise MeasureError(f"freq_at_vmid needs 8 bands, got {size}")
    target_hz = _number("target_hz", target_hz)
    if target_hz <= 0:
        raise MeasureError(f"target_hz must be positive, got {target_hz!r}")
    return target_hz


def search_band(freq_at_vmid, target_hz, keep_count=61, window=64):
    """Band chosen by the controller's 3-step binary search (band 7 slowest) from the frequency of each band at vmid."""
    target_hz = _search_target(freq_at_vmid, target_hz)

    # read only the three bands tried, since a lazy sequence may simulate each one on demand
    band = 0
    for bit in (4, 2, 1):
        trial = band | bit
        freq = _number(f"freq_at_vmid[{trial}]", freq_at_vmid[trial])
        if freq <= 0:
            raise MeasureError(f"freq_at_vmid[{trial}] is {freq:g} Hz, must be positive")
        ratio = window * freq / target_hz
        # count an exact integer ratio as that integer despite float rounding
        count = math.floor(ratio * (1.0 + 1e-12))
        if count >= keep_count:
            band = trial
    return band


def search_band_candidates(freq_at_vmid, target_hz, keep_count=61, window=64, slack=1):
    """Every band that the 3-step search could end on when a count within slack of keep_count may read either way.

    A count of keep_count - slack to keep_count + slack keeps or drops its bit, so both branches are followed.
    Only the bands tried on some branch are read. Returns the bands in increasing order.
    """
    target_hz = _search_target(freq_at_vmid, target_hz)
    if slack < 0:
        raise MeasureError(f"slack must not be negative, got {slack!r}")

    counts = {}

    def count(band):
        if band not in counts:
            freq = _number(f"freq_at_vmid[{band}]", freq_at_vmid[band])
            if freq <= 0:
                raise MeasureError(f"freq_at_vmid[{band}] is {freq:g} Hz, must be positive")
            counts[band] = math.floor(window * freq / target_hz * (1.0 + 1e-12))
        return counts[band]

    ends = set()

    def walk(band, bit):
        if bit == 0:
            ends.add(band)
            return
        trial = band | bit
        found = count(trial)
        if abs(found - keep_count) <= slack:
            walk(trial, bit >> 1)
            walk(band, bit >> 1)
        else:
            walk(trial if found >= keep_count else band, bit >> 1)

    walk(0, 4)
    return sorted(ends)


def reach_margin(low_hz, high_hz, target_hz):
    """Fraction by which a band spanning low_hz to high_hz reaches past target_hz on its nearer side.

    Positive when the target lies inside the span, negative by the shortfall when it does not.
    """
    low_hz = _number("low_hz", low_hz)
    high_hz = _number("high_hz", high_hz)
    target_hz = _number("target_hz", target_hz)
    if low_hz <= 0 or target_hz <= 0:
        raise MeasureError(f"frequencies must be positive, got low {low_hz:g} and target {target_hz:g} Hz")
    if high_hz <= low_hz:
        raise MeasureError(f"high_hz ({high_hz:g}) must be above low_hz ({low_hz:g})")
    return min(high_hz / target_hz - 1.0, 1.0 - low_hz / target_hz)



# DIVIDER

def cycles_per_period(edges, input_period, skip=2, periods=4):
    """Whole input cycles in each output period, from the rising output edges that follow the first skip.

    Returns at most periods counts, fewer when the output stops early, so a missed edge shows as a short list
    or a wrong count.
    """
    edges = _array("edges", edges, 0) if np.size(edges) else np.zeros(0)
    input_period = _number("input_period", input_period)
    if input_period <= 0:
        raise MeasureError(f"input_period must be positive, got {input_period!r}")
    if edges.size > 1:
        _increasing("edges", edges)
    used = edges[skip:skip + periods + 1]
    return [int(math.floor(step / input_period + 0.5)) for step in np.diff(used)]


# LOCK
LOCK_MAX_OFFSET_PS = 200.0
LOCK_MAX_SPREAD_PS = 50.0
LOCK_PERIOD_TOLERANCE = 1e-3


def lock_verdict(offsets_ps, fb_periods_s, ref_period_s, min_cycles=10, max_offset_ps=LOCK_MAX_OFFSET_PS,
                 max_spread_ps=LOCK_MAX_SPREAD_PS, period_tolerance=LOCK_PERIOD_TOLERANCE):
    """Judge lock of the closed loop from its last reference cycles and return (locked, details).

    min_cycles: both offsets_ps and fb_periods_s must hold at least this many cycles.
    max_offset_ps: every fb - ref edge offset must be within +- this many ps.
    max_spread_ps: the largest minus the smallest offset must be at most this many ps.
    period_tolerance: the mean fb period must be within this fraction of ref_period_s.
    """
    offsets = _array("offsets_ps", offsets_ps, 1)
    fb_periods = _array("fb_periods_s", fb_periods_s, 1)
    ref_period = _number("ref_period_s", ref_period_s)
    if ref_period <= 0 or np.any(fb_periods <= 0):
        raise MeasureError("periods must be positive")
    if min(offsets.size, fb_periods.size) < min_cycles:
        raise MeasureError(f"{offsets.size} offsets and {fb_periods.size} fb periods, at least {min_cycles} cycles needed to judge lock")

    worst = float(np.max(np.abs(offsets)))
    spread = float(np.max(offsets) - np.min(offsets))
    period_error = float(np.mean(fb_periods) / ref_period - 1.0)
    checks = {
        "offset_ok": worst <= max_offset_ps,
        "spread_ok": spread <= max_spread_ps,
        "period_ok": abs(period_error) <= period_tolerance,
    }
    details = {
        "cycles": int(min(offsets.size, fb_periods.size)),
        "max_abs_offset_ps": worst,
        "mean_offset_ps": float(np.mean(offsets)),
        "spread_ps": spread,
        "period_error": period_error,
        **checks,
    }
    return all(checks.values()), details


def late_edge(edges, period, step):
    """The one edge of a periodic train that comes step after one period from the edge before it. A step of the
    other sign, or none, or more than one, is an error."""
    edges = _array("edges", edges, 2)
    _increasing("edges", edges)
    period, step = _number("period", period), _number("step", step)
    if period <= 0 or step == 0:
        raise MeasureError(f"the period must be positive and the step non-zero, got {period:g} and {step:g} s")
    late = np.nonzero(np.abs(np.diff(edges) - period - step) <= 0.25 * abs(step))[0]
    if late.size != 1:
        raise MeasureError(f"{late.size} of {edges.size - 1} intervals are {step * 1e9:+.3f} ns off the period, one expected")
    return float(edges[late[0] + 1])


# CHARGE AND RIPPLE

def _window(time, value, t_start, t_stop):
    """Samples inside [t_start, t_stop] with both ends interpolated in."""
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is outside the data ({time[0]:g} to {time[-1]:g} s)")
    inner = (time > t_start) & (time < t_stop)
    ends = np.interp([t_start, t_stop], time, value)
    return (np.concatenate(([t_start], time[inner], [t_stop])),
            np.concatenate(([ends[0]], value[inner], [ends[1]])))


def cycle_charges(time, current, edges, period, lead):
    """Charge of current in each window of one period that starts lead before an edge (trapezoid rule)."""
    time, current = _waveform(time, current)
    edges = _array("edges", edges, 1)
    period = _number("period", period)
    lead = _number("lead", lead)
    if period <= 0 or not 0 <= lead < period:
        raise MeasureError(f"need period > 0 and 0 <= lead < period, got period {period:g} s and lead {lead:g} s")
    charges = []
    for edge in edges:
        window_time, window_current = _window(time, current, edge - lead, edge - lead + period)
        charges.append(np.trapezoid(window_current, window_time))
    return np.array(charges)


def mean_over_periods(time, value, edges, t_start, t_stop, minimum=4):
    """Mean of value over the largest even number of whole periods between the edges inside [t_start, t_stop], by
    the trapezoid rule on the simulator's own points. The prescaler loads alternate ring cycles differently, so
    only whole pairs count. Returns (mean, number of periods)."""
    time, value = _waveform(time, value)
    edges = _array("edges", edges, 0) if np.size(edges) else np.zeros(0)
    if edges.size > 1:
        _increasing("edges", edges)
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if t_stop <= t_start:
        raise MeasureError(f"t_stop ({t_stop:g} s) must be after t_start ({t_start:g} s)")
    if minimum < 2 or minimum % 2:
        raise MeasureError(f"minimum must be an even number of periods, got {minimum}")
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    count = max(inside.size - 1, 0)
    count -= count % 2
    if count < minimum:
        raise MeasureError(f"{count} whole periods of an even count from {t_start:g} to {t_stop:g} s, at least "
                           f"{minimum} needed")
    window_time, window_value = _window(time, value, inside[0], inside[count])
    return float(np.trapezoid(window_value, window_time) / (inside[count] - inside[0])), count


def pair_means(time, value, edges, t_start, t_stop):
    """Mean of value over each successive pair of whole periods between the edges inside [t_start, t_stop]."""
    time, value = _waveform(time, value)
    edges = _array("edges", edges, 0) if np.size(edges) else np.zeros(0)
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} edges from {t_start:g} to {t_stop:g} s, at least 3 needed for a pair")
    means = []
    for first, last in zip(inside[:-2:2], inside[2::2]):
        window_time, window_value = _window(time, value, first, last)
        means.append(np.trapezoid(window_value, window_time) / (last - first))
    return np.array(means)


def zero_offset(offsets, charges):
    """Offset at which the line through two (offset, charge) points gives no net charge.

    The charge must rise with the offset, since a later fb edge widens the up pulse."""
    offsets = _array("offsets", offsets, 2)
    charges = _array("charges", charges, 2)
    if offsets.size != 2 or charges.size != 2:
        raise MeasureError(f"need exactly two points, got {offsets.size} offsets and {charges.size} charges")
    if offsets[0] == offsets[1]:
        raise MeasureError(f"both points are at offset {offsets[0]:g}, so there is no slope")
    slope = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    if slope <= 0:
        raise MeasureError(f"charge does not rise with the offset (slope {slope:g}), so up and down are swapped or dead")
    return float(offsets[0] - charges[0] / slope)


def fourier_amplitude(time, value, frequency, t_start, cycles):
    """Amplitude of the component at frequency over a whole number of its cycles from t_start.

    The straight line through the window's end values is taken off first, so a slow drift adds nothing."""
    return abs(fourier_phasor(time, value, frequency, t_start, cycles))


def spur_dbc(kvco_hz_per_v, ripple_v, ref_hz):
    """Sideband of narrowband FM relative to the carrier, 20 log10(Kvco V1 / (2 fref)), in dBc."""
    kvco = _number("kvco_hz_per_v", kvco_hz_per_v)
    ripple = _number("ripple_v", ripple_v)
    ref = _number("ref_hz", ref_hz)
    if kvco <= 0 or ripple <= 0 or ref <= 0:
        raise MeasureError(f"gain, ripple and reference must be positive, got {kvco:g}, {ripple:g} and {ref:g}")
    return 20 * math.log10(kvco * ripple / (2 * ref))


# LOOP STABILITY

def phase_margin(frequency, loop_gain):
    """Least phase margin in degrees where the magnitude of a complex return ratio falls through 1, and the
    frequency of that crossing. The return ratio of a negative feedback loop starts within 120 degrees of 0,
    even where the sweep begins above its first pole."""
    frequency = _array("frequency", frequency, 2)
    _increasing("frequency", frequency)
    try:
        gain = np.asarray(loop_gain, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"loop_gain is not numeric: {error}") from None
    if gain.shape != frequency.shape:
        raise MeasureError(f"{frequency.size} frequencies but loop_gain has shape {gain.shape}")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop_gain holds NaN or infinite values")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:g} at the lowest frequency, so there is no crossover")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 120:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} degrees, so the loop is not negative feedback")

    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size == 0:
        raise MeasureError(f"loop gain stays above 1 up to {frequency[-1]:g} Hz")
    margins = []
    for index in falling:
        fraction = -np.log(magnitude[index]) / (np.log(magnitude[index + 1]) - np.log(magnitude[index]))
        log_crossing = np.log(frequency[index]) + fraction * (np.log(frequency[index + 1]) - np.log(frequency[index]))
        at_crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append((180.0 + at_crossing, float(np.exp(log_crossing))))
    margin, crossing = min(margins)
    return float(margin), crossing


# PHASOR OF A COMPONENT

def fourier_phasor(time, value, frequency, t_start, cycles):
    """Complex amplitude P of the component at frequency over a whole number of its cycles from t_start, such that
    the component is Re(P exp(j 2 pi frequency (t - t_start))). The phase is counted from t_start, so windows
    that start at the same point of their cycle give phasors that can be compared or interpolated.

    The straight line through the window's end values is taken off first, so a slow drift adds nothing."""
    time, value = _waveform(time, value)
    frequency = _number("frequency", frequency)
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, got {frequency!r}")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    t_start = _number("t_start", t_start)
    span = cycles / frequency
    window_time, window_value = _window(time, value, t_start, t_start + span)
    drift = window_value[0] + (window_value[-1] - window_value[0]) * (window_time - t_start) / span
    residue = window_value - drift
    angle = 2 * np.pi * frequency * (window_time - t_start)
    in_phase = np.trapezoid(residue * np.cos(angle), window_time) * 2 / span
    quadrature = np.trapezoid(residue * np.sin(angle), window_time) * 2 / span
    return complex(in_phase, -quadrature)


# ZERO OF SEVERAL POINTS

def bracketing_zero(offsets, charges):
    """Offset of no net charge on the line through the two neighbouring points that bracket it, or through the two
    end points nearer to it when none do. The charge must rise with the offset, so the points may come in any order.
    Returns the offset and the indices of the two points used, earlier offset first."""
    offsets = _array("offsets", offsets, 2)
    charges = _array("charges", charges, 2)
    if offsets.size != charges.size:
        raise MeasureError(f"{offsets.size} offsets but {charges.size} charges")
    order = np.argsort(offsets)
    if np.any(np.diff(offsets[order]) == 0):
        raise MeasureError(f"two points share an offset in {offsets!r}, so there is no slope")
    if np.any(np.diff(charges[order]) <= 0):
        raise MeasureError(f"charge does not rise with the offset ({charges[order]!r} at {offsets[order]!r}), "
                           "so up and down are swapped or dead")
    rising = charges[order]
    lower = int(np.clip(np.searchsorted(rising, 0.0) - 1, 0, rising.size - 2))
    pair = (int(order[lower]), int(order[lower + 1]))
    return zero_offset(offsets[list(pair)], charges[list(pair)]), pair


# STEPPED OSCILLATOR

class SlowRing(MeasureError):
    """A ring too slow, or stopped, for the window it was given."""


def level_frequency(edges, begin, end, what, tolerance=0.01):
    """Frequency over the last two periods of the rising edges in [begin, end], with the period pair ending at the
    last edge. The prescaler loads alternate ring cycles differently, so only whole pairs are read. Where the window
    holds a second pair, the first pair in it must agree with the last within tolerance, to show that the ring has
    settled."""
    edges = _array("edges", edges, 0) if np.size(edges) else np.zeros(0)
    begin = _number("begin", begin)
    end = _number("end", end)
    if end <= begin:
        raise MeasureError(f"{what}: window ends at {end:g} s, before it begins at {begin:g} s")
    if edges.size > 1:
        _increasing("edges", edges)
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < 3:
        raise SlowRing(f"{what}: {inside.size} rising edges in {1e9 * (end - begin):.2f} ns, so the ring runs below "
                       f"{2e-9 / (end - begin):.3f} GHz or has stopped")
    last = 2 / (inside[-1] - inside[-3])
    if inside.size >= 5:
        first = 2 / (inside[2] - inside[0])
        if abs(last / first - 1) > tolerance:
            raise MeasureError(f"{what}: {first / 1e9:.4f} then {last / 1e9:.4f} GHz in one window, not settled")
    return float(last)


# LOOP CHECKS

def edges_between(inner, outer):
    """How many inner edges fall in each interval (outer[k], outer[k + 1]], for example ring cycles in each
    fb period."""
    inner = _array("inner", inner, 0) if np.size(inner) else np.zeros(0)
    outer = _array("outer", outer, 2)
    _increasing("outer", outer)
    if inner.size > 1:
        _increasing("inner", inner)
    return [int(count) for count in np.diff(np.searchsorted(inner, outer, side="right"))]


def lock_pulse_width(time, up, dn, level, t_start, t_stop, period):
    """Mean width of the shorter of each pair of up and dn pulses that start inside [t_start, t_stop].

    In lock both pulses of a cycle end on the PFD's common reset, and the later one lasts only the reset
    delay. A pulse that does not end within a quarter period, or that has no partner ending with it, fails."""
    time, up = _waveform(time, up)
    _, dn = _waveform(time, dn)
    period = _number("period", period)
    pulses = {}
    for name, value in (("up", up), ("dn", dn)):
        rises = crossings(time, value, level, "rise")
        falls = crossings(time, value, level, "fall")
        pairs = []
        for rise in rises[(rises >= t_start) & (rises <= t_stop)]:
            after = falls[falls > rise]
            if after.size == 0 or after[0] - rise > period / 4:
                raise MeasureError(f"{name} rose at {rise * 1e9:.3f} ns and did not reset within a quarter period")
            pairs.append((rise, after[0]))
        if not pairs:
            raise MeasureError(f"no {name} pulse starts between {t_start * 1e9:.3f} and {t_stop * 1e9:.3f} ns")
        pulses[name] = np.array(pairs)
    widths = []
    for rise, fall in pulses["up"]:
        nearest = int(np.argmin(np.abs(pulses["dn"][:, 1] - fall)))
        other_rise, other_fall = pulses["dn"][nearest]
        if abs(other_fall - fall) > period / 20:
            raise MeasureError(f"the up pulse ending at {fall * 1e9:.3f} ns has no dn pulse ending with it")
        widths.append(min(fall - rise, other_fall - other_rise))
    if len(widths) != len(pulses["dn"]):
        raise MeasureError(f"{len(pulses['up'])} up pulses but {len(pulses['dn'])} dn pulses in the window")
    return float(np.mean(widths))


def straddling_steps(time, events):
    """Length of the simulator's time step that contains each event time."""
    time = _array("time", time, 2)
    _increasing("time", time)
    events = _array("events", events, 1)
    if np.any(events < time[0]) or np.any(events > time[-1]):
        raise MeasureError("an event lies outside the simulated time")
    index = np.clip(np.searchsorted(time, events), 1, time.size - 1)
    return time[index] - time[index - 1]


def values_at(time, value, at):
    """value linearly interpolated at the times at, each of which must lie inside the data."""
    time, value = _waveform(time, value)
    at = _array("at", at, 1)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError(f"a sample time lies outside the data ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(at, time, value)
