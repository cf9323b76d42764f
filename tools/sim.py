import csv
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "signoff/strake.toml"
RUN = Path("build/signoff/strake.sim.loop")
CORNER = "tt"
PLOT = Path("doc/lock_typical.png")
EXPECTED_MINUTES = 15


def rows_of(run):
    """Figures and status of each row that the run judged, from the tool's values.csv and table.md."""
    values = run / "spec" / "values.csv"
    table = run / "spec" / "table.md"
    if not values.is_file() or not table.is_file():
        return None, []
    with open(values) as handle:
        figures = {row["row"]: row["value"] for row in csv.DictReader(handle)}
    unmet = [line for line in table.read_text().splitlines()[2:] if line.startswith("|") and "| met" not in line]
    return figures, unmet


def main():
    print(f"sim: the transistor loop at {CORNER} and the model on the same step (bench loop); this takes about "
          f"{EXPECTED_MINUTES} minutes of one core", flush=True)
    began = time.monotonic()
    result = subprocess.run(["signoff", "sim", CONFIG, "loop", "--corner", CORNER])
    minutes = (time.monotonic() - began) / 60

    # A missed row still leaves the run's figures; only a run without them has failed.
    figures, unmet = rows_of(RUN)
    if not figures or not figures.get("lock_typical"):
        sys.exit(f"sim: bench loop gave no figures after {minutes:.1f} minutes (signoff exit {result.returncode}), "
                 f"see {RUN}")

    plotted = subprocess.run([sys.executable, "tools/plot_lock.py", str(RUN / "spec" / "loop" / CORNER), str(PLOT)])
    if plotted.returncode != 0:
        sys.exit("sim: the lock plot could not be drawn")
    print(f"sim: bench loop ran in {minutes:.1f} minutes and {PLOT} is drawn from it")

    if unmet:
        print("sim: rows of this run that are not met:")
        for line in unmet:
            print("  " + line)
    else:
        print("sim: every row of this run is met")


if __name__ == "__main__":
    main()
