import argparse
import sys

from strake import spice
from strake.bench import REF_HZ, BandsAtVmid, corner_from_environment, oscillator, with_schematics
from strake.measure import MeasureError, band_overlap_pct, search_band

CONTROL_RANGE = (0.5, 1.2)
RUN = {"cycles": 12, "settle_ns": 12.0}
LOCK_DIVIDE = 20
LOCK_STEP = 0.025

# The pump's LSB current, read from a copy of its reference unit pair as cpump.spice builds it
LSB_DECK = """
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias
vload load 0 {vdd/2}
xunit source ilsb_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcascode drain vcasp source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
vlsb drain load 0
.op
.control
run
let ilsb_ua = i(vlsb)*1e6
echo "ilsb_ua = $&ilsb_ua"
.endc
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematics", nargs="*", default=[], help="blocks taken from analog/ around the netlist")
    parser.add_argument("--bands-only", action="store_true", help="the bands alone, without the clamp and lock point")
    args = parser.parse_args()
    corner = with_schematics(corner_from_environment(), args.schematics)

    # BANDS OVER THE CONTROL RANGE
    lows, highs = [], []
    for band in range(8):
        low, _ = oscillator(corner, band, CONTROL_RANGE[0], f"band{band}_low", **RUN)
        high, _ = oscillator(corner, band, CONTROL_RANGE[1], f"band{band}_high", **RUN)
        lows.append(low / 1e9)
        highs.append(high / 1e9)
        print(f"band{band}_low_ghz = {lows[-1]:.4f}")
        print(f"band{band}_high_ghz = {highs[-1]:.4f}")

    print(f"low_ghz = {min(lows):.4f}")
    print(f"high_ghz = {max(highs):.4f}")
    print(f"overlap_pct = {band_overlap_pct(lows, highs):.2f}")
    if not args.bands_only:
        clamp_and_lock_point(corner, lows, highs)
    print(f"ring_cpu_s = {spice.simulator_seconds():.1f}")


def clamp_and_lock_point(corner, lows, highs):
    # CLAMP
    top, _ = oscillator(corner, 0, corner.vdd, "band0_top", **RUN)
    print(f"top_ghz = {top / 1e9:.4f}")
    print(f"clamp_ratio = {top / 1e9 / highs[0]:.4f}")

    # PUMP LSB TIMES OSCILLATOR GAIN AT THE LOCK POINT
    target = LOCK_DIVIDE * REF_HZ
    bands = BandsAtVmid(corner, **RUN)
    band = search_band(bands, target)
    f_vmid, vmid = bands[band], bands.vmid
    end = CONTROL_RANGE[1] if target > f_vmid else CONTROL_RANGE[0]
    f_end = 1e9 * (highs if target > f_vmid else lows)[band]
    lock = vmid + (target - f_vmid) * (end - vmid) / (f_end - f_vmid)
    below, _ = oscillator(corner, band, lock - LOCK_STEP, "lock_below", **RUN)
    above, _ = oscillator(corner, band, lock + LOCK_STEP, "lock_above", **RUN)
    kvco = (above - below) / (2 * LOCK_STEP) / 1e9
    log = spice.run_deck(spice.deck(corner.header, corner.netlist, LSB_DECK, title="* pump LSB current"), corner.folder, "lsb")
    ilsb = spice.values(log).get("ilsb_ua")
    if ilsb is None:
        raise MeasureError("the LSB deck printed no ilsb_ua")
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {lock:.4f}")
    print(f"kvco_lock_ghz_per_v = {kvco:.4f}")
    print(f"ilsb_ua = {ilsb:.4f}")
    print(f"ilsb_kvco = {ilsb * kvco:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ring: {error}")
