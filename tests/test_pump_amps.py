import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump_amps  # noqa: E402
from strake.measure import MeasureError  # noqa: E402

CPUMP = (Path(__file__).resolve().parent.parent / "analog" / "cpump.spice").read_text()


def device_nodes(subckt, device):
    return re.search(rf"^{device}\s+(.*)$", subckt, re.M).group(1).split()[:4]


@pytest.mark.parametrize("amplifier", ["dummy", "replica"])
def test_internal_node_is_brought_out(amplifier):
    device, node = pump_amps.AMPLIFIERS[amplifier]
    subckt, extra = pump_amps.opened(CPUMP, device, node)
    header = subckt.splitlines()[0].split()
    assert header[:2] == [".subckt", "cpump_open"]
    assert header[-2:] == ["sense", node] and extra == ["sense", node]
    assert device_nodes(subckt, device)[1] == "sense"
    assert subckt.rstrip().endswith(".ends cpump_open")


def test_hold_buffer_senses_a_port():
    subckt, extra = pump_amps.opened(CPUMP, "XHB1", "vctrl")
    assert extra == ["sense"]
    assert device_nodes(subckt, "XHB1")[1] == "sense"
    # only the feedback gate moves: the other input and every other use of vctrl stay
    assert device_nodes(subckt, "XHB2")[1] == "vmid"
    body = subckt.split("\n", 1)[1]
    original = CPUMP[CPUMP.index(".subckt cpump"):].split("\n", 1)[1]
    assert body.count(" vctrl ") == original.count(" vctrl ") - 1


def test_gate_on_another_node_fails():
    with pytest.raises(MeasureError, match="does not have its gate on vrep"):
        pump_amps.opened(CPUMP, "XDB1", "vrep")


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no cpump subcircuit"):
        pump_amps.opened(CPUMP.replace(".subckt cpump ", ".subckt pump "), "XDB1", "dummy")


def test_sweeps_alter_the_held_control_between_points(tmp_path):
    text = pump_amps.sweeps("dummy", (0.5, 0.85, 1.2), "dummy", tmp_path)
    commands = [line.split()[0] for line in text.splitlines()]
    assert commands.count("ac") == 3 and commands.count("wrdata") == 3
    assert [line for line in text.splitlines() if line.startswith("alter")] == [
        "alter vcontrol dc = 0.8500", "alter vcontrol dc = 1.2000"]
    assert commands.index("alter") > commands.index("wrdata")
    files = [line.split()[1] for line in text.splitlines() if line.startswith("wrdata")]
    assert files == [str(tmp_path / name) for name in ("dummy_0p50.txt", "dummy_0p85.txt", "dummy_1p20.txt")]
    assert "v(dummy)/v(sense)" in text


def test_one_sweep_has_no_alter(tmp_path):
    text = pump_amps.sweeps("hold", (0.85,), "vctrl", tmp_path)
    assert not [line for line in text.splitlines() if line.startswith("alter")]
    assert text.count("ac dec") == 1


def test_hold_buffer_with_two_points_fails(tmp_path):
    with pytest.raises(MeasureError, match="one operating point"):
        pump_amps.return_ratios(None, CPUMP, "hold", (0.5, 0.85))
