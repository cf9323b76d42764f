import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from strake import jitter, measure, spice
from strake.bench import ROOT, Corner
from strake.measure import MeasureError

CELLS = ("bias", "vreg", "vtoi", "ring", "prescaler", "outbuf")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
SEEDS = (11, 12)
CYCLES = 500
STEPS_PER_CYCLE = 200
START_NS = 15.0
# Each random value is held for this part of a cycle. Holding it for one time step put a breakpoint on
# every step and multiplied the run time. The ratio is irrational so that the holds drift across the cycle.
HOLD_CYCLES = 1 / (12 * 2 ** 0.5)


def typical_corner(folder):
    """The tt corner in plain ngspice, with the kit's library and the project's cells."""
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / "spice"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise MeasureError(f"{library} does not exist")
    header = folder / "header.spice"
    header.write_text(f".lib {library} tt\n.temp 25\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "analog" / f"{cell}.spice").read_text() + "\n" for cell in CELLS))
    return Corner("tt", 1.8, 25.0, header, netlist, folder)


def noisy_run(corner, band, vctrl, stages, frequency, sigmas, seed, cycles, kicks, level):
    """A ring whose stage nodes get seeded random currents, against a quiet copy in the same run.

    Returns the variance of the noisy copy's delay change over one cycle, the growth of the delay's
    variance per cycle, and how the delay's change over each cycle compares with the change that the
    sensitivity predicts from the currents injected (ratio of their rms and their correlation). Edges are read
    where the first stage crosses level, half the regulated supply."""
    name = f"noisy_seed{seed}"
    period = 1 / frequency
    step = period / STEPS_PER_CYCLE
    hold = HOLD_CYCLES * period
    stop = START_NS * 1e-9 + cycles * period
    sources = []
    for number, (stage, sigma) in enumerate(zip(stages, sigmas)):
        # The quiet copy gets sources of zero spread, so both copies share the same breakpoints.
        sources.append(f"iquiet{number} 0 xring.{stage} trrandom(2 {hold:.5e} 0 0 0)")
        sources.append(f"inoise{number} 0 into{number} trrandom(2 {hold:.5e} 0 {sigma:.5e} 0)")
        sources.append(f"vinto{number} into{number} xringn.{stage} 0")
    probes = [f"v(xring.{stages[0]})", f"v(xringn.{stages[0]})"] + [f"i(vinto{number})" for number in range(len(stages))]
    body = jitter.ring_body(band, "vctrl", ["", "n"], vctrl=vctrl) + f"""
.option seed={seed}
vctrl vctrl 0 {vctrl:.5f}
{chr(10).join(sources)}
istart 0 xring.{stages[0]} {jitter.START_KICK}
istartn 0 xringn.{stages[0]} {jitter.START_KICK}
.save {' '.join(probes)}
.tran {step:.4e} {stop:.4e} 0 {step:.4e}
.control
run
wrdata {corner.folder / (name + '.txt')} {' '.join(probes)}
.endc
"""
    spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* ring with seeded noise currents, seed {seed}"),
                   corner.folder, name)
    currents = [f"into{number}" for number in range(len(stages))]
    wave = measure.read_wrdata(corner.folder / (name + ".txt"), ["quiet", "noisy", *currents])
    time = wave["time"]
    settled = time > START_NS * 1e-9
    quiet = measure.crossings(time[settled], wave["quiet"][settled], level, "rise")
    noisy = measure.crossings(time[settled], wave["noisy"][settled], level, "rise")
    edges, delay = measure.edge_offset_series(quiet, noisy)

    phases, per_charge = jitter.universal_sensitivity(kicks)
    all_noisy = measure.crossings(time, wave["noisy"], level, "rise")
    integral = jitter.sensitivity_integral(time, [wave[current] for current in currents], all_noisy, phases, per_charge,
                                           kicks["offsets"])
    predicted = np.interp(edges, time, integral)
    measured_change, predicted_change = np.diff(delay), np.diff(predicted)
    ratio = float(np.std(measured_change) / np.std(predicted_change))
    correlation = float(np.corrcoef(measured_change, predicted_change)[0, 1])
    return float(np.var(measured_change)), jitter.period_jitter(quiet, noisy), ratio, correlation


def main():
    parser = argparse.ArgumentParser(description="Period jitter of the ring from seeded noise currents against the ISF prediction, at tt.")
    parser.add_argument("--band", type=int, default=3)
    parser.add_argument("--vctrl", type=float, default=0.872)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "jitter_check")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args()
    corner = typical_corner(arguments.folder)
    stages = jitter.ring_stages(corner.netlist.read_text())

    # PREDICTION FROM THE SENSITIVITY AND .NOISE
    figures = jitter.sensitivities(corner, arguments.band, arguments.vctrl, stages)
    frequency = figures["f0_hz"]
    kicks = jitter.impulse_sensitivity(corner, arguments.band, arguments.vctrl, stages, frequency)
    phases, per_charge = jitter.universal_sensitivity(kicks)
    rms, mean = jitter.isf_moments(phases, per_charge)
    plots, _ = jitter.frozen_noise(corner, arguments.band, arguments.vctrl, stages, kicks["snapshots"], figures)
    contributions, white, flicker, slope = jitter.ring_contributions(plots, stages, kicks["snapshots"].shape[1])
    nodes = np.array([node for _, node in contributions])
    per_node = np.array([white[nodes == node].sum(axis=0).mean() for node in range(len(stages))])
    period = 1 / frequency
    predicted = rms ** 2 * per_node.sum() * period / 2
    held = jitter.held_sensitivity_square(phases, per_charge, HOLD_CYCLES) * per_node.sum() * period / 2
    sensitivity = np.array([jitter.periodic_interpolation(phases, per_charge, kicks["snapshot_phases"] - kicks["offsets"][node])
                            for node in nodes])
    cyclostationary = jitter.ring_coefficients(sensitivity, white, flicker, slope, jitter.RING_FREQUENCIES[0])[0].sum() * period / 2

    # SIMULATION WITH SEEDED NOISE
    # A held value has the one-sided density 2 sigma^2 t_hold at low frequency. At the ring's own level
    # the period jitter stands far above the solver's own edge noise (about 10 fs), and each held value
    # carries well under 0.1 fC, far below the 3 fC kicks whose response was checked to be linear.
    sigmas = np.sqrt(per_node / (2 * HOLD_CYCLES * period))
    rows = []
    for seed in SEEDS:
        one_cycle, growth, ratio, correlation = noisy_run(corner, arguments.band, arguments.vctrl, stages, frequency, sigmas,
                                                          seed, arguments.cycles, kicks, figures["vdd_osc_v"] / 2)
        rows.append({"seed": seed, "one_cycle_fs": 1e15 * math.sqrt(one_cycle), "growth_fs": 1e15 * math.sqrt(growth),
                     "one_cycle_ratio": one_cycle / held, "growth_ratio": growth / held,
                     "edge_rms_ratio": ratio, "edge_correlation": correlation})

    result = {"corner": "tt", "band": arguments.band, "vctrl_v": arguments.vctrl, "f0_hz": frequency, "cycles": arguments.cycles,
              "isf_rms_ps_per_fc": rms * 1e-3, "isf_mean_ps_per_fc": mean * 1e-3, "white_per_node_a2_per_hz": list(per_node),
              "sigma_a": list(sigmas), "predicted_fs": 1e15 * math.sqrt(held),
              "period_jitter_stationary_fs": 1e15 * math.sqrt(predicted), "hold_cycles": HOLD_CYCLES,
              "period_jitter_held_fs": 1e15 * math.sqrt(held),
              "period_jitter_cyclostationary_fs": 1e15 * math.sqrt(cyclostationary), "runs": rows,
              "cpu_s": spice.simulator_seconds()}
    (arguments.folder / "jitter_check.json").write_text(json.dumps(result, indent=1) + "\n")

    print(f"f0_ghz = {frequency / 1e9:.4f}")
    print(f"isf_rms_ps_per_fc = {rms * 1e-3:.4f}")
    print(f"isf_mean_ps_per_fc = {mean * 1e-3:.4f}")
    print(f"period_jitter_white_stationary_fs = {1e15 * math.sqrt(predicted):.4f}")
    print(f"period_jitter_white_cyclostationary_fs = {1e15 * math.sqrt(cyclostationary):.4f}")
    print(f"period_jitter_white_held_fs = {1e15 * math.sqrt(held):.4f}")
    print(f"predicted_fs = {1e15 * math.sqrt(held):.2f}")
    for row in rows:
        seed = row["seed"]
        print(f"one_cycle_fs_seed{seed} = {row['one_cycle_fs']:.2f}")
        print(f"growth_fs_seed{seed} = {row['growth_fs']:.2f}")
        print(f"one_cycle_ratio_seed{seed} = {row['one_cycle_ratio']:.3f}")
        print(f"growth_ratio_seed{seed} = {row['growth_ratio']:.3f}")
        print(f"edge_rms_ratio_seed{seed} = {row['edge_rms_ratio']:.3f}")
        print(f"edge_correlation_seed{seed} = {row['edge_correlation']:.3f}")
    print(f"cpu_s = {result['cpu_s']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"jitter_check: {error}")
