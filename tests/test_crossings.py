# Crossing table tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

LOG = """Circuit: * Charge pump currents
running static pump at out = 0.30 V
icp_up_ua_v0p30 = 405.1
mismatch_pct_v0p30 = 1.9
mismatch_pct_v0p55 = -4.2
mismatch_pct_v0p80 = 0.5
pump_failures = 0
pump_failures = 2
offset ns = 3
vmid_v = 5.5e-01
"""


def test_parse_figures_reads_numbers_and_keeps_the_last():
    figures = crossings.parse_figures(LOG)
    print("figures", figures)
    assert figures["icp_up_ua_v0p30"] == 405.1
    assert figures["vmid_v"] == pytest.approx(0.55)
    assert figures["pump_failures"] == 2
    assert "offset" not in figures and "running" not in figures


def test_parse_figures_skips_garbled_values():
    assert crossings.parse_figures("late_errors = two\nlate_errors = 1x\n") == {}


def test_worst_mismatch_in_both_orders():
    figures = crossings.add_worst(crossings.parse_figures(LOG))
    assert figures["mismatch_pct_worst"] == -4.2
    swapped = LOG.replace("-4.2", "0.7").replace("= 0.5", "= -6.1")
    assert crossings.add_worst(crossings.parse_figures(swapped))["mismatch_pct_worst"] == -6.1


def test_worst_needs_every_part():
    figures = crossings.add_worst({"mismatch_pct_v0p30": 9.0})
    assert "mismatch_pct_worst" not in figures


def test_parse_rows():
    text = ("row hold_vmid_settle, met on the schematic: 4.4 mV (at most 10) at typical\n"
            "row pfd_late_both_ways, missed on the schematic: 2 (at most 0) at slow\n")
    rows = crossings.parse_rows(text)
    assert rows == {"hold_vmid_settle": True, "pfd_late_both_ways": False}


def test_a_missed_row_is_no_crash():
    assert not crossings.crashed_run(1, True, {"mmd_word_latch": False})
    assert not crossings.crashed_run(0, True, {})
    assert crossings.crashed_run(1, True, {"hold_vmid_settle": True})
    assert crossings.crashed_run(1, True, {})
    assert crossings.crashed_run(0, False, {})


def test_judge_bounds_both_sides():
    criteria = [("loop_gain", "min", 3), ("quadrature_error_deg", "max", 3)]
    met, notes = crossings.judge({"loop_gain": 3.5, "quadrature_error_deg": 1.0}, criteria)
    assert met, notes
    met, notes = crossings.judge({"loop_gain": 1.5, "quadrature_error_deg": 1.0}, criteria)
    assert not met and "MISSED" in notes[0]
    met, notes = crossings.judge({"loop_gain": 3.5, "quadrature_error_deg": 6.0}, criteria)
    assert not met and "MISSED" in notes[1]


def test_judge_missing_figure_fails():
    met, notes = crossings.judge({"loop_gain": 5.0}, [("quadrature_error_deg", "max", 3)])
    print(notes)
    assert not met and notes == ["quadrature_error_deg missing"]


def result(**changes):
    base = {"bench": "hold_quick", "crossing": "slow_cold", "returncode": 0, "crashed": False,
            "incomplete": False, "seconds": 9.0, "finished": "2026-12-22 05:00 UTC",
            "figures": {"hold_error_mv": 7.2}, "missing": [], "criteria_met": True,
            "criteria": ["hold_error_mv 7.2 <= 10"], "rows": {"hold_vmid_settle": True}}
    base.update(changes)
    return base


def test_verdicts():
    assert crossings.verdict(result()) == "met"
    assert crossings.verdict(result(rows={"hold_vmid_settle": False})) == "missed"
    assert crossings.verdict(result(criteria_met=False)) == "missed"
    assert crossings.verdict(result(crashed=True)) == "crashed"
    assert crossings.verdict(result(incomplete=True)) == "incomplete"


def test_table_orders_benches_and_crossings():
    rows = [result(crossing="fast_passives_slow"), result(bench="bias_quick", rows={}, criteria=[]),
            result()]
    text = crossings.table(rows)
    print(text)
    lines = text.splitlines()[2:]
    assert lines[0].startswith("| bias_quick | slow_cold | met | runs only")
    assert lines[1].startswith("| hold_quick | slow_cold | met |")
    assert lines[2].startswith("| hold_quick | fast_passives_slow |")


def test_crossing_temps_from_the_configuration():
    temps = crossings.crossing_temps()
    print("temperatures", temps)
    assert temps == {"slow_cold": -40, "fast_hot_low": 125, "slow_passives_fast": 125,
                     "fast_passives_slow": -40}


def test_crossing_temps_missing_corner_fails(tmp_path, monkeypatch):
    config = tmp_path / "crossings.toml"
    config.write_text('[[corner]]\nname = "slow_cold"\nprocess = "ss"\nvdd = 1.14\ntemp = -40\n')
    monkeypatch.setattr(crossings, "CONFIG", str(config))
    with pytest.raises(ValueError, match="fast_hot_low"):
        crossings.crossing_temps()
