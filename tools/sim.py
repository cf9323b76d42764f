import subprocess
import sys
import time
from pathlib import Path

CONFIG = "signoff/strake.toml"
CORNER = "tt"
RUN = Path("build/signoff/strake.sim.loop/spec/loop") / CORNER
PLOT = Path("doc/lock_typical.png")
EXPECTED_MINUTES = 13


def main():
    print(f"sim: the transistor loop at {CORNER} and the model on the same step (bench loop); this takes about "
          f"{EXPECTED_MINUTES} minutes of one core", flush=True)
    began = time.monotonic()
    result = subprocess.run(["signoff", "sim", CONFIG, "loop", "--corner", CORNER])
    minutes = (time.monotonic() - began) / 60

    # signoff exits 1 on a missed row too, so the run's own waveform decides whether the loop ran.
    plotted = subprocess.run([sys.executable, "tools/plot_lock.py", str(RUN), str(PLOT)])
    if plotted.returncode != 0:
        sys.exit(f"sim: bench loop left no waveform to plot after {minutes:.1f} minutes (signoff exit "
                 f"{result.returncode}), see {RUN}")
    print(f"sim: bench loop ran in {minutes:.1f} minutes and {PLOT} is drawn from it")
    if result.returncode != 0:
        print("sim: signoff reported rows of this run as missed (its lines above); the plot shows the run all the same")


if __name__ == "__main__":
    main()
