import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from strake.bench import Corner  # noqa: E402
from strake.measure import MeasureError  # noqa: E402

PERIOD = 20e-9
STEP_AT = 300e-9
BEFORE = 12
BLOCK_MA = {"bias": 0.05, "pfd": 0.1, "cpump": 0.14, "vreg": 1.15, "outbuf": 0.35, "prescaler": 0.1, "counter": 0.1,
            "lockdet": 0.01}  # 2 mA in all


def supplies(time, scale=1.0):
    """Each block's meter current, into the block, and the supply source's current that delivers their sum."""
    currents = {f"i_{cell}": np.full_like(time, scale * milliamps * 1e-3) for cell, milliamps in BLOCK_MA.items()}
    return {**currents, "isupply": -sum(currents.values())}


def square(time, edges, width=5e-9, ramp=50e-12):
    """Pulses with linear 50 ps edges whose mid-swing crossings are exactly at edges."""
    corners = np.concatenate([[edge - ramp / 2, edge + ramp / 2, edge + width - ramp / 2, edge + width + ramp / 2]
                              for edge in edges])
    levels = np.tile([0.0, 1.8, 1.8, 0.0], len(edges))
    return np.interp(time, corners, levels, left=0.0, right=0.0)


def wave(offset_of, cycles=120, fb_period=PERIOD, ahead=None):
    """ref and fb sampled every 5 ps, fb displaced from ref by offset_of(time after the step), and by its final
    value (or ahead(cycle), cycle counted back from -1) over BEFORE cycles ahead of the step."""
    steady = offset_of(np.array([1e-3]))[0]
    lead = np.full(BEFORE, steady) if ahead is None else ahead(np.arange(-BEFORE, 0))
    ref_edges = STEP_AT + PERIOD * np.arange(-BEFORE, cycles)
    fb_edges = np.concatenate([STEP_AT + PERIOD * np.arange(-BEFORE, 0) + lead,
                               STEP_AT + fb_period * np.arange(cycles) + offset_of(PERIOD * np.arange(cycles))])
    time = np.arange(0, STEP_AT + PERIOD * cycles, 5e-12)
    return {"time": time, "ref": square(time, ref_edges), "fb": square(time, fb_edges),
            "vctrl": np.full_like(time, 0.8), **supplies(time)}


def figures(capsys, data, tmp_path, power=True):
    locked, _ = loop.judge(data, Corner("tt", 1.8, 25, tmp_path, tmp_path, tmp_path), STEP_AT, power=power)
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    return {**printed, "locked": int(locked)}


def settling(after):
    return -2e-9 * np.exp(-after / 300e-9) * np.cos(2 * np.pi * after / 1.2e-6) + 10e-12


def test_settled_loop(capsys, tmp_path):
    result = figures(capsys, wave(settling), tmp_path)
    assert result["locked"] == 1
    assert result["spe_ps"] == pytest.approx(10, abs=1)
    assert result["spe_signed_ps"] == pytest.approx(10, abs=1)
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert result["power_vreg_mw"] == pytest.approx(2.07, abs=1e-3)
    assert result["power_bias_mw"] == pytest.approx(0.09, abs=1e-3)
    assert result["power_blocks_mw"] == pytest.approx(3.6, abs=1e-3)
    assert result["settling_ns"] == pytest.approx(767, rel=0.03)
    assert result["overshoot_pct"] == pytest.approx(16.4, rel=0.03)


def test_settling_run_prints_no_power(capsys, tmp_path):
    result = figures(capsys, wave(settling), tmp_path, power=False)
    assert "power_mw" not in result and "power_vreg_mw" not in result
    assert result["locked"] == 1


def test_block_power_is_taken_over_the_locked_window(capsys, tmp_path):
    # the counter draws 10 mA more ahead of the step, where the window does not reach
    data = wave(settling)
    extra = np.where(data["time"] < STEP_AT, 10e-3, 0.0)
    data["i_counter"] = data["i_counter"] + extra
    data["isupply"] = data["isupply"] - extra
    result = figures(capsys, data, tmp_path)
    assert result["power_counter_mw"] == pytest.approx(0.18, abs=1e-3)
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_block_power_needs_every_block_and_a_matching_sum(capsys, tmp_path):
    data = wave(settling)
    del data["i_vreg"]
    with pytest.raises(MeasureError, match="vreg"):
        figures(capsys, data, tmp_path)
    # a meter read with the supply's sign leaves the sum 2.34 mW short
    data = wave(settling)
    data["i_vreg"] = -data["i_vreg"]
    with pytest.raises(MeasureError, match="blocks draw"):
        figures(capsys, data, tmp_path)


def test_early_fb_gives_a_negative_signed_error(capsys, tmp_path):
    result = figures(capsys, wave(lambda after: settling(after) - 40e-12), tmp_path)
    assert result["spe_signed_ps"] == pytest.approx(-30, abs=1)
    assert result["spe_ps"] == pytest.approx(30, abs=1)


def test_static_error_is_read_ahead_of_the_step(capsys, tmp_path):
    # a slow tail of +40 ps still present at the run's end
    result = figures(capsys, wave(lambda after: settling(after) + 40e-12 * (after < 1e-3)), tmp_path)
    assert result["spe_signed_ps"] == pytest.approx(10, abs=1)
    assert result["end_offset_ps"] == pytest.approx(50, abs=1)
    result = figures(capsys, wave(settling, ahead=lambda cycle: -25e-12 + 0 * cycle), tmp_path)
    assert result["spe_signed_ps"] == pytest.approx(-25, abs=1)


def test_loop_still_pulling_in_ahead_of_the_step_is_not_locked(capsys, tmp_path):
    result = figures(capsys, wave(settling, ahead=lambda cycle: -12e-12 * cycle), tmp_path)
    assert result["pre_step_locked"] == 0
    assert result["locked"] == 0
    assert "settling_ns" not in result


def test_slow_fb_is_not_locked(capsys, tmp_path):
    result = figures(capsys, wave(lambda after: 0.0 * after, fb_period=PERIOD * 1.0005), tmp_path)
    assert result["locked"] == 0
    assert "settling_ns" not in result


def test_dead_fb_fails(capsys, tmp_path):
    data = wave(settling)
    data["fb"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        figures(capsys, data, tmp_path)


# MODEL ON THE TRANSISTOR RUN'S STEP

def model_params():
    from strake.model import BandCurve, Params

    volts = np.linspace(0.5, 1.3, 9)
    currents = [1.5e-6 * (8 + trim) for trim in range(16)]
    return Params(corner="tt", vdd=1.8, ref_hz=50e6, vmid=0.85, bands={2: BandCurve(volts, 1e9 + 0.55e9 * (volts - 0.8))},
                  up_a=currents, down_a=currents, reset_delay_s=270e-12, r_ohm=11e3, c1_f=60e-12, c2_f=2.4e-12,
                  window_lead_s=0.45e-9, window_lag_s=0.45e-9)


def test_model_step_starts_from_the_step_and_settles():
    stepped = 1.6234e-6
    times, offsets, vctrl, shift = loop.model_step(model_params(), 2, (0.8, -2e-9), 0.8, stepped, stepped + 3.2e-6)
    assert shift == pytest.approx(0.0, abs=1e-6)
    assert times[0] == pytest.approx(stepped)
    assert np.diff(times) == pytest.approx(PERIOD)
    assert offsets[0] == pytest.approx(-2e-9, rel=1e-6)
    assert abs(offsets[-1]) < 3e-12
    assert vctrl[-1] == pytest.approx(0.8, abs=1e-4)
    settle, over = loop.step_figures(times, offsets, stepped)
    assert 0.5e-6 < settle < 2e-6
    assert 0.05 < over < 0.3


@pytest.mark.parametrize("lock, sign", [(0.795, -1), (0.805, +1)])
def test_model_step_anchors_the_curve_at_the_transistor_lock(lock, sign):
    # vctrl 5 mV off the transistor's lock vctrl at the step, so the ring starts off frequency in that direction
    times, offsets, vctrl, shift = loop.model_step(model_params(), 2, (0.8, -2e-9), lock, 0.0, 3.2e-6)
    assert shift == pytest.approx(0.8 - lock, abs=1e-6)
    assert vctrl[-1] == pytest.approx(lock, abs=1e-4)
    # a vctrl above the lock vctrl runs fast, so fb runs ahead of the run that starts at lock
    _, reference, _, _ = loop.model_step(model_params(), 2, (0.8, -2e-9), 0.8, 0.0, 3.2e-6)
    assert sign * (offsets[3] - reference[3]) > 0


def test_reference_points_step_after_the_lock_cycles():
    schedule = [cycle * PERIOD + (2e-9 if cycle >= 3 else 0.0) for cycle in range(5)]
    points = loop.reference_points(schedule, 1.8)
    time, level = np.array([point[0] for point in points]), np.array([point[1] for point in points])
    assert np.all(np.diff(time) > 0)
    edges = measure_rises(time, level)
    assert edges == pytest.approx(np.array(schedule) + loop.EDGE / 2, abs=1e-15)
    with pytest.raises(MeasureError):
        loop.reference_points([0.0, 5e-9], 1.8)


def measure_rises(time, level):
    from strake import measure
    return measure.crossings(time, level, 0.9, "rise")


def test_state_at_step():
    time = np.arange(0, 2e-6, 1e-10)
    edges = 5e-9 + PERIOD * np.arange(90) + np.where(np.arange(90) >= 50, 2e-9, 0.0)
    offsets = np.where(np.arange(90) >= 50, -2e-9, 3e-12)
    stepped = edges[50]
    wave = {"time": time, "vctrl": np.where(time < stepped - 2e-9, 0.79, 0.8)}
    assert loop.state_at_step(wave, edges, offsets, stepped) == pytest.approx((0.79, -2e-9))
    with pytest.raises(MeasureError):
        loop.state_at_step(wave, edges, offsets, stepped + PERIOD / 2)


def test_compare_needs_a_locked_loop_before_the_step(tmp_path):
    time = np.arange(0, 2e-6, 1e-10)
    edges = 5e-9 + PERIOD * np.arange(90) + np.where(np.arange(90) >= 50, 2e-9, 0.0)
    offsets = np.where(np.arange(90) >= 50, -2e-9, 300e-12)
    stepped = edges[50]
    wave = {"time": time, "vctrl": np.full_like(time, 0.8)}
    corner = Corner("tt", 1.8, 25, tmp_path, tmp_path, tmp_path)
    with pytest.raises(MeasureError, match="not locked"):
        loop.compare(corner, model_params(), 2, (1e-6, 0.14, 0.8, edges, offsets), wave, stepped)


def test_compare_starts_the_model_from_the_step_less_the_steady_offset(tmp_path, capsys):
    start = 5e-9
    count = 80 + int(round(loop.RUN_AFTER_STEP / PERIOD))
    edges = start + PERIOD * np.arange(count) + np.where(np.arange(count) >= 80, 2e-9, 0.0)
    stepped = edges[80]
    model_times, model_offsets, _, _ = loop.model_step(model_params(), 2, (0.8, -2e-9), 0.8, stepped,
                                                        stepped + loop.RUN_AFTER_STEP)
    # a transistor run that holds -70 ps before the step and follows the model's response around it
    offsets = np.concatenate([np.full(80, -70e-12), model_offsets - 70e-12])
    time = np.arange(0, edges[-1] + 1e-9, 0.5e-9)
    wave = {"time": time, "vctrl": np.full_like(time, 0.8)}
    settle, over = loop.step_figures(edges, offsets, stepped)
    corner = Corner("tt", 1.8, 25, tmp_path, tmp_path, tmp_path)
    loop.compare(corner, model_params(), 2, (settle, over, 0.8, edges, offsets), wave, stepped)
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    assert printed["settling_error_pct"] < 0.5
    assert printed["overshoot_error_pct"] < 0.5
    saved = np.loadtxt(tmp_path / "model_offsets.txt")
    assert saved[0, 1] == pytest.approx(-2.07e-9, abs=1e-15)


def test_step_figures_ignore_a_constant_offset():
    times = 1e-6 + PERIOD * np.arange(110)
    offsets = settling(times - times[0])
    plain = loop.step_figures(times, offsets, times[0])
    shifted = loop.step_figures(times, offsets - 70e-12, times[0])
    assert shifted == pytest.approx(plain, rel=1e-9)
    assert plain[1] == pytest.approx(0.164, rel=0.03)


# TEN TRANSISTOR CYCLES

PUMP = (24e-6, 24e-6)
FILTER = (11e3, 60e-12, 2.4e-12)


def cycles_wave(divide=20, pump_sign=1, start_error=0.0):
    """The whole loop's ten cycles: ref edges on the check's schedule, fb displaced by a loop that corrects a
    third of its error each cycle, divide ring edges in every fb period, and C1 charged by the error."""
    start = 3e-9
    ref_edges = start + loop.EDGE / 2 + PERIOD * np.arange(len(loop.CHECK_SHIFTS)) + np.array(loop.CHECK_SHIFTS)
    fb_edges, correction, c1_steps = [], 0.0, []
    for cycle, ref_edge in enumerate(ref_edges):
        nominal = start + loop.EDGE / 2 + cycle * PERIOD + (start_error if cycle < 2 else 0.0)
        fb_edge = nominal - correction
        fb_edges.append(fb_edge)
        error = fb_edge - ref_edge
        correction += pump_sign * error / 3
        c1_steps.append((ref_edge + 1e-9, pump_sign * 24e-6 * error / 62.4e-12))
    fb_edges = np.array(fb_edges)
    time = np.arange(0, start + 10.5 * PERIOD + 1e-12, 5e-12)
    ring = np.concatenate([np.linspace(fb_edges[k], fb_edges[k + 1], divide + 1)[1:] - 0.2e-9
                           for k in range(len(fb_edges) - 1)])
    ring = np.concatenate([fb_edges[:1] - 0.2e-9, ring])
    c1 = 0.8 + sum(np.where(time > when, volts, 0.0) for when, volts in c1_steps)
    return {"time": time, "ref": square(time, ref_edges), "fb": square(time, fb_edges),
            "osc": square(time, ring, width=0.4e-9), "c1": c1, **supplies(time, 2.0)}, start


def check(capsys, data, start):
    corner = Corner("ss_hot", 1.8, 125, Path("."), Path("."), Path("."))
    count_ok, sign_ok = loop.check_cycles(data, corner, start, PUMP, FILTER)
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    return count_ok, sign_ok, printed


def test_ten_cycles_of_a_working_loop(capsys):
    count_ok, sign_ok, printed = check(capsys, *cycles_wave())
    assert count_ok and sign_ok
    assert printed["transistor_fb_periods"] == 10
    assert printed["transistor_ring_cycles_min"] == printed["transistor_ring_cycles_max"] == 20
    assert printed["transistor_c1_lag_mv"] > 0 > printed["transistor_c1_lead_mv"]
    assert printed["power_mw"] == pytest.approx(7.2, rel=1e-3)
    assert printed["power_vreg_mw"] == pytest.approx(4.14, abs=1e-3)
    assert printed["power_blocks_mw"] == pytest.approx(7.2, abs=1e-3)


def test_ten_cycles_count_a_tap_that_swings_below_half_of_vdd(capsys):
    # the tap on vdd_osc: a swing of 0.85 V never reaches vdd / 2 = 0.9 V, and every fb period still holds 20
    wave, start = cycles_wave()
    wave["osc"] = wave["osc"] * 0.85 / wave["osc"].max()
    count_ok, _, printed = check(capsys, wave, start)
    assert count_ok
    assert printed["transistor_ring_cycles_min"] == printed["transistor_ring_cycles_max"] == 20


def test_ten_cycles_catch_a_missing_ring_cycle(capsys):
    wave, start = cycles_wave()
    time, osc = wave["time"], wave["osc"].copy()
    rises = np.nonzero((osc[:-1] < 0.9) & (osc[1:] >= 0.9))[0]
    middle = rises[len(rises) // 2]
    osc[middle - 20:middle + 100] = 0.0  # one ring cycle of the fifth fb period swallowed
    wave["osc"] = osc
    count_ok, _, printed = check(capsys, wave, start)
    assert not count_ok
    assert printed["transistor_ring_cycles_min"] == 19


def test_ten_cycles_catch_a_swapped_pump(capsys):
    count_ok, sign_ok, printed = check(capsys, *cycles_wave(pump_sign=-1))
    assert count_ok and not sign_ok
    assert printed["transistor_c1_lag_mv"] < 0


def test_ten_cycles_catch_a_wrong_divide_ratio(capsys):
    count_ok, sign_ok, printed = check(capsys, *cycles_wave(divide=18))
    assert not count_ok
    assert printed["transistor_ring_cycles_max"] == 18


def test_ten_cycles_judge_a_correction_only_from_lock(capsys):
    count_ok, sign_ok, printed = check(capsys, *cycles_wave(start_error=0.5e-9))
    assert count_ok and not sign_ok
    assert printed["transistor_started_in_lock"] == 0
    assert printed["transistor_start_offset_ps"] == pytest.approx(500, abs=1)


def test_ten_cycles_need_every_ref_edge(capsys):
    data, start = cycles_wave()
    data["ref"] = np.where(data["time"] > start + 8.5 * PERIOD, 0.0, data["ref"])
    with pytest.raises(MeasureError, match="ref edges"):
        check(capsys, data, start)


# LOOP DECK AND OPTIONS

def test_loop_deck_takes_the_metered_copy_and_the_codes(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = Corner("ff_cold", 1.89, -40, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")
    text = loop.loop_deck(corner, 7, loop.HELD_LOW, "* analysis", divide=16, trim=5)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[-1] == str((tmp_path / "run" / "pll_metered.spice").resolve())
    assert "vmeter_vreg vdd vdd_vreg 0" in (tmp_path / "run" / "pll_metered.spice").read_text()
    assert "vtrim3 trim3 0 {vdd*0}" in text and "vtrim0 trim0 0 {vdd*1}" in text  # 5 is 0101
    assert "vmode1 mode1 0 {vdd*0}" in text and "vmode0 mode0 0 {vdd*0}" in text
    assert "vband2 band2 0 {vdd*1}" in text
    default = loop.loop_deck(corner, 2, loop.HELD_LOW, "* analysis")
    assert "vtrim3 trim3 0 {vdd*1}" in default and "vmode1 mode1 0 {vdd*1}" in default


def test_loop_deck_holds_by_source_only_the_nodes_that_take_no_nodeset(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = Corner("tt", 1.8, 25, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")
    text = loop.loop_deck(corner, 3, loop.HELD_LOW, loop.RING_HOLD)  # the ring's start holds two nodes by source
    assert ".option method=trap klu" in text
    held = {line.split()[1] for line in text.splitlines() if re.match(r"[vb]\w+ \S+ 0 ", line)}
    assert held == set(loop.SOURCE_NODES)


def closed_loop_with_start(tmp_path, monkeypatch, vctrl_start, c1_start, decks=None):
    """closed_loop on a faked run whose vctrl and C1 start at the values given, preset 0.9 V. The decks it ran are
    added to decks."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = Corner("ss_cold", 1.71, -40, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")
    seeds = {"xpll.xring.n1": 0.01, "xpll.vdd_osc": 1.47}
    starts = {"vctrl": vctrl_start, "c1": c1_start}
    rows = [" ".join(f"{time:.3e} {starts.get(vector, 0.0):.6f}" for vector in loop.TRANSIENT_VECTORS)
            for time in (0.0, 1e-9)]
    decks = [] if decks is None else decks

    def run(deck_text, folder, name):
        decks.append(deck_text)
        (Path(folder) / f"{name}.txt").write_text("\n".join(rows) + "\n")
        return "ref_start_s = 2.0e-08\n"

    monkeypatch.setattr(loop.spice, "run_deck", run)
    loop.closed_loop(corner, 3, 0.9, [(0.0, 0.0)], 1e-7, seeds, "cycles", 20, 8, loop.TRANSIENT, end=1.01e-7)


def test_closed_loop_fails_when_vctrl_or_c1_did_not_start_at_its_preset(tmp_path, monkeypatch):
    # a transient op dropped the .ic lines: at ss_cold vctrl then started at 0 V in place of its lock level
    with pytest.raises(MeasureError, match="vctrl started at 0.0000 V"):
        closed_loop_with_start(tmp_path, monkeypatch, 0.0, 0.9)
    with pytest.raises(MeasureError, match="c1 started at 0.8900 V"):
        closed_loop_with_start(tmp_path, monkeypatch, 0.9, 0.89)


def test_closed_loop_holds_its_presets_by_switches_not_ic(tmp_path, monkeypatch):
    # the run gets past the start check and stops at the supplies file, which the fake run does not write
    decks = []
    with pytest.raises(MeasureError, match="supplies"):
        closed_loop_with_start(tmp_path, monkeypatch, 0.9005, 0.8995, decks)
    assert not any(line.startswith(".ic") for line in decks[0].splitlines())
    assert "vheld0 held0 0 0.9000\nsheld0 xpll.vctrl held0 ringgate 0 ringstart" in decks[0]
    assert "sheld1 xpll.xlpf.nz held1 ringgate 0 ringstart" in decks[0]
    assert re.search(r"sheld\d+ armed held\d+ ringgate", decks[0])


def test_closed_loop_tries_the_next_seeds_after_a_transient_op(tmp_path, monkeypatch):
    # at ss_cold the run's point from one shunt's seeds came from a transient op, which left the ring dead
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = Corner("ss_cold", 1.71, -40, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")
    shunts = []
    monkeypatch.setattr(loop, "seed", lambda corner, band, vctrl, divide, trim, shunt, name: shunts.append(shunt)
                        or {"xpll.xring.n1": 0.0, "xpll.vdd_osc": 1.47})
    rows = [" ".join(f"{time:.3e} 0.9" for _ in loop.TRANSIENT_VECTORS) for time in (0.0, 1e-9)]
    logs = ["Note: Transient op started\nref_start_s = 2.0e-08\n", "ref_start_s = 2.0e-08\n"]

    def run(deck_text, folder, name):
        (Path(folder) / f"{name}.txt").write_text("\n".join(rows) + "\n")
        return logs.pop(0)

    monkeypatch.setattr(loop.spice, "run_deck", run)
    with pytest.raises(MeasureError, match="supplies"):  # past the start, at the file the fake run leaves out
        loop.closed_loop(corner, 3, 0.9, [(0.0, 0.0)], 1e-7, loop.Seeds(corner, 3, 0.9, 20, 8), "cycles", 20, 8,
                         loop.TRANSIENT, end=1.01e-7)
    assert shunts == [pair[0] for pair in loop.SHUNTS_OHMS] and not logs
    logs[:] = ["Note: Transient op started\n"] * 2
    with pytest.raises(MeasureError, match="no operating point"):
        loop.closed_loop(corner, 3, 0.9, [(0.0, 0.0)], 1e-7, loop.Seeds(corner, 3, 0.9, 20, 8), "cycles", 20, 8,
                         loop.TRANSIENT, end=1.01e-7)


def seed_from_raw(tmp_path, monkeypatch, temps, supplies):
    """loop.seed at ss_cold on a faked sweep whose points hold temps and vdd_osc at supplies."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = Corner("ss_cold", 1.71, -40, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")
    names = ["temp-sweep", "v(xpll.xring.n1)", "v(xpll.vdd_osc)", "v(held0)", "i(vsupply)"]
    values = []
    for point, (temp, supply) in enumerate(zip(temps, supplies)):
        values += [f" {point}\t{temp}"] + [f"\t{value}" for value in (0.01, supply, 0.9, -0.004)]
    raw = ("Title: seed\nDate: today\nPlotname: DC transfer characteristic\nFlags: real\n"
           f"No. Variables: {len(names)}\nNo. Points: {len(temps)}\nVariables:\n"
           + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Values:\n"
           + "\n".join(values) + "\n")
    decks = []

    def run(deck_text, folder, name):
        decks.append(deck_text)
        (Path(folder) / f"{name}.raw").write_text(raw)
        return ""

    monkeypatch.setattr(loop.spice, "run_deck", run)
    return loop.seed(corner, 3, 0.9, 20, 8, 1e9, "cycles_seed0"), decks


def test_seed_reads_the_last_point_of_its_temperature_sweep(tmp_path, monkeypatch):
    seeds, decks = seed_from_raw(tmp_path, monkeypatch, [25, -40], [1.48, 1.47])
    assert seeds == {"xpll.xring.n1": 0.01, "xpll.vdd_osc": 1.47}  # held and branch vectors left out
    assert "dc temp 25 -40 -5" in decks[0] and "rshunt=1e+09" in decks[0]
    assert "sheld0 xpll.vctrl held0 ringgate 0 ringstart" in decks[0]


def test_seed_short_of_the_corner_or_unreadable_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="NaN"):
        seed_from_raw(tmp_path, monkeypatch, [25, -40], [1.48, "nan"])
    with pytest.raises(MeasureError, match="did not end at -40 C"):
        seed_from_raw(tmp_path, monkeypatch, [25, -35], [1.48, 1.47])


def test_loop_deck_supply_is_steady_unless_given(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = Corner("tt", 1.8, 25, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")
    supplies = [line for line in loop.loop_deck(corner, 3, loop.HELD_LOW, "* analysis").splitlines()
                if line.startswith("vsupply")]
    assert supplies == ["vsupply vdd 0 {vdd}"]
    text = loop.loop_deck(corner, 3, loop.HELD_LOW, "* analysis", supply="sin({vdd} 0.005 2e+06)")
    assert [line for line in text.splitlines() if line.startswith("vsupply")] == ["vsupply vdd 0 sin({vdd} 0.005 2e+06)"]


def test_nodesets_leave_out_forced_held_and_pfd_nodes():
    seeds = {"vdd": 1.8, "trim3": 1.8, "refsource": 0.0, "band0": 0.0, "fb": 1.2, "xpll.vmid": 0.85,
             "xpll.vctrl": 0.8, "xpll.xpfd.ref_q": 0.0, "xpll.xring.n1": 0.9}
    lines = loop.nodeset_lines(seeds, {"xpll.vctrl": 0.8, "xpll.xring.n1": 0.6})
    assert lines == ".nodeset v(fb)=1.2 v(xpll.vmid)=0.85"
    many = {f"xpll.n{index}": 0.5 for index in range(17)}
    assert [len(line.split()) - 1 for line in loop.nodeset_lines(many, {}).splitlines()] == [8, 8, 1]


def test_options_of_bench_loop(monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "corner_from_environment", lambda: "corner")
    monkeypatch.setattr(loop, "bench_loop", lambda *args: calls.append(args))
    loop.main(["loop.py", "loop"])
    loop.main(["loop.py", "loop", "--divide", "16", "--trim", "table", "--whole"])
    loop.main(["loop.py", "loop", "--trim", "11"])
    loop.main(["loop.py", "loop", "--whole", "--wait-cycles", "24"])
    loop.main(["loop.py", "loop", "--wait-cycles", "11"])
    assert calls == [("corner", 20, 8, None, 40), ("corner", 16, "table", True, 40), ("corner", 20, 11, None, 40),
                     ("corner", 20, 8, True, 24), ("corner", 20, 8, None, 11)]
    for wrong in (["loop", "--divide", "17"], ["loop", "--trim", "tabel"], ["model", "--whole"],
                  ["loop", "--wait-cycles", "10"], ["model", "--wait-cycles", "24"], ["loop", "--pre-step-cycles", "24"], []):
        with pytest.raises(SystemExit):
            loop.main(["loop.py", *wrong])


def test_options_of_bench_jitter(monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "corner_from_environment", lambda: "corner")
    monkeypatch.setattr(loop, "bench_jitter", lambda *args: calls.append(args))
    monkeypatch.setattr(loop, "bench_model", lambda *args: calls.append(("model", *args)))
    loop.main(["loop.py", "jitter"])
    loop.main(["loop.py", "model"])
    assert calls == [("corner",), ("model", "corner")]
    for wrong in (["jitter", "--whole"], ["jitter", "--divide", "16"], ["jitter", "--trim", "table"]):
        with pytest.raises(SystemExit):
            loop.main(["loop.py", *wrong])


class Bandwidth:
    def __init__(self, hz):
        self.hz = hz

    def bandwidth_hz(self):
        return self.hz


def test_jitter_lock_is_the_narrowest_loop_and_each_divide_keeps_its_narrowest_band():
    loops = {(16, 4): Bandwidth(1.9e6), (18, 2): Bandwidth(2.9e6), (18, 3): Bandwidth(2.1e6), (20, 1): Bandwidth(3.6e6),
             (20, 2): Bandwidth(1.5e6)}
    for items in (list(loops.items()), list(loops.items())[::-1]):
        divide, band, narrowest = loop.jitter_lock(dict(items))
        assert (divide, band) == (20, 2)
        assert {key: value.hz for key, value in narrowest.items()} == {16: 1.9e6, 18: 2.1e6, 20: 1.5e6}
    with pytest.raises(MeasureError, match="no lock point"):
        loop.jitter_lock({})


# STEP ON LOCK

GATE_DECK = """* lock gate on a sine fb whose offset from ref decays
vrefsource refsource 0 pwl(0 0 1 0)
rref refsource ref 200
cref ref 0 20f
bfb fb 0 v = 0.9 * (1 + sin(3.14159265e8 * (time - 5.05e-9 - {offset:g} * exp(-time / {decay:g}))))
.tran 10p {stop:g} 0 40p
.control
stop when time > 5e-9
run
delete all
let ref_start = time[length(time) - 1]
echo "ref_start_s = $&ref_start"
compose relative values {relative}
compose kinds values {kinds}
{gate}
wrdata gate_wave.txt v(ref) v(fb)
.endc
.end
"""


def gate_run(tmp_path, offset, decay, wait=loop.WAIT_CYCLES):
    """The lock gate in ngspice on a behavioural fb, fb - ref = offset exp(-t / decay) and a few ps. Returns the
    step cycle that ngspice printed, ref's edges and the fb - ref offsets."""
    from strake import measure, spice

    edges = wait + int(loop.RUN_AFTER_STEP / PERIOD) + 2
    points = loop.reference_points(PERIOD * np.arange(edges), 1.8)
    deck = GATE_DECK.format(offset=offset, decay=decay, stop=5e-9 + (wait + 1) * PERIOD + loop.RUN_AFTER_STEP + 10e-9,
                            relative=" ".join(f"{time:.7e} {volts:g}" for time, volts in points),
                            kinds=" ".join("1 0" for _ in points), gate=loop.lock_gate(edges, wait, 1.8, "gate"))
    log = spice.run_deck(deck, tmp_path, "gate")
    wave = measure.read_wrdata(tmp_path / "gate_wave.txt", ["ref", "fb"])
    ref = measure.crossings(wave["time"], wave["ref"], 0.9, "rise")
    fb = measure.crossings(wave["time"], wave["fb"], 0.9, "rise")
    _, offsets = measure.edge_offset_series(ref, fb)
    return spice.values(log)["pre_step_cycles"], ref, fb, offsets


def first_lock(ref, fb, offsets):
    """The first ref edge at which the lock verdict holds over the cycles that end there, by strake.measure."""
    from strake import measure

    for cycle in range(loop.LOCK_CYCLES, ref.size):
        window = slice(cycle - loop.LOCK_CYCLES + 1, cycle + 1)
        locked, _ = measure.lock_verdict(offsets[window] * 1e12, np.diff(fb[cycle - loop.LOCK_CYCLES:cycle + 1]), PERIOD)
        if locked:
            return cycle
    return None


@pytest.mark.parametrize("offset", [1e-9, -1e-9])
def test_gate_steps_once_the_lock_rule_holds(tmp_path, offset):
    # 1 ns decaying by 100 ns: the offsets are within 200 ps from 161 ns, but their spread over ten cycles reaches
    # 50 ps only near cycle 24
    cycles, ref, fb, offsets = gate_run(tmp_path, offset, 100e-9)
    assert 23 <= cycles <= 26
    assert cycles == first_lock(ref[:int(cycles)], fb, offsets) + 1
    stepped = loop.stepped_edge(gate_wave(tmp_path), 1.8, ref[0] + cycles * PERIOD + loop.PHASE_STEP)
    assert stepped == pytest.approx(ref[int(cycles)], abs=1e-15)
    assert np.diff(ref)[:int(cycles) - 1] == pytest.approx(PERIOD, abs=2e-12)
    assert ref[-1] - ref[0] > (cycles + loop.RUN_AFTER_STEP / PERIOD - 1) * PERIOD


def gate_wave(tmp_path):
    from strake import measure

    return measure.read_wrdata(tmp_path / "gate_wave.txt", ["ref", "fb"])


def test_gate_steps_anyway_after_the_wait(tmp_path):
    # an offset that decays by 1 us is still 450 ps off after 16 cycles
    cycles, ref, fb, offsets = gate_run(tmp_path, 1e-9, 1e-6, wait=16)
    assert cycles == 16
    assert first_lock(ref[:16], fb, offsets) is None
    assert ref[16] - ref[15] == pytest.approx(PERIOD + loop.PHASE_STEP, abs=1e-12)


def test_stepped_edge_must_be_where_the_run_put_it():
    time = np.arange(0, 40 * PERIOD, 5e-12)
    edges = 3e-9 + PERIOD * np.arange(35) + np.where(np.arange(35) >= 20, 2e-9, 0.0)
    data = {"time": time, "ref": square(time, edges)}
    assert loop.stepped_edge(data, 1.8, edges[20]) == pytest.approx(edges[20], abs=1e-13)
    with pytest.raises(MeasureError, match="stepped at"):
        loop.stepped_edge(data, 1.8, edges[21])
    data["ref"] = square(time, 3e-9 + PERIOD * np.arange(35))
    with pytest.raises(MeasureError, match="intervals"):
        loop.stepped_edge(data, 1.8, edges[20])


def test_step_on_lock_needs_the_step_cycle_from_the_run(tmp_path, monkeypatch):
    corner = Corner("tt", 1.8, 25, tmp_path, tmp_path, tmp_path)
    length = loop.PHASE_STEP + loop.RUN_AFTER_STEP
    data = {"time": np.array([0.0, 20e-9 + 40 * PERIOD + length])}
    for log in ("ref_start_s = 2e-08\n", "pre_step_cycles = 9\n", "pre_step_cycles = 41\n", "pre_step_cycles = 12.5\n"):
        monkeypatch.setattr(loop, "closed_loop", lambda *args, **fields: (data, 20e-9, log))
        with pytest.raises(MeasureError, match="no step cycle"):
            loop.step_on_lock(corner, 2, 0.8, 40, {}, "loop")
    monkeypatch.setattr(loop, "closed_loop", lambda *args, **fields: (data, 20e-9, "pre_step_cycles = 40\n"))
    assert loop.step_on_lock(corner, 2, 0.8, 40, {}, "loop")[2] == 40
    # a run that stopped short of the step's aftermath
    monkeypatch.setattr(loop, "closed_loop", lambda *args, **fields: (data, 21e-9, "pre_step_cycles = 40\n"))
    with pytest.raises(MeasureError, match="stopped at"):
        loop.step_on_lock(corner, 2, 0.8, 40, {}, "loop")
    with pytest.raises(MeasureError, match="more than 10"):
        loop.step_on_lock(corner, 2, 0.8, 10, {}, "loop")


def test_comparison_params_of_a_crossing_take_typical_window(tmp_path, monkeypatch):
    from strake import characterise

    data = model_params().to_dict()
    data.update(window_lead_s=0.41e-9, window_lag_s=0.47e-9)
    (tmp_path / "model_params_tt.json").write_text(json.dumps(data))
    data.update(window_lead_s=0.43e-9, window_lag_s=0.44e-9)
    (tmp_path / "model_params_ss_hot.json").write_text(json.dumps(data))
    monkeypatch.setattr(characterise, "CASES", tmp_path)
    curve = model_params().bands[2]
    for name, window in (("ss_hot", (0.43e-9, 0.44e-9)), ("ff_low_hot", (0.41e-9, 0.47e-9))):
        corner = Corner(name, 1.8, 25, tmp_path, tmp_path, tmp_path)
        params = loop.comparison_params(corner, 2, curve, 0.85, (24e-6, 24e-6), (11e3, 60e-12, 2.4e-12), 250e-12)
        assert (params.window_lead_s, params.window_lag_s) == window
