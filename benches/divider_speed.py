import re
import sys

from strake import measure, spice
from strake.bench import ROOT, band_levels, corner_from_environment, stepped_or_slower
from strake.measure import MeasureError

DECK = ROOT / "benches" / "divider_speed.sp"
MARGIN = 1.1
MODES = {0: 16, 1: 18, 2: 20}
WAVES = ["fb", "ipre", "icnt", "ipre_osc", "vpre_osc"]  # the deck's wrdata vectors, in order


def divider_body(fin_ghz, mode, data):
    """The divider deck without its title and .end, at fin_ghz and mode, writing its waveforms to data."""
    lines = DECK.read_text().splitlines()[1:]
    replaced = {"fin_ghz": 0, "mode": 0, "wrdata": 0}
    for index, line in enumerate(lines):
        if re.match(r"\.param fin_ghz\s*=", line):
            lines[index] = f".param fin_ghz = {fin_ghz:.6f}"
            replaced["fin_ghz"] += 1
        elif re.match(r"\.param mode\s*=", line):
            lines[index] = f".param mode = {mode}"
            replaced["mode"] += 1
        elif line.startswith("wrdata divider.txt"):
            lines[index] = line.replace("divider.txt", str(data))
            replaced["wrdata"] += 1
    if any(count != 1 for count in replaced.values()) or lines[-1].strip().lower() != ".end":
        raise MeasureError(f"{DECK} must hold one .param fin_ghz, one .param mode and one wrdata divider.txt line, and end in .end")
    return "\n".join(lines[:-1]) + "\n"


def prescaler_power(wave, vdd, window):
    """The prescaler's power in W over window, in all and from the ring's supply: its shifter and buffer draw
    from vdd, and its core from the ring's supply, whose voltage is read from the run rather than taken from the
    deck, so that a regulator can feed it."""
    shifter = measure.average_power(wave["time"], wave["ipre"], vdd, *window)
    core = measure.average_power(wave["time"], wave["ipre_osc"] * wave["vpre_osc"], 1.0, *window)
    if shifter <= 0 or core <= 0:
        raise MeasureError(f"the prescaler draws {1e3 * shifter:.4g} mW from vdd and {1e3 * core:.4g} mW from the ring's "
                           "supply, so a meter is reversed or unconnected")
    return shifter + core, core


def main():
    corner = corner_from_environment()

    # TARGET FROM THE RING'S CLAMPED MAXIMUM
    # The ring starts from its operating point at vctrl = vdd, where the V-to-I already sits at its clamp. The
    # deck keeps a 10 ps step, because a coarser one reads the ring slow and would ease the target. Its window
    # is sure to hold three rising edges only above about 1.7 GHz, so a slower ring (ff, 1.89 V and 125 C with
    # high passives) runs again with a longer window.
    (ring_max,), _ = stepped_or_slower(corner, band_levels(corner, [0], corner.vdd), "ring_max", max_step_ps=10)
    fin = MARGIN * ring_max
    print(f"ring_max_ghz = {ring_max / 1e9:.4f}")
    print(f"fin_ghz = {fin / 1e9:.4f}", flush=True)

    # EVERY MODE AT THAT SPEED
    all_ok = True
    for mode, divide in MODES.items():
        name = f"divider_mode{mode}"
        data = corner.folder / f"{name}.txt"
        body = divider_body(fin / 1e9, mode, data)
        spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* divider at {fin / 1e9:.3f} GHz, mode {mode}"),
                       corner.folder, name)
        wave = measure.read_wrdata(data, WAVES)
        edges = measure.crossings(wave["time"], wave["fb"], corner.vdd / 2, "rise")
        cycles = measure.cycles_per_period(edges, 1 / fin)
        ok = len(cycles) == 4 and all(count == divide for count in cycles)
        all_ok = all_ok and ok
        print(f"ratio_mode{mode} = {sum(cycles) / len(cycles) if cycles else 0:.3f}")
        print(f"divides_ok_mode{mode} = {int(ok)}", flush=True)
        if len(edges) >= 7:
            window = (edges[2], edges[6])
            total, core = prescaler_power(wave, corner.vdd, window)
            print(f"prescaler_mw_mode{mode} = {1e3 * total:.4f}")
            print(f"prescaler_osc_mw_mode{mode} = {1e3 * core:.4f}")
            print(f"counter_mw_mode{mode} = {1e3 * measure.average_power(wave['time'], wave['icnt'], corner.vdd, *window):.4f}")
    print(f"divides_ok = {int(all_ok)}")
    print(f"divider_speed_cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"divider_speed: {error}")
