"""Model report and phase-noise plot"""

import json
import math
import pathlib
import struct
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from model import plots  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_synthetic.json"


def synthetic():
    return json.loads(CASE.read_text())


def test_report_holds_every_figure():
    figures = model.report(synthetic())
    for key in ("phase_margin_deg", "crossover_hz", "jitter_ps", "ref_spur_dbc", "frac_spur_dbc"):
        print(f"{key} {figures[key]:.4g}")
        assert math.isfinite(figures[key])
    for source in ("vco", "pump", "filter_resistors", "pfd", "divider", "mash", "folding", "reference"):
        assert figures[f"jitter_{source}_ps"] > 0
    assert figures["jitter_ps"] == max(figures[f"jitter_point{index}_ps"] for index in range(3))
    assert figures["ref_spur_dbc"] == max(figures[f"ref_spur_point{index}_dbc"] for index in range(3))
    assert figures["frac_spur_dbc"] == max(figures["frac_spur_n26_dbc"], figures["frac_spur_n27_dbc"])
    assert all(isinstance(value, (int, float)) for value in figures.values())
    json.dumps(figures)


def test_report_refuses_missing_filter():
    params = synthetic()
    del params["filter"]["c3_f"]
    with pytest.raises(ValueError, match="c3_f"):
        model.report(params)


def test_plot_size(tmp_path):
    path = plots.phase_noise_png(synthetic(), tmp_path / "noise.png", "synthetic set, typical")
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", header[16:24])
    assert (width, height) == (640, 420)
