import os
import sys
from pathlib import Path

from strake import flow, spice


def say(name, value):
    print(f"{name} = {value}", flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", flow.WORK.parent / "flow_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        cpu, wall = flow.run_flow(folder / "flow.log")
        print(f"flow: {wall:.0f} s of wall time, GDS in {flow.RESULTS / '6_final.gds'}", flush=True)

        # VIOLATIONS
        count = flow.violations(flow.read(flow.LOGS / "5_2_route.log"), flow.read(flow.REPORTS / "5_route_drc.rpt"),
                                flow.read(flow.REPORTS / "6_drc.lyrdb"))
        say("violations", count)

        # SLACK, ONE CORNER A SESSION
        corners = {}
        for name, liberty in flow.CORNERS.items():
            corners[name] = flow.corner_slack(flow.run_sta(liberty, folder / f"sta_{name}.log"), f"{name} corner")
            print(f"{name} ({liberty}): setup slack {corners[name].setup_ns:.3f} ns, "
                  f"hold slack {corners[name].hold_ns:.3f} ns", flush=True)
        setup, hold = flow.worst(corners)
        say("setup_slack_ns", f"{setup:.3f}")
        say("hold_slack_ns", f"{hold:.3f}")

        # SIZE AND POWER AT TYPICAL
        typical = flow.run_sta(flow.TYPICAL, folder / "sta_typical.log", power=True)
        size = flow.design_size(typical, "typical corner")
        power = flow.total_power_mw(typical, "typical corner")
    except flow.FlowError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    say("area_um2", f"{size['cell_area_um2']:.1f}")
    say("die_area_um2", f"{size['die_area_um2']:.1f}")
    say("core_area_um2", f"{size['core_area_um2']:.1f}")
    say("cells", int(size["cells"]))
    say("cells_without_taps", int(size["cells"] - size["tap_cells"]))
    say("cells_with_fill", int(size["cells"] + size["fill_cells"]))
    say("power_mw", f"{power:.3f}")
    say("flow_run_cpu_s", f"{cpu:.1f}")
    say("flow_wall_s", f"{wall:.1f}")
    say("flow_cpu_s", f"{spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
