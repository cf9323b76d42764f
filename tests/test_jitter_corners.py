import json
import shutil
from pathlib import Path

import pytest

from strake.measure import MeasureError
from tools import jitter_corners

CASES = Path(__file__).resolve().parent / "cases" / "jitter_corners"


def _run(corner):
    return CASES / corner / "spec" / "jitter_corner" / corner


def test_rows_read_each_corner_its_own_figures():
    hot, cold = jitter_corners.read_run(_run("ss_hot"), "ss_hot"), jitter_corners.read_run(_run("ff_cold"), "ff_cold")
    assert (hot["rj_ps"], hot["divide"], hot["lock_divide"], hot["lock_band"], hot["lock_vctrl_v"]) == (5.0, 16, 16, 4, 0.9123)
    assert (cold["rj_ps"], cold["divide"], cold["lock_divide"], cold["lock_band"], cold["lock_vctrl_v"]) == (2.0, 20, 20, 1, 0.7001)
    assert hot["shares_ps"]["vtoi"] == 4.0 and cold["shares_ps"]["ring"] == 1.2
    assert (hot["estimate_cpu_s"], hot["bench_cpu_s"]) == (150.0, 410.5)


def test_table_has_a_column_a_corner_in_the_order_given(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    for order in (["ss_hot", "ff_cold"], ["ff_cold", "ss_hot"]):
        jitter_corners.main(["--runs", str(tmp_path), "--corners", " ".join(order)])
        text = (tmp_path / "jitter_corners.md").read_text()
        lines = text.splitlines()
        assert lines[0] == f"| figure | {order[0]} | {order[1]} |"
        total = next(line for line in lines if line.startswith("| **total"))
        cells = {"ss_hot": "**5.00**", "ff_cold": "**2.00**"}
        assert total == f"| **total (ps rms)** | {cells[order[0]]} | {cells[order[1]]} |"
    assert "| V-to-I (ps rms) |" in text and "| 16, 4, 0.912 V |" in text


def _copy(tmp_path, corner="ss_hot"):
    target = tmp_path / corner / "spec" / "jitter_corner" / corner
    shutil.copytree(_run(corner), target)
    return target


def test_a_missing_run_fails(tmp_path):
    _copy(tmp_path)
    with pytest.raises(SystemExit, match="ss_cold"):
        jitter_corners.main(["--runs", str(tmp_path), "--corners", "ss_hot ss_cold"])
    assert not (tmp_path / "jitter_corners.md").exists()
    folder = _copy(tmp_path / "again")
    (folder / "command.log").unlink()
    with pytest.raises(MeasureError, match="command.log"):
        jitter_corners.read_run(folder, "ss_hot")


def test_garbled_figures_fail(tmp_path):
    folder = _copy(tmp_path)
    with pytest.raises(MeasureError, match="not an estimate at ff_cold"):
        jitter_corners.read_run(folder, "ff_cold")

    data = json.loads((folder / "phase_noise.json").read_text())
    (folder / "phase_noise.json").write_text(json.dumps({**data, "rj_ps": 6.0}))
    with pytest.raises(MeasureError, match="add to 5.000 ps but rj is 6.000"):
        jitter_corners.read_run(folder, "ss_hot")

    del data["shares_ps"]["pump"]
    (folder / "phase_noise.json").write_text(json.dumps(data))
    with pytest.raises(MeasureError, match="a share of each"):
        jitter_corners.read_run(folder, "ss_hot")

    (folder / "phase_noise.json").write_text("{\"corner\": ")
    with pytest.raises(MeasureError, match="ss_hot"):
        jitter_corners.read_run(folder, "ss_hot")


def test_a_log_without_the_lock_point_fails(tmp_path):
    folder = _copy(tmp_path)
    log = (folder / "command.log").read_text()
    (folder / "command.log").write_text(log.replace("vctrl_lock_v_n16_band4", "vctrl_lock_v_n16_band5"))
    with pytest.raises(MeasureError, match="no lock vctrl of N = 16, band 4"):
        jitter_corners.read_run(folder, "ss_hot")
    (folder / "command.log").write_text(log.replace("rj_lock_band = 4\n", ""))
    with pytest.raises(MeasureError, match="no rj_lock_band"):
        jitter_corners.read_run(folder, "ss_hot")
