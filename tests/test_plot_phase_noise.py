import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("plot_phase_noise", Path(__file__).resolve().parent.parent / "tools" / "plot_phase_noise.py")
plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot)


def _data():
    spectra = {name: [-80.0, -100.0, -120.0] for name in (*plot.SOURCES, "total")}
    return {"corner": "tt", "rj_ps": 7.0, "divide": 20, "frequency_hz": [1e4, 1e5, 1e6], "phase_noise_dbc": spectra,
            "shares_ps": {name: 1.0 for name in plot.SOURCES}}


def test_plot_is_drawn(tmp_path):
    source = tmp_path / "phase_noise.json"
    source.write_text(json.dumps(_data()))
    plot.main(source, tmp_path / "phase_noise.png")
    assert (tmp_path / "phase_noise.png").stat().st_size > 1000


def test_missing_spectrum_fails(tmp_path):
    data = _data()
    del data["phase_noise_dbc"]["pump"]
    source = tmp_path / "phase_noise.json"
    source.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="no spectrum for pump"):
        plot.load(source)


def test_garbled_file_fails(tmp_path):
    source = tmp_path / "phase_noise.json"
    source.write_text('{"rj_ps": 7.0,')
    with pytest.raises(ValueError, match="is not JSON"):
        plot.load(source)
    data = _data()
    data["phase_noise_dbc"]["total"] = [-80.0, -100.0]
    source.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="does not match its 3 frequencies"):
        plot.load(source)
