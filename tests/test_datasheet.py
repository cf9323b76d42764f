import hashlib
import json
import subprocess
from pathlib import Path

import pytest

from tools import datasheet, results_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "results" / "signoff"
RTL = ROOT / "rtl" / "strake_ctrl.sv"
STATUS_HEADER = datasheet.TABLE_HEADER + "\n|---|---|---|---|---|---|---|---|\n"


def table_line(about, status):
    return f"| {about} | at least 1 | 1 |  | tt | 1 | 1 | {status} |\n"


def write_part(folder, values, statuses, items=()):
    """A configuration's run folder: values.csv, table.md and report.json."""
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in values))
    (folder / "spec" / "table.md").write_text(STATUS_HEADER + "".join(table_line(about, status) for about, status in statuses))
    report = {"inputs": {}, "figures": {}, "checks": {"spec": {"items": list(items)}}}
    (folder / "report.json").write_text(json.dumps(report))


def strake_statuses(band_high="met", own="met"):
    return [("highest frequency of the fastest band", band_high), ("worst sample", "not measured"),
            ("jitter", "not measured"), ("a row of the project's own", own), ("loop_lock", "not measured"),
            ("loop_power", "not measured"), ("loop_error", "not measured")]


def write_run(tmp_path, band_high=("1.2", "met")):
    run = tmp_path / "run"
    write_part(run / "strake", [f"band_high,tt,{band_high[0]},GHz,schematic", "own_floor,tt,1,,schematic"],
               strake_statuses(band_high[1]),
               [{"name": "band_high", "status": "fail", "text": "0.9 GHz (at least 1.05) at tt"},
                {"name": "spread", "status": "fail", "text": "no bench", "pending": "the pump bench is not written yet"}])
    write_part(run / "block", ["block_overlap,tt,62,%,layout"], [("overlap of the drawn block", "met")])
    return run


# TABLE.MD AGAINST VALUES.CSV

def test_a_run_gives_both_tables_and_names_unmet_rows(tmp_path):
    run = datasheet.Run(write_run(tmp_path, ("0.9", "missed")), CASES)
    block = run.results("a test run")
    assert "| band_high | ≥ 1.05 GHz | **0.9** missed |" in block
    assert "Rows of tests/cases/results/signoff/block.toml, the drawn block alone:" in block
    unmet = block[block.index("Rows not met"):]
    assert "- band_high: missed, 0.9 GHz (at least 1.05) at tt." in unmet
    assert "- spread: not measured, no bench (pending: the pump bench is not written yet)." in unmet
    assert block.endswith(results_table.END)


@pytest.mark.parametrize("figure, status", [("0.9", "met"), ("1.2", "missed"), ("1.2", "not measured")])
def test_table_and_values_that_disagree_fail(tmp_path, figure, status):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.Run(write_run(tmp_path, (figure, status)), CASES)


@pytest.mark.parametrize("change", ["header", "status", "row", "count", "missing"])
def test_garbled_or_missing_table_fails(tmp_path, change):
    run = write_run(tmp_path)
    table = run / "strake" / "spec" / "table.md"
    text = table.read_text()
    if change == "header":
        table.write_text(text.replace("| Status |", "| Verdict |"))
    elif change == "status":
        table.write_text(text.replace("| met |", "| passed |", 1))
    elif change == "row":
        table.write_text(text.replace("worst sample", "best sample"))
    elif change == "count":
        table.write_text("\n".join(text.splitlines()[:-1]) + "\n")
    else:
        table.unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.Run(run, CASES)


def test_a_configuration_without_its_run_folder_fails(tmp_path):
    run = write_run(tmp_path)
    for path in sorted((run / "block").rglob("*"), reverse=True):
        path.rmdir() if path.is_dir() else path.unlink()
    (run / "block").rmdir()
    with pytest.raises(datasheet.DatasheetError, match="no folder"):
        datasheet.Run(run, CASES)


# BENCH LOGS

def write_log(folder, bench, corner, text):
    place = folder / "spec" / bench / corner
    place.mkdir(parents=True)
    (place / "command.log").write_text(text)


def test_power_by_block_reads_the_loop_log_and_says_when_absent(tmp_path):
    write_log(tmp_path, "loop", "tt", "locked = 1\npower_mw = 7.196\n")
    total, blocks = datasheet.block_power(tmp_path)
    assert total == 7.196 and set(blocks.values()) == {None}
    text = datasheet.power_table(total, blocks)
    assert "| vreg, with the ring, V-to-I and prescaler on vdd_osc | no figure |" in text and "no figure for any single block" in text


def test_power_by_block_known_answer(tmp_path):
    lines = [f"power_{block}_mw = {index + 1}\n" for index, block in enumerate(datasheet.BLOCKS)]
    write_log(tmp_path, "loop", "tt", "power_mw = 36.5\n" + "".join(lines))
    total, blocks = datasheet.block_power(tmp_path)
    assert blocks["bias"] == 1 and blocks["vreg"] == 4 and blocks["counter"] == 6 and blocks["lockdet"] == 7
    assert "add up to 28 mW" in datasheet.power_table(total, blocks)


@pytest.mark.parametrize("text", ["power_mw = nan\n", "locked = 1\n"])
def test_garbled_or_short_loop_log_fails(tmp_path, text):
    write_log(tmp_path, "loop", "tt", text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.block_power(tmp_path)


def test_missing_loop_log_fails(tmp_path):
    (tmp_path / "spec" / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="command.log does not exist"):
        datasheet.block_power(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no bench loop at tt"):
        datasheet.block_power(tmp_path / "elsewhere")


def test_flow_figures_or_none(tmp_path):
    assert datasheet.flow_figures(tmp_path) is None
    assert "no figure in this run" in datasheet.area_table((67.6, 86.5), 5845.0, None)
    write_log(tmp_path, "flow", "tt", "violations = 0\narea_um2 = 2412.5\ncells = 930\npower_mw = 0.21\n")
    flow = datasheet.flow_figures(tmp_path)
    assert flow == {"area_um2": 2412.5, "cells": 930, "power_mw": 0.21}
    text = datasheet.area_table((67.6, 86.5), 5845.0, flow)
    assert "| strake_ctrl, routed | cells | 930 |" in text and "67.60 × 86.50 µm (5847 µm²)" in text


def test_lock_times_of_every_corner(tmp_path):
    for corner, worst in (("tt", 10.85), ("ss_hot", 12.33)):
        write_log(tmp_path, "model", corner, f"lock_us_n16 = 9.57\nlock_us_n18 = {worst}\nlock_us_n20 = 10.85\nlock_us = {worst}\n")
    times = datasheet.lock_times(tmp_path, ["tt", "ss_hot"])
    assert times["ss_hot"][18] == 12.33 and times["tt"]["worst"] == 10.85
    assert "| ss_hot | 9.57 | 12.33 | 10.85 | 12.33 |" in datasheet.lock_table(times)
    with pytest.raises(datasheet.DatasheetError, match="ff_cold"):
        datasheet.lock_times(tmp_path, ["tt", "ff_cold"])


# SOURCES

def test_sequence_timing_from_the_rtl():
    rows = dict(datasheet.sequence_rows(datasheet.rtl_constants(RTL)))
    assert rows["rst_n rising to lock, earliest"] == 404.5
    assert rows["band search, three steps, then trim load and hold release"] == 264
    assert rows["rst_n rising to cal_fail, 16 windows without lock"] == 2.5 + 64 + 264 + 16 * 74
    assert "| rst_n rising to lock, earliest | 404.5 | 8.09 |" in datasheet.sequence_table(datasheet.rtl_constants(RTL))


@pytest.mark.parametrize("line, name", [("localparam int WINDOW      = 64;", "WINDOW"),
                                        ("localparam int NEAR_CYCLES = 64;", "NEAR_CYCLES")])
def test_missing_constant_fails(tmp_path, line, name):
    rtl = tmp_path / "ctrl.sv"
    assert line in RTL.read_text()
    rtl.write_text(RTL.read_text().replace(line, ""))
    with pytest.raises(datasheet.DatasheetError, match=name):
        datasheet.sequence_rows(datasheet.rtl_constants(rtl))


def test_pins_ports_and_registers_match_their_sources(tmp_path):
    pins = datasheet.pin_table(datasheet.pll_pins(ROOT / "analog" / "pll.spice"))
    assert "| trim3, trim2, trim1, trim0 | in |" in pins and "| fb | out |" in pins and "| near | out |" in pins
    ports = datasheet.port_table(datasheet.ctrl_ports(RTL))
    assert "| wdata | in | 8 |" in ports and "| rdata | out | 8 |" in ports and "| trim | out | 4 |" in ports
    registers = datasheet.register_table(datasheet.rtl_constants(RTL))
    assert "| 3 | STATUS |" in registers and "| 6, 7 |" in registers
    netlist = tmp_path / "pll.spice"
    netlist.write_text(".subckt pll vdd vss ref spare en fast hold trim3 trim2 trim1 trim0 band2 band1 band0 mode1 mode0 clk_out fb near\n.ends\n")
    with pytest.raises(datasheet.DatasheetError, match="spare"):
        datasheet.pin_table(datasheet.pll_pins(netlist))
    netlist.write_text(".subckt pll vdd vss ref en fast hold trim3 trim2 trim1 trim0 band2 band1 band0 mode1 mode0 clk_out fb\n.ends\n")
    with pytest.raises(datasheet.DatasheetError, match="near"):
        datasheet.pin_table(datasheet.pll_pins(netlist))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.port_table(datasheet.ctrl_ports(RTL)[:-1])
    constants = {name: value for name, value in datasheet.rtl_constants(RTL).items() if name != "ADDR_COUNT"}
    with pytest.raises(datasheet.DatasheetError, match="COUNT"):
        datasheet.register_table(constants)


def test_commit_and_gds_must_be_the_runs(tmp_path):
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    shown = subprocess.run(["git", "show", f"{head}:analog/lpf.spice"], cwd=ROOT, capture_output=True, check=True).stdout
    report = {"inputs": {"analog/lpf.spice": hashlib.sha256(shown).hexdigest(), "build/layout/ring.gds": "0" * 64}}
    assert datasheet.check_commit(head, [report]) == 1
    report["inputs"]["analog/lpf.spice"] = "1" * 64
    with pytest.raises(datasheet.DatasheetError, match="lpf.spice"):
        datasheet.check_commit(head, [report])
    gds = tmp_path / "ring.gds"
    gds.write_bytes(b"drawn")
    with pytest.raises(datasheet.DatasheetError, match="not the layout"):
        datasheet.check_gds(gds, [report])
    report["inputs"]["build/layout/ring.gds"] = hashlib.sha256(b"drawn").hexdigest()
    datasheet.check_gds(gds, [report])
    with pytest.raises(datasheet.DatasheetError, match="does not exist"):
        datasheet.check_gds(tmp_path / "absent.gds", [report])


# TEMPLATE, PLOT RECORD AND README

def test_template_fields_must_all_be_filled_and_known(tmp_path):
    template = tmp_path / "template.md"
    template.write_text("# Sheet\n{{run}}\n")
    assert datasheet.fill(template, {"run": "run A"}) == "# Sheet\nrun A\n"
    with pytest.raises(datasheet.DatasheetError, match="no place for power"):
        datasheet.fill(template, {"run": "run A", "power": "7 mW"})
    with pytest.raises(datasheet.DatasheetError, match="asks for run"):
        datasheet.fill(template, {})


def test_tuning_record_is_read_from_the_png(tmp_path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = {"command": "make tuning", "commit": "abc1234", "corners": ["tt", "ss_hot"], "points": 8,
              "bench_cpu_s": 60.0, "sweep_cpu_s": 240.0}
    figure = plt.figure(figsize=(1, 1))
    figure.savefig(tmp_path / "with.png", metadata={"Strake-run": json.dumps(record)})
    figure.savefig(tmp_path / "without.png")
    plt.close(figure)
    note = datasheet.tuning_note(datasheet.tuning_record(tmp_path / "with.png"))
    assert "commit abc1234" in note and "corners tt, ss_hot" in note and "5.0 CPU-minutes" in note
    with pytest.raises(datasheet.DatasheetError, match="no record"):
        datasheet.tuning_record(tmp_path / "without.png")
    (tmp_path / "cut.png").write_bytes((tmp_path / "with.png").read_bytes()[:60])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tuning_record(tmp_path / "cut.png")


def test_missing_run_and_missing_readme_block_fail(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# no block\n")
    assert datasheet.main(["--run", str(tmp_path / "absent"), "--commit", "HEAD", "--signoff", str(CASES),
                           "--readme", str(readme)]) == 1
    with pytest.raises(results_table.TableError):
        results_table.replace_block(readme.read_text(), "block")
    readme.write_text(f"head\n{results_table.BEGIN}\nstale figures\n{results_table.END}\ntail\n")
    text = results_table.replace_block(readme.read_text(), f"{results_table.BEGIN}\nnew\n{results_table.END}")
    assert text.startswith("head\n") and text.endswith("tail\n") and "stale" not in text and "new" in text


def test_model_example_runs():
    text, output = datasheet.model_example(ROOT / "doc" / "model_example.py")
    assert "Params.load" in text and output.startswith("trim ") and "phase margin" in output
