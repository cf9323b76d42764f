import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider_speed  # noqa: E402
from strake.measure import MeasureError  # noqa: E402


# DECK

def test_body_sets_speed_mode_and_data_file(tmp_path):
    body = divider_speed.divider_body(1.5, 2, tmp_path / "out.txt")
    assert ".param fin_ghz = 1.500000" in body.splitlines()
    assert ".param mode = 2" in body.splitlines()
    assert f"wrdata {tmp_path / 'out.txt'} " in body
    assert not body.lstrip().startswith("* divider speed")
    assert ".end\n" not in body


def test_body_refuses_a_deck_without_its_lines(monkeypatch, tmp_path):
    text = divider_speed.DECK.read_text()
    for cut in (".param mode = 0\n", "wrdata divider.txt"):
        deck = tmp_path / "deck.sp"
        deck.write_text(text.replace(cut, "* cut\n" if cut.startswith(".param") else "print"))
        monkeypatch.setattr(divider_speed, "DECK", deck)
        with pytest.raises(MeasureError, match="must hold"):
            divider_speed.divider_body(1.5, 0, tmp_path / "out.txt")


def test_deck_feeds_the_ring_supply_from_one_source_and_writes_every_wave():
    lines = divider_speed.DECK.read_text().splitlines()
    sources = [line for line in lines if re.match(r"vosc\s", line)]
    assert sources == ["vosc vdd_osc 0 {vosc}"]
    assert [line for line in lines if re.match(r"\.param vosc\s*=", line)] == [".param vosc = 1.44"]
    # the tap's stand-in and the prescaler's meter hang on that net and on no other source
    assert any(line.startswith("XMPd clk src vdd_osc vdd_osc ") for line in lines)
    assert "Vpre_osc vdd_pre_osc vdd_osc 0" in lines
    wrdata = [line for line in lines if line.startswith("wrdata divider.txt")]
    assert len(wrdata) == 1 and len(wrdata[0].split()) - 2 == len(divider_speed.WAVES)


# POWER

def wave(ipre, ipre_osc, vpre_osc):
    time = np.linspace(0, 10e-9, 101)
    flat = np.ones_like(time)
    return {"time": time, "ipre": ipre * flat, "ipre_osc": ipre_osc * flat, "vpre_osc": vpre_osc * flat}


def test_prescaler_power_adds_both_supplies():
    # 1 mA from 1.8 V and 0.5 mA from 1.44 V
    total, core = divider_speed.prescaler_power(wave(-1e-3, -0.5e-3, 1.44), 1.8, (1e-9, 9e-9))
    assert core == pytest.approx(0.72e-3, rel=1e-6)
    assert total == pytest.approx(2.52e-3, rel=1e-6)
    # the other way round the figures differ, so a swapped meter shows
    total, core = divider_speed.prescaler_power(wave(-0.5e-3, -1e-3, 1.44), 1.8, (1e-9, 9e-9))
    assert (total, core) == (pytest.approx(2.34e-3, rel=1e-6), pytest.approx(1.44e-3, rel=1e-6))


def test_prescaler_power_refuses_a_reversed_or_idle_meter():
    with pytest.raises(MeasureError, match="reversed"):
        divider_speed.prescaler_power(wave(-1e-3, 0.5e-3, 1.44), 1.8, (1e-9, 9e-9))
    with pytest.raises(MeasureError, match="reversed"):
        divider_speed.prescaler_power(wave(-1e-3, 0.0, 1.44), 1.8, (1e-9, 9e-9))
    with pytest.raises(MeasureError):
        divider_speed.prescaler_power(wave(-1e-3, -0.5e-3, 1.44), 1.8, (1e-9, 20e-9))
