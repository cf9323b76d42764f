import argparse
import math
import sys
from pathlib import Path

from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from strake import measure  # noqa: E402
from strake.characterise import search_outcomes  # noqa: E402
from strake.model import BANDS, DIVIDES, TRIM_CODES, LinearLoop, ModelError, Params, write_trim_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
RUNS = ROOT / "build" / "signoff" / "strake.sim.model" / "spec" / "model"
TARGET_HZ = 1.95e6
GAIN_WINDOW = 0.15
CONTROL_RANGE = (0.5, 1.2)
SEARCH_REACH_V = 0.2             # a band the search picks locks within this of vmid
MIN_MARGIN_DEG = 55


def target_gain(params, divide):
    """Icp times Kvco (A Hz/V) that puts the corner's loop at TARGET_HZ."""
    def excess(log_gain):
        gain = math.exp(log_gain)
        return LinearLoop(gain / 1e9, 1e9, params.r_ohm, params.c1_f, params.c2_f, divide, params.ref_hz).bandwidth_hz() - TARGET_HZ
    return math.exp(optimize.brentq(excess, math.log(1e3), math.log(1e5), xtol=1e-9))


def lock_kvco(params, band, divide, reach=None):
    """Kvco at the band's lock point, or None when the band does not lock inside the control range, or farther
    than reach from vmid."""
    vctrl = params.bands[band].vctrl_at(divide * params.ref_hz)
    if vctrl is None or not CONTROL_RANGE[0] <= vctrl <= CONTROL_RANGE[1]:
        return None
    if reach is not None and abs(vctrl - params.vmid) > reach:
        return None
    return params.bands[band].slope(vctrl)


def choose(entries, divide):
    """Trim whose worst loop gain error over the corners of one entry is least, among the trims that leave every
    corner's margin at 55 deg or more. entries: [(params, kvco, target gain)]. Returns (trim, signed worst error)."""
    best = None
    for trim in range(TRIM_CODES):
        errors = [params.icp(trim) * kvco / target - 1 for params, kvco, target in entries]
        margins = [LinearLoop(params.icp(trim), kvco, params.r_ohm, params.c1_f, params.c2_f, divide,
                              params.ref_hz).phase_margin_deg() for params, kvco, _ in entries]
        if min(margins) < MIN_MARGIN_DEG:
            continue
        worst = max(abs(math.log(1 + error)) for error in errors)
        if best is None or worst < best[1]:
            best = (trim, worst, max(errors, key=abs))
    if best is None:
        raise ModelError(f"N = {divide}: no trim keeps {MIN_MARGIN_DEG} deg of margin")
    return best[0], best[2]


def fill(runs):
    """{(divide, band): trim} and the lines of a report, from {corner: Params}."""
    table, report, misses = {}, [], []
    for divide in DIVIDES:
        picked = {}
        for corner, params in runs.items():
            picked[corner] = []
            for band in search_outcomes(params, divide):
                if lock_kvco(params, band, divide) is None:
                    misses.append(f"N = {divide}: {corner}'s search can pick band {band}, which does not lock inside "
                                  f"{CONTROL_RANGE[0]} to {CONTROL_RANGE[1]} V")
                    report.append(misses[-1])
                else:
                    picked[corner].append(band)
        for band in range(BANDS):
            sharing = [corner for corner, chosen in picked.items() if band in chosen]
            # An entry that no corner's search picks serves parts between the corners, so it is set for the
            # corners at which the band locks near vmid, as a search that picked it would leave it.
            reachable = [corner for corner, params in runs.items()
                         if lock_kvco(params, band, divide, SEARCH_REACH_V) is not None]
            corners = sharing or reachable
            entries = [(runs[corner], lock_kvco(runs[corner], band, divide), target_gain(runs[corner], divide))
                       for corner in corners]
            if not entries:
                table[(divide, band)] = 8
                report.append(f"N = {divide} band {band}: no corner locks in this band near vmid, reset code 8")
                continue
            trim, worst = choose(entries, divide)
            table[(divide, band)] = trim
            kind = "picked by" if sharing else "reachable at"
            report.append(f"N = {divide} band {band}: trim {trim}, worst loop gain {100 * worst:+.1f}% from target, "
                          f"{kind} {', '.join(corners)}")
            if sharing and abs(worst) > GAIN_WINDOW:
                misses.append(report[-1])
    return table, report, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fill rtl/trim_table.mem from bench model runs at the five corners.")
    parser.add_argument("params", nargs="*", type=Path,
                        help="model_params.json of each corner's bench model run (default: the runs under build/)")
    parser.add_argument("--output", type=Path, default=ROOT / "rtl" / "trim_table.mem")
    arguments = parser.parse_args(argv)
    paths = arguments.params or [RUNS / corner / "model_params.json" for corner in CORNERS]
    runs = {}
    for path in paths:
        params = Params.load(path)
        if params.corner in runs:
            raise ModelError(f"corner {params.corner} is given twice")
        runs[params.corner] = params
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise ModelError(f"no bench model run for {', '.join(missing)}")
    table, report, misses = fill(runs)
    comments = [f"Generated by tools/fill_trim_table.py from bench model runs at {', '.join(CORNERS)}.",
                "Line k holds the trim of address k = {mode[1:0], band[2:0]}. The mode-3 lines are unused."]
    write_trim_table(arguments.output, table, comments)
    print("\n".join(report))
    if misses:
        sys.exit("fill_trim_table: these entries miss the loop gain window of 15% or cannot lock:\n" + "\n".join(misses))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasureError, OSError) as error:
        sys.exit(f"fill_trim_table: {error}")
