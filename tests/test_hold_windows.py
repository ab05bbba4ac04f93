# Hold window measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import hold_windows  # noqa: E402

TREF = 6.6667e-9
PLAN_TEXT = """hold_quick: hold from both rails
hold_settle_cycles = 128
hold_windows = 5
hold_gap_cycles = 16
hold_count_cycles = 256
hold_tref_ns = 6.6667
"""


def decay(t, start, final, tau):
    return final + (start - final) * np.exp(-t / tau)


def traces(tau_lo=0.5e-6, tau_hi=0.5e-6, stop=9e-6, step=2e-9):
    t = np.arange(0.0, stop, step)
    vmid = np.full_like(t, 0.55)
    return {"time": t, "vclo": decay(t, 0.30, 0.55, tau_lo), "vchi": decay(t, 0.80, 0.55, tau_hi),
            "vmidref": vmid, "vmidlo": vmid - 0.01, "vmidhi": vmid + 0.02}


# plan

def test_read_plan():
    plan = hold_windows.read_plan(PLAN_TEXT)
    print("plan", plan)
    assert plan["hold_settle_cycles"] == 128
    assert plan["hold_tref_ns"] == pytest.approx(6.6667)


def test_read_plan_missing_value_fails():
    with pytest.raises(ValueError, match="hold_gap_cycles"):
        hold_windows.read_plan(PLAN_TEXT.replace("hold_gap_cycles = 16\n", ""))


def test_read_plan_garbled_value_fails():
    with pytest.raises(ValueError, match="hold_count_cycles"):
        hold_windows.read_plan(PLAN_TEXT.replace("= 256", "= two"))


def test_window_openings():
    times = hold_windows.window_openings(128, 5, 16, 256, TREF)
    assert times[0] == pytest.approx(128 * TREF)
    assert np.diff(times) == pytest.approx(np.full(4, 272 * TREF))


# errors

def test_errors_sign_and_size():
    data = traces()
    times = hold_windows.window_openings(128, 5, 16, 256, TREF)
    low = hold_windows.errors_at(data["time"], data["vclo"], data["vmidref"], times)
    high = hold_windows.errors_at(data["time"], data["vchi"], data["vmidref"], times)
    expected = 250 * np.exp(-128 * TREF / 0.5e-6)
    print("first window errors", low[0], high[0], "expected", expected)
    assert low[0] == pytest.approx(-expected, rel=1e-3)
    assert high[0] == pytest.approx(expected, rel=1e-3)


def test_errors_outside_run_fail():
    data = traces(stop=1e-6)
    with pytest.raises(ValueError, match="outside the run"):
        hold_windows.errors_at(data["time"], data["vclo"], data["vmidref"], [2e-6])


def test_settle_time_known_answer():
    data = traces()
    settled = hold_windows.settle_time(data["time"], data["vchi"], data["vmidref"], 3e-6)
    expected = 0.5e-6 * np.log(250 / 10)
    print("settle", settled, "expected", expected)
    assert settled == pytest.approx(expected, rel=2e-3)


def test_settle_time_never_outside():
    data = traces()
    assert hold_windows.settle_time(data["time"], data["vmidref"], data["vmidref"], 3e-6) == 0.0


def test_settle_time_unsettled_gives_region_end():
    data = traces(tau_hi=5e-6)
    assert hold_windows.settle_time(data["time"], data["vchi"], data["vmidref"], 3e-6) == 3e-6


# figures

def test_figures_take_the_slower_rail_in_both_orders():
    plan = hold_windows.read_plan(PLAN_TEXT)
    slow_high = hold_windows.figures(traces(tau_lo=0.3e-6, tau_hi=0.6e-6), plan)
    slow_low = hold_windows.figures(traces(tau_lo=0.6e-6, tau_hi=0.3e-6), plan)
    expected = 250 * np.exp(-128 * TREF / 0.6e-6)
    cycles = 0.6e-6 * np.log(25) / TREF
    print("slow high", slow_high)
    print("slow low", slow_low)
    for result in (slow_high, slow_low):
        assert result["hold_error_first_mv"] == pytest.approx(expected, rel=1e-3)
        assert result["hold_error_mv"] == pytest.approx(expected, rel=1e-3)
        assert result["hold_settle_needed_cycles"] == pytest.approx(cycles, rel=2e-3)
        assert result["vmid_load_shift_mv"] == pytest.approx(20, rel=1e-6)
    assert slow_high["hold_error_hi_first_mv"] > 0 > slow_high["hold_error_lo_first_mv"]


def test_figures_catch_a_later_window():
    plan = hold_windows.read_plan(PLAN_TEXT)
    data = traces(tau_lo=0.2e-6, tau_hi=0.2e-6)
    late = (128 + 3 * 272) * TREF
    data["vclo"] = data["vclo"] - 0.015 * (np.abs(data["time"] - late) < 20e-9)
    result = hold_windows.figures(data, plan)
    print("with a late kick", result)
    assert result["hold_error_later_mv"] == pytest.approx(15, rel=1e-3)
    assert result["hold_error_mv"] == pytest.approx(15, rel=1e-3)


def test_main_fails_without_wave(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(PLAN_TEXT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no such file"):
        hold_windows.main()


def test_main_fails_without_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        hold_windows.main()
