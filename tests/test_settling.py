from pathlib import Path

import numpy as np
import pytest

from strake import settling
from strake.measure import MeasureError, edges_between, lock_pulse_width, straddling_steps, values_at
from strake.model import BandCurve

PLL = (Path(__file__).resolve().parent.parent / "analog" / "pll.spice").read_text()
PERIOD = 20e-9


# PLL WITHOUT ITS OSCILLATOR

def test_settling_subckt_keeps_the_pump_side_and_its_wire_loads():
    text = settling.settling_subckt(PLL)
    lines = text.splitlines()
    assert lines[0] == ".subckt pll_settling " + " ".join(settling.SETTLING_PORTS)
    cells = {line.split()[-1] for line in lines if line.startswith("x")}
    assert cells == {"bias", "pfd", "cpump", "lpf"}
    loads = {line.split()[1] for line in lines if line.startswith("c")}
    assert {"fb", "vctrl", "up", "dnb", "vmid"} <= loads
    assert not {"osc", "div2", "near"} & loads
    assert "near" not in text


def test_settling_subckt_puts_the_detector_gate_on_up_and_dn_alone():
    lines = settling.settling_subckt(PLL).splitlines()
    gates = [line.split() for line in lines if line.startswith("cg_")]
    assert gates == [["cg_lockdet_up", "up", "vss", "0.63f"], ["cg_lockdet_dn", "dn", "vss", "0.63f"]]

    # the top netlist's own wire loads on up and dn stay as they are
    assert "cw_up up vss 5f" in lines and "cw_dn dn vss 5f" in lines
    assert not any(line.split()[1] in ("upb", "dnb") for line in lines if line.startswith("cg_"))


def test_settling_subckt_refuses_a_top_without_its_oscillator():
    with pytest.raises(MeasureError, match="ring"):
        settling.settling_subckt(PLL.replace(" ring\n", " ringx\n"))
    with pytest.raises(MeasureError):
        settling.settling_subckt("* no subcircuit here\n")


def test_settling_subckt_refuses_a_detector_it_cannot_replace():
    detector = "xlockdet vdd vss up dn near lockdet"
    assert detector in PLL
    with pytest.raises(MeasureError, match="lockdet"):
        settling.settling_subckt(PLL.replace(detector, ""))
    with pytest.raises(MeasureError, match="not one instance"):
        settling.settling_subckt(PLL.replace(detector, "xlockdet vdd vss upb dn near lockdet"))
    with pytest.raises(MeasureError, match="not one instance"):
        settling.settling_subckt(PLL.replace(detector, detector + "\nxlockdet2 vdd vss up dn near2 lockdet"))
    with pytest.raises(MeasureError, match="reads the detector's output near"):
        settling.settling_subckt(PLL.replace("xlpf vctrl vss hold lpf", "xlpf vctrl vss near lpf"))


# PLL WITH A METER ON EVERY SUPPLY

def test_metered_copy_differs_from_the_top_netlist_only_in_the_supplies():
    metered = settling.metered_subckt(PLL).splitlines()
    meters = [line for line in metered if line.startswith("vmeter_")]
    assert meters == [f"vmeter_{cell} vdd vdd_{cell} 0" for cell in settling.SUPPLIED_CELLS]

    # without its meters, and with every block's pin back on vdd, the copy is the top netlist line for line
    restored = [line for line in metered if not line.startswith("vmeter_")]
    for cell in settling.SUPPLIED_CELLS:
        fed = [index for index, line in enumerate(restored) if line.split()[:2] == [f"x{cell}", f"vdd_{cell}"]]
        assert len(fed) == 1
        restored[fed[0]] = " ".join("vdd" if word == f"vdd_{cell}" else word for word in restored[fed[0]].split())
    assert restored == PLL.splitlines()
    assert not any(f"vdd_{cell}" in line for line in restored for cell in settling.SUPPLIED_CELLS)


def test_metered_copy_puts_the_oscillator_supply_pin_on_the_blocks_meter():
    metered = settling.metered_subckt(PLL).splitlines()
    # the pin on the regulated supply is left alone
    assert "xprescaler vdd_prescaler vdd_osc vss osc div2 prescaler" in metered
    assert "xoutbuf vdd_outbuf vdd_osc vss osc clk_out outbuf" in metered
    # a pin tied to vdd shares the block's meter
    tied = settling.metered_subckt(PLL.replace("xprescaler vdd vdd_osc vss", "xprescaler vdd vdd vss"))
    assert "xprescaler vdd_prescaler vdd_prescaler vss osc div2 prescaler" in tied.splitlines()


def test_metered_copy_refuses_current_that_no_meter_carries():
    with pytest.raises(MeasureError, match="cdecouple"):
        settling.metered_subckt(PLL.replace("cw_vmid vmid vss 20f", "cw_vmid vmid vss 20f\ncdecouple vdd vss 1p"))
    with pytest.raises(MeasureError, match="counter"):
        settling.metered_subckt(PLL.replace("xcounter vdd vss div2 mode1 mode0 fb counter\n", ""))
    with pytest.raises(MeasureError, match="first"):
        settling.metered_subckt(PLL.replace("xoutbuf vdd vdd_osc vss osc clk_out outbuf", "xoutbuf vss vdd_osc vdd osc clk_out outbuf"))
    with pytest.raises(MeasureError, match="first"):
        settling.metered_subckt(PLL.replace("xcounter vdd vss div2", "xcounter vdd vdd div2"))
    with pytest.raises(MeasureError, match="first"):
        settling.metered_subckt(PLL.replace("xprescaler vdd vdd_osc vss osc", "xprescaler vdd vdd_osc vdd osc"))
    with pytest.raises(MeasureError, match="not one of the metered"):
        settling.metered_subckt(PLL.replace("xlpf vctrl vss hold lpf", "xlpf vctrl vss hold lpf\nxspare vdd vss spare"))
    with pytest.raises(MeasureError, match="continues"):
        settling.metered_subckt(PLL.replace("xpfd vdd vss ref fb", "xpfd vdd vss ref\n+ fb"))


# BEHAVIOURAL RING AND DIVIDERS

def test_ratio_table_follows_the_curve():
    curve = BandCurve([0.5, 0.8, 1.1], [0.8e9, 1.0e9, 1.15e9])
    volts, ratios = settling.ratio_table(curve, 20, 50e6)
    assert volts[0] == 0.5 and volts[-1] == 1.1
    assert ratios[np.argmin(np.abs(volts - 0.8))] == pytest.approx(1.0, abs=1e-9)
    assert np.all(np.diff(ratios) > 0)


def test_behavioural_divider_starts_low_with_its_first_edge_in_place():
    curve = BandCurve([0.5, 0.8, 1.1], [0.8e9, 1.0e9, 1.15e9])
    text = settling.behavioural_divider(curve, 20, 50e6, 1.8, 5e-9)
    assert "- 0.25))" in text  # 50 MHz times 5 ns
    assert "rdivider divided fb 200" in text
    with pytest.raises(MeasureError):
        settling.behavioural_divider(curve, 20, 50e6, 1.8, 12e-9)


def test_time_grid_puts_a_corner_at_every_time_once():
    text = settling.time_grid([3e-9, 1e-9, 2e-9, 2e-9])
    numbers = [float(field) for line in text.splitlines()[1:-2] for field in line[2:].split()]
    assert numbers[0::2] == pytest.approx([1e-9, 2e-9, 3e-9])
    with pytest.raises(MeasureError):
        settling.time_grid([])


# LOOP CHECKS

def test_edges_between_counts_each_period():
    ring = np.arange(0, 200e-9, 1e-9) + 0.1e-9
    fb = np.array([0.0, 20e-9, 40e-9, 58e-9])
    assert edges_between(ring, fb) == [20, 20, 18]
    assert edges_between([], fb) == [0, 0, 0]
    with pytest.raises(MeasureError):
        edges_between(ring, [40e-9, 20e-9])
    with pytest.raises(MeasureError):
        edges_between(ring, [20e-9])


def pulses(edges_and_widths, step=2e-12, stop=100e-9):
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for start, width in edges_and_widths:
        value[(time >= start) & (time < start + width)] = 1.8
    return time, value


@pytest.mark.parametrize("up_first", [True, False])
def test_lock_pulse_width_takes_the_shorter_pulse(up_first):
    # 40 ps between the edges, 300 ps of reset delay after the later one
    early = [(10e-9 + cycle * PERIOD, 340e-12) for cycle in range(4)]
    late = [(10.04e-9 + cycle * PERIOD, 300e-12) for cycle in range(4)]
    time, up = pulses(early if up_first else late)
    _, dn = pulses(late if up_first else early)
    assert lock_pulse_width(time, up, dn, 0.9, 5e-9, 90e-9, PERIOD) == pytest.approx(300e-12, abs=5e-12)


def test_lock_pulse_width_fails_on_a_stuck_or_lonely_pulse():
    time, up = pulses([(10e-9, 8e-9)])
    _, dn = pulses([(10e-9, 300e-12)])
    with pytest.raises(MeasureError, match="quarter period"):
        lock_pulse_width(time, up, dn, 0.9, 5e-9, 90e-9, PERIOD)
    time, up = pulses([(10e-9, 300e-12)])
    _, dn = pulses([(30e-9, 300e-12)])
    with pytest.raises(MeasureError):
        lock_pulse_width(time, up, dn, 0.9, 5e-9, 90e-9, PERIOD)
    with pytest.raises(MeasureError):
        lock_pulse_width(time, up, np.zeros_like(time), 0.9, 5e-9, 90e-9, PERIOD)


def test_straddling_steps_and_values_at():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    assert straddling_steps(time, [0.2, 1.2, 3.0]) == pytest.approx([1.0, 0.5, 2.5])
    with pytest.raises(MeasureError):
        straddling_steps(time, [5.0])
    assert values_at(time, time * 2, [0.5, 3.0]) == pytest.approx([1.0, 6.0])
    with pytest.raises(MeasureError):
        values_at(time, time * 2, [-1.0])
