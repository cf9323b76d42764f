import sys

from strake.bench import (GRAY, QUICK_SETTLE_S, REF_HZ, BandsAtVmid, at_temperature, band_levels, corner_from_environment,
                          stepped_or_slower)
from strake.measure import MeasureError, reach_margin, search_band_candidates
from strake.spice import cpu_seconds

DIVIDES = (16, 18, 20)
CONTROL_RANGE = (0.5, 1.2)
ENDS = (-40.0, 125.0)
TAGS = {-40.0: "cold", 125.0: "hot"}


def spans(corner, bands, tag):
    """Each band's frequency at both ends of the control range, from one deck for each end."""
    order = [band for band in GRAY if band in bands]
    ends = []
    for vctrl in CONTROL_RANGE:
        levels = band_levels(corner, order, vctrl, QUICK_SETTLE_S)
        measured, _ = stepped_or_slower(corner, levels, f"{tag}_{vctrl:.1f}V")
        ends.append(dict(zip(order, measured)))
    return {band: (ends[0][band], ends[1][band]) for band in bands}


def main():
    corner = corner_from_environment()
    corners = {temp: at_temperature(corner, temp) for temp in ENDS}

    # SEARCH AT EACH END
    # The least margin is 5% or more at every corner, so every deck settles its band steps briefly.
    searches = {temp: BandsAtVmid(corners[temp], prefix=f"search_{TAGS[temp]}", bands=range(1, 8),
                                  settles=QUICK_SETTLE_S) for temp in ENDS}
    candidates = {}
    for temp in ENDS:
        candidates[temp] = {divide: search_band_candidates(searches[temp], divide * REF_HZ) for divide in DIVIDES}
        print(f"vmid_{TAGS[temp]}_v = {searches[temp].vmid:.4f}", flush=True)

    # RUN AT THE OTHER END
    margins = []
    for search_temp, run_temp in (ENDS, ENDS[::-1]):
        direction = f"{TAGS[search_temp]}_to_{TAGS[run_temp]}"
        bands = sorted({band for found in candidates[search_temp].values() for band in found})
        reach = spans(corners[run_temp], bands, f"run_{TAGS[run_temp]}")
        for divide in DIVIDES:
            target = divide * REF_HZ
            for band in candidates[search_temp][divide]:
                low, high = reach[band]
                margin = reach_margin(low, high, target)
                margins.append(margin)
                case = f"{direction}_n{divide}_band{band}"
                print(f"{case}_low_ghz = {low / 1e9:.4f}")
                print(f"{case}_high_ghz = {high / 1e9:.4f}")
                print(f"{case}_margin_pct = {100 * margin:.2f}")
                print(f"{case}_ok = {int(margin > 0)}", flush=True)

    print(f"cases = {len(margins)}")
    print(f"margin_min_pct = {100 * min(margins):.2f}")
    print(f"retained = {int(min(margins) > 0)}")
    print(f"retention_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"retention: {error}")
