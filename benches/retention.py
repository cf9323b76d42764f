import sys

from strake.bench import REF_HZ, BandsAtVmid, at_temperature, corner_from_environment, oscillator
from strake.measure import MeasureError, reach_margin, search_band_candidates
from strake.spice import simulator_seconds

DIVIDES = (16, 18, 20)
CONTROL_RANGE = (0.5, 1.2)
ENDS = (-40.0, 125.0)
TAGS = {-40.0: "cold", 125.0: "hot"}
RUN = {"cycles": 10, "settle_ns": 10.0}


class Span:
    """A band's frequency at both ends of the control range, simulated once for each band and temperature."""

    def __init__(self, corner, tag):
        self.corner = corner
        self.tag = tag
        self.ends = {}

    def __getitem__(self, band):
        if band not in self.ends:
            self.ends[band] = tuple(oscillator(self.corner, band, vctrl, f"{self.tag}_band{band}_{vctrl:.1f}V", **RUN)[0]
                                    for vctrl in CONTROL_RANGE)
        return self.ends[band]


def main():
    corner = corner_from_environment()
    corners = {temp: at_temperature(corner, temp) for temp in ENDS}
    searches = {temp: BandsAtVmid(corners[temp], prefix=f"search_{TAGS[temp]}_band", **RUN) for temp in ENDS}
    spans = {temp: Span(corners[temp], f"run_{TAGS[temp]}") for temp in ENDS}

    # SEARCH AT ONE END, RUN AT THE OTHER
    margins = []
    for search_temp, run_temp in (ENDS, ENDS[::-1]):
        direction = f"{TAGS[search_temp]}_to_{TAGS[run_temp]}"
        for divide in DIVIDES:
            target = divide * REF_HZ
            for band in search_band_candidates(searches[search_temp], target):
                low, high = spans[run_temp][band]
                margin = reach_margin(low, high, target)
                margins.append(margin)
                case = f"{direction}_n{divide}_band{band}"
                print(f"{case}_low_ghz = {low / 1e9:.4f}")
                print(f"{case}_high_ghz = {high / 1e9:.4f}")
                print(f"{case}_margin_pct = {100 * margin:.2f}")
                print(f"{case}_ok = {int(margin > 0)}")

    for temp in ENDS:
        print(f"vmid_{TAGS[temp]}_v = {searches[temp].vmid:.4f}")
    print(f"cases = {len(margins)}")
    print(f"margin_min_pct = {100 * min(margins):.2f}")
    print(f"retained = {int(min(margins) > 0)}")
    print(f"retention_cpu_s = {simulator_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"retention: {error}")
