import json
import math

import numpy as np
import pytest

from strake.model import (
    DETECTOR_SETTLE_S,
    BandCurve,
    Controls,
    LinearLoop,
    LockDetector,
    Loop,
    ModelError,
    Params,
    read_trim_table,
    write_trim_table,
)

REF_HZ = 50e6
PERIOD = 1 / REF_HZ
KVCO = 0.6e9
ICP = 24e-6
R, C1, C2 = 11e3, 60e-12, 2.4e-12
VOLTS = np.linspace(0.3, 1.5, 13)


def straight_band(center_hz, kvco=KVCO):
    return BandCurve(VOLTS, center_hz + kvco * (VOLTS - 0.85))


def params(**changes):
    values = dict(corner="test", vdd=1.8, ref_hz=REF_HZ, vmid=0.85,
                  bands={band: straight_band(1.0e9 * 1.12 ** (3 - band)) for band in range(8)},
                  up_a=[1.5e-6 * (8 + trim) for trim in range(16)], down_a=[1.5e-6 * (8 + trim) for trim in range(16)],
                  reset_delay_s=250e-12, r_ohm=R, c1_f=C1, c2_f=C2, window_lead_s=0.45e-9, window_lag_s=0.45e-9,
                  rail_low_v=0.25, rail_high_v=1.45, bias_start_s=100e-9)
    values.update(changes)
    return Params(**values)


RUN = Controls(en=True, fast=False, hold=False, band=3, trim=8)


def offsets_after(loop, cycles, controls=RUN):
    """fb - ref at each of the next ref edges, taking the fb edge nearest each."""
    fb = []
    first = loop.next_ref
    for index in range(cycles):
        fb += loop.advance((first + index) / REF_HZ + PERIOD / 2, controls)
    fb = np.array(fb)
    ref = (first + np.arange(cycles)) / REF_HZ
    nearest = fb[np.argmin(np.abs(fb[None, :] - ref[:, None]), axis=1)]
    return ref, nearest - ref


# LINEAR LOOP

def second_order(icp, kvco, r, c1, divide):
    """Crossover, margin and -3 dB frequency of the type-2 loop with C2 = 0 and no delay, from its closed forms."""
    natural = math.sqrt(icp * kvco / (divide * c1))
    zeta = icp * kvco * r / divide / (2 * natural)
    tau = r * c1
    crossover = math.sqrt((natural**4 * tau**2 + math.sqrt(natural**8 * tau**4 + 4 * natural**4)) / 2)
    margin = math.degrees(math.atan(crossover * tau))
    term = 1 + 2 * zeta**2
    bandwidth = natural * math.sqrt(term + math.sqrt(term**2 + 1))
    return crossover / (2 * math.pi), margin, bandwidth / (2 * math.pi)


@pytest.mark.parametrize("icp, kvco, divide", [(24e-6, 0.6e9, 20), (12e-6, 0.4e9, 16), (40e-6, 0.7e9, 18)])
def test_linear_loop_matches_the_second_order_closed_forms(icp, kvco, divide):
    loop = LinearLoop(icp, kvco, R, C1, C1 * 1e-9, divide, 1e15)
    crossover, margin, bandwidth = second_order(icp, kvco, R, C1, divide)
    assert loop.crossover_hz() == pytest.approx(crossover, rel=1e-4)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.01)
    assert loop.bandwidth_hz() == pytest.approx(bandwidth, rel=1e-4)


def test_sampling_delay_costs_omega_c_t_over_2():
    without = LinearLoop(ICP, KVCO, R, C1, C2, 20, 1e15)
    sampled = LinearLoop(ICP, KVCO, R, C1, C2, 20, REF_HZ)
    crossover = sampled.crossover_hz()
    assert crossover == pytest.approx(without.crossover_hz(), rel=1e-9)
    cost = math.degrees(2 * math.pi * crossover * PERIOD / 2)
    assert cost == pytest.approx(4.37, abs=0.01)
    assert without.phase_margin_deg() - sampled.phase_margin_deg() == pytest.approx(cost, abs=1e-6)
    assert np.angle(sampled.open_loop(crossover) / without.open_loop(crossover), deg=True) == pytest.approx(-cost, abs=1e-6)


def test_planned_loop():
    loop = LinearLoop(ICP, KVCO, R, C1, C2, 20, REF_HZ)
    assert loop.crossover_hz() == pytest.approx(1.21e6, rel=0.01)
    assert loop.bandwidth_hz() == pytest.approx(1.92e6, rel=0.01)
    assert loop.phase_margin_deg() == pytest.approx(63.4, abs=0.2)
    assert abs(loop.closed_loop(1e3)) == pytest.approx(1, abs=1e-4)


def test_loop_gain_moves_bandwidth_the_right_way():
    low = LinearLoop(ICP, KVCO, R, C1, C2, 20, REF_HZ).bandwidth_hz()
    high = LinearLoop(2 * ICP, KVCO, R, C1, C2, 20, REF_HZ).bandwidth_hz()
    assert high > 1.7 * low
    assert LinearLoop(ICP, KVCO, R, C1, C2, 16, REF_HZ).bandwidth_hz() > low


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), "24u"])
def test_linear_loop_rejects_bad_input(bad):
    with pytest.raises(ModelError):
        LinearLoop(bad, KVCO, R, C1, C2, 20, REF_HZ)


def test_step_error_starts_at_one_and_settles():
    loop = LinearLoop(ICP, KVCO, R, C1, C2, 20, REF_HZ)
    error = loop.step_error([0.0, 10e-6])
    assert error[0] == pytest.approx(1.0, abs=1e-9)
    assert abs(error[1]) < 1e-4


# EDGE-BY-EDGE LOOP AGAINST THE LINEAR LOOP

def test_small_step_follows_the_linear_response():
    loop = Loop(params(), 20)
    band = loop.params.bands[3]
    vlock = band.vctrl_at(20 * REF_HZ)
    step = 100e-12
    loop.preset(vlock, PERIOD - step, RUN)
    ref, offsets = offsets_after(loop, 150)
    linear = LinearLoop(loop.params.icp(8), band.slope(vlock), R, C1, C2, 20, REF_HZ)
    # the sampled error at a ref edge follows the continuous one half a period later
    expected = -step * linear.step_error(ref - ref[0] + PERIOD / 2)
    assert offsets[0] == pytest.approx(-step, rel=1e-6)
    assert np.max(np.abs(offsets[1:] - expected[1:])) < 0.06 * step
    assert offsets.max() / step == pytest.approx(expected.max() / step, rel=0.1)
    assert abs(offsets[-1]) < 0.002 * step


def test_fast_ring_is_pulled_down():
    loop = Loop(params(), 20)
    vlock = loop.params.bands[3].vctrl_at(20 * REF_HZ)
    loop.preset(vlock + 0.01, PERIOD - 300e-12, RUN)
    _, offsets = offsets_after(loop, 250)
    assert loop.vctrl == pytest.approx(vlock, abs=0.2e-3)
    assert offsets[5] < 0
    assert abs(offsets[-1]) < 2e-12


def test_mismatch_gives_a_static_phase_error_of_the_right_sign():
    # up 10% strong: fb must lead so that the down pulse cancels the surplus of the reset window
    strong_up = params(up_a=[1.65e-6 * (8 + trim) for trim in range(16)])
    loop = Loop(strong_up, 20)
    loop.preset(strong_up.bands[3].vctrl_at(20 * REF_HZ), PERIOD - 5e-12, RUN)
    _, offsets = offsets_after(loop, 300)
    expected = -0.1 * 250e-12  # (up - down) / down times the reset delay, fb early
    assert np.mean(offsets[-20:]) == pytest.approx(expected, rel=0.05)


# START-UP, HOLD, RAILS

def test_no_fb_before_the_bias_runs():
    loop = Loop(params(), 20)
    assert loop.advance(2e-6, RUN._replace(en=False)) == []
    edges = loop.advance(3e-6, RUN._replace(hold=True))
    assert edges and edges[0] > 2e-6 + 100e-9


def test_hold_parks_both_capacitors_at_vmid():
    loop = Loop(params(), 20)
    held = RUN._replace(hold=True)
    edges = loop.advance(0.1e-6 + R * C1, held)
    assert loop.vctrl == 0.85
    assert loop.v1 == 0.85
    expected = 20 / loop.params.bands[3].frequency(0.85)
    assert np.diff(edges) == pytest.approx(expected, rel=1e-9)


def test_release_of_hold_locks():
    loop = Loop(params(), 20)
    loop.advance(3e-6, RUN._replace(hold=True))
    _, offsets = offsets_after(loop, 400)
    assert abs(np.mean(offsets[-10:])) < 5e-12
    assert loop.vctrl == pytest.approx(loop.params.bands[3].vctrl_at(1e9), abs=1e-3)


def test_unreachable_target_rails_vctrl():
    loop = Loop(params(), 20)
    slow = RUN._replace(band=7)
    loop.advance(2e-6, slow._replace(hold=True))
    edges = loop.advance(12e-6, slow)
    assert loop.vctrl == pytest.approx(1.45, abs=1e-3)
    assert loop.vctrl <= 1.45
    late = np.array([edge for edge in edges if edge > 10e-6])
    top = loop.params.bands[7].frequency(1.45)
    assert 20 / np.mean(np.diff(late)) == pytest.approx(top, rel=1e-3)


def test_missing_band_raises():
    loop = Loop(params(bands={3: straight_band(1e9)}), 20)
    with pytest.raises(ModelError, match="band 5"):
        loop.advance(1e-6, RUN._replace(band=5))


def test_loop_cannot_go_back():
    loop = Loop(params(), 20)
    loop.advance(1e-6, RUN)
    with pytest.raises(ModelError):
        loop.advance(0.5e-6, RUN)


# LOCK DETECTOR

class Record:
    """The part of a Loop that the detector reads."""

    def __init__(self):
        self.pfd_cycles = []
        self.xor_rise = None
        self.xor_sign = 0
        self.time = 0.0


def detector(lead=0.45e-9, lag=0.45e-9):
    return LockDetector(params(window_lead_s=lead, window_lag_s=lag))


@pytest.mark.parametrize("sign", [1, -1])
def test_detector_reads_0_3_ns_in_and_0_7_ns_out_at_once(sign):
    record, watch = Record(), detector()
    record.pfd_cycles.append((20e-9, sign * 0.3e-9))
    assert watch.changes(record) == [(pytest.approx(21.3e-9), True)]

    # the XOR's end is not waited for: near falls once it has been high for the window
    record.pfd_cycles.append((40e-9, sign * 0.7e-9))
    assert watch.changes(record) == [(pytest.approx(41.45e-9), False)]
    assert watch.changes(record) == []


def test_detector_sides_are_not_swapped():
    # fb lagging by 0.45 ns is inside a 0.48 ns lag window, fb leading by 0.45 ns outside a 0.40 ns lead window
    record, watch = Record(), detector(lead=0.40e-9, lag=0.48e-9)
    record.pfd_cycles += [(20e-9, 0.45e-9), (40e-9, -0.45e-9), (60e-9, 0.3e-9), (80e-9, -0.39e-9)]
    assert watch.changes(record) == [(pytest.approx(21.45e-9), True), (pytest.approx(41.4e-9), False),
                                     (pytest.approx(61.3e-9), True)]
    assert watch.inside(0.47e-9) and not watch.inside(-0.41e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_detector_reads_an_open_xor_out_once(sign):
    record, watch = Record(), detector()
    record.pfd_cycles.append((20e-9, 0.0))
    assert watch.changes(record) == [(pytest.approx(21e-9), True)]

    # up (or dn) rose at 40 ns and no second edge came
    record.xor_rise, record.xor_sign, record.time = 40e-9, sign, 40.4e-9
    assert watch.changes(record) == []
    record.time = 60e-9
    assert watch.changes(record) == [(pytest.approx(41.45e-9), False)]

    # the late second edge closes the same cycle without a second change
    record.pfd_cycles.append((40e-9, sign * 21e-9))
    record.xor_rise, record.time = None, 61e-9
    assert watch.changes(record) == []
    record.pfd_cycles.append((80e-9, sign * 0.1e-9))
    assert watch.changes(record) == [(pytest.approx(81.1e-9), True)]


def pinned(factor):
    """Every band flat at factor times 1 GHz, so the pump cannot move the ring."""
    return params(bands={band: BandCurve(VOLTS, np.full(VOLTS.shape, factor * 1e9)) for band in range(8)})


@pytest.mark.parametrize("factor, sign", [(1.01, -1), (0.99, 1)])
def test_loop_records_fb_minus_ref_of_each_cycle(factor, sign):
    loop = Loop(pinned(factor), 20)
    loop.advance(1e-9, RUN._replace(en=False))
    loop.preset(0.85, PERIOD, RUN)
    watch = LockDetector(loop.params)
    changes = []
    for cycle in range(1, 5):
        loop.advance(cycle * PERIOD + PERIOD / 2, RUN)
        changes += watch.changes(loop)

    # a 1% error moves fb by 0.2 ns a cycle: 0, 0.2 and 0.4 ns read in, 0.6 ns out
    errors = np.array([error for _, error in loop.pfd_cycles])
    step = 20 / (factor * 1e9) - PERIOD
    assert errors == pytest.approx(step * np.arange(4), abs=1e-15)
    assert np.all(sign * errors[1:] > 0)
    fourth = 4 * PERIOD + min(0.0, 3 * step)
    assert [level for _, level in changes] == [True, False]
    assert changes[0][0] == pytest.approx(PERIOD + DETECTOR_SETTLE_S)
    assert changes[1][0] == pytest.approx(fourth + 0.45e-9 + DETECTOR_SETTLE_S)


def test_stopped_fb_reads_out_at_once():
    loop = Loop(params(), 20)
    vlock = loop.params.bands[3].vctrl_at(20 * REF_HZ)
    loop.preset(vlock, PERIOD, RUN)
    watch = LockDetector(loop.params)
    loop.advance(PERIOD + PERIOD / 2, RUN)
    assert watch.changes(loop) == [(pytest.approx(PERIOD + DETECTOR_SETTLE_S), True)]

    # the bias goes off, so the next ref edge raises up and nothing closes it
    stopped = RUN._replace(en=False)
    loop.advance(2 * PERIOD + 0.4e-9, stopped)
    assert watch.changes(loop) == []
    loop.advance(2 * PERIOD + 0.5e-9, stopped)
    assert watch.changes(loop) == [(pytest.approx(2 * PERIOD + 0.45e-9 + DETECTOR_SETTLE_S), False)]
    loop.advance(5 * PERIOD, stopped)
    assert watch.changes(loop) == []
    assert loop.xor_sign == 1 and loop.xor_rise == pytest.approx(2 * PERIOD)


# BAND CURVES

def test_band_curve_holds_its_end_values():
    curve = BandCurve([0.5, 1.0, 1.2, 1.8], [0.6e9, 1.0e9, 1.1e9, 1.15e9])
    assert curve.frequency(2.5) == pytest.approx(1.15e9)
    assert curve.frequency(0.1) == pytest.approx(0.6e9)
    assert curve.slope(0.1) == 0.0
    assert curve.vctrl_at(1.0e9) == pytest.approx(1.0, abs=1e-6)
    assert curve.vctrl_at(1.2e9) is None


def test_band_curve_slope_of_a_straight_line():
    curve = straight_band(1e9)
    assert curve.slope(0.72) == pytest.approx(KVCO, rel=1e-9)
    assert curve.scaled(1.1).frequency(0.85) == pytest.approx(1.1e9)


@pytest.mark.parametrize("vctrl, frequency", [([0.5], [1e9]), ([0.5, 0.4], [1e9, 1.1e9]), ([0.5, 0.6], [1e9, float("nan")]),
                                              ([0.5, 0.6], [1e9, -1.0])])
def test_band_curve_rejects_bad_points(vctrl, frequency):
    with pytest.raises(ModelError):
        BandCurve(vctrl, frequency)


# PARAMETER FILES

def test_params_round_trip(tmp_path):
    original = params()
    path = tmp_path / "params.json"
    original.dump(path, note="written by a test")
    assert json.loads(path.read_text())["generated"] == "written by a test"
    loaded = Params.load(path)
    assert loaded.up_a == original.up_a
    assert (loaded.window_lead_s, loaded.window_lag_s) == (original.window_lead_s, original.window_lag_s)
    assert loaded.bands[5].frequency(0.9) == pytest.approx(original.bands[5].frequency(0.9))
    assert loaded.scaled(0.5).bands[5].frequency(0.9) == pytest.approx(0.5 * original.bands[5].frequency(0.9))


@pytest.mark.parametrize("change", [
    lambda data: data.pop("r_ohm"),
    lambda data: data.update(up_a=data["up_a"][:15]),
    lambda data: data.update(c1_f="60p"),
    lambda data: data.update(vmid=2.0),
    lambda data: data["bands"].update({"9": data["bands"]["0"]}),
    lambda data: data["bands"]["0"].pop("frequency_hz"),
    lambda data: data.pop("window_lead_s"),
    lambda data: data.pop("window_lag_s"),
    lambda data: data.update(window_lag_s=0.0),
    lambda data: data.update(window_lead_s=-0.45e-9),
    lambda data: data.update(window_lead_s=float("inf")),
])
def test_garbled_params_fail(tmp_path, change):
    data = params().to_dict()
    change(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Params.load(path)


def test_truncated_params_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params().to_dict())[:200])
    with pytest.raises(ModelError):
        Params.load(path)


# TRIM TABLE

def table_text(values, header=("// generated",)):
    return "\n".join([*header, *(f"{value:x}" for value in values)]) + "\n"


def test_trim_table_addresses(tmp_path):
    values = [8] * 32
    values[(2 << 3) | 5] = 0xb   # N = 20, band 5
    values[(0 << 3) | 2] = 3     # N = 16, band 2
    values[(1 << 3) | 2] = 0xe   # N = 18, band 2
    path = tmp_path / "trim.mem"
    path.write_text(table_text(values))
    table = read_trim_table(path)
    assert table[(20, 5)] == 11
    assert table[(16, 2)] == 3
    assert table[(18, 2)] == 14
    assert table[(20, 2)] == 8
    assert len(table) == 24


def test_trim_table_write_and_read(tmp_path):
    table = {(divide, band): (band + divide) % 16 for divide in (16, 18, 20) for band in range(8)}
    path = tmp_path / "trim.mem"
    write_trim_table(path, table, ["generated by a test"])
    assert path.read_text().splitlines()[0] == "// generated by a test"
    assert read_trim_table(path) == table


@pytest.mark.parametrize("text", [
    table_text([8] * 31),
    table_text([8] * 33),
    table_text([8] * 31 + [7]),
    table_text([8] * 31).replace("\n8\n", "\n10\n", 1),
    table_text([8] * 31).replace("\n8\n", "\nx\n", 1) + "8\n",
])
def test_garbled_trim_table_fails(tmp_path, text):
    path = tmp_path / "trim.mem"
    path.write_text(text)
    with pytest.raises(ModelError):
        read_trim_table(path)


def test_missing_trim_table_fails(tmp_path):
    with pytest.raises(OSError):
        read_trim_table(tmp_path / "absent.mem")
