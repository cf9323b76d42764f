import argparse
import sys
from pathlib import Path

from strake.bench import ROOT, drift
from strake.measure import MeasureError
from strake.spice import simulator_seconds
from jitter_check import typical_corner


def main():
    parser = argparse.ArgumentParser(description="Frequency of the free-running oscillator early and late in one run, at tt.")
    parser.add_argument("--band", type=int, default=2)
    parser.add_argument("--vctrl", type=float, default=0.88)
    parser.add_argument("--early-ns", type=float, default=500.0)
    parser.add_argument("--late-ns", type=float, default=2000.0)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "ring_drift")
    arguments = parser.parse_args()
    corner = typical_corner(arguments.folder)

    early, late = drift(corner, arguments.band, arguments.vctrl, "drift", arguments.early_ns, arguments.late_ns)
    print(f"band = {arguments.band}")
    print(f"vctrl_v = {arguments.vctrl:.4f}")
    print(f"early_ghz = {early / 1e9:.6f}")
    print(f"late_ghz = {late / 1e9:.6f}")
    print(f"drift_ppm = {1e6 * (late / early - 1):.1f}")
    print(f"cpu_s = {simulator_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ring_drift: {error}")
