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
