import json

import pytest

from strake.measure import MeasureError
from tools import datasheet, plot_tuning


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [(1.188, 1.9444), (1.9444, 1.188)])
def test_extremes_by_band_high_in_either_order(tmp_path, order):
    values = write_values(tmp_path, ["band_low,ss_cold,0.39,GHz,schematic", "band_high,tt,1.52,GHz,schematic",
                                     f"band_high,ss_hot,{order[0]},GHz,schematic",
                                     f"band_high,ff_cold,{order[1]},GHz,schematic"])
    slow, fast = plot_tuning.extreme_corners(values)
    assert (slow, fast) == (("ss_hot", "ff_cold") if order[0] < order[1] else ("ff_cold", "ss_hot"))


@pytest.mark.parametrize("lines", [["band_high,tt,fast,GHz,schematic", "band_high,ss_hot,1.1,GHz,schematic"],
                                   ["band_high,tt,1.5,GHz,schematic"], []])
def test_garbled_or_short_values_fail(tmp_path, lines):
    with pytest.raises(MeasureError):
        plot_tuning.extreme_corners(write_values(tmp_path, lines))
    with pytest.raises(MeasureError):
        plot_tuning.extreme_corners(tmp_path / "absent.csv")


def test_corner_setting_from_a_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=1\n.temp -40\n.param vdd=1.71\n")
    assert plot_tuning.corner_setting(header) == (1.71, -40.0)
    header.write_text("* ss\n.param vdd=1.71\n")
    with pytest.raises(MeasureError, match="0 .temp"):
        plot_tuning.corner_setting(header)


def bench_log(tmp_path, skip=None):
    lines = [f"band{band}_{tag}_ghz = {0.5 + 0.1 * band + (0.5 if tag == 'high' else 0):.4f}"
             for tag in ("low", "high") for band in range(8) if f"band{band}_{tag}" != skip]
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\noverlap_pct = 60\n")
    return path


def test_sweep_ends_must_match_bench_ring(tmp_path):
    ends = plot_tuning.bench_ends(bench_log(tmp_path))
    assert ends[3, "low"] == 0.8 and ends[3, "high"] == 1.3
    sweep = {band: [0.5 + 0.1 * band, 0.9, 1.0 + 0.1 * band] for band in range(8)}
    plot_tuning.check_ends(sweep, ends, "tt")
    sweep[5][-1] = 1.5 * 1.002
    with pytest.raises(MeasureError, match="band 5 reads"):
        plot_tuning.check_ends(sweep, ends, "tt")
    sweep[5][-1], sweep[2][0] = 1.5, 0.7 / 2
    with pytest.raises(MeasureError, match="band 2 reads"):
        plot_tuning.check_ends(sweep, ends, "tt")
    with pytest.raises(MeasureError, match="no band4_high_ghz"):
        plot_tuning.bench_ends(bench_log(tmp_path, skip="band4_high"))


def sweep_data(points=3):
    voltages = [0.5 + 0.7 * index / (points - 1) for index in range(points)]
    corner = {"vdd": 1.8, "temp": 25.0, "vctrl_v": voltages,
              "ghz": {str(band): [1.0 - 0.05 * band + 0.5 * (v - 0.5) for v in voltages] for band in range(8)}}
    return {"command": "make tuning", "commit": "abc1234", "config": "signoff/ring.toml", "corners": {"tt": corner},
            "sweep_cpu_s": 100.0, "bench_cpu_s": 20.0}


def test_plot_carries_its_run(tmp_path):
    source = tmp_path / "tuning.json"
    source.write_text(json.dumps(sweep_data()))
    plot_tuning.plot(plot_tuning.load(source), tmp_path / "tuning.png")
    record = datasheet.tuning_record(tmp_path / "tuning.png")
    assert record["corners"] == ["tt"] and record["points"] == 3 and record["commit"] == "abc1234"


def test_garbled_sweep_fails(tmp_path):
    source = tmp_path / "tuning.json"
    data = sweep_data()
    data["corners"]["tt"]["ghz"]["6"] = [1.0]
    source.write_text(json.dumps(data))
    with pytest.raises(MeasureError, match="does not match"):
        plot_tuning.load(source)
    del data["corners"]["tt"]["ghz"]["6"]
    source.write_text(json.dumps(data))
    with pytest.raises(MeasureError, match="lacks"):
        plot_tuning.load(source)
    source.write_text('{"corners": ')
    with pytest.raises(MeasureError, match="not JSON"):
        plot_tuning.load(source)
