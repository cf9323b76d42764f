import sys

from strake import measure, pump
from strake.bench import REF_HZ, BandsAtVmid, corner_from_environment, oscillator
from strake.measure import MeasureError
from strake.spice import cpu_seconds

DIVIDE = 20
CONTROL_RANGE = (0.5, 1.2)
GAIN_GUESS = 0.6e9  # Hz/V, only to place the two runs
SPAN = 0.1

# Both oscillator runs of the lock point use the same settings, so what these settings cost in absolute frequency
# (about 0.2% slow at tt) is common to both and leaves the gain alone. A 20 ps step is 50 steps a cycle at 1 GHz.
GAIN_RUN = {"cycles": 6, "settle_ns": 4.0, "max_step_ps": 20}


def lock_point(corner, band, f_vmid, vmid, target):
    """Control voltage at which the band runs at target, and the oscillator gain there in Hz/V.

    The band's frequency at vmid and a guessed gain place two runs SPAN apart around the lock point, whose secant
    gives the gain and the final interpolation."""
    guess = vmid + (target - f_vmid) / GAIN_GUESS
    low, high = guess - SPAN / 2, guess + SPAN / 2
    f_low, _ = oscillator(corner, band, low, f"band{band}_at_{low:.3f}", **GAIN_RUN)
    f_high, _ = oscillator(corner, band, high, f"band{band}_at_{high:.3f}", **GAIN_RUN)
    gain = (f_high - f_low) / SPAN
    if gain <= 0:
        raise MeasureError(f"band {band} runs at {f_low / 1e9:.4f} GHz at {low:.3f} V and {f_high / 1e9:.4f} GHz "
                           f"at {high:.3f} V, so its gain is not positive")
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
    print(f"band = {band}")
    print(f"vmid_v = {bands.vmid:.4f}")
    vctrl, kvco = lock_point(corner, band, bands[band], bands.vmid, target)
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")

    # PUMP IN LOCK
    zero, (lower, upper), points = pump.lock_offset(corner, vctrl, "spur")
    for name, point in zip(pump.NAMES, points):
        print(f"offset_{name}_ps = {point.offset * 1e12:.2f}")
        print(f"charge_{name}_fc = {point.charge * 1e15:.4f}")
    print(f"spe_signed_ps = {zero * 1e12:.2f}")

    # RIPPLE AND SPUR
    # A ripple of amplitude V1 at fref on vctrl swings the output by Kvco*V1 in frequency, a modulation index
    # of Kvco*V1/fref. For so small an index each first sideband is half of it, so the spur is
    # 20*log10(Kvco*V1/(2*fref)) below the carrier.
    # V1 is interpolated to the offset of no net charge, because every 0.01 fC left in a cycle adds about
    # 1 uV at tt, more than the ripple in lock.
    ripple = abs(pump.ripple_at(zero, lower, upper))
    print(f"v1_uv = {ripple * 1e6:.3f}")
    print(f"spur_dbc = {measure.spur_dbc(kvco, ripple, REF_HZ):.2f}")
    print(f"spur_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"spur: {error}")
