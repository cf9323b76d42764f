import json
from pathlib import Path

import numpy as np
import pytest

from strake import bench, characterise
from strake.bench import Corner
from strake.measure import MeasureError
from strake.model import BandCurve, ModelError, Params

PERIOD = 20e-9


# TUNING DECK

@pytest.mark.parametrize("bands", [[0, 1, 2], [0, 1, 2, 3]])
def test_tuning_plan_alternates_and_puts_vdd_last(bands):
    plan = characterise.tuning_plan(bands, [0.5, 0.85, 1.3], 1.8)
    count = len(bands)
    assert plan[3 * count - 3:3 * count] == [(bands[-1], 0.5), (bands[-1], 0.85), (bands[-1], 1.3)]
    assert plan[3 * count - 6:3 * count - 3] == [(bands[-2], 1.3), (bands[-2], 0.85), (bands[-2], 0.5)]
    assert plan[3 * count:] == [(band, 1.8) for band in bands[::-1]]


def test_plan_levels_settle_by_the_step_before_them():
    corner = Corner("tt", 1.8, 25.0, Path("header.spice"), Path("cells.spice"), Path("."))
    plan = characterise.tuning_plan([0, 1, 2], [0.5, 0.85, 1.15, 1.3], 1.8)
    settles = [level.settle_s for level in bench.plan_levels(corner, plan)]
    step, top, clamp = bench.VCTRL_SETTLE_S, bench.TOP_SETTLE_S, bench.CLAMP_SETTLE_S
    grounding, freeing = bench.BAND_SETTLE_S[True], bench.BAND_SETTLE_S[False]
    assert settles == [bench.START_S, step, top, top,            # band 0 up, into the clamp's slow region
                       grounding, step, step, step,             # band 1 down
                       freeing, step, top, top,                 # band 2 up
                       clamp, freeing, freeing]                 # vdd, band 2 back to 0
    windows = [level.window_s for level in bench.plan_levels(corner, plan)]
    assert windows[8] > windows[0] > windows[3]


# PUMP RAILS

@pytest.mark.parametrize("sign, points, expected", [
    (+1, [(0.85, 24e-6), (1.5, 23e-6), (1.6, 20e-6), (1.7, 8e-6), (1.8, 1e-6)], 1.6 + 0.1 * 8 / 12),
    (-1, [(0.0, 2e-6), (0.1, 10e-6), (0.2, 22e-6), (0.3, 23.5e-6), (0.85, 24e-6)], 0.2 - 0.1 * 10 / 12),
])
def test_rail_where_the_current_halves(sign, points, expected):
    shuffled = points[::2] + points[1::2]
    assert characterise.rail(shuffled, 24e-6, sign, 0.85, "test", 0.0 if sign < 0 else 1.8) == pytest.approx(expected)


def test_rail_at_the_supply_when_the_current_holds():
    points = [(1.5, 24e-6), (1.7, 23e-6), (1.89, 21e-6)]
    assert characterise.rail(points, 24e-6, +1, 0.85, "test", 1.89) == 1.89


def test_rail_with_a_dead_pump_fails():
    with pytest.raises(MeasureError, match="already below half"):
        characterise.rail([(1.5, 1e-9), (1.8, 1e-9)], 24e-6, +1, 0.85, "test", 1.8)


# PFD LOCK PULSE

def pulses(time, starts, width, level=1.8, ramp=20e-12):
    corners = np.concatenate([[start - ramp / 2, start + ramp / 2, start + width - ramp / 2, start + width + ramp / 2]
                              for start in starts])
    return np.interp(time, corners, np.tile([0, level, level, 0], len(starts)))


def test_lock_pulse_width():
    time = np.arange(0, 3 * PERIOD, 1e-12)
    starts = 5e-9 + PERIOD * np.arange(3)
    wave = {"time": time, "up": pulses(time, starts, 270e-12), "dn": pulses(time, starts + 5e-12, 260e-12)}
    assert characterise.lock_pulse(wave, 0.9, PERIOD) == pytest.approx(265e-12, rel=1e-3)


def test_lock_pulse_that_never_resets_fails():
    time = np.arange(0, 3 * PERIOD, 1e-12)
    starts = 5e-9 + PERIOD * np.arange(3)
    wave = {"time": time, "up": pulses(time, starts, 270e-12), "dn": pulses(time, starts, 12e-9)}
    with pytest.raises(MeasureError, match="did not reset"):
        characterise.lock_pulse(wave, 0.9, PERIOD)


def test_lock_pulse_without_pulses_fails():
    time = np.arange(0, 3 * PERIOD, 1e-12)
    with pytest.raises(MeasureError, match="never pulsed"):
        characterise.lock_pulse({"time": time, "up": 0 * time, "dn": 0 * time}, 0.9, PERIOD)


# LOOP FILTER

def admittance(frequency, r, c1, c2):
    omega = 2j * np.pi * frequency
    return omega * c2 + 1 / (r + 1 / (omega * c1))


@pytest.mark.parametrize("r, c1, c2", [(11e3, 60e-12, 2.4e-12), (13.2e3, 67e-12, 2.7e-12), (5.5e3, 120e-12, 1.2e-12)])
def test_fit_filter(r, c1, c2):
    frequency = np.geomspace(1e3, 1e10, 71)
    assert characterise.fit_filter(frequency, admittance(frequency, r, c1, c2)) == pytest.approx((r, c1, c2), rel=1e-5)


def test_fit_filter_rejects_a_plain_capacitor():
    frequency = np.geomspace(1e3, 1e10, 71)
    with pytest.raises(MeasureError):
        characterise.fit_filter(frequency, 2j * np.pi * frequency * 60e-12)


@pytest.mark.parametrize("damage", [lambda f, y: (f[:10], y[:10]), lambda f, y: (f, np.where(f > 1e6, np.nan, y)),
                                    lambda f, y: (f[::-1], y)])
def test_fit_filter_rejects_garbled_input(damage):
    frequency = np.geomspace(1e3, 1e10, 71)
    with pytest.raises(MeasureError):
        characterise.fit_filter(*damage(frequency, admittance(frequency, 11e3, 60e-12, 2.4e-12)))


# LOCK POINT

def corner_params(scale=1.0, kvco=0.5e9):
    volts = np.linspace(0.5, 1.3, 9)
    bands = {band: BandCurve(volts, scale * (1.0e9 * 1.12 ** (2 - band) + kvco * (volts - 0.85))) for band in range(8)}
    currents = [1.5e-6 * (8 + trim) for trim in range(16)]
    return Params(corner="test", vdd=1.8, ref_hz=50e6, vmid=0.85, bands=bands, up_a=currents, down_a=currents,
                  reset_delay_s=270e-12, r_ohm=11e3, c1_f=60e-12, c2_f=2.4e-12, window_lead_s=0.45e-9,
                  window_lag_s=0.45e-9)


def test_lock_point_follows_the_search_and_the_table():
    params = corner_params()
    table = {(divide, band): band + 1 for divide in (16, 18, 20) for band in range(8)}
    assert characterise.search_outcomes(params, 20) == [2]
    trim, vctrl, linear = characterise.lock_point(params, 20, 2, table)
    assert trim == 3
    assert vctrl == pytest.approx(0.85, abs=1e-6)
    assert linear.icp_a == pytest.approx(16.5e-6)
    assert linear.kvco_hz_per_v == pytest.approx(0.5e9, rel=1e-6)


def test_search_outcomes_near_the_threshold():
    # band 3 counts 64 * f / target = 61.2 at N = 20, so the search may keep or drop its bit
    params = corner_params()
    volts = np.linspace(0.5, 1.3, 9)
    params.bands[3] = BandCurve(volts, 61.2 / 64 * 1e9 + 0.5e9 * (volts - 0.85))
    assert characterise.search_outcomes(params, 20) == [2, 3]


def test_lock_point_out_of_reach_fails():
    params = corner_params(scale=3.0)
    band = characterise.search_outcomes(params, 16)[0]
    with pytest.raises(MeasureError):
        characterise.lock_point(params, 16, band, {(16, band): 8 for band in range(8)})


def test_characterised_params_need_sixteen_currents():
    with pytest.raises(ModelError):
        Params(**{**corner_params().__dict__, "up_a": [1e-6] * 8})


# DETECTOR WINDOW

def write_window(folder, corner, change=None, **values):
    data = corner_params().to_dict()
    data.update(corner=corner, **values)
    if change:
        change(data)
    (folder / f"model_params_{corner}.json").write_text(json.dumps(data))


def test_detector_window_comes_from_the_committed_parameters(tmp_path):
    write_window(tmp_path, "ss_hot", window_lead_s=0.41e-9, window_lag_s=0.47e-9)
    assert characterise.detector_window("ss_hot", tmp_path) == (0.41e-9, 0.47e-9)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("window_lead_s"),
    lambda data: data.pop("window_lag_s"),
    lambda data: data.update(window_lag_s=0.0),
    lambda data: data.update(window_lead_s=-0.4e-9),
    lambda data: data.update(window_lead_s="0.45n"),
])
def test_detector_window_must_be_given_and_positive(tmp_path, change):
    write_window(tmp_path, "tt", change)
    with pytest.raises(MeasureError):
        characterise.detector_window("tt", tmp_path)


def test_detector_window_of_a_corner_without_parameters_fails(tmp_path):
    with pytest.raises(MeasureError, match="no_such_corner"):
        characterise.detector_window("no_such_corner", tmp_path)
    (tmp_path / "model_params_tt.json").write_text('{"window_lead_s": 4.5e-10')
    with pytest.raises(MeasureError):
        characterise.detector_window("tt", tmp_path)


def test_every_committed_corner_has_a_window():
    for corner in ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"):
        lead, lag = characterise.detector_window(corner)
        assert 0.3e-9 < lead < 0.6e-9 and 0.3e-9 < lag < 0.6e-9
