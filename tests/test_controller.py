import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from strake import cosim
from strake.model import BandCurve, Params

sys.path.insert(0, str(cosim.ROOT / "benches"))
sys.path.insert(0, str(cosim.ROOT / "benches" / "logic"))
import logic  # noqa: E402
import logic_cases  # noqa: E402

REF_HZ = 50e6
PERIOD = 1 / REF_HZ
VOLTS = np.linspace(0.3, 1.6, 27)

# Reference periods from reset release (half a period before the next rise) to the earliest lock: two for the
# reset synchroniser, one to enable the bias, the 64-cycle wait, three search steps of 88 and one tracking window.
LOCK_PERIODS = 2 + 1 + 64 + 3 * 88 + 74 - 0.5
MODE_WRITE_PERIODS = 64

# From a rise of near between two edges to lock: two edges through the synchroniser and 64 more in the window
NEAR_TO_LOCK_PERIODS = (65, 66)
WIDE = 9e-9


def band_curve(vmid_hz):
    return BandCurve(VOLTS, vmid_hz * (1 + 0.5 * (np.clip(VOLTS, 0.45, 1.25) - 0.85)))


def params(**changes):
    values = dict(corner="test", vdd=1.8, ref_hz=REF_HZ, vmid=0.85,
                  bands={band: band_curve(1.22e9 / 1.12 ** band) for band in range(8)},
                  up_a=[1.5e-6 * (8 + trim) for trim in range(16)], down_a=[1.5e-6 * (8 + trim) for trim in range(16)],
                  reset_delay_s=250e-12, r_ohm=11e3, c1_f=60e-12, c2_f=2.4e-12, window_lead_s=0.45e-9,
                  window_lag_s=0.45e-9)
    values.update(changes)
    return Params(**values)


# RTL

def test_rtl_synthesises_without_latches():
    script = f"read_slang {' '.join(map(str, cosim.RTL))}; synth -top strake_ctrl; stat"
    result = subprocess.run(["yosys", "-p", script], cwd=cosim.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    assert "Found and reported 0 problems" in result.stdout
    cells = result.stdout.split("Printing statistics")[-1]
    assert "$_DLATCH" not in cells
    assert "$_DFF" in cells


# RESET TEST

def test_reset_test_finds_no_unknowns(tmp_path):
    assert logic.reset_unknowns(tmp_path) == 0


def test_reset_test_counts_a_flop_without_reset(tmp_path):
    source = (cosim.ROOT / "rtl" / "strake_ctrl.sv").read_text()
    reset_codes = "            band <= '0;\n            trim <= TRIM_RESET;\n"
    assert source.count(reset_codes) == 1
    broken = tmp_path / "strake_ctrl.sv"
    broken.write_text(source.replace(reset_codes, "            trim <= TRIM_RESET;\n"))
    sources = [path for path in cosim.RTL if path.name != "strake_ctrl.sv"] + [broken]

    # band and its copy in the codes register are unknown at the three checks before the first edge out of reset
    assert logic.reset_unknowns(tmp_path / "run", sources=sources) == 3 * (3 + 3)


def test_reset_test_fails_without_its_rtl(tmp_path):
    with pytest.raises(cosim.SimulationError):
        logic.reset_unknowns(tmp_path, sources=[tmp_path / "missing.sv"])


# RESULTS FILE

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="cases" tests="4">
<testcase classname="cases" name="good" time="0.1"/>
<testcase classname="cases" name="bad" time="0.1"><failure message="band 3, 4 expected" type="AssertionError">trace</failure></testcase>
<testcase classname="cases" name="crashed" time="0.1"><error message="ModelError" type="ModelError">trace</error></testcase>
<testcase classname="cases" name="skipped" time="0.0"><skipped/></testcase>
</testsuite></testsuites>
"""


def test_results_file_gives_each_case(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert cosim.read_results(path) == {"good": None, "bad": "band 3, 4 expected", "crashed": "ModelError",
                                        "skipped": "skipped"}


def test_garbled_or_missing_results_file_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(cosim.SimulationError):
        cosim.read_results(path)
    with pytest.raises(cosim.SimulationError):
        cosim.read_results(tmp_path / "none.xml")


# EXPECTED SEARCH RESULT

def test_expected_band_follows_the_search():
    loop = params()
    # At N = 20 band 4 counts 49.6, band 2 counts 62.2 and band 3 counts 55.6
    assert logic_cases.expected_bands(loop, 20) == {2}
    assert logic_cases.expected_count(loop, 2, 20) == pytest.approx(64 * 1.22e9 / 1.12 ** 2 / 1e9)


def test_expected_band_takes_both_sides_of_a_count_near_61():
    # Band 2 counts 61.0 at N = 20: either band 2 or band 3's decision may follow
    loop = params().scaled(61.0 / (64 * 1.22 / 1.12 ** 2))
    assert logic_cases.expected_bands(loop, 20) == {1, 2}
    slower = params().scaled(59.9 / (64 * 1.22 / 1.12 ** 2))
    assert logic_cases.expected_bands(slower, 20) == {1}


def test_every_case_is_listed():
    names = logic.expected_cases()
    assert len(names) == len(set(names))
    assert {f"lock_{corner}_n{divide}" for corner in logic_cases.CORNERS for divide in (16, 18, 20)} <= set(names)
    assert {"beyond_band_0", "beyond_band_7", "railed_loop", "fb_dead_from_reset", "fb_stops_after_lock",
            "count_jitter_in_lock", "mode_write_in_bias_wait", "mode_3_refused", "restart_during_search",
            "reset_in_window", "target_below_vmid", "target_above_vmid", "ring_pinned_1p0_fast", "ring_pinned_1p0_slow",
            "ring_pinned_1p5_fast", "ring_pinned_1p5_slow", "railed_1_percent_short", "weak_pump_slips",
            "override_in_search_ss_cold", "ring_pinned_fast_after_lock", "ring_pinned_slow_after_lock"} <= set(names)


# PHASE ERROR AGAINST THE FLAG

STEP_PS = 20000


def flag(levels):
    """Flag samples at every reference rise from 20 ns on."""
    return [(STEP_PS * (index + 1), level) for index, level in enumerate(levels)]


@pytest.mark.parametrize("error", [0.6e-9, -0.6e-9, 15e-9, -15e-9])
def test_flag_may_stay_two_cycles_past_an_error(error):
    # the cycle of the reference edge at 100 ns, fb lagging (up first) or leading (dn first), so the flag must
    # be low at the sample of 140 ns
    start = 100000 if error > 0 else 100000 - round(-error * 1e12)
    errors = [(80000, 0.1e-9), (start, error)]
    assert cosim.late_flags(errors, flag([1] * 6 + [0] * 4), STEP_PS) == []
    assert cosim.late_flags(errors, flag([1] * 7 + [0] * 3), STEP_PS) == [(start, error, 140000)]

    # a flag that fell and rose again by then is late as well
    assert cosim.late_flags(errors, flag([1, 1, 1, 1, 0, 0, 1, 1, 1, 1]), STEP_PS) == [(start, error, 140000)]


@pytest.mark.parametrize("sign", [1, -1])
def test_error_of_exactly_the_limit_is_allowed(sign):
    assert cosim.late_flags([(100000, sign * 0.5e-9)], flag([1] * 10), STEP_PS) == []
    assert cosim.late_flags([(100000, sign * 0.501e-9)], flag([1] * 10), STEP_PS) != []


def test_flag_check_takes_the_grace_it_is_given():
    errors = [(100000, 0.6e-9)]
    assert cosim.late_flags(errors, flag([1] * 5 + [0] * 5), STEP_PS, grace=1) == []
    assert cosim.late_flags(errors, flag([1] * 6 + [0] * 4), STEP_PS, grace=1) == [(100000, 0.6e-9, 120000)]


@pytest.mark.parametrize("errors, samples", [
    ([(100000, float("nan"))], flag([0] * 5)),
    ([(100000, 0.6e-9)], list(reversed(flag([0] * 5)))),
])
def test_flag_check_refuses_garbled_input(errors, samples):
    with pytest.raises(ValueError):
        cosim.late_flags(errors, samples, STEP_PS)


def test_settle_time_is_the_start_of_the_last_run_within_the_limit():
    errors = [(STEP_PS * cycle, error) for cycle, error in enumerate([3e-9, -25e-12, 10e-12] + [-19e-12] * 63)]
    assert cosim.settle_time(errors, 20e-12, 64) == 2 * STEP_PS
    assert cosim.settle_time(errors, 20e-12, 65) is None
    assert cosim.settle_time(errors, 30e-12, 64) == 1 * STEP_PS
    assert cosim.settle_time(errors + [(STEP_PS * 66, 21e-12)], 20e-12, 1) is None
    assert cosim.settle_time([], 20e-12, 1) is None


# LOCK TIME

def test_lock_time_counts_the_sequence_with_a_wide_window(tmp_path):
    # a window wider than any error of the pull-in leaves near high, so lock comes with the first tracking window
    wide = params(window_lead_s=WIDE, window_lag_s=WIDE)
    assert cosim.lock_time(wide, 16, tmp_path) == pytest.approx(LOCK_PERIODS * PERIOD, abs=1e-12)

    # A divide other than the reset mode is written after reset and waits for the end of the bias wait
    assert cosim.lock_time(wide, 20, tmp_path) == pytest.approx((LOCK_PERIODS + MODE_WRITE_PERIODS) * PERIOD,
                                                                abs=1e-12)


@pytest.mark.parametrize("divide", [16, 20])
def test_lock_follows_64_cycles_of_near(tmp_path, divide):
    result = cosim.lock_run_figures(params(), divide, tmp_path)
    low, high = NEAR_TO_LOCK_PERIODS
    assert low * PERIOD < result["lock_s"] - result["near_s"] < high * PERIOD
    assert result["lock_s"] > (LOCK_PERIODS + (divide != 16) * MODE_WRITE_PERIODS) * PERIOD

    # the run goes on until the error has settled within 20 ps, which at these loops is after 0.45 ns is reached
    assert result["near_s"] < result["settle_s"] < 40e-6


def test_lock_time_takes_trim_from_the_table(tmp_path):
    table = tmp_path / "trim_table.mem"
    codes = [(7 * address) % 16 for address in range(24)] + [8] * 8
    table.write_text("// test table\n" + "\n".join(f"{code:x}" for code in codes) + "\n")
    assert cosim.lock_time(params(), 20, tmp_path, trim_file=table) is not None

    # N = 20 is mode 2 and the search ends on band 2: address 18
    result = json.loads((tmp_path / "lock_n20" / "lock.json").read_text())
    assert (result["band"], result["trim"]) == (2, (7 * 18) % 16)


def test_lock_time_is_none_when_band_0_cannot_reach(tmp_path):
    # Band 0 tops out at 0.73 GHz, short of 0.8 GHz
    assert cosim.lock_time(params().scaled(0.5), 16, tmp_path, limit_s=12e-6) is None


def test_lock_time_fails_on_a_missing_band(tmp_path):
    loop = params()
    del loop.bands[4]
    with pytest.raises(cosim.SimulationError):
        cosim.lock_time(loop, 16, tmp_path)


# WHOLE BENCH

def test_bench_fails_every_case_without_parameters(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), STRAKE_CASES=str(tmp_path / "empty"),
                       PYTHONPATH=str(cosim.ROOT))
    result = subprocess.run([sys.executable, str(cosim.ROOT / "benches" / "logic.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    assert f"failures = {len(logic.expected_cases())}" in result.stdout.splitlines()
    assert "reset_unknowns = 0" in result.stdout.splitlines()
