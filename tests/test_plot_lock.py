import importlib.util
from pathlib import Path

import numpy as np
import pytest

from strake.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("plot_lock", Path(__file__).resolve().parent.parent / "tools" / "plot_lock.py")
plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot)


def _run_folder(folder, vectors):
    """A loop run folder as bench loop leaves it: wrdata's time and value pair for every vector."""
    time = np.linspace(0, 2e-6, 200)
    columns = []
    for index, _ in enumerate(vectors):
        columns += [time, 0.8 + 0.01 * index + 0.001 * np.sin(time * 1e7)]
    np.savetxt(folder / "loop.txt", np.column_stack(columns))
    edges = np.arange(5e-7, 2e-6, 2e-8)
    np.savetxt(folder / "offsets.txt", np.column_stack([edges, 1e-10 * np.exp(-(edges - 5e-7) / 3e-7)]))
    np.savetxt(folder / "model_offsets.txt", np.column_stack([edges, 1e-10 * np.exp(-(edges - 5e-7) / 3e-7),
                                                              np.full(edges.size, 0.8)]))
    (folder / "cells.spice").write_text("* cells\n")


def test_plot_of_the_loop_bench_run(tmp_path):
    _run_folder(tmp_path, plot.TRANSIENT_VECTORS)
    plot.main(tmp_path, tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 1000


def test_run_with_other_vectors_fails(tmp_path):
    # the four vectors of an older loop bench: the columns no longer line up with the names
    _run_folder(tmp_path, ["ref", "fb", "vctrl", "isupply"])
    with pytest.raises(MeasureError, match="columns"):
        plot.main(tmp_path, tmp_path / "lock.png")


def test_missing_model_offsets_fail(tmp_path):
    _run_folder(tmp_path, plot.TRANSIENT_VECTORS)
    (tmp_path / "model_offsets.txt").unlink()
    with pytest.raises(OSError):
        plot.main(tmp_path, tmp_path / "lock.png")
