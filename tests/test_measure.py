import math
import subprocess

import numpy as np
import pytest

from strake.measure import (
    MeasureError,
    SlowRing,
    average_power,
    band_overlap_pct,
    crossings,
    cycles_per_period,
    edge_offset_series,
    edge_offsets,
    frequency,
    late_edge,
    level_frequency,
    lock_verdict,
    overshoot,
    periods,
    phase_settling_time,
    reach_margin,
    read_wrdata,
    search_band,
    search_band_candidates,
    settling_time,
)

PULSE_DECK = """* pulse into an rc for wrdata
v1 in 0 pulse(0 1 1n 100p 100p 4.9n 10n)
r1 in out 1k
c1 out 0 1p
.option method=trap
.control
tran 10p 50n
wrdata pulse.txt v(in) v(out)
.endc
.end
"""


def sine(freq, stop, points, delay=0.0):
    time = np.linspace(0.0, stop, points)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * freq * (time - delay))


def second_order_step(initial, final, zeta, omega, t_step, stop, points):
    time = np.linspace(0.0, stop, points)
    elapsed = np.clip(time - t_step, 0.0, None)
    damped = omega * math.sqrt(1 - zeta**2)
    envelope = np.exp(-zeta * omega * elapsed)
    shape = envelope * (np.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * elapsed))
    return time, final - (final - initial) * shape


# READ_WRDATA

@pytest.fixture(scope="module")
def pulse_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pulse")
    (folder / "pulse.sp").write_text(PULSE_DECK)
    subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder / "pulse.txt"


def test_read_wrdata_ngspice_file(pulse_file):
    data = read_wrdata(pulse_file, ["in", "out"])
    assert set(data) == {"time", "in", "out"}
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(50e-9)
    assert frequency(data["time"], data["in"], 0.5) == pytest.approx(100e6, rel=1e-3)

    # rc of 1 ns delays the half-way point by about ln2 * tau
    delay = crossings(data["time"], data["out"], 0.5, "rise")[0] - crossings(data["time"], data["in"], 0.5, "rise")[0]
    assert 0.6e-9 < delay < 0.8e-9


def garbled_copy(pulse_file, tmp_path, edit):
    lines = pulse_file.read_text().splitlines()
    edit(lines)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_wrdata_truncated_row(pulse_file, tmp_path):
    def truncate(lines):
        lines[-1] = " ".join(lines[-1].split()[:2])

    path = garbled_copy(pulse_file, tmp_path, truncate)
    with pytest.raises(MeasureError, match=rf"line {len(pulse_file.read_text().splitlines())} has 2 fields"):
        read_wrdata(path, ["in", "out"])


def test_read_wrdata_text_in_number(pulse_file, tmp_path):
    def corrupt(lines):
        fields = lines[9].split()
        fields[3] = "1.0e-0x"
        lines[9] = " ".join(fields)

    path = garbled_copy(pulse_file, tmp_path, corrupt)
    with pytest.raises(MeasureError, match=r"line 10: '1.0e-0x' is not a number"):
        read_wrdata(path, ["in", "out"])


def test_read_wrdata_wrong_column_count(pulse_file):
    with pytest.raises(MeasureError, match=r"4 columns, expected 2"):
        read_wrdata(pulse_file, ["in"])
    with pytest.raises(MeasureError, match=r"4 columns, expected 6"):
        read_wrdata(pulse_file, ["in", "out", "extra"])


def test_read_wrdata_time_not_increasing(pulse_file, tmp_path):
    def swap(lines):
        lines[5], lines[6] = lines[6], lines[5]

    path = garbled_copy(pulse_file, tmp_path, swap)
    with pytest.raises(MeasureError, match=r"time does not increase at index 6"):
        read_wrdata(path, ["in", "out"])


def test_read_wrdata_missing_and_empty(tmp_path):
    with pytest.raises(MeasureError, match=r"does not exist"):
        read_wrdata(tmp_path / "absent.txt", ["in"])
    empty = tmp_path / "empty.txt"
    empty.write_text("\n\n")
    with pytest.raises(MeasureError, match=r"holds no rows"):
        read_wrdata(empty, ["in"])
    nan = tmp_path / "nan.txt"
    nan.write_text("0 0\n1e-9 nan\n")
    with pytest.raises(MeasureError, match=r"row 2 holds NaN"):
        read_wrdata(nan, ["in"])


# CROSSINGS, PERIODS, FREQUENCY

def test_frequency_of_sine():
    time, value = sine(1.0237e9, 20e-9, 200001)
    assert frequency(time, value, 0.9) == pytest.approx(1.0237e9, rel=1e-3)


def test_frequency_of_square():
    time = np.linspace(0.0, 200e-9, 400001)
    value = np.where((time * 50e6) % 1.0 < 0.3, 1.8, 0.0)
    assert frequency(time, value, 0.9) == pytest.approx(50e6, rel=1e-3)


def test_periods_in_window():
    time, value = sine(1e9, 20e-9, 200001, delay=0.25e-9)
    result = periods(time, value, 0.9, t_start=5e-9, t_stop=10e-9)
    assert result.size == 4
    assert result == pytest.approx(np.full(4, 1e-9), rel=1e-4)


def test_rise_and_fall_crossings():
    time, value = sine(1e9, 10e-9, 100001, delay=0.3e-9)
    rise = crossings(time, value, 0.9, "rise")
    fall = crossings(time, value, 0.9, "fall")
    assert rise[0] == pytest.approx(0.3e-9, abs=1e-13)
    assert fall[0] == pytest.approx(0.8e-9, abs=1e-13)
    assert fall[:5] - rise[:5] == pytest.approx(np.full(5, 0.5e-9), rel=1e-4)


def test_crossings_bad_input():
    time, value = sine(1e9, 10e-9, 1001)
    with pytest.raises(MeasureError, match=r"edge must be 'rise' or 'fall'"):
        crossings(time, value, 0.9, "both")
    with pytest.raises(MeasureError, match=r"time has 1001 samples but value has 1000"):
        crossings(time, value[:-1], 0.9, "rise")
    with pytest.raises(MeasureError, match=r"time does not increase"):
        crossings(time[::-1], value, 0.9, "rise")
    with pytest.raises(MeasureError, match=r"value holds NaN"):
        crossings(time, np.where(time > 5e-9, np.nan, value), 0.9, "rise")
    with pytest.raises(MeasureError, match=r"time has 0 values"):
        crossings([], [], 0.9, "rise")


def test_frequency_too_few_edges():
    time, value = sine(1e9, 2.0e-9, 2001, delay=0.1e-9)
    with pytest.raises(MeasureError, match=r"2 rising crossings .* at least 3"):
        frequency(time, value, 0.9)
    time, value = sine(1e9, 20e-9, 20001)
    with pytest.raises(MeasureError, match=r"t_stop .* must be after t_start"):
        periods(time, value, 0.9, t_start=10e-9, t_stop=5e-9)


# EDGE OFFSETS

def test_edge_offsets_sign():
    ref = 20e-9 * np.arange(20) + 1e-9
    assert edge_offsets(ref, ref + 30e-12) == pytest.approx(np.full(20, 30e-12), abs=1e-16)
    assert edge_offsets(ref, ref - 30e-12) == pytest.approx(np.full(20, -30e-12), abs=1e-16)


def test_edge_offsets_unpaired_edges():
    ref = 20e-9 * np.arange(20) + 1e-9
    fb = np.delete(ref + 1e-9, [3, 4, 10])
    offsets = edge_offsets(ref, fb)
    assert offsets.size == 17
    assert offsets == pytest.approx(np.full(17, 1e-9), abs=1e-16)


def test_edge_offset_series_pairs():
    ref = 20e-9 * np.arange(10)
    fb = np.delete(ref - 40e-12, [2, 7])
    times, offsets = edge_offset_series(ref, fb)
    assert times == pytest.approx(np.delete(ref, [2, 7]), abs=1e-18)
    assert offsets == pytest.approx(np.full(8, -40e-12), abs=1e-16)


def test_edge_offsets_bad_input():
    ref = 20e-9 * np.arange(20)
    with pytest.raises(MeasureError, match=r"1 ref edges have an fb edge .* at least 2"):
        edge_offsets(ref, [40e-9 + 5e-12])
    with pytest.raises(MeasureError, match=r"fb_edges has 0 values"):
        edge_offsets(ref, [])
    with pytest.raises(MeasureError, match=r"ref_edges does not increase"):
        edge_offsets(ref[::-1], ref)


# SETTLING AND OVERSHOOT

def test_settling_of_exponential():
    tau, t_step = 20e-9, 10e-9
    time = np.linspace(0.0, 300e-9, 30001)
    value = np.where(time < t_step, 0.0, 1.0 - np.exp(-(time - t_step) / tau))
    result = settling_time(time, value, 1.0, 0.01, t_step)
    assert result == pytest.approx(tau * math.log(100.0), rel=1e-2)


def test_settling_takes_last_exit():
    time = np.array([0, 10, 20, 30, 40, 50]) * 1e-9
    value = np.array([0.0, 1.0, 1.0, 1.2, 1.0, 1.0])
    assert settling_time(time, value, 1.0, 0.05, 5e-9) == pytest.approx(32.5e-9, rel=1e-9)


def test_settling_bad_input():
    time = np.linspace(0.0, 100e-9, 1001)
    with pytest.raises(MeasureError, match=r"never enters"):
        settling_time(time, 0.5 * time / time[-1], 1.0, 0.01, 0.0)
    with pytest.raises(MeasureError, match=r"still outside .* at the last sample"):
        settling_time(time, np.where(time > 90e-9, 2.0, 1.0), 1.0, 0.01, 0.0)
    with pytest.raises(MeasureError, match=r"stays inside .* no step"):
        settling_time(time, np.ones_like(time), 1.0, 0.01, 0.0)
    with pytest.raises(MeasureError, match=r"fewer than 2 samples at or after t_start"):
        settling_time(time, np.ones_like(time), 1.0, 0.01, 200e-9)
    with pytest.raises(MeasureError, match=r"tolerance must be positive"):
        settling_time(time, np.ones_like(time), 1.0, 0.0, 0.0)



# PHASE SETTLING FROM RELEASE

PERIOD = 20e-9


@pytest.mark.parametrize("start", [2e-9, -2e-9])
def test_phase_settling_of_a_decaying_offset(start):
    tau, final = 0.5e-6, 15e-12
    edges = PERIOD * np.arange(300)
    offsets = final + start * np.exp(-edges / tau)
    settle, measured = phase_settling_time(edges, offsets, 0.0, 20e-12)
    assert settle == pytest.approx(PERIOD * math.ceil(tau * math.log(2e-9 / 20e-12) / PERIOD), abs=1e-15)
    assert measured == pytest.approx(final, abs=0.1e-12)


def test_phase_settling_counts_from_t_start():
    edges = PERIOD * np.arange(40)
    offsets = np.where(edges < 100e-9, 5e-9, 0.0)
    offsets[10] = 100e-12
    assert phase_settling_time(edges, offsets, 100e-9, 20e-12)[0] == pytest.approx(120e-9, abs=1e-15)
    assert phase_settling_time(edges, offsets, 220e-9, 20e-12)[0] == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("first, second", [(50e-12, 30e-12), (30e-12, 50e-12), (-50e-12, 30e-12)])
def test_phase_settling_takes_the_last_excursion(first, second):
    offsets = np.zeros(30)
    offsets[3], offsets[7] = first, second
    assert phase_settling_time(PERIOD * np.arange(30), offsets, 0.0, 20e-12)[0] == pytest.approx(8 * PERIOD, abs=1e-15)


def test_phase_settling_fails_on_a_run_that_has_not_settled():
    edges = PERIOD * np.arange(100)
    ringing = 1e-9 * np.exp(-edges / 1e-6) * np.cos(2 * np.pi * edges / (8 * PERIOD))
    with pytest.raises(MeasureError, match="not settled"):
        phase_settling_time(edges, ringing, 0.0, 20e-12)
    slipped = np.zeros(100)
    slipped[-3] = 40e-12
    with pytest.raises(MeasureError, match="not settled"):
        phase_settling_time(edges, slipped, 0.0, 20e-12)


def test_phase_settling_bad_input():
    edges = PERIOD * np.arange(30)
    with pytest.raises(MeasureError, match="at least 1 needed"):
        phase_settling_time([], [], 0.0, 20e-12)
    with pytest.raises(MeasureError, match="30 edge times but 29 offsets"):
        phase_settling_time(edges, np.zeros(29), 0.0, 20e-12)
    with pytest.raises(MeasureError, match="NaN"):
        phase_settling_time(edges, np.full(30, np.nan), 0.0, 20e-12)
    with pytest.raises(MeasureError, match="does not increase"):
        phase_settling_time(edges[::-1], np.zeros(30), 0.0, 20e-12)
    with pytest.raises(MeasureError, match="more than 10 needed"):
        phase_settling_time(edges, np.zeros(30), edges[-10], 20e-12)
    with pytest.raises(MeasureError, match="tolerance must be positive"):
        phase_settling_time(edges, np.zeros(30), 0.0, 0.0)
    with pytest.raises(MeasureError, match="not a number"):
        phase_settling_time(edges, np.zeros(30), None, 20e-12)

def test_overshoot_second_order_both_directions():
    zeta = 0.5
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    time, up = second_order_step(0.2, 1.0, zeta, 2 * math.pi * 1e6, 1e-6, 10e-6, 100001)
    assert overshoot(time, up, 0.2, 1.0, 1e-6) == pytest.approx(expected, rel=1e-2)
    time, down = second_order_step(1.0, 0.2, zeta, 2 * math.pi * 1e6, 1e-6, 10e-6, 100001)
    assert overshoot(time, down, 1.0, 0.2, 1e-6) == pytest.approx(expected, rel=1e-2)


def test_overshoot_none_for_first_order():
    time = np.linspace(0.0, 10e-6, 10001)
    value = 1.0 - 0.8 * np.exp(-time / 1e-6)
    assert overshoot(time, value, 0.2, 1.0, 0.0) == 0.0


def test_overshoot_bad_input():
    time = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(MeasureError, match=r"no step"):
        overshoot(time, np.ones_like(time), 1.0, 1.0, 0.0)
    with pytest.raises(MeasureError, match=r"final is not a number"):
        overshoot(time, np.ones_like(time), 0.0, "high", 0.0)


# POWER

def test_average_power_sign_and_value():
    time = np.linspace(0.0, 100e-9, 1001)
    assert average_power(time, np.full_like(time, -1e-3), 1.8, 0.0, 100e-9) == pytest.approx(1.8e-3, rel=1e-9)
    assert average_power(time, np.full_like(time, 1e-3), 1.8, 0.0, 100e-9) == pytest.approx(-1.8e-3, rel=1e-9)


def test_average_power_ramp_in_window():
    time = np.linspace(0.0, 100e-9, 11)
    current = -2e-3 * time / time[-1]
    # window ends fall between samples, so this checks the interpolated edges
    assert average_power(time, current, 1.8, 23e-9, 77e-9) == pytest.approx(1.8e-3, rel=1e-9)
    assert average_power(time, current, 1.8, 0.0, 50e-9) == pytest.approx(0.9e-3, rel=1e-9)


def test_average_power_bad_input():
    time = np.linspace(0.0, 100e-9, 11)
    current = np.full_like(time, -1e-3)
    with pytest.raises(MeasureError, match=r"outside the data"):
        average_power(time, current, 1.8, 0.0, 200e-9)
    with pytest.raises(MeasureError, match=r"t_stop .* must be after t_start"):
        average_power(time, current, 1.8, 50e-9, 50e-9)
    with pytest.raises(MeasureError, match=r"vdd must be positive"):
        average_power(time, current, -1.8, 0.0, 50e-9)


# BANDS

def test_band_overlap_wider_band_first():
    # spans 0.6 and 0.4 GHz overlapping by 0.2 GHz
    assert band_overlap_pct([1.0e9, 0.8e9], [1.6e9, 1.2e9]) == pytest.approx(100 * 0.2 / 0.6, rel=1e-9)


def test_band_overlap_wider_band_second():
    # spans 0.4 and 0.6 GHz overlapping by 0.1 GHz
    assert band_overlap_pct([1.0e9, 0.5e9], [1.4e9, 1.1e9]) == pytest.approx(100 * 0.1 / 0.6, rel=1e-9)


def test_band_overlap_least_pair_and_gap():
    lows = [1.0e9, 0.8e9, 0.5e9]
    highs = [1.6e9, 1.2e9, 0.9e9]
    assert band_overlap_pct(lows, highs) == pytest.approx(100 * 0.1 / 0.4, rel=1e-9)
    assert band_overlap_pct([1.0e9, 0.6e9], [1.5e9, 0.95e9]) == pytest.approx(-10.0, rel=1e-9)


def test_band_overlap_bad_input():
    with pytest.raises(MeasureError, match=r"2 lows but 3 highs"):
        band_overlap_pct([1.0e9, 0.8e9], [1.6e9, 1.2e9, 0.9e9])
    with pytest.raises(MeasureError, match=r"lows has 1 values, at least 2"):
        band_overlap_pct([1.0e9], [1.6e9])
    with pytest.raises(MeasureError, match=r"band 1 has high .* <= low"):
        band_overlap_pct([1.0e9, 0.8e9], [1.6e9, 0.8e9])
    with pytest.raises(MeasureError, match=r"must get slower"):
        band_overlap_pct([0.8e9, 1.0e9], [1.2e9, 1.6e9])


def test_search_band_hand_set():
    freq = np.array([1.30, 1.20, 1.10, 1.00, 0.97, 0.95, 0.90, 0.85]) * 1e9
    # band 4 counts 62 and is kept, band 6 counts 57 and band 5 counts 60, both dropped
    assert search_band(freq, 1e9) == 4
    assert search_band(np.full(8, 1.5e9), 1e9) == 7
    assert search_band(np.full(8, 0.5e9), 1e9) == 0


def test_search_band_keep_count_edge():
    freq = np.array([1.30, 1.20, 1.10, 1.00, 0.97, 0.95, 0.90, 0.85]) * 1e9
    freq[5] = 61 / 64 * 1e9
    assert search_band(freq, 1e9) == 5
    freq[5] = 60.99 / 64 * 1e9
    assert search_band(freq, 1e9) == 4


def test_search_band_bad_input():
    with pytest.raises(MeasureError, match=r"freq_at_vmid needs 8 bands, got 9"):
        search_band(np.full(9, 1e9), 1e9)
    with pytest.raises(MeasureError, match=r"freq_at_vmid needs 8 bands, got 7"):
        search_band(np.full(7, 1e9), 1e9)
    with pytest.raises(MeasureError, match=r"target_hz must be positive"):
        search_band(np.full(8, 1e9), 0.0)
    with pytest.raises(MeasureError, match=r"freq_at_vmid\[7\] is -1e\+09 Hz, must be positive"):
        search_band(np.array([1, 1, 1, 1, 1, 1, 1, -1]) * 1e9, 1e9)
    with pytest.raises(MeasureError, match=r"freq_at_vmid\[4\] is not a number"):
        search_band([1e9] * 4 + ["fast"] + [1e9] * 3, 1e9)


class CountingBands:
    def __init__(self, frequencies):
        self.frequencies = frequencies
        self.read = []

    def __len__(self):
        return 8

    def __getitem__(self, band):
        self.read.append(band)
        return self.frequencies[band]


def test_search_band_reads_only_tried_bands():
    bands = CountingBands(np.array([1.30, 1.20, 1.10, 1.00, 0.97, 0.95, 0.90, 0.85]) * 1e9)
    assert search_band(bands, 1e9) == 4
    assert bands.read == [4, 6, 5]



def test_search_band_candidates_follow_counts_near_the_threshold():
    freq = np.array([1.30, 1.20, 1.10, 1.00, 0.97, 0.95, 0.90, 0.85]) * 1e9
    # band 4 counts 62 and band 5 counts 60, so each may go either way, while band 2 (70) and band 3 (64) may not
    assert search_band_candidates(freq, 1e9) == [3, 4, 5]
    assert search_band_candidates(freq, 1e9, slack=0) == [search_band(freq, 1e9)]


def test_search_band_candidates_far_from_the_threshold():
    freq = np.array([1.40, 1.30, 1.20, 1.10, 1.04, 0.90, 0.80, 0.70]) * 1e9
    assert search_band_candidates(freq, 1e9) == [search_band(freq, 1e9)] == [4]


def test_search_band_candidates_read_only_tried_bands():
    bands = CountingBands(np.array([1.30, 1.20, 1.10, 1.00, 0.97, 0.95, 0.90, 0.85]) * 1e9)
    search_band_candidates(bands, 1e9)
    assert sorted(set(bands.read)) == [2, 3, 4, 5, 6]


def test_search_band_candidates_bad_input():
    with pytest.raises(MeasureError, match=r"needs 8 bands, got 7"):
        search_band_candidates(np.full(7, 1e9), 1e9)
    with pytest.raises(MeasureError, match=r"target_hz must be positive"):
        search_band_candidates(np.full(8, 1e9), -1e9)
    with pytest.raises(MeasureError, match=r"freq_at_vmid\[4\] is not a number"):
        search_band_candidates([1e9] * 4 + [None] + [1e9] * 3, 1e9)
    with pytest.raises(MeasureError, match=r"slack must not be negative"):
        search_band_candidates(np.full(8, 1e9), 1e9, slack=-1)


def test_reach_margin_inside_and_outside():
    assert reach_margin(0.8e9, 1.2e9, 1.0e9) == pytest.approx(0.2)
    # the nearer side counts, from either end
    assert reach_margin(0.95e9, 1.5e9, 1.0e9) == pytest.approx(0.05)
    assert reach_margin(0.5e9, 1.03e9, 1.0e9) == pytest.approx(0.03)
    # a band wholly below or above the target is short by the gap
    assert reach_margin(0.5e9, 0.9e9, 1.0e9) == pytest.approx(-0.1)
    assert reach_margin(1.2e9, 2.0e9, 1.0e9) == pytest.approx(-0.2)


def test_reach_margin_bad_input():
    with pytest.raises(MeasureError, match=r"must be above low_hz"):
        reach_margin(1.2e9, 0.8e9, 1.0e9)
    with pytest.raises(MeasureError, match=r"frequencies must be positive"):
        reach_margin(0.8e9, 1.2e9, 0.0)
    with pytest.raises(MeasureError, match=r"high_hz is not a number"):
        reach_margin(0.8e9, "fast", 1.0e9)


# DIVIDER

def test_cycles_per_period_known_ratio():
    period = 0.5e-9
    edges = 0.13e-9 + np.arange(9) * 16 * period
    assert cycles_per_period(edges, period) == [16, 16, 16, 16]
    # an input period twice as long halves the count
    assert cycles_per_period(edges, 2 * period) == [8, 8, 8, 8]


def test_cycles_per_period_missed_edge_and_early_stop():
    period = 0.5e-9
    edges = np.arange(9) * 20 * period
    assert cycles_per_period(np.delete(edges, 4), period) == [20, 40, 20, 20]
    assert cycles_per_period(edges[:5], period) == [20, 20]
    assert cycles_per_period(np.zeros(0), period) == []


def test_cycles_per_period_bad_input():
    with pytest.raises(MeasureError, match=r"edges does not increase"):
        cycles_per_period([3e-9, 2e-9, 4e-9], 1e-9)
    with pytest.raises(MeasureError, match=r"input_period must be positive"):
        cycles_per_period([1e-9, 2e-9], 0)
    with pytest.raises(MeasureError, match=r"edges is not numeric"):
        cycles_per_period(["a", "b"], 1e-9)


# LOCK

REF_PERIOD = 20e-9


def test_lock_verdict_locked():
    cycles = np.arange(16)
    offsets = 12.0 + 5.0 * np.sin(cycles)
    fb_periods = REF_PERIOD * (1 + 2e-5 * np.cos(cycles))
    locked, details = lock_verdict(offsets, fb_periods, REF_PERIOD)
    assert locked
    assert details["cycles"] == 16
    assert details["spread_ps"] < 10.5


def test_lock_verdict_offset_over_limit():
    offsets = np.full(16, 185.0)
    offsets[7] = 205.0
    locked, details = lock_verdict(offsets, np.full(16, REF_PERIOD), REF_PERIOD)
    assert not locked
    assert not details["offset_ok"] and details["spread_ok"] and details["period_ok"]
    assert details["max_abs_offset_ps"] == 205.0


def test_lock_verdict_drifting():
    offsets = -5.0 * np.arange(16)
    fb_periods = np.full(16, REF_PERIOD * 1.002)
    locked, details = lock_verdict(offsets, fb_periods, REF_PERIOD)
    assert not locked
    assert details["offset_ok"] and not details["spread_ok"] and not details["period_ok"]
    assert details["spread_ps"] == 75.0
    assert details["period_error"] == pytest.approx(2e-3, rel=1e-6)


def test_lock_verdict_bad_input():
    with pytest.raises(MeasureError, match=r"9 offsets and 16 fb periods, at least 10 cycles"):
        lock_verdict(np.zeros(9), np.full(16, REF_PERIOD), REF_PERIOD)
    with pytest.raises(MeasureError, match=r"offsets_ps holds NaN"):
        lock_verdict(np.full(16, np.nan), np.full(16, REF_PERIOD), REF_PERIOD)
    with pytest.raises(MeasureError, match=r"periods must be positive"):
        lock_verdict(np.zeros(16), np.full(16, REF_PERIOD), 0.0)


@pytest.mark.parametrize("step", [2e-9, -2e-9])
def test_late_edge_finds_the_one_moved_edge(step):
    edges = 3e-9 + REF_PERIOD * np.arange(30) + np.where(np.arange(30) >= 17, step, 0.0)
    assert late_edge(edges, REF_PERIOD, step) == pytest.approx(edges[17], abs=1e-18)
    # the step of the other sign is not there
    with pytest.raises(MeasureError, match="0 of 29 intervals"):
        late_edge(edges, REF_PERIOD, -step)


def test_late_edge_needs_exactly_one_step():
    edges = REF_PERIOD * np.arange(30)
    with pytest.raises(MeasureError, match="0 of 29"):
        late_edge(edges, REF_PERIOD, 2e-9)
    edges = edges + np.where(np.arange(30) >= 5, 2e-9, 0.0) + np.where(np.arange(30) >= 20, 2e-9, 0.0)
    with pytest.raises(MeasureError, match="2 of 29"):
        late_edge(edges, REF_PERIOD, 2e-9)
    # a step of half the size is no step
    edges = REF_PERIOD * np.arange(30) + np.where(np.arange(30) >= 5, 1e-9, 0.0)
    with pytest.raises(MeasureError, match="0 of 29"):
        late_edge(edges, REF_PERIOD, 2e-9)


def test_late_edge_bad_input():
    with pytest.raises(MeasureError, match="at least 2"):
        late_edge([1e-9], REF_PERIOD, 2e-9)
    with pytest.raises(MeasureError, match="NaN"):
        late_edge([0.0, np.nan, 40e-9], REF_PERIOD, 2e-9)
    with pytest.raises(MeasureError, match="non-zero"):
        late_edge(REF_PERIOD * np.arange(5), REF_PERIOD, 0.0)


# STEPPED OSCILLATOR

def test_level_frequency_reads_the_last_pair():
    # periods alternate 0.99 and 1.01 ns as the prescaler's load makes them, after a start at 2 ns periods
    edges = np.concatenate([[0.0, 2e-9], 2e-9 + np.cumsum([0.99e-9, 1.01e-9] * 4)])
    assert level_frequency(edges, 2.5e-9, 11e-9, "test") == pytest.approx(1e9, rel=1e-9)
    assert level_frequency(edges, 5e-9, 10.1e-9, "test") == pytest.approx(1e9, rel=1e-9)


def test_level_frequency_of_an_unsettled_ring_fails():
    edges = np.concatenate([np.arange(5) * 1e-9, 4e-9 + np.arange(1, 5) * 0.9e-9])
    with pytest.raises(MeasureError, match="not settled"):
        level_frequency(edges, 0.0, 8e-9, "test")


@pytest.mark.parametrize("edges", [np.arange(2) * 1e-9, np.zeros(0), np.array([20e-9, 21e-9, 22e-9])])
def test_level_frequency_of_a_slow_or_stopped_ring_fails(edges):
    with pytest.raises(SlowRing, match="has stopped"):
        level_frequency(edges, 0.0, 5e-9, "test")


@pytest.mark.parametrize("edges, begin, end", [
    (np.array([1e-9, 3e-9, 2e-9]), 0.0, 5e-9),
    (np.arange(5) * 1e-9, 5e-9, 1e-9),
    (np.array([0.0, float("nan"), 2e-9]), 0.0, 5e-9),
    ("edges", 0.0, 5e-9),
])
def test_level_frequency_bad_input(edges, begin, end):
    with pytest.raises(MeasureError):
        level_frequency(edges, begin, end, "test")
