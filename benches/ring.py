import argparse
import sys

from strake import spice
from strake.bench import GRAY, band_levels, corner_from_environment, stepped_or_slower, with_schematics
from strake.measure import MeasureError, band_overlap_pct

CONTROL_RANGE = (0.5, 1.2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematics", nargs="*", default=[], help="blocks taken from analog/ around the netlist")
    args = parser.parse_args()
    corner = with_schematics(corner_from_environment(), args.schematics)

    # BANDS AT EACH END OF THE CONTROL RANGE
    # One deck for each end, so that vctrl never steps. The 1.2 V deck starts on band 0 and the 0.5 V deck
    # reaches band 7 through a plate being grounded, so the two band rows are read where the ring has settled best.
    ends = {}
    for vctrl, tag in zip(CONTROL_RANGE, ("low", "high")):
        measured, _ = stepped_or_slower(corner, band_levels(corner, GRAY, vctrl), f"bands_{tag}")
        ends[tag] = dict(zip(GRAY, measured))
        for band in range(8):
            print(f"band{band}_{tag}_ghz = {ends[tag][band] / 1e9:.4f}", flush=True)
    lows = [ends["low"][band] / 1e9 for band in range(8)]
    highs = [ends["high"][band] / 1e9 for band in range(8)]

    print(f"low_ghz = {min(lows):.4f}")
    print(f"high_ghz = {max(highs):.4f}")
    print(f"overlap_pct = {band_overlap_pct(lows, highs):.2f}")
    print(f"ring_cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ring: {error}")
