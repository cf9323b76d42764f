import sys

from strake import measure, pump
from strake.bench import REF_HZ, BandsAtVmid, corner_from_environment, oscillator
from strake.measure import MeasureError
from strake.spice import simulator_seconds

DIVIDE = 20
CONTROL_RANGE = (0.5, 1.2)
FIRST_STEP = 0.15
GAIN_SPAN = 0.05
RIPPLE_CYCLES = 2


def lock_point(corner, band, f_vmid, vmid, target):
    """Control voltage at which the band runs at target, and the oscillator gain there in Hz/V.

    A secant from vmid places the lock point, and two runs GAIN_SPAN apart around it give the gain and
    the final interpolation."""
    other = vmid + (FIRST_STEP if target > f_vmid else -FIRST_STEP)
    f_other, _ = oscillator(corner, band, other, f"band{band}_at_{other:.3f}")
    if f_other == f_vmid:
        raise MeasureError(f"band {band} runs at {f_vmid / 1e9:.4f} GHz at both {vmid:.3f} and {other:.3f} V")
    guess = vmid + (target - f_vmid) * (other - vmid) / (f_other - f_vmid)
    _inside_range(band, guess, target)

    low, high = guess - GAIN_SPAN / 2, guess + GAIN_SPAN / 2
    f_low, _ = oscillator(corner, band, low, f"band{band}_at_{low:.3f}")
    f_high, _ = oscillator(corner, band, high, f"band{band}_at_{high:.3f}")
    gain = (f_high - f_low) / GAIN_SPAN
    if gain <= 0:
        raise MeasureError(f"band {band} has a gain of {gain / 1e9:.3f} GHz/V between {low:.3f} and {high:.3f} V")
    vctrl = guess + (target - (f_low + f_high) / 2) / gain
    _inside_range(band, vctrl, target)
    return vctrl, gain


def _inside_range(band, vctrl, target):
    low, high = CONTROL_RANGE
    if not low <= vctrl <= high:
        raise MeasureError(f"band {band} reaches {target / 1e9:.2f} GHz only near {vctrl:.3f} V, outside the control "
                           f"range of {low} to {high} V, so the loop cannot lock there")


def main():
    corner = corner_from_environment()
    target = DIVIDE * REF_HZ

    # LOCK POINT AND OSCILLATOR GAIN
    bands = BandsAtVmid(corner)
    band = measure.search_band(bands, target)
    vctrl, kvco = lock_point(corner, band, bands[band], bands.vmid, target)
    print(f"band = {band}")
    print(f"vmid_v = {bands.vmid:.4f}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")

    # PUMP IN LOCK
    zero, first, _ = pump.lock_offset(corner, vctrl, "spur")
    skew = first.offset
    lock = pump.charge_run(corner, vctrl, zero - skew, "spur_lock")
    print(f"spe_signed_ps = {zero * 1e12:.2f}")
    print(f"lock_offset_ps = {lock.offset * 1e12:.2f}")
    print(f"lock_charge_fc = {lock.charge * 1e15:.4f}")

    # RIPPLE AND SPUR
    # A ripple of amplitude V1 at fref on vctrl swings the output by Kvco*V1 in frequency, a modulation index
    # of Kvco*V1/fref. For so small an index each first sideband is half of it, so the spur is
    # 20*log10(Kvco*V1/(2*fref)) below the carrier.
    start = lock.edges[-RIPPLE_CYCLES] - pump.LEAD
    ripple = measure.fourier_amplitude(lock.wave["time"], lock.wave["vctrl"], REF_HZ, start, RIPPLE_CYCLES)
    print(f"v1_uv = {ripple * 1e6:.3f}")
    print(f"spur_dbc = {measure.spur_dbc(kvco, ripple, REF_HZ):.2f}")
    print(f"spur_cpu_s = {simulator_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"spur: {error}")
