import os
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from strake import bench, spice
from strake.measure import MeasureError, reach_margin, search_band_candidates


def test_bits_msb_first():
    assert bench.bits(8, ("trim3", "trim2", "trim1", "trim0")) == [
        "vtrim3 trim3 0 {vdd*1}", "vtrim2 trim2 0 {vdd*0}", "vtrim1 trim1 0 {vdd*0}", "vtrim0 trim0 0 {vdd*0}"]
    assert bench.bits(1, ("band2", "band1", "band0"))[-1] == "vband0 band0 0 {vdd*1}"
    assert bench.bits(6, ("band2", "band1", "band0"))[0] == "vband2 band2 0 {vdd*1}"


@pytest.mark.parametrize("code", [-1, 8])
def test_bits_out_of_range(code):
    with pytest.raises(MeasureError, match="does not fit 3 bits"):
        bench.bits(code, bench.BAND_BITS)


def _environment(monkeypatch, tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "125", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)} | changes
    for key, value in values.items():
        if value is None:
            monkeypatch.delenv(key, raising=False)
        else:
            monkeypatch.setenv(key, value)


def test_corner_from_environment(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path)
    corner = bench.corner_from_environment()
    assert (corner.name, corner.vdd, corner.temp) == ("ss_hot", 1.71, 125.0)


def test_corner_missing_variable(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path, SIGNOFF_NETLIST=None)
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST unset"):
        bench.corner_from_environment()


def test_corner_garbled_supply(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path, SIGNOFF_VDD="1.8V")
    with pytest.raises(MeasureError, match="unreadable corner setting"):
        bench.corner_from_environment()


def test_corner_missing_header(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path, SIGNOFF_HEADER=str(tmp_path / "absent.spice"))
    with pytest.raises(MeasureError, match="absent.spice does not exist"):
        bench.corner_from_environment()


def test_bands_at_vmid_rejects_a_ninth_band(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path)
    with pytest.raises(IndexError):
        bench.BandsAtVmid(bench.corner_from_environment())[8]


# TEMPERATURE OF A RUN

# The ring's two loads, as resistors, in every stub netlist here.
STUB_LOADS = """.subckt prescaler vdd vdd_osc vss clk out
rout out vss 1meg
.ends prescaler
.subckt outbuf vdd vdd_osc vss in out
rout in out 1k
.ends outbuf
"""

STUB_CELLS = """.subckt bias vdd vss en fast ilsb_p ibase_n vcasp vcasn vmid
rtop vdd vmid 17k
rbottom vmid vss 19k
rlsb ilsb_p vss 1meg
rbase ibase_n vss 1meg
rcasp vcasp vss 1meg
rcasn vcasn vss 1meg
.ends bias
.subckt vreg vdd vss en fast hold ibase_n ibase_f vdd_osc
vregulated vdd_osc vss 1.44
rfiltered ibase_f vss 1meg
.ends vreg
.subckt vtoi vss vdd_osc vctrl ibase_n vbp vbn
rbp vbp vss 1meg
rbn vbn vss 1meg
.ends vtoi
.subckt ring vdd vss vbp vbn band2 band1 band0 out
vclock out vss pulse(0 1.8 0.1n 20p 20p 0.48n 1n)
rn1 n1 vss 1k
.ends ring
""" + STUB_LOADS


def _stub_corner(monkeypatch, tmp_path, header_temp, corner_temp):
    _environment(monkeypatch, tmp_path, SIGNOFF_TEMP=str(corner_temp), SIGNOFF_VDD="1.8")
    (tmp_path / "header.spice").write_text(f"* stub header\n.temp {header_temp}\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(STUB_CELLS)
    return bench.corner_from_environment()


def test_at_temperature_replaces_the_header_line(monkeypatch, tmp_path):
    corner = _stub_corner(monkeypatch, tmp_path, 25, 25)
    cold = bench.at_temperature(corner, -40)
    assert cold.temp == -40.0 and cold.header != corner.header
    assert ".temp -40" in cold.header.read_text().splitlines()
    assert ".temp 25" in corner.header.read_text().splitlines()
    assert (cold.name, cold.vdd, cold.netlist) == (corner.name, corner.vdd, corner.netlist)


@pytest.mark.parametrize("header", ["* no temperature\n.param vdd=1.8\n", ".temp 25\n.TEMP 125\n"])
def test_at_temperature_needs_one_temp_line(monkeypatch, tmp_path, header):
    corner = _stub_corner(monkeypatch, tmp_path, 25, 25)
    corner.header.write_text(header)
    with pytest.raises(MeasureError, match=r"exactly 1 expected"):
        bench.at_temperature(corner, 125)


def test_oscillator_reads_frequency_at_the_asked_temperature(monkeypatch, tmp_path):
    corner = _stub_corner(monkeypatch, tmp_path, 25, 25)
    hot = bench.at_temperature(corner, 125)
    frequency, vmid = bench.oscillator(hot, 3, 0.85, "stub_hot", cycles=10, settle_ns=2.0)
    assert frequency == pytest.approx(1e9, rel=1e-3)
    assert vmid == pytest.approx(1.8 * 19 / 36, rel=1e-3)


def test_oscillator_rejects_a_run_at_the_wrong_temperature(monkeypatch, tmp_path):
    corner = _stub_corner(monkeypatch, tmp_path, 25, 125)
    with pytest.raises(MeasureError, match=r"ran at 25 C, not at the corner's 125 C"):
        bench.oscillator(corner, 0, None, "stub_wrong", cycles=10, settle_ns=2.0)


# FREQUENCY EARLY AND LATE IN ONE RUN

def _square(periods, high=1.8, step=1e-12):
    """A clock that rises at 0 and then after each of periods, high for the first half of each."""
    rises = np.concatenate([[0.0], np.cumsum(periods)])
    time = np.arange(-0.5e-9, rises[-1] + 0.5e-9, step)
    cycle = np.searchsorted(rises, time, side="right") - 1
    lengths = np.append(periods, periods[-1])
    value = np.where((cycle >= 0) & (time - rises[np.maximum(cycle, 0)] < lengths[np.maximum(cycle, 0)] / 2), high, 0.0)
    return time, value


def test_even_frequency_takes_whole_pairs_of_cycles():
    time, value = _square([0.9e-9, 1.1e-9] * 6)
    assert bench.even_frequency(time, value, 0.9, -0.1e-9, 8.05e-9) == pytest.approx(1e9, rel=1e-3)
    # Ten rises in the window give nine periods, five of them short, which read 1.011 GHz. The last one is dropped.
    assert bench.even_frequency(time, value, 0.9, -0.1e-9, 8.95e-9) == pytest.approx(1e9, rel=1e-3)
    assert bench.even_frequency(time, value, 0.9, 0.5e-9, 9.5e-9) == pytest.approx(1e9, rel=1e-3)


def test_even_frequency_needs_three_edges():
    time, value = _square([1e-9] * 6)
    with pytest.raises(MeasureError, match="at least 3 needed"):
        bench.even_frequency(time, value, 0.9, 0.5e-9, 2.5e-9)


CHIRP_RING = """.subckt ring vdd vss vbp vbn band2 band1 band0 out
* 1 GHz at the start, rising by 10 MHz a nanosecond
bclock out vss v = 0.9 + 0.9 * sin(2 * pi * (1e9 * time + 0.5e16 * time * time))
rn1 n1 vss 1k
.ends ring
"""


def test_drift_reads_the_early_and_the_late_window(monkeypatch, tmp_path):
    corner = _stub_corner(monkeypatch, tmp_path, 25, 25)
    cells = STUB_CELLS[:STUB_CELLS.index(".subckt ring")] + CHIRP_RING + STUB_CELLS[STUB_CELLS.index(".subckt prescaler"):]
    corner.netlist.write_text(cells)
    early, late = bench.drift(corner, 2, 0.88, "stub_drift", early_ns=10.0, late_ns=30.0, window_ns=4.0)
    assert early == pytest.approx(1.1e9, rel=5e-3)
    assert late == pytest.approx(1.3e9, rel=5e-3)


@pytest.mark.parametrize("early, late, window", [(10.0, 5.0, 2.0), (10.0, 30.0, 0.0), (3.0, 30.0, 4.0)])
def test_drift_rejects_windows_that_do_not_fit(monkeypatch, tmp_path, early, late, window):
    corner = _stub_corner(monkeypatch, tmp_path, 25, 25)
    with pytest.raises(MeasureError, match="do not fit one run"):
        bench.drift(corner, 2, 0.88, "stub_bad", early_ns=early, late_ns=late, window_ns=window)



def test_with_schematics_adds_the_named_blocks(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path)
    corner = bench.with_schematics(bench.corner_from_environment(), ["bias", "vtoi"])
    lines = corner.netlist.read_text().splitlines()
    assert lines[0] == f".include {(tmp_path / 'cells.spice').resolve()}"
    assert lines[1:] == [f".include {bench.ROOT / 'analog' / 'bias.spice'}", f".include {bench.ROOT / 'analog' / 'vtoi.spice'}"]


def test_with_schematics_refuses_a_block_already_there(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt bias vdd vss\n.ends\n")
    with pytest.raises(MeasureError, match="bias is in the sign-off netlist"):
        bench.with_schematics(bench.corner_from_environment(), ["bias"])


def test_with_schematics_refuses_an_unknown_block(monkeypatch, tmp_path):
    _environment(monkeypatch, tmp_path)
    with pytest.raises(MeasureError, match="no schematic"):
        bench.with_schematics(bench.corner_from_environment(), ["nokit_block"])


# STEPPED OSCILLATOR

# A ring whose frequency follows band and vctrl by a known law, its phase integrated on a 1 F capacitor from the
# first time step on, and a V-to-I that hands vctrl straight to vbp.
TUNED_CELLS = """.subckt bias vdd vss en fast ilsb_p ibase_n vcasp vcasn vmid
rtop vdd vmid 17k
rbottom vmid vss 19k
rbase ibase_n vss 1meg
.ends bias
.subckt vreg vdd vss en fast hold ibase_n ibase_f vdd_osc
vregulated vdd_osc vss 1.44
rfiltered ibase_f vss 1meg
.ends vreg
.subckt vtoi vss vdd_osc vctrl ibase_n vbp vbn
evbp vbp vss vctrl vss 1
rbn vbn vss 1meg
.ends vtoi
.subckt ring vdd vss vbp vbn band2 band1 band0 out
bphase vss phase i = (time > 0) * {rate}
cphase phase vss 1
rphase phase vss 1e15
bclock out vss v = 0.9 + 0.9 * sin(2 * pi * v(phase))
rn1 n1 vss 1k
.ends ring
""" + STUB_LOADS
TUNED_RATE = "1e9 * (1 + 0.6 * (v(vbp) - 0.85)) / (1 + 0.125 * (4 * v(band2) + 2 * v(band1) + v(band0)) / 1.8)"


def tuned_hz(band, vctrl):
    return 1e9 * (1 + 0.6 * (vctrl - 0.85)) / (1 + 0.125 * band)


def _tuned_corner(monkeypatch, tmp_path, rate=TUNED_RATE):
    corner = _stub_corner(monkeypatch, tmp_path, 125, 125)
    corner.netlist.write_text(TUNED_CELLS.format(rate=rate))
    return corner


def test_stepped_reads_every_level(monkeypatch, tmp_path):
    corner = _tuned_corner(monkeypatch, tmp_path)
    levels = [bench.Level(0, 0.5, 4e-9, 5e-9), bench.Level(3, 0.5, 2.5e-9, 6e-9), bench.Level(6, 0.5, 2.5e-9, 7e-9),
              bench.Level(6, 1.2, 3e-9, 5e-9), bench.Level(1, 1.2, 3e-9, 4e-9)]
    frequencies, vmid = bench.stepped(corner, levels, "stub_stepped")
    for level, frequency in zip(levels, frequencies):
        assert frequency == pytest.approx(tuned_hz(level.band, level.vctrl), rel=2e-3)
    assert vmid == pytest.approx(1.8 * 19 / 36, rel=1e-3)


def test_stepped_runs_slower_levels_for_a_slow_ring(monkeypatch, tmp_path, capsys):
    corner = _tuned_corner(monkeypatch, tmp_path, rate="0.35e9")
    levels = [bench.Level(0, 0.5, 4e-9, 4e-9)]
    with pytest.raises(bench.SlowRing):
        bench.stepped(corner, levels, "stub_slow")
    (frequency,), _ = bench.stepped_or_slower(corner, levels, "stub_slow")
    assert frequency == pytest.approx(0.35e9, rel=2e-3)
    assert "twice as long" in capsys.readouterr().err


def test_stepped_needs_levels_and_real_bands(monkeypatch, tmp_path):
    corner = _tuned_corner(monkeypatch, tmp_path)
    with pytest.raises(MeasureError, match="no levels"):
        bench.stepped(corner, [], "stub_empty")
    with pytest.raises(MeasureError, match="band 8 does not exist"):
        bench.stepped(corner, [bench.Level(8, 0.5, 4e-9, 4e-9)], "stub_band")


def test_band_levels_settle_longer_where_a_plate_is_freed(monkeypatch, tmp_path):
    corner = _tuned_corner(monkeypatch, tmp_path)
    levels = bench.band_levels(corner, bench.GRAY, 0.5)
    assert [level.band for level in levels] == list(bench.GRAY)
    assert levels[0].settle_s == bench.START_S
    freed = {(previous, band) for previous, band in zip(bench.GRAY, bench.GRAY[1:]) if previous & ~band}
    assert freed == {(3, 2), (7, 5), (5, 4)}
    for previous, level in zip(bench.GRAY, levels[1:]):
        assert level.settle_s == bench.BAND_SETTLE_S[(previous, level.band) not in freed]
    assert levels[7].window_s > levels[0].window_s


def test_period_guess_follows_band_vctrl_and_process(monkeypatch, tmp_path):
    corner = _tuned_corner(monkeypatch, tmp_path)
    slow = bench.period_guess(corner, 7, 0.5)
    assert slow > bench.period_guess(corner, 6, 0.5) > bench.period_guess(corner, 6, 1.2)
    assert bench.period_guess(corner, 0, 1.2) == pytest.approx(1 / bench.BAND0_HZ["ss"])
    assert bench.period_guess(replace(corner, name="ff_hot"), 7, 0.5) < slow


def test_bands_at_vmid_from_one_deck(monkeypatch, tmp_path):
    corner = _tuned_corner(monkeypatch, tmp_path)
    bands = bench.BandsAtVmid(corner, prefix="stub_search")
    assert len(bands) == 8
    vmid = 1.8 * 19 / 36
    for band in (4, 2, 7, 0):
        assert bands[band] == pytest.approx(tuned_hz(band, vmid), rel=2e-3)
    assert bands.vmid == pytest.approx(vmid, rel=1e-4)
    assert sorted(path.name for path in tmp_path.glob("stub_search*.sp")) == ["stub_search.sp", "stub_search_vmid.sp"]


def test_bands_at_vmid_without_band_0(monkeypatch, tmp_path):
    corner = _tuned_corner(monkeypatch, tmp_path)
    bands = bench.BandsAtVmid(corner, prefix="stub_search", bands=range(1, 8))
    assert bands[1] == pytest.approx(tuned_hz(1, 1.8 * 19 / 36), rel=2e-3)
    with pytest.raises(MeasureError, match="band 0 was left out"):
        bands[0]


def test_vmid_op_without_a_bias_fails(monkeypatch, tmp_path):
    corner = _tuned_corner(monkeypatch, tmp_path)
    corner.netlist.write_text(TUNED_CELLS.format(rate=TUNED_RATE).replace("bias", "other"))
    with pytest.raises(MeasureError):
        bench.vmid_op(corner)


# BENCHES ON THE STEPPED OSCILLATOR

BENCHES = bench.ROOT / "benches"


def run_bench(script, corner, *arguments):
    """Figures that a bench script prints when run on corner's files by the sign-off tool's variables."""
    environment = {**os.environ, "PYTHONPATH": str(bench.ROOT), "SIGNOFF_CORNER": corner.name, "SIGNOFF_VDD": str(corner.vdd),
                   "SIGNOFF_TEMP": str(corner.temp), "SIGNOFF_HEADER": str(corner.header),
                   "SIGNOFF_NETLIST": str(corner.netlist), "SIGNOFF_DIR": str(corner.folder)}
    result = subprocess.run([sys.executable, str(BENCHES / script), *arguments], env=environment, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return spice.values(result.stdout)


def test_ring_bench_reads_both_ends_of_every_band(monkeypatch, tmp_path):
    corner = _tuned_corner(monkeypatch, tmp_path)
    figures = run_bench("ring.py", corner)
    for band in range(8):
        assert figures[f"band{band}_low_ghz"] == pytest.approx(tuned_hz(band, 0.5) / 1e9, rel=2e-3)
        assert figures[f"band{band}_high_ghz"] == pytest.approx(tuned_hz(band, 1.2) / 1e9, rel=2e-3)
    assert figures["low_ghz"] == pytest.approx(tuned_hz(7, 0.5) / 1e9, rel=2e-3)
    assert figures["high_ghz"] == pytest.approx(tuned_hz(0, 1.2) / 1e9, rel=2e-3)
    # the least overlap is band 1's top less band 0's bottom, over band 0's span
    assert figures["overlap_pct"] == pytest.approx(100 * (1.21 / 1.125 - 0.79) / 0.42, abs=0.3)


def test_retention_searches_at_one_end_and_runs_at_the_other(monkeypatch, tmp_path):
    # 0.3% a degree: cold the ring runs 19.5% slow and hot 30% fast, so each direction picks its own bands
    rate = f"({TUNED_RATE}) * (1 + 0.003 * (temper - 25))"
    corner = _tuned_corner(monkeypatch, tmp_path, rate=rate)
    figures = run_bench("retention.py", corner)
    vmid = 1.8 * 19 / 36
    scale = {"cold": 1 - 0.003 * 65, "hot": 1 + 0.003 * 100}
    cases = []
    for search, run in (("cold", "hot"), ("hot", "cold")):
        at_vmid = [scale[search] * tuned_hz(band, vmid) for band in range(8)]
        for divide in (16, 18, 20):
            for band in search_band_candidates(at_vmid, divide * 50e6):
                low, high = scale[run] * tuned_hz(band, 0.5), scale[run] * tuned_hz(band, 1.2)
                case = f"{search}_to_{run}_n{divide}_band{band}"
                assert figures[f"{case}_low_ghz"] == pytest.approx(low / 1e9, rel=2e-3)
                assert figures[f"{case}_high_ghz"] == pytest.approx(high / 1e9, rel=2e-3)
                cases.append(reach_margin(low, high, divide * 50e6))
    assert figures["cases"] == len(cases)
    assert figures["margin_min_pct"] == pytest.approx(100 * min(cases), abs=0.3)
    assert figures["retained"] == int(min(cases) > 0)

