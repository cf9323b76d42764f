import json
import math
from pathlib import Path

import numpy as np
import pytest

from strake import jitter
from strake.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

RING = """
.subckt ring vdd vss vbp vbn band2 band1 band0 out
xp1 a c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn1 a c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.1
xn3 c b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; last stage
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtp out c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xtn out c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""

CHAIN = """
.subckt gate vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp2 far mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 far mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xn3 out far tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp3 out far vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn4 tail vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


class Loop:
    """Type-2 loop with a known open-loop gain, standing in for the model's LinearLoop."""

    def __init__(self, scale):
        self.scale = scale

    def open_loop(self, f_hz):
        return self.scale * (1e6 / f_hz) ** 2 * (1 + 1j * f_hz / 2e5)


# NETLIST

def test_ring_stages_in_signal_order():
    assert jitter.ring_stages(RING) == ["a", "b", "c"]


def test_ring_stages_of_the_project_ring():
    stages = jitter.ring_stages((ROOT / "analog" / "ring.spice").read_text())
    assert len(stages) == 3 and len(set(stages)) == 3


def test_ring_of_even_stages_fails():
    even = RING.replace("xp3 c b", "xp3 d b").replace("xn3 c b", "xn3 d b").replace(
        "xtp out c", "xp4 c d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\nxn4 c d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nxtp out c")
    with pytest.raises(MeasureError, match="odd number"):
        jitter.ring_stages(even)


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no subcircuit ring"):
        jitter.ring_stages(CHAIN)


def test_inverter_chain_both_ways():
    assert jitter.inverter_chain(CHAIN, "gate", "in") == [("in", "mid"), ("mid", "far")]
    with pytest.raises(MeasureError, match="no static inverter at out"):
        jitter.inverter_chain(CHAIN, "gate", "out", forward=False)
    assert jitter.inverter_chain(CHAIN, "gate", "far", forward=False) == [("in", "mid"), ("mid", "far")]


def test_divider_edge_is_the_counter_output_stage():
    text = "".join((ROOT / "analog" / f"{cell}.spice").read_text() for cell in ("pfd", "counter"))
    divider = [stage for stage in jitter.edge_stages(text) if stage[0] == "divider" and stage[1].startswith("xcounter.")]
    assert divider == [("divider", "xcounter.tcn", "xcounter.tcn", "fb", "fall")]


# RAW FILES

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise.m.xring.xn1.msky130_fd_pr__nfet_01v8\tvoltage-density
\t2\tonoise.m.xring.xn1.msky130_fd_pr__nfet_01v8.1overf\tvoltage-density
\t3\tonoise_r.xlpf.xr.rbody\tvoltage-density
Values:
 0\t1.0e+03
\t3.0e-09
\t1.0e-09
\t2.0e-09

 1\t1.0e+04
\t2.0e-09
\t1.0e-10
\t2.0e-09
"""


def test_read_raw_and_device_noise(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    plot = jitter.read_raw(path)[0]
    assert list(plot["frequency"]) == [1e3, 1e4]
    noise = jitter.device_noise(plot)
    total, flicker = noise["m.xring.xn1.msky130_fd_pr__nfet_01v8"]
    assert total == pytest.approx([9e-18, 4e-18])
    assert flicker == pytest.approx([1e-18, 1e-20])
    assert list(noise["r.xlpf.xr.rbody"][1]) == [0, 0]
    assert jitter.block_of("r.xlpf.xr.rbody") == "xlpf"
    assert jitter.local_name("m.xring.xn1.msky130_fd_pr__nfet_01v8") == "xn1"


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW[:RAW.rindex("2.0e-09")])
    with pytest.raises(MeasureError, match="ends after 7 of 8 values"):
        jitter.read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("1.0e-10", "1.0e-1O"))
    with pytest.raises(MeasureError, match="is not a number"):
        jitter.read_raw(path)
    with pytest.raises(MeasureError, match="does not exist"):
        jitter.read_raw(tmp_path / "absent.raw")


def test_noise_without_device_summary_fails():
    with pytest.raises(MeasureError, match="no per-device noise"):
        jitter.device_noise({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})
    with pytest.raises(MeasureError, match="not its total"):
        jitter.device_noise({"onoise.m.x.m1.1overf": np.ones(2)})


# IMPULSE SENSITIVITY

def _kicked(shifts, period=1e-9, cycles=40, kick_every=8):
    reference = np.arange(cycles) * period + 0.3e-9
    kicks = reference[2::kick_every][:len(shifts)] + 0.25 * period
    kicked = reference.copy()
    for time, shift in zip(kicks, shifts):
        kicked[reference > time] += shift
    return reference, kicked, kicks


def test_kick_shifts_recover_known_delays():
    reference, kicked, kicks = _kicked([2e-12, -1e-12, 0.5e-12])
    assert jitter.kick_shifts(reference, kicked, kicks) == pytest.approx([2e-12, -1e-12, 0.5e-12], abs=1e-18)


def test_kick_shifts_sign_follows_the_kicked_copy():
    reference, kicked, kicks = _kicked([2e-12])
    assert jitter.kick_shifts(kicked, reference, kicks) == pytest.approx([-2e-12], abs=1e-18)


def test_kicks_too_close_fail():
    reference, kicked, _ = _kicked([1e-12])
    with pytest.raises(MeasureError, match="no settled edge"):
        jitter.kick_shifts(reference, kicked, [5.4e-9, 5.9e-9])


def test_kick_schedule_leaves_one_settled_edge_after_every_kick():
    period = 1e-9
    times, stop = jitter.kick_schedule(period)
    reference = np.arange(0.3e-9, stop, period)
    shifts = 1e-12 * (1 + np.arange(times.size)) * (-1.0) ** np.arange(times.size)
    kicked = reference.copy()
    for time, shift in zip(times, shifts):
        later = reference > time
        kicked[later] += shift
        # the first edge after a kick lies 10% beyond where the delay settles
        kicked[np.argmax(later)] += 0.1 * shift
    assert jitter.kick_shifts(reference, kicked, times, jitter.KICK_SETTLE_CYCLES) == pytest.approx(shifts, abs=1e-18)
    assert jitter.kick_shifts(reference, kicked, times, 0.0) != pytest.approx(shifts, abs=1e-15)
    phases = np.sort(jitter.kick_phases(reference, times))
    assert np.diff(phases) == pytest.approx(np.full(times.size - 1, 1 / jitter.KICK_PHASES))
    assert reference[-1] > times[-1] + 2 * period


def test_copies_share_one_bias_only_when_asked():
    shared = jitter.ring_body(2, "vctrl", ["", "k0", "k1"], shared_bias=True)
    assert shared.count("\nxbias") == 1 and shared.count("\nxvreg") == 1 and shared.count("\nxvtoi") == 3
    assert all(f"ibase_f vbp{tag} " in shared for tag in ("", "k0", "k1"))
    assert all(f"xring{tag} vdd_osc 0 " in shared for tag in ("", "k0", "k1"))
    own = jitter.ring_body(2, "vctrl", ["", "k0", "k1"])
    assert own.count("\nxbias") == 3 and own.count("\nxvreg") == 3 and "ibase_fk1 vbpk1 " in own
    assert "xringk1 vdd_osck1 0 " in own


def test_a_stepped_supply_reaches_the_rings_through_a_stiff_copy():
    body = jitter.ring_body(2, "vctrl", [""], supply_step="pwl(0 0 1n 0.01)")
    assert "xvreg vdd 0 en fast hold ibase_n ibase_f vdd_osc_reg vreg" in body
    assert "vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)" in body
    assert "eheld held 0 vdd_osc_reg 0 1" in body and "vstep vdd_osc held pwl(0 0 1n 0.01)" in body
    assert "xring vdd_osc 0 " in body and "xvreg vdd 0 en fast 0 ibase_n ibase_f vdd_osc vreg" not in body


def test_estimate_refuses_a_lock_pulse_out_of_range():
    for pulse in (0.0, -2e-10, 6e-9, math.nan):
        with pytest.raises(MeasureError, match="lock pulse"):
            jitter.estimate(None, 2, 0.8, {}, pulse)


def test_kick_phases_from_rising_edges():
    rising = np.arange(10) * 1e-9
    assert jitter.kick_phases(rising, [2.25e-9, 5.75e-9]) == pytest.approx([0.25, 0.75])
    falling = rising + 0.5e-9
    assert jitter.kick_phases(falling, [2.25e-9]) == pytest.approx([0.75])
    with pytest.raises(MeasureError, match="outside the reference edges"):
        jitter.kick_phases(rising, [20e-9])


def test_universal_sensitivity_moves_each_stage_to_its_own_edge():
    kicks = {"phases": np.array([0.5, 0.5]), "offsets": np.array([0.0, 0.25]), "nodes": np.array([0, 1]),
             "shifts": np.array([1e-12, 2e-12]), "charge": 1e-15}
    phase, per_charge = jitter.universal_sensitivity(kicks)
    assert phase == pytest.approx([0.5, 0.25])
    assert per_charge == pytest.approx([1e3, 2e3])


def test_periodic_interpolation_wraps():
    values = jitter.periodic_interpolation([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], [0.0, 0.95, 0.3])
    assert values == pytest.approx([1.5, 1.75, 2.0])
    with pytest.raises(MeasureError, match="share one phase"):
        jitter.periodic_interpolation([0.1, 1.1, 0.5], [1, 2, 3], [0.2])


# JITTER FROM SENSITIVITY AND NOISE

def test_white_noise_gives_the_known_integrated_jitter():
    # delay per charge h and white current density S give S_x = h^2 S / (2 pi f)^2, whose integral
    # over the band is h^2 S (1/f1 - 1/f2) / (4 pi^2)
    h, density = 1.2e3, 4e-23
    coefficients = jitter.ring_coefficients(np.full((1, 8), h), np.full((1, 8), density), np.zeros((1, 8)), [1.0], 1e4)
    frequency = np.logspace(3, 8, 51)
    total = jitter.integrate(frequency, jitter.ring_spectrum(frequency, coefficients)[0])
    expected = h ** 2 * density * (1 / 10e3 - 1 / 25e6) / (4 * math.pi ** 2)
    assert total == pytest.approx(expected, rel=1e-3)


def test_white_noise_counts_only_where_it_meets_the_sensitivity():
    sensitivity = np.array([[2.0, 0.0, 0.0, 0.0]])
    noise = np.array([[1.0, 0.0, 0.0, 0.0]])
    white, *_ = jitter.ring_coefficients(sensitivity, noise, np.zeros((1, 4)), [1.0], 1e4)
    assert white == pytest.approx([1.0])
    white, *_ = jitter.ring_coefficients(sensitivity, noise[:, ::-1], np.zeros((1, 4)), [1.0], 1e4)
    assert white == pytest.approx([0.0])


def test_flicker_upconverts_through_the_mean():
    flicker = np.full((1, 4), 4.0)
    _, balanced, *_ = jitter.ring_coefficients(np.array([[1.0, -1.0, 1.0, -1.0]]), np.zeros((1, 4)), flicker, [1.0], 1e4)
    assert balanced == pytest.approx([0.0])
    _, one_sided, *_ = jitter.ring_coefficients(np.array([[1.0, 0.0, 1.0, 0.0]]), np.zeros((1, 4)), flicker, [1.0], 1e4)
    assert one_sided == pytest.approx([1.0])


def test_ring_coefficients_reject_bad_input():
    with pytest.raises(MeasureError, match="must match"):
        jitter.ring_coefficients(np.ones((2, 3)), np.ones((2, 4)), np.ones((2, 3)), [1, 1], 1e4)
    with pytest.raises(MeasureError, match="negative"):
        jitter.ring_coefficients(np.ones((1, 3)), -np.ones((1, 3)), np.ones((1, 3)), [1], 1e4)
    with pytest.raises(MeasureError, match="not finite"):
        jitter.ring_coefficients(np.full((1, 3), np.nan), np.ones((1, 3)), np.ones((1, 3)), [1], 1e4)


def test_integrate_known_integral_and_bad_band():
    frequency = np.logspace(3, 8, 11)
    assert jitter.integrate(frequency, 1 / frequency ** 2) == pytest.approx(1 / 10e3 - 1 / 25e6, rel=1e-4)
    with pytest.raises(MeasureError, match="not inside the data"):
        jitter.integrate(frequency, 1 / frequency ** 2, 10, 1e6)
    with pytest.raises(MeasureError, match="negative"):
        jitter.integrate(frequency, -np.ones(11))


def test_edge_density_integrates_to_the_edge_variance():
    frequency = np.logspace(3, math.log10(25e6), 200)
    density = jitter.edge_density(1e-24, np.zeros(200), frequency, 50e6)
    assert jitter.integrate(frequency, density, 1e3, 25e6) == pytest.approx(1e-24 * (25e6 - 1e3) / 25e6, rel=1e-3)


def test_phase_noise_of_a_known_delay_density():
    # L = (2 pi f0)^2 S_x / 2
    density = 2e-10 / (2 * math.pi * 1e9) ** 2
    assert jitter.phase_noise_dbc([density], 1e9)[0] == pytest.approx(-100.0)


def test_loop_shapes_each_source_its_own_way():
    frequency = np.logspace(4, math.log10(25e6), 100)
    flat = np.full(100, 1e-30)
    worst, results = jitter.combine({"ring": flat}, {}, {"reference": flat}, {20: Loop(1.0)}, 1e9, np.ones(100), 1e9, frequency)
    _, shares, densities = results[worst]
    assert densities["ring"][0] < 1e-3 * flat[0]
    assert densities["reference"][0] == pytest.approx(flat[0], rel=1e-2)
    assert densities["ring"][-1] == pytest.approx(flat[-1], rel=1e-2)


def test_worst_divide_is_picked_in_either_order():
    frequency = np.logspace(4, math.log10(25e6), 100)
    free = {"ring": np.full(100, 1e-30)}
    for loops in ({16: Loop(4.0), 20: Loop(0.5)}, {20: Loop(0.5), 16: Loop(4.0)}):
        worst, results = jitter.combine(free, {}, {}, loops, 1e9, np.ones(100), 1e9, frequency)
        assert worst == 20
        assert results[20][0] > results[16][0]


def test_vctrl_current_reaches_the_output_through_the_filter():
    frequency = np.logspace(4, math.log10(25e6), 100)
    current = np.full(100, 1e-24)
    worst, results = jitter.combine({}, {"pump": current}, {}, {20: Loop(1e-12)}, 5e8, np.full(100, 1e4), 1e9, frequency)
    expected = current * (5e8 * 1e4 / (1e9 * 2 * np.pi * frequency)) ** 2
    assert results[20][2]["pump"] == pytest.approx(expected, rel=1e-6)


# EDGES

def test_slew_of_each_edge():
    time = np.linspace(0, 10e-9, 10001)
    wave = np.clip((time - 2e-9) * 1.8e10, 0, 1.8) - np.clip((time - 6e-9) * 0.9e10, 0, 1.8)
    assert jitter.slew(time, wave, 0.36, 1.44, "rise") == pytest.approx(1.8e10, rel=1e-3)
    assert jitter.slew(time, wave, 0.36, 1.44, "fall") == pytest.approx(0.9e10, rel=1e-3)


# RESULT FILE

def test_dump_and_lines(tmp_path):
    result = jitter.Jitter(corner="tt", rj_ps=7.5, divide=20, shares={"ring": 6.0}, frequency_hz=[1e4, 2e4],
                           phase_noise_dbc={"total": [-90.0, -95.0]}, divides_ps={20: 7.5}, details={"f0_hz": 1e9})
    result.dump(tmp_path / "phase_noise.json")
    data = json.loads((tmp_path / "phase_noise.json").read_text())
    assert data["rj_ps"] == 7.5 and data["corner"] == "tt" and data["shares_ps"] == {"ring": 6.0}
    assert "not from a noisy run" in data["estimate"]
    assert result.lines()[:3] == ["rj_ps = 7.500", "rj_divide = 20", "rj_ring_ps = 6.000"]


# SECOND METHOD

def test_isf_moments_of_a_known_curve():
    phases = np.linspace(0, 1, 200, endpoint=False) ** 1.5
    rms, mean = jitter.isf_moments(phases, 0.5 + np.sin(2 * np.pi * phases))
    assert rms == pytest.approx(math.sqrt(0.25 + 0.5), rel=1e-3)
    assert mean == pytest.approx(0.5, rel=1e-3)


def test_period_jitter_of_a_random_walk():
    generator = np.random.default_rng(5)
    period, sigma = 1e-9, 0.1e-12
    reference = np.arange(2000) * period
    walk = np.cumsum(generator.normal(0, sigma, reference.size)) + generator.normal(0, 0.05e-12, reference.size)
    assert jitter.period_jitter(reference, reference + walk) == pytest.approx(sigma ** 2, rel=0.1)
    assert jitter.period_jitter(reference, reference + 0.2 * walk) == pytest.approx(0.04 * sigma ** 2, rel=0.1)


def test_period_jitter_needs_enough_edges_and_a_walk():
    reference = np.arange(50) * 1e-9
    with pytest.raises(MeasureError, match="at least 80 needed"):
        jitter.period_jitter(reference, reference + 1e-13)
    reference = np.arange(500) * 1e-9
    with pytest.raises(MeasureError, match="does not accumulate"):
        jitter.period_jitter(reference, reference + 1e-13 * (-1.0) ** np.arange(500))


def test_held_noise_sees_fewer_harmonics():
    phases = np.linspace(0, 1, 256, endpoint=False)
    flat = jitter.held_sensitivity_square(phases, np.full(256, 2.0), 0.3)
    assert flat == pytest.approx(4.0, rel=1e-6)
    wave = np.cos(2 * np.pi * 3 * phases)
    assert jitter.held_sensitivity_square(phases, wave, 0.0) == pytest.approx(0.5, rel=1e-2)
    assert jitter.held_sensitivity_square(phases, wave, 0.1) == pytest.approx(0.5 * np.sinc(0.3) ** 2, rel=1e-2)


def test_kick_waveform_carries_the_charge():
    points = np.array(jitter.kick_waveform([1e-9, 3e-9], 3e-15))
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(6e-15, rel=1e-9)
    assert points[:, 1].max() == pytest.approx(3e-15 / jitter.KICK_WIDTH)
    with pytest.raises(MeasureError, match="overlaps"):
        jitter.kick_waveform([1e-9, 1.005e-9], 3e-15)


def test_sensitivity_integral_follows_the_phase():
    time = np.linspace(0, 10e-9, 10001)
    edges = np.arange(11) * 1e-9
    phases = np.linspace(0, 1, 8, endpoint=False)
    # sensitivity 2e3 s/C in the first half of each cycle and 0 in the second
    per_charge = np.where(phases < 0.5, 2e3, 0.0)
    current = np.full_like(time, 1e-6)
    delay = jitter.sensitivity_integral(time, [current], edges, phases, per_charge, [0.0])
    expected = 1e-6 * 10e-9 * np.mean(jitter.periodic_interpolation(phases, per_charge, (np.arange(1000) + 0.5) / 1000))
    assert delay[-1] == pytest.approx(expected, rel=1e-2)
    shifted = jitter.sensitivity_integral(time, [current], edges, phases, per_charge, [0.5])
    assert shifted[-1] == pytest.approx(delay[-1], rel=1e-2)
    assert jitter.sensitivity_integral(time, [-current], edges, phases, per_charge, [0.0])[-1] == pytest.approx(-delay[-1])
    with pytest.raises(MeasureError, match="2 currents but 1 stage offsets"):
        jitter.sensitivity_integral(time, [current, current], edges, phases, per_charge, [0.0])


# OPERATING POINT OF THE HELD AND LOADED DECKS

RUNNING = {"vbp_v": 0.6405, "vbn_v": 0.7513, "vdd_osc_v": 1.4308}


def operating_log(tag, vbp, vbn, vdd_osc):
    return f"op_vbp_{tag} = {vbp}\nop_vbn_{tag} = {vbn}\nop_vdd_osc_{tag} = {vdd_osc}\n"


SEED_BODY = """vsupply vdd 0 {vdd}
vhold hold 0 dc {vdd}
vctrl vctrl 0 dc 0.9 ac 1
bsensor fsense 0 v = 2 * v(vbn)
btemp temperature 0 v=temper
bload out 0 i = 1m * v(vbn)
xvreg vdd 0 en fast hold ibase_n ibase_f vdd_osc vreg
"""
SEED_LOG = """node voltages follow
vdd = 1.8
hold = 1.8
vctrl = 0.9
fsense = 1.5
temperature = 25
vdd_osc = 1.4308
xvreg.fb = 0.7154
out = 0.2
m.xvreg.xa_p.msky130_fd_pr__pfet_01v8_lvt#body = 1.8
vsupply#branch = -0.002
"""


def test_source_nodes_are_those_a_source_holds():
    assert jitter.source_nodes(SEED_BODY) == {"vdd", "hold", "vctrl", "fsense", "temperature"}


def test_node_voltages_leave_out_branches_and_device_nodes():
    voltages = jitter.node_voltages(SEED_LOG)
    assert voltages["vdd_osc"] == 1.4308 and voltages["xvreg.fb"] == 0.7154
    assert not any("#" in name for name in voltages)


def test_node_voltages_of_an_empty_or_garbled_log_fail():
    with pytest.raises(MeasureError, match="no node voltage"):
        jitter.node_voltages("node voltages follow\nDoing analysis at TEMP = 25\n")
    with pytest.raises(MeasureError, match="no node voltage listing"):
        jitter.node_voltages("vdd_osc = 1.43\n")
    with pytest.raises(MeasureError, match="holds vdd_osc"):
        jitter.node_voltages("node voltages follow\nvdd_osc = nan\n")


def test_seed_deck_seeds_every_free_node(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("")
    netlist.write_text("")
    from strake.bench import Corner
    corner = Corner("tt", 1.8, 25.0, header, netlist, tmp_path)
    decks = []

    def fake_run(deck_text, folder, name):
        decks.append(deck_text)
        return SEED_LOG

    monkeypatch.setattr(jitter.spice, "run_deck", fake_run)
    seed = jitter.operating_seed(corner, SEED_BODY, "seed", "* seeds")
    assert seed == ".nodeset v(vdd_osc)=1.4308 v(xvreg.fb)=0.7154 v(out)=0.2"
    assert "op\necho node voltages follow\nprint all" in decks[0]
    with pytest.raises(MeasureError, match="does not hold hold high"):
        jitter.operating_seed(corner, jitter.hold_low(SEED_BODY), "seed", "* seeds")


def empty_corner(tmp_path, name, vdd, temp):
    """A corner whose header and netlist are empty files, for decks that a test never simulates."""
    from strake.bench import Corner
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("")
    netlist.write_text("")
    return Corner(name, vdd, temp, header, netlist, tmp_path)


def test_seed_deck_with_a_node_far_beyond_the_supply_tries_the_next_way(tmp_path, monkeypatch):
    # the point that a second op settled on at ss and 125 C, with the V-to-I's degeneration node at 8.3 kV
    corner = empty_corner(tmp_path, "ss_hot", 1.71, 125.0)
    false = SEED_LOG.replace("out = 0.2", "xvtoi.deg = 8346.7")
    logs = [false, SEED_LOG]
    monkeypatch.setattr(jitter.spice, "run_deck", lambda deck_text, folder, name: logs.pop(0))
    assert jitter.operating_seed(corner, SEED_BODY, "seed", "* seeds") == ".nodeset v(vdd_osc)=1.4308 v(xvreg.fb)=0.7154 v(out)=0.2"
    logs = [false, false]
    with pytest.raises(MeasureError, match="xvtoi.deg at 8347 V"):
        jitter.operating_seed(corner, SEED_BODY, "seed", "* seeds")


def test_seed_deck_node_that_a_source_holds_may_lie_beyond_the_supply(tmp_path, monkeypatch):
    # the frequency sensor's output holds Hz as volts: 3.288 GHz read 3.288e9 V in the held-ring seed deck at tt
    corner = empty_corner(tmp_path, "tt", 1.8, 27.0)
    sensed = SEED_LOG.replace("fsense = 1.5", "fsense = 3.288e+09")
    logs = [sensed]
    monkeypatch.setattr(jitter.spice, "run_deck", lambda deck_text, folder, name: logs.pop(0))
    assert jitter.operating_seed(corner, SEED_BODY, "seed", "* seeds") == ".nodeset v(vdd_osc)=1.4308 v(xvreg.fb)=0.7154 v(out)=0.2"
    # the load's node is Newton's own, not a source's, so the same value there is a false point
    logs = [SEED_LOG.replace("out = 0.2", "out = 3.288e+09")] * 2
    with pytest.raises(MeasureError, match="out at 3.288e"):
        jitter.operating_seed(corner, SEED_BODY, "seed", "* seeds")


def test_hold_low_turns_the_one_hold_source_low():
    assert "vhold hold 0 dc 0\n" in jitter.hold_low(SEED_BODY)
    with pytest.raises(MeasureError):
        jitter.hold_low("vsupply vdd 0 {vdd}\n")


def test_operating_echo_prints_each_node_under_its_tag():
    text = jitter.operating_echo("s3")
    assert text.splitlines()[0] == "op" and text.splitlines()[-1] == "destroy"
    for node in ("vbp", "vbn", "vdd_osc"):
        assert f'echo "op_{node}_s3 = $&op_{node}_s3"' in text


def test_operating_points_near_the_running_ring_pass():
    log = operating_log("s0", 0.6405, 0.7513, 1.4307) + operating_log("s1", 0.6410, 0.7510, 1.4310)
    jitter.check_operating(log, RUNNING, ["s0", "s1"], "deck")


def test_false_operating_point_fails():
    # the point Newton found at tt with the series device off
    log = operating_log("s0", 0.6405, 0.7513, 1.4307) + operating_log("s1", -0.0276, 0.1531, -0.1261)
    with pytest.raises(MeasureError, match="vbp is -0.0276 V at point s1"):
        jitter.check_operating(log, RUNNING, ["s0", "s1"], "deck")


def test_operating_point_off_by_a_tenth_fails_either_way():
    for scale in (0.9, 1.1):
        with pytest.raises(MeasureError, match="vdd_osc"):
            jitter.check_operating(operating_log("s0", 0.6405, 0.7513, 1.4308 * scale), RUNNING, ["s0"], "deck")


def test_missing_operating_point_fails():
    with pytest.raises(MeasureError, match="printed no op_vbp_s1"):
        jitter.check_operating(operating_log("s0", 0.6405, 0.7513, 1.4307), RUNNING, ["s0", "s1"], "deck")
    with pytest.raises(MeasureError):
        jitter.check_operating("op_vbp_s0 = garbled\n", RUNNING, ["s0"], "deck")


def test_a_noise_deck_body_holds_hold_high_for_its_seeds():
    body = jitter.ring_body(2, "vctrl", [""], transient=False)
    assert "vhold hold 0 dc {vdd}\n" in body and "xvreg vdd 0 en fast hold ibase_n ibase_f vdd_osc vreg" in body


def test_seed_deck_tries_the_next_way_after_a_false_point(tmp_path, monkeypatch):
    from strake.bench import Corner
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("")
    netlist.write_text("")
    corner = Corner("tt", 1.8, 25.0, header, netlist, tmp_path)
    logs = [operating_log("seed", 0.2135, 1.33, 1.4657) + SEED_LOG, operating_log("seed", 0.6405, 0.7513, 1.4308) + SEED_LOG]
    decks = []

    def fake_run(deck_text, folder, name):
        decks.append(deck_text)
        return logs[len(decks) - 1]

    monkeypatch.setattr(jitter.spice, "run_deck", fake_run)
    assert jitter.operating_seed(corner, SEED_BODY, "seed", "* seeds", RUNNING).startswith(".nodeset v(vdd_osc)=1.4308")
    assert ".option gminsteps=0" in decks[0] and ".option gminsteps=0" not in decks[1]
    assert ".nodeset v(vbp)=0.64050 v(vbn)=0.75130 v(vdd_osc)=1.43080" in decks[0]

    decks.clear()
    logs[1] = logs[0]
    with pytest.raises(MeasureError, match="no way of solving the seed deck"):
        jitter.operating_seed(corner, SEED_BODY, "seed", "* seeds", RUNNING)
