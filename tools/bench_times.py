import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_MINUTES = 30        # signoff's time-out of a run whose bench sets no minutes
MARGIN = 3                  # every time-out is at least this many times the run's measured time
CPU_LINE = re.compile(r"^\s*(\w+)_cpu_s\s*=\s*(\S+)\s*$")


class TimesError(Exception):
    pass


@dataclass
class Run:
    where: str              # "spec" or "fault NAME"
    bench: str
    corner: str
    wall_s: float
    cpu_s: float | None     # None for a deck, which runs one ngspice thread, or a command that printed none
    timeout_s: float
    command: bool


def timeouts(config):
    """Time-out in seconds of each bench of a configuration: its minutes (signoff's default 30) times patience."""
    path = Path(config)
    if not path.is_file():
        raise TimesError(f"{path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TimesError(f"{path}: {error}") from None
    patience = data.get("patience", 1)
    benches = data.get("bench", [])
    if not benches:
        raise TimesError(f"{path} has no [[bench]]")
    result = {}
    for bench in benches:
        minutes = bench.get("minutes", DEFAULT_MINUTES)
        if not isinstance(minutes, (int, float)) or not isinstance(patience, (int, float)) or minutes <= 0 or patience <= 0:
            raise TimesError(f"{path}: bench {bench.get('name')!r} has minutes {minutes!r} and patience {patience!r}")
        result[bench["name"]] = 60.0 * minutes * patience
    return result


def command_cpu(log, bench):
    """CPU seconds that a command bench printed as BENCH_cpu_s, or None when it printed none."""
    found = None
    for line in log.read_text(errors="replace").splitlines():
        match = CPU_LINE.match(line)
        if match and match.group(1) == bench:
            try:
                found = float(match.group(2))
            except ValueError:
                raise TimesError(f"{log}: unreadable CPU time {line.strip()!r}") from None
    return found


def runs(folder, limits, where="spec"):
    """Every bench run under folder (BENCH/CORNER), timed from its command line's file to its last file."""
    folder = Path(folder)
    found = []
    for run in sorted(path for path in folder.glob("*/*") if path.is_dir()):
        started = list(run.glob("*.cmd"))
        if not started:
            continue
        bench = run.parent.name
        if bench not in limits:
            raise TimesError(f"{run}: bench {bench} is not in the configuration")
        begin = min(path.stat().st_mtime for path in started)
        end = max(path.stat().st_mtime for path in run.rglob("*") if path.is_file())
        log = run / "command.log"
        cpu = command_cpu(log, bench) if log.is_file() else None
        found.append(Run(where, bench, run.name, end - begin, cpu, limits[bench], log.is_file()))
    return found


def all_runs(config, output):
    """Runs of the whole sign-off under output (build/signoff/NAME): the rows' runs, then each fault's."""
    limits = timeouts(config)
    output = Path(output)
    if not (output / "spec").is_dir():
        raise TimesError(f"{output / 'spec'} does not exist")
    found = runs(output / "spec", limits)
    for fault in sorted((output / "faults").glob("*/run/spec")):
        found += runs(fault, limits, f"fault {fault.parent.parent.name}")
    if not found:
        raise TimesError(f"no bench runs under {output}")
    return found


def render(found):
    lines = [f"{'bench':<18} {'corner':<18} {'wall min':>8} {'cpu min':>8} {'time-out':>8} {'margin':>7}  run"]
    short = []
    for run in found:
        margin = run.timeout_s / run.wall_s if run.wall_s > 0 else float("inf")
        cpu = "none" if run.cpu_s is None and run.command else "deck" if run.cpu_s is None else f"{run.cpu_s / 60:.1f}"
        flag = "" if margin >= MARGIN else "  under 3x"
        if flag:
            short.append(run)
        lines.append(f"{run.bench:<18} {run.corner:<18} {run.wall_s / 60:8.1f} {cpu:>8} {run.timeout_s / 60:8.0f} "
                     f"{margin:6.1f}x  {run.where}{flag}")
    command = sum(run.cpu_s for run in found if run.cpu_s is not None)
    decks = sum(run.wall_s for run in found if run.cpu_s is None)
    lines.append(f"all runs: {sum(run.wall_s for run in found) / 60:.1f} wall minutes, {command / 60:.1f} CPU minutes "
                 f"printed by command benches, {decks / 60:.1f} wall minutes of single-thread decks and of commands "
                 f"that printed no CPU time")
    unfinished = sum(1 for run in found if run.command and run.cpu_s is None)
    if unfinished:
        lines.append(f"command runs that printed no CPU time, because they failed or met their time-out, whose wall "
                     f"time here ends at their last file: {unfinished}")
    lines.append(f"runs whose time-out is under {MARGIN} times their wall time: {len(short)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wall time, CPU time and time-out of every bench run of a sign-off")
    parser.add_argument("config", help="signoff/NAME.toml")
    parser.add_argument("output", help="build/signoff/NAME")
    args = parser.parse_args(argv)
    try:
        print(render(all_runs(args.config, args.output)))
    except TimesError as error:
        sys.exit(f"bench_times: {error}")


if __name__ == "__main__":
    main()
