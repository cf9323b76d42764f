import math

import numpy as np
import pytest

from strake.measure import MeasureError
from tools import flicker_check

CELLS = """
.subckt mirror vss vdd_osc ibase vbn
xbase col ibase vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=16 ; base fingers
xdiodep col col vdd_osc vdd_osc sky130_fd_pr__pfet_01v8_lvt w=512
+ l=1 nf=16
xdioden vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3
xrdeg col vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=2.45
.ends mirror
"""

BODY = """
vsupply vdd 0 {vdd}
xmirror 0 vdd_osc ibase_f vbn mirror
xmirrorp 0 vdd_oscp ibase_fp vbnp mirror ; second copy
"""


# NETLIST

def test_device_line_keeps_parameters_across_a_continuation():
    nodes, model, parameters = flicker_check.device_line(CELLS, "mirror", "xdiodep")
    assert nodes == ["col", "col", "vdd_osc", "vdd_osc"]
    assert model == "sky130_fd_pr__pfet_01v8_lvt"
    assert parameters == "w=512 l=1 nf=16"


def test_device_line_refuses_a_missing_device_or_a_resistor():
    with pytest.raises(MeasureError, match="no device xnone"):
        flicker_check.device_line(CELLS, "mirror", "xnone")
    with pytest.raises(MeasureError, match="not a transistor"):
        flicker_check.device_line(CELLS, "mirror", "xrdeg")
    with pytest.raises(MeasureError, match="no device xbase in a subcircuit ring"):
        flicker_check.device_line(CELLS, "ring", "xbase")


def test_terminals_map_ports_and_internal_nodes_in_each_copy():
    key = "m.xmirror.xdiodep.msky130_fd_pr__pfet_01v8_lvt"
    nodes, model, _ = flicker_check.terminals(CELLS, BODY, key)
    assert nodes == ["xmirror.col", "xmirror.col", "vdd_osc", "vdd_osc"] and "pfet" in model
    nodes, _, _ = flicker_check.terminals(CELLS, BODY, "m.xmirror.xbase.msky130_fd_pr__nfet_01v8_lvt", "p")
    assert nodes == ["xmirrorp.col", "ibase_fp", "0", "0"]
    with pytest.raises(MeasureError, match="no instance xmirrorm"):
        flicker_check.terminals(CELLS, BODY, key, "m")


def test_terminals_refuse_an_instance_of_the_wrong_width():
    with pytest.raises(MeasureError, match="3 nets but mirror has 4 ports"):
        flicker_check.terminals(CELLS, "xmirror 0 vdd_osc ibase_f mirror\n", "m.xmirror.xbase.msky130_fd_pr__nfet_01v8_lvt")


def test_channel_follows_the_drain_current():
    nodes = ["d", "g", "s", "b"]
    assert flicker_check.channel(nodes, "sky130_fd_pr__nfet_01v8_lvt") == ("d", "s")
    assert flicker_check.channel(nodes, "sky130_fd_pr__pfet_01v8") == ("s", "d")
    with pytest.raises(MeasureError, match="neither"):
        flicker_check.channel(nodes, "sky130_fd_pr__res_xhigh_po")


# FIGURES

FREQUENCY = np.logspace(3, 8, 51)


def _noise(levels):
    """Devices whose flicker is level / f in Hz^2/Hz."""
    return {key: (2 * level / FREQUENCY, level / FREQUENCY) for key, level in levels.items()}


def test_ranking_picks_the_largest_flicker_of_the_blocks_in_either_order():
    levels = {"m.xvtoi.xa.m": 1.0, "m.xvreg.xb.m": 4.0, "m.xbias.xc.m": 2.0, "m.xring.xd.m": 100.0, "m.xvtoi.xe.m": 3.0}
    for order in (list(levels), list(levels)[::-1]):
        ranked = flicker_check.flicker_ranking(_noise({key: levels[key] for key in order}), FREQUENCY, count=3)
        assert [key for key, _ in ranked] == ["m.xvreg.xb.m", "m.xvtoi.xe.m", "m.xbias.xc.m"]
    assert ranked[0][1] == pytest.approx(4.0 * math.log(10), rel=1e-3)


def test_ranking_fails_without_enough_devices_or_flicker():
    with pytest.raises(MeasureError, match="2 devices"):
        flicker_check.flicker_ranking(_noise({"m.xvtoi.xa.m": 1.0, "m.xbias.xc.m": 2.0, "m.xring.xd.m": 1.0}), FREQUENCY, count=3)
    with pytest.raises(MeasureError, match="have flicker"):
        flicker_check.flicker_ranking(_noise({"m.xvtoi.xa.m": 1.0, "m.xbias.xc.m": 0.0}), FREQUENCY, count=2)


def test_window_frequency_reads_whole_pairs_of_periods():
    # alternate periods of 1.1 and 0.9 ns, as the prescaler's load makes them
    edges = np.cumsum(np.tile([1.1e-9, 0.9e-9], 20))
    assert flicker_check.window_frequency(edges, 0.0, 40e-9) == pytest.approx(1e9, rel=1e-12)
    assert flicker_check.window_frequency(edges, 1.5e-9, 15e-9) == pytest.approx(1e9, rel=1e-12)
    assert flicker_check.window_frequency(edges * 2, 0.0, 80e-9) == pytest.approx(0.5e9, rel=1e-12)


def test_window_frequency_fails_on_too_few_or_unordered_edges():
    with pytest.raises(MeasureError, match="4 rising edges"):
        flicker_check.window_frequency([1e-9, 2e-9, 3e-9, 4e-9], 0.0, 10e-9)
    with pytest.raises(MeasureError, match="do not rise"):
        flicker_check.window_frequency([1e-9, 3e-9, 2e-9, 4e-9, 5e-9], 0.0, 10e-9)


def test_difference_in_db_has_the_check_on_top():
    assert flicker_check.difference_db(2.0, 1.0) == pytest.approx(3.0103, abs=1e-4)
    assert flicker_check.difference_db(1.0, 2.0) == pytest.approx(-3.0103, abs=1e-4)
    for check, estimate in ((0.0, 1.0), (1.0, -1.0), (math.nan, 1.0)):
        with pytest.raises(MeasureError, match="cannot be compared"):
            flicker_check.difference_db(check, estimate)


def test_table_marks_a_miss():
    row = {"device": "xvtoi.xdioden", "across": "drain to source", "drain_current_a": 1.2e-3, "df_di_hz_per_a": 5e11,
           "stepped_share": 1.0,
           "s_id_low_a2_per_hz": 1e-20, "estimate_df_di_low_hz_per_a": 2e11, "low_db": 7.96, "band_check_hz2": 1e8,
           "band_estimate_hz2": 1.6e7, "band_db": 7.96}
    text = flicker_check.table([row, {**row, "device": "xvtoi.xbase", "low_db": -2.9}])
    lines = text.splitlines()
    assert lines[2].endswith("| miss |") and lines[3].endswith("| pass |")
    assert "| 1200.00 | 500 |" in lines[2] and "10 to 100 kHz, check" in lines[0]
    assert "1 to 3000 kHz, check" in flicker_check.table([row], (1e3, 3e6))
