import sys

from strake import pump
from strake.bench import corner_from_environment
from strake.measure import MeasureError
from strake.spice import simulator_seconds


def main():
    corner = corner_from_environment()

    # The band search centres the lock point near vmid, so the pump is judged there.
    vctrl = 0.85 * corner.vdd / 1.8
    zero, first, second = pump.lock_offset(corner, vctrl, "pump")
    slope = (second.charge - first.charge) / (second.offset - first.offset)

    print(f"vctrl_v = {vctrl:.4f}")
    print(f"offset_first_ps = {first.offset * 1e12:.2f}")
    print(f"charge_first_fc = {first.charge * 1e15:.4f}")
    print(f"offset_second_ps = {second.offset * 1e12:.2f}")
    print(f"charge_second_fc = {second.charge * 1e15:.4f}")
    print(f"icp_ua = {slope * 1e6:.3f}")
    print(f"spe_signed_ps = {zero * 1e12:.2f}")
    print(f"spe_ps = {abs(zero) * 1e12:.2f}")
    print(f"pump_cpu_s = {simulator_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pump: {error}")
