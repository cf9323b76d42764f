import math
import re
import resource
import subprocess
from pathlib import Path

from strake.measure import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.#]*(?:\([\w.#,]+\))?)\s*=\s*(\S*)")
ERROR_MARKERS = re.compile(r"\bError\b|\bERROR\b|error:|Timestep too small|simulation\(s\) aborted|no such command|Fatal")


def values(text):
    """Figures from "name = number" lines of ngspice output, taking the first number after the equals sign."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"line {number}: figure {name} has no valid number: {line.strip()!r}")
        if name in figures and figures[name] != value:
            raise MeasureError(f"line {number}: figure {name} = {value:g} repeats with a different value ({figures[name]:g})")
        figures[name] = value
    return figures


def deck(header_path, netlist_path, body, includes=(), title="* strake bench"):
    """Deck text: title, .include of the header, the netlist and any further files, then body and .end."""
    if not title.startswith("*"):
        title = "* " + title
    lines = [title]
    for path in (header_path, netlist_path, *includes):
        path = Path(path).resolve()
        if not path.is_file():
            raise MeasureError(f"include file {path} does not exist")
        lines.append(f".include {path}")
    lines.append(body.rstrip("\n"))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def opened(netlist_text, cell, device, node):
    """The subcircuit cell as cell_open, with the gate of device moved from node to a new port sense, and node
    brought out as a port where it is internal. Returns the text and the ports added."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends\b", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"the netlist has no {cell} subcircuit")
    ports, body = match.group(1).split(), match.group(2)
    line = re.search(rf"^{re.escape(device)}\s+(\S+)\s+(\S+)\s", body, re.M)
    if not line or line.group(2) != node:
        raise MeasureError(f"{device} in {cell} does not have its gate on {node}")
    body = body[:line.start(2)] + "sense" + body[line.end(2):]
    extra = ["sense"] + ([node] if node not in ports else [])
    return f".subckt {cell}_open {' '.join(ports + extra)}{body}.ends {cell}_open\n", extra


def run_deck(deck_text, folder, name, timeout_s=3600):
    """Run folder/name.sp in ngspice batch mode, log to folder/name.log, and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck_text)

    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"ngspice on {deck_path} timed out after {timeout_s} s, see {log_path}") from None
        except FileNotFoundError:
            raise MeasureError("ngspice is not on the PATH") from None
    text = log_path.read_text(errors="replace")

    if result.returncode != 0:
        raise MeasureError(f"ngspice on {deck_path} exited with code {result.returncode}, see {log_path}")
    for line in text.splitlines():
        if ERROR_MARKERS.search(line) or ("failed!" in line and "meas" in line.lower()):
            raise MeasureError(f"ngspice on {deck_path} reported: {line.strip()} (see {log_path})")
    return text


def cpu_seconds():
    """CPU seconds of this process and of every process it has waited for, the bench's own CPU time."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + simulator_seconds()


def simulator_seconds():
    """CPU seconds of the simulator runs this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def netlist_words(cells):
    """Which blocks of a run's cells.spice are extracted layouts, in words for a note or a title."""
    cells = Path(cells)
    if not cells.is_file():
        raise MeasureError(f"{cells} does not exist, so the run's netlists are unknown")
    drawn = sorted(set(re.findall(r"^\* (\S+), extracted by Magic", cells.read_text(), re.MULTILINE)))
    if not drawn:
        return "schematic blocks"
    return f"{', '.join(drawn)} extracted, the other blocks schematic"
