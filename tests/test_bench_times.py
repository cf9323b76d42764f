import os

import pytest

from tools import bench_times
from tools.bench_times import TimesError

CONFIG = """
patience = 2
[[bench]]
name = "loop"
command = "python3 benches/loop.py loop"
minutes = 40
[[bench]]
name = "outbuf"
deck = "benches/outbuf.sp"
"""


def make_run(root, bench, corner, seconds, log=None):
    run = root / bench / corner
    run.mkdir(parents=True)
    started = run / ("command.log.cmd" if log is not None else "run.log.cmd")
    started.write_text("cd . && ngspice -b run.sp\n")
    last = run / ("command.log" if log is not None else "run.log")
    last.write_text(log or "vout = 1\n")
    os.utime(started, (1000.0, 1000.0))
    os.utime(last, (1000.0 + seconds, 1000.0 + seconds))
    return run


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "strake.toml"
    path.write_text(CONFIG)
    return path


def test_timeouts_are_minutes_times_patience_with_signoff_default(config):
    limits = bench_times.timeouts(config)
    assert limits == {"loop": 40 * 60 * 2, "outbuf": 30 * 60 * 2}


def test_wall_cpu_and_margin_of_each_run(tmp_path, config):
    output = tmp_path / "out"
    make_run(output / "spec", "loop", "tt", 600.0, "locked = 1\nmodel_fit_cpu_s = 50.0\nloop_cpu_s = 540.0\n")
    make_run(output / "spec", "outbuf", "ss_hot", 30.0)
    found = bench_times.all_runs(config, output)
    loop = next(run for run in found if run.bench == "loop")
    deck = next(run for run in found if run.bench == "outbuf")
    assert loop.wall_s == pytest.approx(600.0)
    assert loop.cpu_s == pytest.approx(540.0)
    assert deck.cpu_s is None and deck.wall_s == pytest.approx(30.0)
    text = bench_times.render(found)
    assert " 8.0x  spec" in text and "120.0x  spec" in text
    assert "9.0 CPU minutes printed by command benches" in text
    assert "runs whose time-out is under 3 times their wall time: 0" in text


def test_a_run_close_to_its_timeout_is_flagged(tmp_path, config):
    output = tmp_path / "out"
    make_run(output / "spec", "loop", "tt", 1700.0, "loop_cpu_s = 1600\n")
    text = bench_times.render(bench_times.all_runs(config, output))
    assert "under 3x" in text
    assert text.endswith("wall time: 1")


def test_fault_runs_are_listed_after_the_rows(tmp_path, config):
    output = tmp_path / "out"
    make_run(output / "spec", "outbuf", "tt", 10.0)
    make_run(output / "faults" / "broken_buffer" / "run" / "spec", "outbuf", "tt", 20.0)
    found = bench_times.all_runs(config, output)
    assert [run.where for run in found] == ["spec", "fault broken_buffer"]


def test_garbled_cpu_line_fails(tmp_path, config):
    output = tmp_path / "out"
    make_run(output / "spec", "loop", "tt", 10.0, "loop_cpu_s = fast\n")
    with pytest.raises(TimesError, match="unreadable CPU time"):
        bench_times.all_runs(config, output)


def test_missing_output_or_unknown_bench_fails(tmp_path, config):
    with pytest.raises(TimesError, match="does not exist"):
        bench_times.all_runs(config, tmp_path / "nothing")
    output = tmp_path / "out"
    make_run(output / "spec", "ring", "tt", 10.0)
    with pytest.raises(TimesError, match="not in the configuration"):
        bench_times.all_runs(config, output)
    with pytest.raises(TimesError, match="does not exist"):
        bench_times.timeouts(tmp_path / "missing.toml")


def test_a_command_without_its_cpu_line_is_counted_as_unfinished(tmp_path, config):
    output = tmp_path / "out"
    make_run(output / "spec", "loop", "ss_hot", 500.0, "model_fit_cpu_s = 170.9\nfirst_fb_ns = 15.3\n")
    text = bench_times.render(bench_times.all_runs(config, output))
    assert "    none" in text
    assert "failed or met their time-out, whose wall time here ends at their last file: 1" in text
