import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vreg  # noqa: E402
from strake import spice  # noqa: E402
from strake.bench import Corner  # noqa: E402
from strake.measure import MeasureError, crossings, mean_over_periods, pair_means  # noqa: E402

VREG = (Path(__file__).resolve().parent.parent / "analog" / "vreg.spice").read_text()
PERIOD = 1e-9


def ring(stop, supply_current, kicks, step=1e-12):
    """A tap at 1 GHz and its supply current: a steady part and a charge at each rising edge, alternating
    between the two kicks as the prescaler's load alternates."""
    time = np.arange(0.0, stop, step)
    tap = 0.7 + 0.7 * np.sin(2 * np.pi * time / PERIOD)
    current = supply_current(time)
    width = 20e-12
    for index, edge in enumerate(np.arange(0.0, stop, PERIOD)):
        pulse = np.exp(-0.5 * ((time - edge - 0.15e-9) / width) ** 2) / (width * np.sqrt(2 * np.pi))
        current += kicks[index % 2] * pulse
    return time, tap, current


# MEAN OVER WHOLE PERIODS

def test_mean_counts_whole_period_pairs():
    # 0.5 mA steady and 1 and 2 pC on alternate cycles make 2.0 mA, where 5 periods would read 1.9 or 2.1 mA
    time, tap, current = ring(12e-9, lambda time: np.full_like(time, 0.5e-3), (1e-12, 2e-12))
    edges = crossings(time, tap, 0.7, "rise")
    mean, count = mean_over_periods(time, current, edges, 0.37e-9, 6.2e-9)
    assert count == 4
    assert mean == pytest.approx(2.0e-3, rel=1e-4)


def test_mean_of_a_window_too_short_fails():
    time, tap, current = ring(12e-9, lambda time: np.full_like(time, 0.5e-3), (1e-12, 2e-12))
    edges = crossings(time, tap, 0.7, "rise")
    with pytest.raises(MeasureError, match="at least 4"):
        mean_over_periods(time, current, edges, 0.37e-9, 3.9e-9)


def test_mean_of_garbled_current_fails():
    time, tap, current = ring(12e-9, lambda time: np.full_like(time, 0.5e-3), (1e-12, 2e-12))
    edges = crossings(time, tap, 0.7, "rise")
    current[3000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        mean_over_periods(time, current, edges, 0.37e-9, 9.2e-9)


def test_odd_minimum_fails():
    time, tap, current = ring(12e-9, lambda time: np.full_like(time, 0.5e-3), (1e-12, 2e-12))
    edges = crossings(time, tap, 0.7, "rise")
    with pytest.raises(MeasureError, match="even"):
        mean_over_periods(time, current, edges, 0.37e-9, 9.2e-9, minimum=3)


def test_pair_means_repeat_for_a_regular_ring():
    time, tap, current = ring(12e-9, lambda time: np.full_like(time, 0.5e-3), (1e-12, 2e-12))
    edges = crossings(time, tap, 0.7, "rise")
    means = pair_means(time, current, edges, 0.37e-9, 9.2e-9)
    assert means.size == 4
    assert means == pytest.approx(np.full(4, 2.0e-3), rel=1e-4)


def test_pair_means_show_a_skipped_cycle():
    # the third pair draws 0.3 mA more, as when the prescaler misses an edge
    time, tap, current = ring(12e-9, lambda time: np.where((time > 5e-9) & (time < 7e-9), 0.8e-3, 0.5e-3),
                              (1e-12, 2e-12))
    edges = crossings(time, tap, 0.7, "rise")
    means = pair_means(time, current, edges, 0.37e-9, 9.2e-9)
    assert means - means[0] == pytest.approx([0.0, 0.0, 0.3e-3, 0.0], abs=2e-6)


def test_pair_means_of_too_few_edges_fail():
    time, tap, current = ring(12e-9, lambda time: np.full_like(time, 0.5e-3), (1e-12, 2e-12))
    edges = crossings(time, tap, 0.7, "rise")
    with pytest.raises(MeasureError, match="at least 3"):
        pair_means(time, current, edges, 0.37e-9, 2.2e-9)


# LOAD LINE

def test_current_and_conductance_of_a_stepped_supply():
    # 1.1 mA at the centre and 0.9 mS, stepped at 6 ns the way the load deck steps its source
    def supply(time):
        return np.where(time < 6e-9, 1.1e-3 - 0.9e-3 * 0.005, 1.1e-3 + 0.9e-3 * 0.005)
    time, tap, current = ring(13e-9, supply, (0.0, 0.0))
    edges = crossings(time, tap, 0.7, "rise")
    points = [(1.425, mean_over_periods(time, current, edges, 0.5e-9, 5.9e-9)[0]),
              (1.435, mean_over_periods(time, current, edges, 6.5e-9, 12.9e-9)[0])]
    for order in (points, points[::-1]):
        current_at_centre, conductance = vreg.load_line(*order)
        assert current_at_centre == pytest.approx(1.1e-3, rel=1e-4)
        assert conductance == pytest.approx(0.9e-3, rel=1e-3)


def test_swapped_windows_fail():
    with pytest.raises(MeasureError, match="does not rise"):
        vreg.load_line((1.425, 1.1045e-3), (1.435, 1.0955e-3))


def test_current_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="sign"):
        vreg.load_line((1.425, -1.1045e-3), (1.435, -1.0955e-3))


@pytest.mark.parametrize("first, second, words", [
    ((1.43, 1.1e-3), (1.43, 1.2e-3), "no conductance"),
    ((1.425, float("nan")), (1.435, 1.1e-3), "nan"),
])
def test_unusable_load_points_fail(first, second, words):
    with pytest.raises(MeasureError, match=words):
        vreg.load_line(first, second)


# PHASE MARGIN OF THE TWO LOADS

def two_poles(frequency, gain, first, second):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(gain, first, second):
    frequency = np.logspace(6, 9, 300001)
    crossing = frequency[np.argmin(np.abs(np.abs(two_poles(frequency, gain, first, second)) - 1))]
    return 180 + np.degrees(np.angle(two_poles(crossing, gain, first, second)))


def test_least_margin_is_the_worse_load_in_both_orders():
    frequency = np.logspace(3, 10, 1401)
    sweeps = {"least": (frequency, two_poles(frequency, 3000, 1e4, 100e6)),
              "most": (frequency, two_poles(frequency, 3000, 1e4, 30e6))}
    expected = {"least": exact_margin(3000, 1e4, 100e6), "most": exact_margin(3000, 1e4, 30e6)}
    assert expected["most"] < expected["least"] - 10
    for order in (["least", "most"], ["most", "least"]):
        worst, margins = vreg.least_margin({load: sweeps[load] for load in order})
        assert worst == "most"
        for load in order:
            assert margins[load][0] == pytest.approx(expected[load], abs=0.3)


def test_no_return_ratio_fails():
    with pytest.raises(MeasureError, match="no return ratio"):
        vreg.least_margin({})


def test_garbled_return_ratio_fails():
    frequency = np.logspace(3, 10, 701)
    ratio = two_poles(frequency, 3000, 1e4, 100e6)
    ratio[200] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        vreg.least_margin({"least": (frequency, two_poles(frequency, 3000, 1e4, 30e6)), "most": (frequency, ratio)})


# RESPONSES

def write_response(path, frequency, response):
    np.savetxt(path, np.column_stack([frequency, response.real, response.imag]))


def test_response_read_and_interpolated(tmp_path):
    frequency = np.logspace(4, 8, 401)
    response = 1e-3 * (1 + 1j * frequency / 1e6)
    write_response(tmp_path / "rejection.txt", frequency, response)
    read = vreg.read_response(tmp_path / "rejection.txt")
    assert vreg.magnitude_at(*read, 2e6) == pytest.approx(1e-3 * np.sqrt(5), rel=1e-3)
    assert vreg.magnitude_at(*read, 1e5) == pytest.approx(1e-3 * np.sqrt(1.01), rel=1e-3)


def test_frequency_outside_the_sweep_fails(tmp_path):
    frequency = np.logspace(4, 6, 201)
    with pytest.raises(MeasureError, match="outside the sweep"):
        vreg.magnitude_at(frequency, np.ones(frequency.size, dtype=complex), 1e7)


def test_missing_response_fails(tmp_path):
    with pytest.raises(MeasureError, match="rejection.txt"):
        vreg.read_response(tmp_path / "rejection.txt")


def test_response_of_the_wrong_shape_fails(tmp_path):
    np.savetxt(tmp_path / "rejection.txt", np.ones((5, 2)))
    with pytest.raises(MeasureError, match="2 columns"):
        vreg.read_response(tmp_path / "rejection.txt")


# OUTPUT OVER TEMPERATURE

def test_spread_is_the_largest_deviation_from_the_mean():
    for values in ([1.40, 1.43, 1.49], [1.49, 1.40, 1.43]):
        assert vreg.spread_pct(values) == pytest.approx(100 * 0.05 / 1.44)


@pytest.mark.parametrize("values", [[1.43], [1.43, float("nan")], [-1.0, 0.5]])
def test_unusable_spread_fails(values):
    with pytest.raises(MeasureError):
        vreg.spread_pct(values)


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="printed no vdd_osc_m40c_v"):
        vreg.figures("vdd_osc_v = 1.43\ntemp_c = 25\n", ["vdd_osc_v", "vdd_osc_m40c_v"], "the regulator deck")


# LOAD DECK TIMING

def test_windows_hold_the_periods_each_side_of_the_step():
    corner = Corner("tt", 1.8, 25.0, Path("header"), Path("netlist"), Path("folder"))
    low, step, high = vreg.windows(corner, 7, 0.5)
    period = vreg.PERIOD_ALLOWANCE * vreg.period_guess(corner, 7, 0.5)
    assert low[1] == step < step + vreg.RAMP_S < high[0]
    for start, stop in (low, high):
        assert stop - start == pytest.approx(vreg.WINDOW_PERIODS * period)


# OPENED LOOP

def test_amplifier_input_is_opened():
    subckt, ports = spice.opened(VREG, "vreg", "xa_p", "fb")
    lines = subckt.splitlines()
    assert lines[0].split()[:2] == [".subckt", "vreg_open"] and lines[0].split()[-2:] == ["sense", "fb"]
    assert ports == ["sense", "fb"]
    devices = {line.split()[0]: line.split()[1:5] for line in lines[1:] if line.startswith("x")}
    assert devices["xa_p"][1] == "sense"
    assert devices["xb_p"][1] == "vref"
    assert devices["xd_r1"][:2] == ["vdd_osc", "fb"]
    assert lines[-1] == ".ends vreg_open"


def test_gate_on_another_node_fails():
    with pytest.raises(MeasureError, match="does not have its gate on fb"):
        spice.opened(VREG, "vreg", "xb_p", "fb")


def test_loop_deck_alters_each_load_in_turn(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(VREG)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    corner = Corner("tt", 1.8, 25.0, header, netlist, tmp_path)
    decks = []

    def fake_run(deck_text, folder, name):
        decks.append(deck_text)
        if name.endswith("_seed"):
            return "node voltages follow\nvdd_osc = 1.43\nxvreg.fb = 0.715\nvdd = 1.8\nvinject#branch = 0\n"
        frequency = np.logspace(3, 10, 281)
        for load, pole in (("least", 100e6), ("most", 30e6)):
            write_response(tmp_path / f"loop_{load}.txt", frequency, two_poles(frequency, 3000, 1e4, pole))
        return "\n".join(f"{kind}_{load}_v = {value}" for load, values in (("least", (1.43, 1.424, 1.2, 0.2)), ("most", (1.43, 1.423, 1.07, 0.18)))
                         for kind, value in zip(("level", "dropout", "gs", "st"), values))

    monkeypatch.setattr(vreg.spice, "run_deck", fake_run)
    loads = {"least": (1.1e-3, 0.9e-3), "most": (2.3e-3, 2.4e-3)}
    ratios, found = vreg.loop(corner, loads, 1.43)
    seed, deck = decks
    assert "vhold hold 0 dc {vdd}" in seed and "print all" in seed
    assert "vhold hold 0 dc 0" in deck and ".nodeset v(vdd_osc)=1.43 v(xvreg.fb)=0.715\n" in deck
    assert "iring vdd_osc 0 dc {:.6e}".format(1.1e-3 - 0.9e-3 * 1.43) in deck
    assert "gring vdd_osc 0 vdd_osc 0 {:.6e}".format(0.9e-3) in deck
    control = deck[deck.index(".control"):]
    most = "alter iring dc = {:.6e}".format(2.3e-3 - 2.4e-3 * 1.43)
    least = "alter iring dc = {:.6e}".format(1.1e-3 - 0.9e-3 * 1.43)
    # least is swept first, then most; at 1.71 V most is read first, then least
    assert control.index("loop_least.txt") < control.index(most) < control.index("loop_most.txt")
    assert control.index("alter vsupply dc = 1.71") < control.index("dropout_most_v") < control.index(least)
    assert control.index(least) < control.index("dropout_least_v")
    assert set(ratios) == {"least", "most"} and found["gs_most_v"] == 1.07


# OPERATING POINT

def test_level_in_range_passes():
    assert vreg.check_level(1.4309, "deck") == 1.4309


@pytest.mark.parametrize("volts", [-0.1261, 0.7, 1.2, 1.7, 1.8])
def test_false_level_fails(volts):
    with pytest.raises(MeasureError, match="false operating point"):
        vreg.check_level(volts, "deck")


def test_loop_deck_on_a_false_point_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(VREG)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    corner = Corner("ff_hot", 1.8, 125.0, header, netlist, tmp_path)

    def fake_run(deck_text, folder, name):
        if name.endswith("_seed"):
            return "node voltages follow\nvdd_osc = 1.43\n"
        frequency = np.logspace(3, 10, 281)
        for load in ("least", "most"):
            write_response(tmp_path / f"loop_{load}.txt", frequency, two_poles(frequency, 3000, 1e4, 1e8))
        return "\n".join(f"{kind}_{load}_v = {value}" for load, values in (("least", (1.43, 1.424, 1.2, 0.2)), ("most", (0.0003, 1.423, 1.07, 0.18)))
                         for kind, value in zip(("level", "dropout", "gs", "st"), values))

    monkeypatch.setattr(vreg.spice, "run_deck", fake_run)
    with pytest.raises(MeasureError, match="most load: vdd_osc solved to 0.0003 V"):
        vreg.loop(corner, {"least": (1.1e-3, 0.9e-3), "most": (2.3e-3, 2.4e-3)}, 1.43)
