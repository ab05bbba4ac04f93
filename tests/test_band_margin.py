"""Reads, lock points and margins of the kept-band bench"""

import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import band_margin  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_synthetic.json"


def write_read(path, freq=4.0e9, stepped=4.004e9, cap=0.5e-12, tap=1e-3, chirp=0.0):
    """A read transient in wrdata form: the tank at freq, then stepped after the vtune step, which
    draws cap times the step."""
    t = np.arange(0, band_margin.STOP + 1e-12, 2e-12)
    switch = band_margin.CAP_AT + band_margin.CAP_RAMP
    rate = np.where(t < switch, freq + chirp * t, stepped)
    phase = 2 * np.pi * np.cumsum(rate) * 2e-12
    tank = 0.3 * np.sin(phase)
    ramp = (t >= band_margin.CAP_AT) & (t < switch)
    current = np.where(ramp, -cap * band_margin.CAP_STEP / band_margin.CAP_RAMP, 0.0)
    columns = {"ip": 0.6 + tank, "in": 0.6 - tank, "itune": current,
               "vbi": 0.9 + tap, "vbri": 0.9, "vni": 0.8, "vnri": 0.8,
               "vbq": 0.9, "vbrq": 0.9, "vnq": 0.8 - tap / 2, "vnrq": 0.8}
    rows = []
    for index, time in enumerate(t):
        row = []
        for name in band_margin.WAVES:
            value = columns[name]
            row += [time, value[index] if np.ndim(value) else value]
        rows.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_gives_frequency_load_and_taps(tmp_path):
    point = band_margin.read_point(write_read(tmp_path / "a.txt"), 0.55)
    assert point["freq"] == pytest.approx(4.0e9, rel=2e-5)
    assert point["stepped"] == pytest.approx(4.004e9, rel=2e-5)
    assert point["cap"] == pytest.approx(0.5e-12, rel=0.02)
    assert point["tap_error"] == pytest.approx(1e-3, rel=1e-6)
    assert band_margin.check_read("a", point) is point

    other = band_margin.read_point(write_read(tmp_path / "b.txt", freq=3.9e9, cap=1.0e-12), 0.55)
    assert other["freq"] == pytest.approx(3.9e9, rel=2e-5)
    assert other["cap"] == pytest.approx(1.0e-12, rel=0.02)


def test_unsettled_reads_are_refused(tmp_path):
    moving = band_margin.read_point(write_read(tmp_path / "a.txt", chirp=3e6 / 1e-9), 0.55)
    with pytest.raises(ValueError, match="still moving"):
        band_margin.check_read("a", moving)
    off = band_margin.read_point(write_read(tmp_path / "b.txt", tap=8e-3), 0.55)
    with pytest.raises(ValueError, match="divider tap"):
        band_margin.check_read("b", off)


def test_missing_or_garbled_reads_fail(tmp_path):
    with pytest.raises(ValueError):
        band_margin.read_point(tmp_path / "none.txt", 0.55)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.6 0 nan\n")
    with pytest.raises(ValueError):
        band_margin.read_point(garbled, 0.55)
    short = write_read(tmp_path / "short.txt")
    short.write_text("\n".join(short.read_text().splitlines()[:1000]) + "\n")
    with pytest.raises(RuntimeError, match="stopped"):
        band_margin.read_point(short, 0.55)


def test_lock_point_on_a_straight_band():
    levels = [0.40, 0.45, 0.50, 0.55, 0.60]
    freqs = [4.0e9 + 200e6 * (level - 0.5) for level in levels]
    vctrl, slope = band_margin.lock_point(levels, freqs, 4.01e9, 0.5)
    assert vctrl == pytest.approx(0.55, abs=1e-6)
    assert slope == pytest.approx(200e6, rel=1e-6)
    assert band_margin.lock_point(levels, freqs, 4.03e9, 0.5) is None
    assert band_margin.lock_point(levels, freqs, 3.97e9, 0.5) is None


def test_lock_point_reads_the_local_slope():
    # a band flat below 0.45 V and steep above it
    levels = np.arange(0.30, 0.81, 0.05)
    freqs = 3.9e9 + 300e6 * 0.05 * np.log1p(np.exp((levels - 0.45) / 0.05))
    steep = band_margin.lock_point(levels, freqs, float(freqs[-2]), 0.55)
    flat = band_margin.lock_point(levels, freqs, float(freqs[1]), 0.55)
    assert steep[1] == pytest.approx(300e6, rel=0.05)
    assert flat[1] < 0.3 * steep[1]


def test_lock_point_refuses_garbled_curves():
    with pytest.raises(ValueError):
        band_margin.lock_point([0.5, 0.4, 0.6], [4.0e9, 3.98e9, 4.02e9], 4.0e9, 0.5)
    with pytest.raises(ValueError):
        band_margin.lock_point([0.5], [4.0e9], 4.0e9, 0.5)


def test_grid_reaches_past_the_window():
    for vmid in (0.5173, 0.55, 0.5842):
        levels = band_margin.grid(vmid)
        assert vmid in levels
        assert min(levels) < band_margin.PUMP_WINDOW_V[0] and max(levels) > band_margin.PUMP_WINDOW_V[1]
        assert np.allclose(np.diff(levels), band_margin.LEVEL_STEP_V)


def test_divider_words_span_the_targets():
    assert band_margin.divider_words() == [10, 11, 12]
    assert band_margin.divider_words([4.0e9]) == [10, 11]


def loop_figures():
    params = json.loads(CASE.read_text())
    return {key: params[key] for key in ("f_ref_hz", "pfd_delay_s", "div_delay_s", "filter", "vctrl_wire_f")}


def straight_band(number, vmid, f_vmid, slope, cap=0.5e-12):
    band = band_margin.Band(number, {})
    for level in band_margin.grid(vmid):
        band.add({"level": level, "freq": f_vmid + slope * (level - vmid), "cap": cap})
    return band


def test_margins_of_kept_bands_and_misses():
    vmid = 0.55
    # bands 40 MHz apart, each tuning 200 MHz/V, except band 7, which tunes only 20 MHz/V
    bands = {number: straight_band(number, vmid, 3.70e9 + 40e6 * number, 20e6 if number == 7 else 200e6)
             for number in range(16)}
    icp = [{"level": level, "icp_up_a": 300e-6, "icp_dn_a": 300e-6} for level in (0.25, 0.55, 0.85)]
    cases = band_margin.margins(bands, vmid, icp, loop_figures(), targets=np.arange(3960, 4001) * 1e6)
    kept = {case["band"] for case in cases}
    assert kept == {6, 7, 8}

    worst, misses = band_margin.summary(cases)
    # band 7 at 20 MHz/V reaches 3.980 GHz +- 5 MHz inside the window; beyond it the target is a miss
    assert misses and all(case["band"] == 7 for case in misses)
    assert all(abs(case["target_hz"] - 3.98e9) > 4.9e6 for case in misses)
    assert worst["band"] == 7
    steep = [case for case in cases if case["band"] == 8 and not case["miss"]]
    assert worst["phase_margin_deg"] < min(case["phase_margin_deg"] for case in steep) - 10


def test_summary_picks_the_least_margin_in_either_order():
    cases = [{"miss": False, "phase_margin_deg": 55.0, "band": 1}, {"miss": False, "phase_margin_deg": 51.0, "band": 2},
             {"miss": True, "phase_margin_deg": math.nan, "band": 3}]
    for order in (cases, cases[::-1]):
        worst, misses = band_margin.summary(order)
        assert worst["band"] == 2
        assert [case["band"] for case in misses] == [3]
    assert band_margin.summary([cases[2]])[0] is None
