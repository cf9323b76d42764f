import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "strake_ctrl" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "strake_ctrl" / "base"
LOGS = WORK / "logs" / "sky130hd" / "strake_ctrl" / "base"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"

# Slow and fast as in flow/config.mk, typical for power alone
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
TYPICAL = "tt_025C_1v80"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def tagged(text, key, pattern, source):
    """Values of every line where the regular expression key is found, each of which must match pattern."""
    values = []
    for line in text.splitlines():
        if re.search(key, line) is None:
            continue
        found = re.search(pattern, line)
        if found is None:
            raise FlowError(f"{source}: unparsed line {line.strip()!r}")
        values.append(found.group(1))
    return values


def last_count(text, key, pattern, source):
    values = tagged(text, key, pattern, source)
    if not values:
        raise FlowError(f"{source}: no line with {key!r}")
    return int(values[-1])


# VIOLATIONS

def drc_markers(text, source="DRC report"):
    """Markers in detailed routing's DRC report, where every marker starts with a 'violation type' line."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not re.match(r"(srcs:|bbox = )", stripped):
            raise FlowError(f"{source}: unparsed line {stripped!r}")
    return count


def route_violations(log, source="routing log"):
    """Final DRC count of detailed routing and the violating nets of its last antenna check."""
    drc = last_count(log, "Number of violations", rf"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                     source)
    antenna = last_count(log, "net violations", r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", source)
    return drc, antenna


def layout_markers(text, source="KLayout DRC report"):
    """Items in a KLayout report database, which must hold the deck's rule categories."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"{source}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or not root.findall("categories/category"):
        raise FlowError(f"{source}: no rule categories or no items section")
    return len(items.findall("item"))


def violations(route_log, drc_report, layout_report):
    """Routing DRC markers, antenna nets and KLayout DRC items of the finished GDS.

    The routing report's markers must agree with the log's final count."""
    drc, antenna = route_violations(route_log)
    markers = drc_markers(drc_report)
    if markers != drc:
        raise FlowError(f"the DRC report holds {markers} markers where the routing log counts {drc}")
    return drc + antenna + layout_markers(layout_report)


# TIMING AND SIZE

@dataclass
class Corner:
    setup_ns: float
    hold_ns: float


def corner_slack(text, source="timing report"):
    """Worst setup and hold slack of one corner's session, which must have found every endpoint constrained."""
    setup = tagged(text, "worst slack max", rf"^worst slack max ({NUMBER})\s*$", source)
    hold = tagged(text, "worst slack min", rf"^worst slack min ({NUMBER})\s*$", source)
    if len(setup) != 1 or len(hold) != 1:
        raise FlowError(f"{source}: expected one worst setup and one worst hold slack, found {len(setup)} and "
                        f"{len(hold)}")
    for section in ("read_sdc", "check_setup"):
        quiet(text, section, source)
    return Corner(float(setup[0]), float(hold[0]))


def quiet(text, section, source):
    """Fails unless the lines between 'SECTION begin' and 'SECTION end' are empty, as for a clean SDC."""
    lines = [line.strip() for line in text.splitlines()]
    try:
        start, end = lines.index(f"{section} begin"), lines.index(f"{section} end")
    except ValueError:
        raise FlowError(f"{source}: no {section} section") from None
    complaints = [line for line in lines[start + 1:end] if line]
    if complaints:
        raise FlowError(f"{source}: {section} printed {'; '.join(complaints)}")


def worst(corners):
    """Worst setup and worst hold slack over {name: Corner}, each from whichever corner has it."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(corner.setup_ns for corner in corners.values()), min(corner.hold_ns for corner in corners.values())


def design_size(text, source="timing report"):
    """{name: number} from the session's 'size NAME = VALUE' lines: areas in um^2 and counts."""
    names = ("die_area_um2", "core_area_um2", "cell_area_um2", "cells", "tap_cells", "fill_cells")
    size = {}
    for value in tagged(text, r"^size ", rf"^size (\w+ = {NUMBER})\s*$", source):
        name, number = value.split(" = ")
        size[name] = float(number)
    missing = [name for name in names if name not in size]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    return size


def total_power_mw(text, source="power report"):
    """Total of OpenSTA's report_power, in mW."""
    totals = tagged(text, r"^Total\b", rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+100\.0%\s*$", source)
    if len(totals) != 1:
        raise FlowError(f"{source}: expected one total power line, found {len(totals)}")
    return float(totals[0]) * 1e3


# RUNS

def run_flow(log_path):
    """Runs flow/run.sh with its output in log_path. Returns its CPU seconds (every process) and wall seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        tail = "".join(Path(log_path).read_text(errors="replace").splitlines(True)[-15:])
        raise FlowError(f"flow/run.sh failed with code {result.returncode}, see {log_path}:\n{tail}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, wall


def run_sta(liberty, log_path, power=False):
    """One openroad session on the routed design at one Liberty. Returns its output."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    environment = dict(os.environ, STRAKE_ODB=str(RESULTS / "6_final.odb"), STRAKE_SPEF=str(RESULTS / "6_final.spef"),
                       STRAKE_SDC=str(SDC), STRAKE_LIB=str(Path(pdk) / LIBERTY.format(liberty)),
                       STRAKE_POWER="1" if power else "0")
    result = subprocess.run(["openroad", "-exit", "-no_init", str(STA_SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad failed at {liberty} with code {result.returncode}, see {log_path}")
    return result.stdout
