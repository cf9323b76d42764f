import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from strake import jitter, measure, spice
from strake.bench import ROOT, Corner
from strake.measure import MeasureError

CELLS = ("bias", "vtoi", "ring", "prescaler", "outbuf")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
SEED = 11
CYCLES = 320
# The injected noise is raised until the period jitter it causes stands far above the solver's own
# edge noise (about 10 fs), and the run is repeated at a quarter of that level to show it is linear.
TARGET_PERIOD_JITTER = 0.1e-12
LEVELS = (1.0, 0.25)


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
    header.write_text(f".lib {library} tt\n.temp 25\n.param vdd=1.8\n.option seed={SEED}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "analog" / f"{cell}.spice").read_text() + "\n" for cell in CELLS))
    return Corner("tt", 1.8, 25.0, header, netlist, folder)


def noisy_run(corner, band, vctrl, stages, frequency, sigmas, name):
    """Period jitter of a ring whose stage nodes get seeded random currents, against a quiet copy."""
    period = 1 / frequency
    step = period / jitter.STEPS_PER_CYCLE
    stop = jitter.START_NS * 1e-9 + CYCLES * period
    sources = []
    for number, (stage, sigma) in enumerate(zip(stages, sigmas)):
        # The quiet copy gets sources of zero spread, so both copies share the same breakpoints.
        sources.append(f"iquiet{number} 0 xring.{stage} trrandom(2 {step:.4e} 0 0 0)")
        sources.append(f"inoise{number} 0 xringn.{stage} trrandom(2 {step:.4e} 0 {sigma:.5e} 0)")
    body = jitter.ring_body(band, "vctrl", ["", "n"]) + f"""
vctrl vctrl 0 {vctrl:.5f}
{chr(10).join(sources)}
.ic v(xring.{stages[0]})=0 v(xringn.{stages[0]})=0
.tran {step:.4e} {stop:.4e} 0 {step:.4e}
.control
run
wrdata {corner.folder / (name + '.txt')} v(xring.{stages[0]}) v(xringn.{stages[0]})
.endc
"""
    spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* ring with seeded noise currents, {name}"),
                   corner.folder, name)
    wave = measure.read_wrdata(corner.folder / (name + ".txt"), ["quiet", "noisy"])
    level = corner.vdd / 2
    settled = wave["time"] > jitter.START_NS * 1e-9
    quiet = measure.crossings(wave["time"][settled], wave["quiet"][settled], level, "rise")
    noisy = measure.crossings(wave["time"][settled], wave["noisy"][settled], level, "rise")
    return jitter.period_jitter(quiet, noisy)


def main():
    parser = argparse.ArgumentParser(description="Period jitter of the ring from seeded noise currents against the ISF prediction, at tt.")
    parser.add_argument("--band", type=int, default=2)
    parser.add_argument("--vctrl", type=float, default=0.795)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "jitter_check")
    arguments = parser.parse_args()
    corner = typical_corner(arguments.folder)
    stages = jitter.ring_stages(corner.netlist.read_text())

    # PREDICTION FROM THE SENSITIVITY AND .NOISE
    figures = jitter.sensitivities(corner, arguments.band, arguments.vctrl, stages)
    frequency = figures["f0_hz"]
    kicks = jitter.impulse_sensitivity(corner, arguments.band, arguments.vctrl, stages, frequency)
    phases, per_charge = jitter.universal_sensitivity(kicks)
    rms, mean = jitter.isf_moments(phases, per_charge)
    plots, _ = jitter.frozen_noise(corner, arguments.band, arguments.vctrl, stages, kicks["snapshots"],
                                   (figures["df_dvbp_hz_per_v"], figures["df_dvbn_hz_per_v"]))
    contributions, white, flicker, slope = jitter.ring_contributions(plots, stages, kicks["snapshots"].shape[1])
    nodes = np.array([node for _, node in contributions])
    per_node = np.array([white[nodes == node].sum(axis=0).mean() for node in range(len(stages))])
    period = 1 / frequency
    predicted = rms ** 2 * per_node.sum() * period / 2
    sensitivity = np.array([jitter.periodic_interpolation(phases, per_charge, kicks["snapshot_phases"] - kicks["offsets"][node])
                            for node in nodes])
    cyclostationary = jitter.ring_coefficients(sensitivity, white, flicker, slope, jitter.RING_FREQUENCIES[0])[0].sum() * period / 2

    # SIMULATION WITH SEEDED NOISE
    scale = TARGET_PERIOD_JITTER ** 2 / predicted
    rows = []
    for level in LEVELS:
        step = period / jitter.STEPS_PER_CYCLE
        sigmas = np.sqrt(level * scale * per_node / (2 * step))
        simulated = noisy_run(corner, arguments.band, arguments.vctrl, stages, frequency, sigmas, f"noisy_{level:g}")
        rows.append({"level": level, "scale": level * scale, "sigma_a": list(sigmas),
                     "predicted_fs": 1e15 * math.sqrt(level * scale * predicted), "simulated_fs": 1e15 * math.sqrt(simulated),
                     "ratio": simulated / (level * scale * predicted)})

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = {"corner": "tt", "band": arguments.band, "vctrl_v": arguments.vctrl, "f0_hz": frequency, "cycles": CYCLES,
              "seed": SEED, "isf_rms_ps_per_fc": rms * 1e-3, "isf_mean_ps_per_fc": mean * 1e-3,
              "white_per_node_a2_per_hz": list(per_node),
              "period_jitter_stationary_fs": 1e15 * math.sqrt(predicted),
              "period_jitter_cyclostationary_fs": 1e15 * math.sqrt(cyclostationary), "runs": rows,
              "cpu_s": usage.ru_utime + usage.ru_stime}
    (arguments.folder / "jitter_check.json").write_text(json.dumps(result, indent=1) + "\n")

    print(f"f0_ghz = {frequency / 1e9:.4f}")
    print(f"isf_rms_ps_per_fc = {rms * 1e-3:.4f}")
    print(f"isf_mean_ps_per_fc = {mean * 1e-3:.4f}")
    print(f"period_jitter_white_stationary_fs = {1e15 * math.sqrt(predicted):.4f}")
    print(f"period_jitter_white_cyclostationary_fs = {1e15 * math.sqrt(cyclostationary):.4f}")
    for row in rows:
        tag = f"{row['level']:g}".replace(".", "p")
        print(f"scale_{tag} = {row['scale']:.4g}")
        print(f"predicted_fs_{tag} = {row['predicted_fs']:.2f}")
        print(f"simulated_fs_{tag} = {row['simulated_fs']:.2f}")
        print(f"variance_ratio_{tag} = {row['ratio']:.3f}")
    print(f"cpu_s = {result['cpu_s']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"jitter_check: {error}")
