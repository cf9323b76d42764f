import os
import shutil
import tomllib
from pathlib import Path

import pytest

from tools import crossing_config, crossings

CASES = Path(__file__).parent / "cases" / "crossings"
CONFIG = CASES / "signoff" / "strake.toml"
RUNS = CASES / "runs"
PFD_ROWS = ["pfd_small_offset", "pfd_up_skew", "pfd_down_skew"]


def rows():
    return crossings.spec_rows(CONFIG, root=CASES)


def copy_run(tmp_path, name):
    shutil.copytree(RUNS / name, tmp_path / name)
    shutil.copy(RUNS / f"{name}.json", tmp_path / f"{name}.json")
    return tmp_path / name / "spec" / "table.md"


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


# TABLES

def test_known_table_keeps_signoffs_figures_and_status():
    figures = crossings.read_table(RUNS / "pfd_transfer-sf_low_cold" / "spec" / "table.md",
                                   "pfd_transfer", "sf_low_cold", rows())
    assert [figure.row for figure in figures] == PFD_ROWS
    assert [figure.value for figure in figures] == ["20.8", "7.8", "4.19"]
    assert [figure.status.split()[0] for figure in figures] == ["met", "missed", "met"]
    assert figures[1].limit == "at most 5" and figures[1].unit == "ps"


def test_included_rows_are_read_and_shared_words_are_refused():
    found = rows()
    assert found[("ring", "highest frequency of the fastest band, over the usable control range")] == "band_high"
    assert found[("loop", "transistor loop reaches and holds lock from preset codes and a phase error")] is None


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("| Row | Limit |", "| Name | Limit |"),
    lambda text: text.replace("| 7.8 | ps |", "| fast | ps |"),
    lambda text: text.replace("missed on the schematic", "maybe"),
    lambda text: text.replace("| sf_low_cold | 4.19", "| tt | 4.19"),
    lambda text: text.replace("crossing skew of up", "skew of up"),
    lambda text: text.replace("| 20.8 | ps |", "| ps |"),
    lambda text: "\n".join(text.splitlines()[:2]) + "\n",
    lambda text: "",
])
def test_garbled_table_fails(tmp_path, edit):
    table = copy_run(tmp_path, "pfd_transfer-sf_low_cold")
    table.write_text(edit(table.read_text()))
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(table, "pfd_transfer", "sf_low_cold", rows())


def test_unmeasured_row_is_a_miss():
    record, figures, error = crossings.read_run(RUNS, "divider_speed", "ff_hot_rc_high", rows())
    assert error is None and record["exit"] == 1
    assert [(figure.row, figure.value, figure.status) for figure in figures] == [("divider_at_speed", "", "not measured")]
    text = crossings.section(figures, {("divider_speed", "ff_hot_rc_high"): record}, {}, ["ff_hot_rc_high"], "run")
    assert row_line(text, "divider_at_speed").split(" | ")[2] == "**not measured**"
    assert "on commit abc1234, runs finished" in text


def test_unmeasured_row_with_a_figure_is_garbled(tmp_path):
    table = copy_run(tmp_path, "divider_speed-ff_hot_rc_high")
    table.write_text(table.read_text().replace("| at least 1 |  |", "| at least 1 | 1 |"))
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(table, "divider_speed", "ff_hot_rc_high", rows())


def test_missing_table_fails_the_run(tmp_path):
    table = copy_run(tmp_path, "pfd_transfer-sf_low_cold")
    table.unlink()
    record, figures, error = crossings.read_run(tmp_path, "pfd_transfer", "sf_low_cold", rows())
    assert record["exit"] == 1 and figures == [] and "does not exist" in error


def test_record_without_its_commit_fails(tmp_path):
    copy_run(tmp_path, "ring-ff_low_hot")
    record = tmp_path / "ring-ff_low_hot.json"
    record.write_text(record.read_text().replace('"commit"', '"version"'))
    _, figures, error = crossings.read_run(tmp_path, "ring", "ff_low_hot", rows())
    assert figures == [] and "names no commit" in error


@pytest.mark.parametrize("text", ["{", "[]", '{"bench": "ring"}'])
def test_garbled_record_fails(tmp_path, text):
    copy_run(tmp_path, "ring-ff_low_hot")
    (tmp_path / "ring-ff_low_hot.json").write_text(text)
    assert crossings.read_run(tmp_path, "ring", "ff_low_hot", rows())[:2] == (None, [])


def test_run_never_made_is_reported():
    assert crossings.read_run(RUNS, "outbuf", "sf_low_cold", rows()) == (None, [], "not run")


# SOURCES

def test_source_names_the_extracted_cells():
    assert crossings.netlist_source(RUNS / "ring-ff_low_hot" / "netlists") == "ring extracted, the rest schematic"
    assert crossings.netlist_source(RUNS / "pfd_transfer-ff_low_hot" / "netlists") == "schematic"


def test_run_without_netlists_fails(tmp_path):
    copy_run(tmp_path, "ring-ff_low_hot")
    shutil.rmtree(tmp_path / "ring-ff_low_hot" / "netlists")
    _, figures, error = crossings.read_run(tmp_path, "ring", "ff_low_hot", rows())
    assert figures == [] and "no netlist" in error


# DOCUMENT

@pytest.mark.parametrize("corners", [["sf_low_cold", "ff_low_hot"], ["ff_low_hot", "sf_low_cold"]])
def test_misses_are_marked_under_their_own_corner(corners):
    figures, records = [], {}
    for corner in corners:
        record, found, error = crossings.read_run(RUNS, "pfd_transfer", corner, rows())
        assert error is None
        figures += found
        records[("pfd_transfer", corner)] = record
    text = crossings.section(figures, records, {}, corners, "make crossings")
    cells = dict(zip(corners, row_line(text, "pfd_up_skew").split(" | ")[2:4]))
    assert cells == {"sf_low_cold": "**7.8 missed**", "ff_low_hot": "1.97"}
    cells = dict(zip(corners, row_line(text, "pfd_down_skew").split(" | ")[2:4]))
    assert cells == {"sf_low_cold": "4.19", "ff_low_hot": "**5.6 missed**"}
    assert "| pfd_transfer | 2 | 8.2 | 8.8 | 17.0 |" in text
    assert "commits abc1234, def5678, with changes to analog/pfd.spice not yet committed" in text
    assert "2026-12-23 08:01 UTC to 2026-12-23 08:02 UTC" in text


def test_collect_fails_on_a_missing_run_and_says_so(tmp_path):
    for name in ["pfd_transfer-sf_low_cold", "ring-ff_low_hot"]:
        copy_run(tmp_path, name)
    text, errors = crossings.collect(CONFIG, ["pfd_transfer", "ring"], ["sf_low_cold", "ff_low_hot"], tmp_path,
                                     "make crossings", root=CASES)
    assert set(errors) == {("pfd_transfer", "ff_low_hot"), ("ring", "sf_low_cold")}
    assert "- pfd_transfer at ff_low_hot: not run" in text
    assert "| ring | 1 | 26.2 | 26.2 | 26.2 |" in text
    assert row_line(text, "band_high").split(" | ")[2:5] == ["·", "1.71", "ring extracted, the rest schematic"]
    text, errors = crossings.collect(CONFIG, ["outbuf"], ["sf_low_cold"], tmp_path, "run", root=CASES)
    assert "| outbuf | 0 | | | |" in text and errors == {("outbuf", "sf_low_cold"): "not run"}


def test_section_replaces_only_its_own_part(tmp_path):
    document = tmp_path / "crossings.md"
    document.write_text(f"# Crossings\n\nBefore.\n\n{crossings.BEGIN}\nold\n{crossings.END}\n\nAfter.\n")
    crossings.write_section(document, f"{crossings.BEGIN}\nnew\n{crossings.END}")
    text = document.read_text()
    assert "new" in text and "old" not in text and text.startswith("# Crossings") and text.endswith("After.\n")


# CONFIGURATION COPY

def test_copy_adds_every_crossing_corner_once():
    source = (Path(__file__).parent.parent / "signoff" / "strake.toml").read_text()
    copy = tomllib.loads(crossing_config.crossing_config(source))
    names = [corner["name"] for corner in copy["corner"]]
    assert names == crossing_config.NAMES and len(set(names)) == len(names)
    ff_low_hot = copy["corner"][0]
    assert (ff_low_hot["process"], ff_low_hot["vdd"], ff_low_hot["temp"], ff_low_hot["res"]) == ("ff", 1.71, 125, "low")
    assert copy["bench"] == tomllib.loads(source)["bench"]


def test_copy_refuses_an_unknown_corner():
    with pytest.raises(ValueError):
        crossing_config.crossing_config("", ["nokit_hot"])


# RUNS

def test_run_records_exit_log_and_commit(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho \"$*\"\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    record = crossings.run_one(Path("copy.toml"), "outbuf", "sf_low_cold", tmp_path)
    assert record["exit"] == 3 and record["cpu_s"] >= 0 and record["commit"] == crossings.git("rev-parse", "--short", "HEAD")
    assert (tmp_path / "outbuf-sf_low_cold.log").read_text().startswith(
        f"sim copy.toml outbuf --corner sf_low_cold --out {tmp_path / 'outbuf-sf_low_cold'}")
    assert crossings.read_run(tmp_path, "outbuf", "sf_low_cold", rows())[2].startswith("exit 3,")
