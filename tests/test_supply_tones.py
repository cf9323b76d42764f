import json
import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from strake import ripple, supply
from strake.measure import MeasureError
from strake.model import LinearLoop
from tools import supply_tones
from tools.supply_tones import loop

CASES = Path(__file__).parent / "cases" / "supply_tones"
REF_HZ = 50e6
PERIOD = 1 / REF_HZ
OUTPUT_PERIOD = PERIOD / 16
FIGURES = {"df_dvbp_hz_per_v": 0.0, "df_dvbn_hz_per_v": 0.0, "df_dvdd_osc_hz_per_v": 1e9}
SWEEP = np.array([1e3, 1e5, 1e7, 1e8])


def near(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


# TONES AND RUN LENGTH

@pytest.mark.parametrize("worst, middle", [(2.34e6, 2.3e6), (2.26e6, 2.3e6), (0.96e6, 1.0e6)])
def test_worst_tone_is_rounded_and_tones_rise(worst, middle):
    assert supply_tones.tone_list(["5", "worst", "0.7"], worst) == [0.7e6, middle, 5e6]


@pytest.mark.parametrize("words, message", [
    ([], "no tones"),
    (["abc"], "not a number"),
    (["30"], "outside"),
    (["0.005"], "outside"),
    (["2.3", "worst"], "repeat"),
    (["nan"], "not finite"),
])
def test_tone_list_refuses(words, message):
    with pytest.raises(MeasureError, match=message):
        supply_tones.tone_list(words, 2.3e6)


def test_tone_list_needs_the_worst_tone_to_use_it():
    with pytest.raises(MeasureError, match="worst"):
        supply_tones.tone_list(["worst"], math.nan)


@pytest.mark.parametrize("peaks", [(5.5, 5.4), (5.4, 5.5)])
def test_worst_tone_is_sought_from_the_lowest_reachable_frequency(peaks):
    frequency = np.geomspace(10e3, 25e6, 400)
    error = 3e-12 + 2.5e-12 * (peaks[0] - 3) / 2.5 * np.exp(-np.log(frequency / 20e3) ** 2)
    error += 2.5e-12 * (peaks[1] - 3) / 2.5 * np.exp(-np.log(frequency / 2.1e6) ** 2)
    tone, worst = supply_tones.worst_tone(frequency, error, 0.5e6)
    assert tone == pytest.approx(2.1e6, rel=0.03)
    assert worst == near(float(np.max(error[frequency >= 0.5e6])))
    assert supply_tones.worst_tone(frequency, error, 10e3)[0] == pytest.approx(20e3 if peaks[0] > peaks[1] else 2.1e6, rel=0.03)


def test_worst_tone_refuses_a_curve_below_its_reach():
    with pytest.raises(MeasureError, match="below"):
        supply_tones.worst_tone([1e4, 1e5], [1e-12, 2e-12], 0.5e6)
    with pytest.raises(MeasureError, match="2 frequencies and 3 errors"):
        supply_tones.worst_tone([1e4, 1e6], [1e-12, 2e-12, 3e-12], 0.5e6)


@pytest.mark.parametrize("tone, cycles", [(1e6, 226), (0.7e6, 291), (5e6, 106)])
def test_run_holds_the_settling_and_three_tone_periods(tone, cycles):
    assert supply_tones.run_cycles(tone, 1.5e-6) == cycles
    length = (cycles - 0.5) * PERIOD
    assert length - 1.5e-6 >= 3 / tone
    assert length - 1.5e-6 < 3 / tone + 2 * PERIOD
    assert supply_tones.bench_minutes(tone, 1.5e-6) == 15 + math.ceil(15 * cycles * PERIOD * 1e6)


@pytest.mark.parametrize("tone, settle", [(0.0, 1e-6), (-1e6, 1e-6), (1e6, -1e-6), ("fast", 1e-6)])
def test_run_cycles_refuse(tone, settle):
    with pytest.raises(MeasureError):
        supply_tones.run_cycles(tone, settle)


# MODEL AT A TONE

def open_loop():
    return LinearLoop(1e-15, 0.6e9, 11e3, 60e-12, 2.4e-12, 16, REF_HZ)


def test_model_at_tone_is_the_frequency_modulation_answer():
    transfers = {"vdd_osc": np.full(4, 0.01, dtype=complex), "vbp": np.zeros(4), "vbn": np.zeros(4)}
    result = supply_tones.model_at_tone(open_loop(), 16, SWEEP, transfers, FIGURES, (0.0, 0.0), 2e6)
    expected = 10e-3 * 1e9 * 0.01 / (2 * np.pi * 2e6 * 16 * REF_HZ)
    assert result["model_s_pp"] == near(expected, rel=1e-4)
    assert result["oscillator_s_pp"] == near(expected, rel=1e-4)
    assert result["output_s_pp"] == 0.0

    assert result["vdd_osc_gain"] == near(0.01) and result["vbp_gain"] == 0.0

    with_output = supply_tones.model_at_tone(open_loop(), 16, SWEEP, transfers, FIGURES, (2e-12, 0.0), 2e6)
    assert with_output["model_s_pp"] == near(expected + 10e-3 * 2e-12, rel=1e-4)


def test_model_at_tone_matches_the_rows_sweep_on_its_grid():
    loop = LinearLoop(24e-6, 0.6e9, 11e3, 60e-12, 2.4e-12, 16, REF_HZ)
    frequency = np.geomspace(1e3, 1e8, 101)
    transfers = {"vdd_osc": 0.01 * (1 + 1j * frequency / 1e5) / (1 + 1j * frequency / 1e7),
                 "vbp": 0.001 * np.ones(101), "vbn": -0.002j * np.ones(101)}
    figures = {**FIGURES, "df_dvbp_hz_per_v": -3e8, "df_dvbn_hz_per_v": 2e8}
    direct = (1.5e-12, -0.8e-12)
    swept = ripple.ripple(loop, 16, frequency, transfers, figures, *direct)
    for index in (120, 250, 310):
        tone = swept.frequency_hz[index]
        at = supply_tones.model_at_tone(loop, 16, frequency, transfers, figures, direct, tone)
        assert at["model_s_pp"] == near(swept.error_s_pp[index], rel=1e-6)
    worst = supply_tones.model_at_tone(loop, 16, frequency, transfers, figures, direct, swept.worst_hz)
    assert worst["model_s_pp"] == near(swept.worst_s_pp, rel=1e-6)
    assert worst["oscillator_s_pp"] + worst["output_s_pp"] + worst["detector_s_pp"] == near(swept.worst_s_pp, rel=1e-6)


# EDGES OF A RUN

def ramps(time, rises, falls, high, ramp=50e-12):
    """Linear edges whose mid-swing crossings are exactly at rises and falls."""
    corners = np.sort(np.concatenate([rises - ramp / 2, rises + ramp / 2, falls - ramp / 2, falls + ramp / 2]))
    levels = np.tile([0.0, high, high, 0.0], rises.size)
    return np.interp(time, corners, levels)


def test_output_edges_read_the_tap_at_half_its_own_supply():
    time = np.arange(0.0, 100e-9, 10e-12)
    rises = 1e-9 + OUTPUT_PERIOD * np.arange(70)
    wave = {"time": time, "osc": ramps(time, rises, rises + OUTPUT_PERIOD / 2, 1.3, ramp=500e-12)}
    output = {"clk_out": ramps(time, rises + 30e-12, rises + 30e-12 + OUTPUT_PERIOD / 2, 1.8),
              "vdd_osc": np.full(time.size, 1.3)}
    clock, tap = supply_tones.output_edges(wave, output, 1.8, 20e-9)
    assert clock == pytest.approx(rises[rises + 30e-12 >= 20e-9] + 30e-12, abs=1e-15)
    assert tap == pytest.approx(rises[rises >= 20e-9], abs=1e-15)


def test_output_edges_refuse_a_dead_output():
    time = np.arange(0.0, 100e-9, 10e-12)
    wave = {"time": time, "osc": np.zeros(time.size)}
    with pytest.raises(MeasureError, match="does not run"):
        supply_tones.output_edges(wave, {"clk_out": np.zeros(time.size), "vdd_osc": np.ones(time.size)}, 1.8, 0.0)


# FIT AGAINST THE QUIET RUN

START = 17e-9
FIT_FROM = START + 1.5e-6


def pulled_edges(tone=2e6, shift=3e-12, stop=3.2e-6, noise=0.3e-12, seed=5, offset=0.0):
    """Rising edges from ref's start, pulled in from 400 ps late with a 0.7 us ring-down, shifted by a sine at the
    tone, with seeded noise of the solver's size."""
    ideal = START + 0.2e-9 + OUTPUT_PERIOD * np.arange(int((stop - START) / OUTPUT_PERIOD))
    after = ideal - START
    tail = 400e-12 * np.exp(-after / 0.7e-6) * np.cos(2 * np.pi * after / 3e-6)
    generator = np.random.default_rng(seed)
    return ideal + offset + tail + shift * np.sin(2 * np.pi * tone * ideal + 0.3) + noise * generator.standard_normal(ideal.size)


def test_differential_error_takes_off_the_shared_pull_in():
    quiet = pulled_edges(shift=0.0, seed=1)
    edges = pulled_edges(seed=2, offset=0.4e-12)
    assert supply_tones.differential_error(edges, quiet, OUTPUT_PERIOD, 2e6, FIT_FROM) == near(6e-12, rel=0.03)
    assert supply_tones.differential_error(quiet, edges, OUTPUT_PERIOD, 2e6, FIT_FROM) == near(6e-12, rel=0.03)
    single = supply.tone_error_pp(edges, OUTPUT_PERIOD, 2e6, FIT_FROM)
    assert abs(single - 6e-12) > 0.5e-12


def test_differential_error_of_a_run_like_the_quiet_one_is_small():
    quiet = pulled_edges(shift=0.0, seed=1)
    assert supply_tones.differential_error(pulled_edges(shift=0.0, seed=3), quiet, OUTPUT_PERIOD, 2e6, FIT_FROM) < 0.1e-12


def test_differential_error_refuses_missing_edges_and_a_short_quiet_run():
    quiet, edges = pulled_edges(shift=0.0, seed=1), pulled_edges(seed=2)
    with pytest.raises(MeasureError, match="missing"):
        supply_tones.differential_error(np.delete(edges, 2000), quiet, OUTPUT_PERIOD, 2e6, FIT_FROM)
    with pytest.raises(MeasureError, match="missing"):
        supply_tones.differential_error(edges, np.delete(quiet, 2000), OUTPUT_PERIOD, 2e6, FIT_FROM)
    with pytest.raises(MeasureError, match="do not cover"):
        supply_tones.differential_error(edges, quiet[:-100], OUTPUT_PERIOD, 2e6, FIT_FROM)
    with pytest.raises(MeasureError, match="three tone periods"):
        supply_tones.differential_error(edges[:-1000], quiet, OUTPUT_PERIOD, 2e6, FIT_FROM)
    with pytest.raises(MeasureError, match="at least 2"):
        supply_tones.differential_error(edges, quiet, OUTPUT_PERIOD, 2e6, 4e-6)
    with pytest.raises(MeasureError, match="not numeric"):
        supply_tones.differential_error("edges", quiet, OUTPUT_PERIOD, 2e6, FIT_FROM)


LINES_V_PP = {"vctrl": 140e-6, "vdd_osc": 30e-6, "vbp": 20e-6, "vbn": 8e-6}


def run_record(tone, quiet=False, clock_shift=3e-12, tap_shift=2e-12, seed=2, **changes):
    """A run's record with known shifts at the tone on its edges and known swings on its lines, each line on the
    same pull-in as the quiet run's."""
    stop = START + (supply_tones.run_cycles(tone) - 0.5) * PERIOD
    clock = pulled_edges(tone, 0.0 if quiet else clock_shift, stop, seed=seed)
    tap = pulled_edges(tone, 0.0 if quiet else tap_shift, stop, seed=seed + 10) - 0.2e-9
    cycles = START + PERIOD * (0.5 + np.arange(int((stop - START) / PERIOD)))
    pull = 2e-3 * np.exp(-(cycles - START) / 0.7e-6)
    lines = {f"{node}_cycles_v": (0.9 + pull + (0.0 if quiet else 0.5 * swing) * np.cos(2 * np.pi * tone * cycles + index)).tolist()
             for index, (node, swing) in enumerate(LINES_V_PP.items())}
    record = {"tone_hz": tone, "quiet": int(quiet), "amplitude_v_pp": 0.0 if quiet else 0.01, "band": 3, "trim": 8,
              "divide": 16, "vctrl_v": 0.8512, "fit_from_s": FIT_FROM, "run_s": stop - START, "cpu_s": 600.0,
              "clk_out_edges_s": clock.tolist(), "osc_edges_s": tap.tolist(), "cycle_s": cycles.tolist(), **lines}
    record.update(changes)
    return record


def test_tone_result_of_known_shifts():
    figures = supply_tones.tone_result(run_record(2.3e6), run_record(0.7e6, quiet=True, seed=1), OUTPUT_PERIOD)
    assert figures["transistor_s_pp"] == near(6e-12, rel=0.03)
    assert figures["osc_s_pp"] == near(4e-12, rel=0.03)
    assert abs(figures["single_run_s_pp"] - 6e-12) > 0.1e-12
    assert 0 < figures["quiet_s_pp"] < figures["single_run_s_pp"] + 6e-12
    for node, swing in LINES_V_PP.items():
        assert figures[f"{node}_v_pp"] == near(swing, rel=1e-3)


# LINES OVER EACH CYCLE

def test_cycle_means_of_a_ramp_and_a_sine():
    time = np.linspace(0.0, 100e-9, 1001)
    edges = np.array([5e-9, 25e-9, 45e-9, 65e-9])
    middles, means = supply_tones.cycle_means(time, 2.0 * time / 1e-9, edges)
    assert middles == pytest.approx([15e-9, 35e-9, 55e-9], abs=1e-18)
    assert means == pytest.approx([30.0, 70.0, 110.0], rel=1e-9)
    _, means = supply_tones.cycle_means(time, np.sin(2 * np.pi * time / 20e-9), edges)
    assert np.abs(means).max() < 1e-3


def test_cycle_means_refuse_edges_past_the_run():
    time = np.linspace(0.0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="run past"):
        supply_tones.cycle_means(time, time, [50e-9, 120e-9])
    with pytest.raises(MeasureError, match="does not increase"):
        supply_tones.cycle_means(time, time, [50e-9, 40e-9])


def test_line_tone_takes_off_the_quiet_pull_in():
    record, quiet = run_record(2.3e6), run_record(0.7e6, quiet=True)
    times, quiet_times = record["cycle_s"], quiet["cycle_s"]
    swing = supply_tones.line_tone(times, record["vbn_cycles_v"], quiet_times, quiet["vbn_cycles_v"], 2.3e6, FIT_FROM)
    assert swing == near(8e-6, rel=1e-3)
    alone = supply_tones.line_tone(times, record["vbn_cycles_v"], quiet_times, np.full(len(quiet_times), 0.9), 2.3e6, 0.1e-6)
    assert abs(alone - 8e-6) > 1e-6


def test_line_tone_refuses_missing_cycles_and_short_spans():
    record, quiet = run_record(2.3e6), run_record(0.7e6, quiet=True)
    times, values = np.array(record["cycle_s"]), np.array(record["vbn_cycles_v"])
    quiet_times, quiet_values = np.array(quiet["cycle_s"]), np.array(quiet["vbn_cycles_v"])
    with pytest.raises(MeasureError, match="no cycle near"):
        supply_tones.line_tone(times, values, np.delete(quiet_times, 100), np.delete(quiet_values, 100), 2.3e6, FIT_FROM)
    with pytest.raises(MeasureError, match="at least 8"):
        supply_tones.line_tone(times, values, quiet_times, quiet_values, 2.3e6, times[-5])
    with pytest.raises(MeasureError, match="less than a period"):
        supply_tones.line_tone(times, values, quiet_times, quiet_values, 0.1e6, FIT_FROM)


def test_tone_result_refuses_a_record_without_edges():
    record = run_record(2.3e6)
    del record["osc_edges_s"]
    with pytest.raises(MeasureError, match="osc_edges_s"):
        supply_tones.tone_result(record, run_record(0.7e6, quiet=True, seed=1), OUTPUT_PERIOD)


# LOCK OVER THE FITTED SPAN

def edges(offset_of, cycles=60):
    ref = 25e-9 + PERIOD * np.arange(cycles)
    return ref, ref + offset_of(np.arange(cycles))


def test_locked_window_over_steady_offsets():
    ref, fb = edges(lambda cycle: 10e-12 + 2e-12 * np.sin(cycle))
    locked, figures = supply_tones.locked_window(ref, fb, ref[20] - 1e-9)
    assert locked
    assert figures["cycles"] == 40
    assert figures["offset_first_ps"] == pytest.approx(10, abs=1)
    assert figures["offset_last_ps"] == pytest.approx(10, abs=1)
    assert figures["offset_spread_ps"] == pytest.approx(4, abs=0.2)


@pytest.mark.parametrize("early", [True, False])
def test_locked_window_needs_lock_at_both_ends(early):
    pulled = (lambda cycle: 300e-12 * (cycle < 25)) if early else (lambda cycle: 300e-12 * (cycle > 55))
    ref, fb = edges(pulled)
    locked, figures = supply_tones.locked_window(ref, fb, ref[20] - 1e-9)
    assert not locked
    assert figures["offset_first_ps" if early else "offset_last_ps"] == pytest.approx(150 if early else 120, abs=1)
    assert figures["locked_first" if early else "locked_last"] == 0
    assert figures["locked_last" if early else "locked_first"] == 1


def test_locked_window_needs_twenty_cycles():
    ref, fb = edges(lambda cycle: 0 * cycle)
    with pytest.raises(MeasureError, match="at least 20"):
        supply_tones.locked_window(ref, fb, ref[45])


# COMPARISON

@pytest.mark.parametrize("model, transistor, ratio, within", [
    (2.0, 1.0, 2.0, False),
    (1.0, 2.0, 0.5, False),
    (1.35, 1.0, 1.35, False),
    (1.0, 1.35, 1 / 1.35, True),
    (1.2, 1.0, 1.2, True),
    (1.0, 1.2, 1 / 1.2, True),
])
def test_compare_is_relative_to_the_transistor_figure(model, transistor, ratio, within):
    assert supply_tones.compare(model * 1e-12, transistor * 1e-12) == (near(ratio), within)


@pytest.mark.parametrize("model, transistor", [(0.0, 1e-12), (1e-12, -1e-12), (math.nan, 1e-12), (1e-12, "x")])
def test_compare_refuses(model, transistor):
    with pytest.raises(MeasureError):
        supply_tones.compare(model, transistor)


# RECORDS AND COLLECTION

def test_read_record_refuses_missing_garbled_and_incomplete(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        supply_tones.read_record(tmp_path / "none.json", ("tone_hz",))
    (tmp_path / "cut.json").write_text('{"tone_hz": 2e6,')
    with pytest.raises(MeasureError, match="not JSON"):
        supply_tones.read_record(tmp_path / "cut.json", ("tone_hz",))
    for text in ('{"tone_hz": NaN}', '{"tone_hz": true}', '{"tone_hz": "2e6"}', '{}', '[2e6]'):
        (tmp_path / "bad.json").write_text(text)
        with pytest.raises(MeasureError, match="tone_hz|no record"):
            supply_tones.read_record(tmp_path / "bad.json", ("tone_hz",))


def test_read_plan_needs_tones_with_figures_and_the_rings_sensitivities(tmp_path):
    plan = json.loads((CASES / "model" / "spec" / "supply_model" / "tt" / "plan.json").read_text())
    for tones in ([], None, [{"tone_hz": 2e6}], [{"tone_hz": 2e6, "model_s_pp": 0.0}]):
        (tmp_path / "plan.json").write_text(json.dumps({**plan, "tones": tones}))
        with pytest.raises(MeasureError, match="tone"):
            supply_tones.read_plan(tmp_path / "plan.json")
    for figures in (None, {**plan["sensitivities"], "df_dvbn_hz_per_v": None}):
        (tmp_path / "plan.json").write_text(json.dumps({**plan, "sensitivities": figures}))
        with pytest.raises(MeasureError, match="sensitivities"):
            supply_tones.read_plan(tmp_path / "plan.json")


def test_result_rows_refuse_runs_of_another_plan_or_supply():
    plan = supply_tones.read_plan(CASES / "model" / "spec" / "supply_model" / "tt" / "plan.json")
    quiet = run_record(0.7e6, quiet=True, seed=1)
    records = {0.7e6: run_record(0.7e6), 2.3e6: run_record(2.3e6, band=4), 5e6: MeasureError("cut short")}
    rows = supply_tones.result_rows(plan, records, quiet)
    assert rows[0]["transistor_s_pp"] == near(6e-12, rel=0.03)
    assert rows[0]["ratio"] == near(3e-12 / rows[0]["transistor_s_pp"]) and not rows[0]["within"]
    assert "band" in rows[1]["error"]
    assert rows[2]["error"] == "cut short"

    for changes in ({"vctrl_v": 0.86}, {"amplitude_v_pp": 0.01}, {"tone_hz": 2.3e6}, {"quiet": 0}):
        rows = supply_tones.result_rows(plan, {0.7e6: run_record(0.7e6)}, {**quiet, **changes})
        assert "quiet run" in rows[0]["error"]
    rows = supply_tones.result_rows(plan, {0.7e6: run_record(0.7e6, amplitude_v_pp=0.02)}, quiet)
    assert "amplitude_v_pp" in rows[0]["error"]
    rows = supply_tones.result_rows(plan, {}, MeasureError("no quiet run"))
    assert [row["error"] for row in rows] == ["no quiet run"] * 3


def write_run(folder, tone, record):
    path = supply_tones.run_path(folder, tone)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))


def test_collect_reads_every_tone_and_fails_on_a_garbled_run(tmp_path, capsys):
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    write_run(folder, None, run_record(0.7e6, quiet=True, seed=1, cpu_s=1500.0))
    write_run(folder, 0.7e6, run_record(0.7e6, clock_shift=1.25e-12, cpu_s=1440.0))
    write_run(folder, 2.3e6, run_record(2.3e6, clock_shift=2e-12))
    assert supply_tones.main(["collect", "--folder", str(folder)]) == 1
    printed = capsys.readouterr().out
    assert "| 0.70 MHz | vbn | 8.00 uV | 1.00 uV | 22.4 kHz |" in printed
    assert "| 2.30 MHz | vctrl | 140.00 uV |  | 89.6 kHz |" in printed
    lines = {line.split(" | ")[0]: line for line in printed.splitlines() if line.startswith("| ") and " | uV" not in line
             and line.count("|") == 10}
    assert lines["| 0.70 MHz"].startswith("| 0.70 MHz | 3.00 ps | 2.5")
    assert lines["| 0.70 MHz"].endswith("| yes | 24.0 min |")
    assert lines["| 2.30 MHz"].startswith("| 2.30 MHz | 6.00 ps | 4.")
    assert lines["| 2.30 MHz"].endswith("| miss | 10.0 min |")
    assert "| 5.00 MHz | 4.00 ps | unread:" in printed and "not JSON" in printed
    assert "miss: 2.30 MHz" in printed and "quiet run: 5.810 us, 25.0 CPU-minutes" in printed
    summary = json.loads((folder / "results.json").read_text())
    assert [("error" in row) for row in summary["rows"]] == [False, False, True]
    assert summary["quiet_cpu_s"] == 1500.0

    supply_tones.run_path(folder, 5e6).unlink()
    assert supply_tones.main(["collect", "--folder", str(folder)]) == 1
    assert "cannot be read" in capsys.readouterr().out

    write_run(folder, 5e6, run_record(5e6, clock_shift=2e-12))
    assert supply_tones.main(["collect", "--folder", str(folder)]) == 0
    supply_tones.run_path(folder, None).write_text('{"tone_hz": 700000.0')
    assert supply_tones.main(["collect", "--folder", str(folder)]) == 1
    assert capsys.readouterr().out.count("quiet/spec/supply_quiet/tt/tone.json is not JSON") == 3


def test_collect_without_a_plan_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        supply_tones.collect(tmp_path)


# CONFIGURATION AND DECK

def test_tone_benches_point_at_the_plan_and_their_tone():
    text = supply_tones.CONFIG.read_text()
    config = tomllib.loads(supply_tones.tones_config(text, supply_tones.FOLDER, [0.7e6, 2.3e6]))
    added = {bench["name"]: bench for bench in config["bench"][-3:]}
    plan = "tone --plan build/supply_tones/model/spec/supply_model/tt/plan.json"
    assert added["supply_tone_2p30mhz"]["command"].endswith(f"{plan} --tone-mhz 2.3")
    assert added["supply_quiet"]["command"].endswith(f"{plan} --tone-mhz 0.7 --quiet")
    loop_cells = next(item["cell"] for item in config["bench"] if item["name"] == "loop")
    assert all(bench["cell"] == loop_cells for bench in added.values())
    assert added["supply_quiet"]["minutes"] == added["supply_tone_0p70mhz"]["minutes"] > added["supply_tone_2p30mhz"]["minutes"] > 15


def test_tone_run_adds_its_outputs_to_the_loops_control_lines():
    outputs = "v(clk_out) v(xpll.vdd_osc) v(xpll.vbp) v(xpll.vbn)"
    assert supply_tones.TONE_RUN.startswith(f".save {outputs}\n")
    assert supply_tones.TONE_RUN.endswith(f"wrdata {{output}} {outputs}\n.endc\n")
    assert supply_tones.TONE_RUN.count(".endc") == 1 and supply_tones.TONE_RUN.count("wrdata") == 3


def test_tone_run_reference_is_bench_loops_edges_as_a_pulse():
    points = np.array(loop.reference_points([0.0], 1.8))
    text = supply_tones.REFERENCE_PULSE.format(pulse_vdd=1.8, pulse_edge=loop.EDGE, pulse_high=PERIOD / 2 - loop.EDGE,
                                               pulse_period=PERIOD, end=1e-6)
    low, high, delay, rise, fall, width, period = map(float, text.splitlines()[0].split()[3:])
    assert (low, high, delay, period) == (0.0, 1.8, 0.0, PERIOD)
    corners = np.array([0.0, rise, rise + width, rise + width + fall])
    assert corners == pytest.approx(points[:, 0], abs=1e-18)
