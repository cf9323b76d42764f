import math

import numpy as np
import pytest

from strake.measure import MeasureError
from strake.model import LinearLoop, ModelError
from strake.supply import oscillator_transfer, ripple_jitter, tone_error_pp

REF_HZ = 50e6
CARRIER = 1e9
ICP = 24e-6
KVCO = 0.6e9
R, C1, C2 = 11e3, 60e-12, 2.4e-12
AMPLITUDE = 10e-3
SWEEP = np.array([1e3, 1e5, 1e7, 1e8])


def near(expected, rel=1e-6):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any picosecond figure."""
    return pytest.approx(expected, rel=rel, abs=0)


def planned_loop():
    return LinearLoop(ICP, KVCO, R, C1, C2, 20, REF_HZ)


def open_loop_gain(f):
    """G of the planned loop written out from its parts, apart from LinearLoop."""
    s = 2j * np.pi * f
    impedance = 1 / (s * C2 + 1 / (R + 1 / (s * C1)))
    return ICP * KVCO * impedance / (20 * s) * np.exp(-s / (2 * REF_HZ))


def flat(value, size=SWEEP.size):
    return np.full(size, value, dtype=complex)


# OSCILLATOR TERM

def test_open_loop_gives_the_frequency_modulation_answer():
    loop = LinearLoop(1e-15, KVCO, R, C1, C2, 20, REF_HZ)
    assert abs(loop.open_loop(10e3)) < 1e-6
    sensitivity = 50e6
    result = ripple_jitter(loop, SWEEP, flat(sensitivity), CARRIER)
    expected = AMPLITUDE * sensitivity / (2 * np.pi * result.frequency_hz * CARRIER)
    assert result.error_s_pp == near(expected, rel=0.01)
    assert result.frequency_hz[0] == 10e3 and result.frequency_hz[-1] == 25e6
    assert result.worst_hz == 10e3
    assert result.worst_s_pp == near(7.96e-9, rel=0.01)
    assert result.oscillator_s_pp == result.worst_s_pp
    assert result.output_s_pp == 0.0 and result.detector_s_pp == 0.0


def test_loop_high_pass_follows_the_error_transfer():
    result = ripple_jitter(planned_loop(), SWEEP, flat(KVCO / 10), CARRIER)
    free = AMPLITUDE * (KVCO / 10) / (2 * np.pi * result.frequency_hz * CARRIER)
    expected = free / np.abs(1 + open_loop_gain(result.frequency_hz))
    assert result.error_s_pp == near(expected, rel=1e-6)

    # type 2 well below the zero, so the error transfer rises as f^2 and the term as f
    low = ripple_jitter(planned_loop(), SWEEP, flat(KVCO / 10), CARRIER, band=(10e3, 20e3), points=2)
    assert low.error_s_pp[1] / low.error_s_pp[0] == near(2.0, rel=0.03)
    assert low.error_s_pp[0] < 0.01 * free[0]


def test_transfer_is_interpolated_on_log_log_axes():
    loop = LinearLoop(1e-15, KVCO, R, C1, C2, 20, REF_HZ)
    to_delay = AMPLITUDE * KVCO / (2 * np.pi * CARRIER)

    # past a pole the magnitude is a straight line on log-log axes, however far apart the points are
    frequency = np.array([1e3, 1e6, 1e8])
    result = ripple_jitter(loop, frequency, KVCO * 0.01 / (1 + 1j * frequency / 1e5), CARRIER, band=(3e6, 2e7), points=2)
    pole = np.abs(0.01 / (1 + 1j * result.frequency_hz / 1e5))
    assert result.error_s_pp == near(to_delay * pole / result.frequency_hz, rel=0.01)

    # a regulator whose rejection falls from 40 dB, swept at 10 points a decade
    frequency = np.geomspace(1e3, 1e8, 51)
    rising = lambda f: 0.01 * (1 + 1j * f / 1e5) / (1 + 1j * f / 1e7)  # noqa: E731
    result = ripple_jitter(loop, frequency, KVCO * rising(frequency), CARRIER)
    assert result.error_s_pp == near(to_delay * np.abs(rising(result.frequency_hz)) / result.frequency_hz, rel=0.01)


# OUTPUT AND DETECTOR TERMS

def test_output_term_is_flat_and_detector_term_follows_the_closed_loop():
    loop = planned_loop()
    output = ripple_jitter(loop, SWEEP, flat(0), CARRIER, output_s_per_v=flat(2e-12))
    assert output.error_s_pp == near(np.full(400, AMPLITUDE * 2e-12), rel=1e-9)

    detector = ripple_jitter(loop, SWEEP, flat(0), CARRIER, detector_s_per_v=flat(-3e-12))
    gain = open_loop_gain(detector.frequency_hz)
    assert detector.error_s_pp == near(AMPLITUDE * 3e-12 * np.abs(gain / (1 + gain)), rel=1e-6)
    assert detector.error_s_pp[0] == near(AMPLITUDE * 3e-12, rel=1e-3)
    assert detector.error_s_pp[-1] < 0.1 * AMPLITUDE * 3e-12
    assert detector.worst_s_pp == near(detector.detector_s_pp)
    assert detector.worst_s_pp > AMPLITUDE * 3e-12


def test_terms_add_in_magnitude_where_they_would_cancel():
    result = ripple_jitter(planned_loop(), SWEEP, flat(0), CARRIER, output_s_per_v=flat(2e-12), detector_s_per_v=flat(-2e-12),
                           band=(10e3, 20e3), points=2)
    assert result.error_s_pp[0] == near(2 * AMPLITUDE * 2e-12, rel=1e-3)
    assert result.output_s_pp == near(AMPLITUDE * 2e-12, rel=1e-9)
    gain = open_loop_gain(result.worst_hz)
    assert result.detector_s_pp == near(AMPLITUDE * 2e-12 * abs(gain / (1 + gain)))
    assert result.worst_s_pp == near(result.output_s_pp + result.detector_s_pp + result.oscillator_s_pp)


# WORST FREQUENCY

@pytest.mark.parametrize("heights", [(1.0, 1.3), (1.3, 1.0)])
def test_worst_of_two_narrow_peaks(heights):
    frequency = np.geomspace(10e3, 25e6, 400)
    shift = np.full(400, 0.1e-12, dtype=complex)
    shift[100], shift[300] = heights[0] * 1e-12, heights[1] * 1e-12
    result = ripple_jitter(planned_loop(), frequency, np.zeros(400), CARRIER, output_s_per_v=shift)
    higher = 100 if heights[0] > heights[1] else 300
    assert result.worst_hz == near(frequency[higher], rel=1e-9)
    assert result.worst_s_pp == near(AMPLITUDE * 1.3e-12, rel=1e-6)
    assert np.count_nonzero(result.error_s_pp > AMPLITUDE * 0.2e-12) == 2


# REFUSED INPUT

def refused(name, **changes):
    arguments = dict(loop=planned_loop(), frequency_hz=SWEEP, vco_hz_per_v=flat(1e6), carrier_hz=CARRIER)
    arguments.update(changes)
    with pytest.raises(ModelError, match=name):
        ripple_jitter(**arguments)


@pytest.mark.parametrize("frequency", [[2e4, 1e5, 1e8], [1e3, 1e5, 1e7], [1e3, 1e8, 1e7, 1e9], [1e3, 1e3, 1e8],
                                       [1e8], [1e3, math.nan, 1e8], [1e3, 1e5, math.inf], [-1.0, 1e5, 1e8], "wide"])
def test_refuses_frequencies(frequency):
    refused("frequency_hz", frequency_hz=frequency, vco_hz_per_v=flat(1e6, np.size(frequency)))


@pytest.mark.parametrize("name", ["vco_hz_per_v", "output_s_per_v", "detector_s_per_v"])
def test_refuses_transfers(name):
    refused(name, **{name: flat(1e-12, 3)})
    refused(name, **{name: np.array([1, 2, complex(math.nan, 0), 4])})
    refused(name, **{name: np.array([1, 2, complex(0, math.inf), 4])})
    refused(name, **{name: "flat"})


@pytest.mark.parametrize("name", ["carrier_hz", "amplitude_v_pp"])
@pytest.mark.parametrize("bad", [0.0, -1e9, math.nan, math.inf, "1G", True])
def test_refuses_scalars(name, bad):
    refused(name, **{name: bad})


@pytest.mark.parametrize("band", [(25e6, 10e3), (0.0, 25e6), (10e3,), None, (10e3, math.nan)])
def test_refuses_band(band):
    refused("band", band=band)


@pytest.mark.parametrize("points", [1, 2.5, "400"])
def test_refuses_points(points):
    refused("points", points=points)


def test_refuses_a_loop_without_finite_gain():
    class Broken:
        def open_loop(self, f_hz):
            return np.full(np.shape(f_hz), complex(math.nan, 0))

    refused("open-loop gain", loop=Broken())


# OSCILLATOR TRANSFER

def test_oscillator_transfer_sums_each_node():
    regulator = np.array([0.01, 0.01 - 0.01j, 0.001j])
    total = oscillator_transfer({"vdd_osc": 190e6, "vdd": -2e6}, {"vdd_osc": regulator, "vdd": np.ones(3)})
    assert total == near(190e6 * regulator - 2e6)


@pytest.mark.parametrize("sensitivities, transfers, name", [
    ({"vdd_osc": 1e6}, {"vdd": np.ones(3)}, "nodes differ"),
    ({"vdd_osc": 1e6, "vdd": 1e6}, {"vdd_osc": np.ones(3)}, "nodes differ"),
    ({"vdd_osc": 1e6, "vdd": 1e6}, {"vdd_osc": np.ones(3), "vdd": np.ones(4)}, "transfer of vdd_osc"),
    ({"vdd_osc": 1e6 + 1j}, {"vdd_osc": np.ones(3)}, "sensitivity of vdd_osc"),
    ({"vdd_osc": math.nan}, {"vdd_osc": np.ones(3)}, "sensitivity of vdd_osc"),
    ({"vdd_osc": 1e6}, {"vdd_osc": np.array([1, math.inf, 1])}, "transfer of vdd_osc"),
    ({}, {}, "no node"),
    ([("vdd", 1e6)], {"vdd": np.ones(3)}, "dicts"),
])
def test_oscillator_transfer_refuses(sensitivities, transfers, name):
    with pytest.raises(ModelError, match=name):
        oscillator_transfer(sensitivities, transfers)


# TONE ON THE EDGES

def tone_edges(amplitude=3e-12, tone=1e6, stop=10e-6, period=1e-9, noise=0.5e-12, seed=7):
    count = np.arange(int(stop / period))
    ideal = 0.37e-9 + count * period * (1 + 2e-6)
    generator = np.random.default_rng(seed)
    return ideal + amplitude * np.sin(2 * np.pi * tone * ideal + 0.4) + noise * generator.standard_normal(count.size)


@pytest.mark.parametrize("amplitude", [3e-12, -3e-12])
def test_tone_error_of_a_known_sine(amplitude):
    assert tone_error_pp(tone_edges(amplitude), 1e-9, 1e6) == near(6e-12, rel=0.01)


def test_tone_error_ignores_other_tones_and_the_settling_edges():
    edges = tone_edges()
    edges += 2e-12 * np.sin(2 * np.pi * 2.3e6 * edges)
    edges += 50e-12 * np.exp(-edges / 0.3e-6)
    assert tone_error_pp(edges, 1e-9, 1e6, settle_s=2e-6) == near(6e-12, rel=0.01)
    assert tone_error_pp(edges, 1e-9, 1e6) > 6.1e-12


def test_tone_error_of_plain_edges_is_near_zero():
    assert tone_error_pp(tone_edges(0.0), 1e-9, 1e6) < 0.1e-12


@pytest.mark.parametrize("edges, period, tone, settle, message", [
    (tone_edges(stop=2.9e-6), 1e-9, 1e6, 0.0, "three tone periods"),
    (tone_edges(), 1e-9, 1e6, 7.5e-6, "three tone periods"),
    (tone_edges()[::-1], 1e-9, 1e6, 0.0, "does not increase"),
    (np.delete(tone_edges(), 500), 1e-9, 1e6, 0.0, "missing"),
    (tone_edges(), 0.5e-9, 1e6, 0.0, "missing"),
    (tone_edges(), 0.0, 1e6, 0.0, "positive"),
    (tone_edges(), 1e-9, -1e6, 0.0, "positive"),
    (tone_edges(), 1e-9, 600e6, 0.0, "aliases"),
    (tone_edges(), 1e-9, 1e6, -1e-9, "settle_s"),
    (np.where(np.arange(10000) == 9, math.nan, tone_edges()), 1e-9, 1e6, 0.0, "NaN"),
    ("edges", 1e-9, 1e6, 0.0, "not numeric"),
    ([1e-9], 1e-9, 1e6, 0.0, "at least 2"),
])
def test_tone_error_refuses(edges, period, tone, settle, message):
    with pytest.raises(MeasureError, match=message):
        tone_error_pp(edges, period, tone, settle)
