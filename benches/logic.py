import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from strake import cosim, spice

HERE = Path(__file__).resolve().parent / "logic"
RESET_BENCH = HERE / "reset_tb.sv"
CASE_MODULE = "logic_cases"


def reset_unknowns(folder, trim_file=cosim.TRIM_TABLE, sources=cosim.RTL):
    """Unknown output bits counted by the reset test. Raises when it cannot be compiled or run, or prints no count."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    compile_command = ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), f'-DTRIM_FILE="{trim_file}"',
                       *map(str, sources), str(RESET_BENCH)]
    for command in (compile_command, ["vvp", "-n", str(image)]):
        if shutil.which(command[0]) is None:
            raise cosim.SimulationError(f"{command[0]} is not installed")
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / "reset.log").open("a").write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise cosim.SimulationError(f"{command[0]} failed with code {result.returncode}: {result.stderr.strip()}")
    found = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        raise cosim.SimulationError("the reset test printed no count of unknown bits")
    for line in result.stdout.splitlines():
        if line.startswith("unknown bits"):
            print(f"reset test: {line}")
    return int(found[0])


def expected_cases():
    """Names of every case in the case module, taken without the simulator."""
    sys.path.insert(0, str(HERE))
    from cocotb.regression import TestGenerator

    module = __import__(CASE_MODULE)
    return [test.name for value in vars(module).values() if isinstance(value, TestGenerator)
            for test in value.generate_tests()]


def run_cases(folder):
    """{case: None for a pass, else the reason} for every expected case, and each case's recorded figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "cases.jsonl"
    report.unlink(missing_ok=True)
    names = expected_cases()
    runner = cosim.build(folder)
    outcome = cosim.run(runner, folder, CASE_MODULE, [HERE], {"STRAKE_REPORT": str(report)})
    missing = [name for name in names if name not in outcome]
    if missing:
        raise cosim.SimulationError(f"the simulation stopped before {', '.join(missing)}, see {folder / 'sim.log'}")
    details = {}
    if report.exists():
        for line in report.read_text().splitlines():
            entry = json.loads(line)
            details.setdefault(entry.pop("case"), {}).update(entry)
    return {name: outcome[name] for name in names}, details


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", cosim.ROOT / "build" / "logic"))
    broken = []

    try:
        unknowns = reset_unknowns(folder / "reset")
    except cosim.SimulationError as error:
        broken.append(f"reset test: {error}")
        unknowns = None

    try:
        outcome, details = run_cases(folder / "cases")
    except cosim.SimulationError as error:
        broken.append(f"cases: {error}")
        outcome, details = {name: "not run" for name in expected_cases()}, {}

    for name, reason in outcome.items():
        figures = ", ".join(f"{key} {value}" for key, value in details.get(name, {}).items())
        verdict = "pass" if reason is None else f"FAIL, {reason.splitlines()[0] if reason.strip() else 'no reason given'}"
        print(f"case {name}: {verdict}{'  (' + figures + ')' if figures else ''}")
    failed = [name for name, reason in outcome.items() if reason is not None]
    print(f"failed cases: {' '.join(failed) if failed else 'none'}")
    print(f"failures = {len(failed)}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"logic_cpu_s = {spice.cpu_seconds():.1f}")

    for problem in broken:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
