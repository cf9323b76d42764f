import sys

from strake import pump
from strake.bench import corner_from_environment
from strake.measure import MeasureError
from strake.spice import cpu_seconds

def slope(left, right):
    return (right.charge - left.charge) / (right.offset - left.offset)


def main():
    corner = corner_from_environment()

    # The band search centres the lock point near vmid, so the pump is judged there.
    vctrl = 0.85 * corner.vdd / 1.8
    print(f"vctrl_v = {vctrl:.4f}")
    zero, (lower, upper), points = pump.lock_offset(corner, vctrl, "pump")

    for name, point in zip(pump.NAMES, points):
        print(f"offset_{name}_ps = {point.offset * 1e12:.2f}")
        print(f"charge_{name}_fc = {point.charge * 1e15:.4f}")
    early, even, late = points
    print(f"slope_early_ua = {slope(early, even) * 1e6:.3f}")
    print(f"slope_late_ua = {slope(even, late) * 1e6:.3f}")
    print(f"icp_ua = {slope(lower, upper) * 1e6:.3f}")
    print(f"spe_signed_ps = {zero * 1e12:.2f}")
    print(f"spe_ps = {abs(zero) * 1e12:.2f}")
    print(f"pump_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pump: {error}")
