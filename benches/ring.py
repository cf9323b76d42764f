import sys

from strake.bench import corner_from_environment, oscillator
from strake.measure import MeasureError, band_overlap_pct

CONTROL_RANGE = (0.5, 1.2)


def main():
    corner = corner_from_environment()
    lows, highs = [], []
    for band in range(8):
        low, _ = oscillator(corner, band, CONTROL_RANGE[0], f"band{band}_low")
        high, _ = oscillator(corner, band, CONTROL_RANGE[1], f"band{band}_high")
        lows.append(low / 1e9)
        highs.append(high / 1e9)
        print(f"band{band}_low_ghz = {lows[-1]:.4f}")
        print(f"band{band}_high_ghz = {highs[-1]:.4f}")

    print(f"low_ghz = {min(lows):.4f}")
    print(f"high_ghz = {max(highs):.4f}")
    print(f"overlap_pct = {band_overlap_pct(lows, highs):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ring: {error}")
