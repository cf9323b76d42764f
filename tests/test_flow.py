from pathlib import Path

import pytest

from strake import flow
from strake.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ROUTING AND ANTENNA COUNTS

def test_route_counts_take_the_last_iteration_and_antenna_check():
    assert flow.route_violations(case("route_clean.log")) == (0, 0)
    assert flow.route_violations(case("route_dirty.log")) == (3, 2)


def test_garbled_violation_count_fails():
    text = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = none.")
    with pytest.raises(FlowError, match="unparsed"):
        flow.route_violations(text)


def test_missing_antenna_check_fails():
    text = "\n".join(line for line in case("route_clean.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(FlowError, match="net violations"):
        flow.route_violations(text)


def test_missing_routing_count_fails():
    text = "\n".join(line for line in case("route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError, match="Number of violations"):
        flow.route_violations(text)


def test_drc_report_markers():
    assert flow.drc_markers(case("drc_three.rpt")) == 3
    assert flow.drc_markers("") == 0
    with pytest.raises(FlowError, match="unparsed"):
        flow.drc_markers(case("drc_three.rpt") + "  something else: 4\n")


def test_layout_report_items():
    assert flow.layout_markers(case("drc_two.lyrdb")) == 2
    with pytest.raises(FlowError):
        flow.layout_markers(case("drc_two.lyrdb")[:-40])
    without_rules = case("drc_two.lyrdb").split("<categories>")[0] + case("drc_two.lyrdb").split("</categories>")[1]
    with pytest.raises(FlowError, match="categories"):
        flow.layout_markers(without_rules)


def test_violations_sum_and_agreement():
    assert flow.violations(case("route_dirty.log"), case("drc_three.rpt"), case("drc_two.lyrdb")) == 3 + 2 + 2
    with pytest.raises(FlowError, match="markers"):
        flow.violations(case("route_clean.log"), case("drc_three.rpt"), case("drc_two.lyrdb"))


# SLACK

def test_corner_slack_known_answers():
    slow = flow.corner_slack(case("sta_slow.log"))
    fast = flow.corner_slack(case("sta_fast.log"))
    assert (slow.setup_ns, slow.hold_ns) == (3.863, 0.384)
    assert (fast.setup_ns, fast.hold_ns) == (6.521, 0.117)


def test_negative_slack_keeps_its_sign():
    text = case("sta_slow.log").replace("worst slack max 3.863", "worst slack max -0.215")
    assert flow.corner_slack(text).setup_ns == -0.215


def test_worst_over_corners_in_both_orders():
    slow, fast = flow.Corner(3.863, 0.384), flow.Corner(6.521, 0.117)
    assert flow.worst({"slow": slow, "fast": fast}) == (3.863, 0.117)
    assert flow.worst({"fast": fast, "slow": slow}) == (3.863, 0.117)
    assert flow.worst({"slow": flow.Corner(6.0, 0.05), "fast": flow.Corner(2.0, 0.3)}) == (2.0, 0.05)
    with pytest.raises(FlowError):
        flow.worst({})


def test_garbled_or_missing_slack_fails():
    with pytest.raises(FlowError, match="unparsed"):
        flow.corner_slack(case("sta_slow.log").replace("worst slack max 3.863", "worst slack max 3.8.63"))
    with pytest.raises(FlowError, match="hold"):
        flow.corner_slack(case("sta_slow.log").replace("worst slack min 0.384\n", ""))


def test_unconstrained_design_fails():
    text = case("sta_slow.log").replace("check_setup end",
                                        "Warning: There are 2 unconstrained endpoints.\ncheck_setup end")
    with pytest.raises(FlowError, match="unconstrained"):
        flow.corner_slack(text)
    with pytest.raises(FlowError, match="check_setup"):
        flow.corner_slack(case("sta_slow.log").replace("check_setup end\n", ""))


def test_sdc_object_that_matches_nothing_fails():
    text = case("sta_slow.log").replace("read_sdc end",
                                        "[WARNING STA-0349] instance 'gate$*' not found.\nread_sdc end")
    with pytest.raises(FlowError, match="not found"):
        flow.corner_slack(text)


# SIZE AND POWER

def test_design_size():
    size = flow.design_size(case("sta_slow.log"))
    assert size["cell_area_um2"] == 6249.7
    assert size["die_area_um2"] == 13742.9
    assert (size["cells"], size["tap_cells"], size["fill_cells"]) == (735, 172, 1105)
    with pytest.raises(FlowError, match="fill_cells"):
        flow.design_size(case("sta_slow.log").replace("size fill_cells = 1105\n", ""))


def test_total_power_in_milliwatts():
    assert flow.total_power_mw(case("power_typical.log")) == pytest.approx(0.758)
    with pytest.raises(FlowError, match="unparsed"):
        flow.total_power_mw(case("power_typical.log").replace("7.58e-04 100.0%", "7.58e-04 99.9%"))
    with pytest.raises(FlowError, match="total power"):
        flow.total_power_mw(case("power_typical.log").split("Total  ")[0])


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")
