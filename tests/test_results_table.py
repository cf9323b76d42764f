from pathlib import Path

import pytest

from tools import results_table

CASES = Path(__file__).parent / "cases" / "results"
CONFIG = CASES / "signoff" / "strake.toml"


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_values_sit_under_their_corners_and_misses_are_marked(tmp_path):
    values = write_values(tmp_path, ["band_high,tt,1.2,GHz,schematic", "band_high,ss_cold,0.9,GHz,schematic",
                                     "jitter,tt,25.9,ps,schematic", "own_floor,ff_hot,1,,schematic"])
    text = results_table.render(CONFIG, values, "a test run")
    cells = row_line(text, "band_high").split(" | ")
    assert cells[2:7] == ["1.2", "no figure", "no figure", "**0.9** missed", "no figure"]
    assert "model fitted to the ring extracted, the rest schematic" in row_line(text, "jitter")
    assert row_line(text, "jitter").split(" | ")[2:4] == ["**25.9** missed", "·"]
    assert text.index("| band_high |") < text.index("own configuration") < text.index("| own_floor |")


@pytest.mark.parametrize("order", [(30.0, 80.0), (80.0, 30.0)])
def test_samples_fold_into_their_corner_at_the_worst(tmp_path, order):
    values = write_values(tmp_path, [f"spread,ss_hot sample {number},{value},ps,schematic"
                                     for number, value in enumerate(order, start=1)])
    assert row_line(results_table.render(CONFIG, values, "run"), "spread").split(" | ")[3] == "80"


def test_least_is_worst_for_a_floor(tmp_path):
    values = write_values(tmp_path, ["band_high,tt,1.3,GHz,schematic", "band_high,tt,1.1,GHz,schematic"])
    assert row_line(results_table.render(CONFIG, values, "run"), "band_high").split(" | ")[2] == "1.1"


@pytest.mark.parametrize("lines", [["band_high,tt,fast,GHz,schematic"], ["band_high,nokit_corner,1.2,GHz,schematic"],
                                   ["band_high,ss_hot_sample_1,1.2,GHz,schematic"], []])
def test_garbled_or_empty_values_fail(tmp_path, lines):
    with pytest.raises(results_table.TableError):
        results_table.render(CONFIG, write_values(tmp_path, lines), "run")


def test_a_drawn_block_gets_its_own_table(tmp_path):
    values = write_values(tmp_path, ["band_high,tt,1.2,GHz,schematic"])
    block_values = tmp_path / "block.csv"
    block_values.write_text("row,where,value,unit,netlist\nblock_overlap,ss_cold,8,%,extracted\nblock_overlap,tt,62,%,extracted\n")
    text = results_table.render(CONFIG, values, "run", [(CASES / "signoff" / "block.toml", block_values)])
    assert text.index("| own_floor |") < text.index("the drawn block alone") < text.index("| block_overlap |")
    cells = row_line(text, "block_overlap").split(" | ")
    assert cells[2:7] == ["62", "no figure", "no figure", "**8** missed", "no figure"]
    assert cells[7] == "ring extracted"


def test_source_names_the_drawn_cells_of_the_bench(tmp_path):
    # signoff calls every run with a schematic cell "schematic"; the configuration says which cells are drawn
    values = write_values(tmp_path, ["band_high,tt,1.2,GHz,schematic", "spread,ss_hot,30,ps,schematic"])
    text = results_table.render(CONFIG, values, "run")
    assert row_line(text, "band_high").split(" | ")[7] == "ring extracted, the rest schematic"
    assert row_line(text, "spread").split(" | ")[7] == "schematic"


def test_a_drawn_block_without_figures_fails(tmp_path):
    values = write_values(tmp_path, ["band_high,tt,1.2,GHz,schematic"])
    (tmp_path / "block").mkdir()
    empty = write_values(tmp_path / "block", [])
    with pytest.raises(results_table.TableError):
        results_table.render(CONFIG, values, "run", [(CASES / "signoff" / "block.toml", empty)])


def test_loop_rows_name_the_whole_loop_at_tt_and_the_settling_run_elsewhere(tmp_path):
    values = write_values(tmp_path, ["loop_lock,tt,1,,schematic", "loop_lock,ss_hot,1,,schematic",
                                     "loop_power,tt,7.2,mW,schematic", "loop_error,ss_hot,2.2,ps,schematic"])
    text = results_table.render(CONFIG, values, "run")
    power = row_line(text, "loop_power").split(" | ")[7]
    error = row_line(text, "loop_error").split(" | ")[7]
    lock = row_line(text, "loop_lock").split(" | ")[7]
    assert power == "transistor loop, ring extracted, the rest schematic"
    assert error == "settling run, ring and dividers behavioural and fitted to the ring extracted, the rest schematic"
    assert lock.startswith("tt: transistor loop, ring extracted, the rest schematic; other corners: settling run")
    assert lock.endswith("with ten cycles of the transistor loop")
    assert "ten cycles" not in error


def test_a_configuration_with_corners_of_its_own(tmp_path):
    config = tmp_path / "signoff" / "crossings.toml"
    config.parent.mkdir()
    config.write_text('[[corner]]\nname = "sf_cold"\n\n[[corner]]\nname = "fs_hot"\n\n'
                      '[[spec]]\nname = "skew"\nfigure = "pfd.skew_ps"\nmax = 5\nunit = "ps"\n')
    assert results_table.config_corners(config) == ["sf_cold", "fs_hot"]
    values = write_values(tmp_path, ["skew,fs_hot,2.1,ps,schematic", "skew,sf_cold,8.09,ps,schematic"])
    text = results_table.table([row for row, _ in results_table.spec_rows(config)],
                               results_table.figures(values, results_table.config_corners(config)),
                               corners=results_table.config_corners(config))
    assert text.splitlines()[0] == "| row | limit | sf_cold | fs_hot | source | bench |"
    assert row_line(text, "skew").split(" | ")[2:4] == ["**8.09** missed", "2.1"]
    with pytest.raises(results_table.TableError):
        results_table.figures(values, ["tt"])
    assert results_table.label(config) == f"Rows of {config.as_posix()}, at crossings beyond the five corners:"


def test_flow_rows_name_the_routed_controller(tmp_path):
    config = tmp_path / "signoff" / "flow.toml"
    config.parent.mkdir()
    config.write_text('[[spec]]\nname = "flow_setup_slack"\nfigure = "flow.setup_slack_ns"\nmin = 0\nunit = "ns"\ncorners = ["tt"]\n')
    rows = [row for row, _ in results_table.spec_rows(config)]
    ran = results_table.table(rows, results_table.figures(write_values(tmp_path, ["flow_setup_slack,tt,-0.12,ns,schematic"])))
    assert row_line(ran, "flow_setup_slack").split(" | ")[2:3] == ["**-0.12** missed"]
    assert row_line(ran, "flow_setup_slack").split(" | ")[7] == "controller placed and routed by the OpenROAD flow"
    assert row_line(results_table.table(rows, {}), "flow_setup_slack").split(" | ")[2] == "no figure"


@pytest.mark.parametrize("where", ["ss_cold vdd=1.71 temp=125", "ss_cold, mean of 20 samples", "ss_cold, sigma/mean of 20 samples",
                                   "ss_cold temp=-40 sample 4"])
def test_sweep_points_and_statistics_fold_into_their_corner(tmp_path, where):
    values = write_values(tmp_path, [f"band_high,\"{where}\",0.9,GHz,schematic", "band_high,ss_cold,1.2,GHz,schematic"])
    assert row_line(results_table.render(CONFIG, values, "run"), "band_high").split(" | ")[5] == "**0.9** missed"


@pytest.mark.parametrize("where", ["ss_cold vdd", "ss_cold sample x", "ss_cold; mean", ""])
def test_garbled_places_fail(tmp_path, where):
    with pytest.raises(results_table.TableError):
        results_table.render(CONFIG, write_values(tmp_path, [f"band_high,{where},0.9,GHz,schematic"]), "run")


def test_label_of_further_configurations(tmp_path):
    drawn = tmp_path / "drawn.toml"
    drawn.write_text('[library]\ncells = ["ring"]\nlayout = "build/{cell}.gds"\n')
    crossings = tmp_path / "crossings.toml"
    crossings.write_text('[library]\ncells = ["ring", "outbuf"]\n[[cell]]\nname = "ring"\nlayout = "build/ring.gds"\n'
                         '[[corner]]\nname = "sf_low_cold"\nprocess = "sf"\n')
    plain = tmp_path / "plain.toml"
    plain.write_text('[library]\ncells = ["ring", "outbuf"]\n[[corner]]\nname = "tt"\nprocess = "tt"\n')
    assert results_table.label(drawn).endswith(", the drawn block alone:")
    assert results_table.label(crossings).endswith(", at crossings beyond the five corners:")
    assert results_table.label(plain).endswith("plain.toml:")
