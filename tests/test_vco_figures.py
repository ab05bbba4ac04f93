# VCO bench figure tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco  # noqa: E402


def ladder(step=40e6, span=100e6, start=3.7e9):
    # band k spans start + k*step + (0, span/2, span) over the three vtune points
    bands = np.arange(vco.BANDS)[:, None]
    return start + bands * step + np.array([0.0, span / 2, span])[None, :]


# band ends and overlap

def test_band_ends():
    low, high = vco.band_ends_ghz(ladder())
    assert low == pytest.approx(3.70)
    assert high == pytest.approx(3.70 + 15 * 0.04 + 0.10)


def test_overlap_known():
    # f(k, 0.80) - f(k+1, 0.30) = span - step
    assert vco.band_overlap_mhz(ladder()) == pytest.approx(60.0)


def test_overlap_gap_is_negative():
    assert vco.band_overlap_mhz(ladder(step=120e6)) == pytest.approx(-20.0)


@pytest.mark.parametrize("band", [0, 7, 14])
def test_overlap_takes_the_worst_pair(band):
    freqs = ladder()
    freqs[band + 1:] += 45e6
    assert vco.band_overlap_mhz(freqs) == pytest.approx(15.0)


def test_overlap_order_of_pairs():
    # a small overlap early and a large one late, then the reverse
    first = ladder()
    first[1:] += 50e6
    first[9:] -= 80e6
    second = ladder()
    second[1:] -= 30e6
    second[9:] += 50e6
    assert vco.band_overlap_mhz(first) == pytest.approx(10.0)
    assert vco.band_overlap_mhz(second) == pytest.approx(10.0)


def test_band_table_shape():
    with pytest.raises(ValueError, match="16 x 3"):
        vco.band_overlap_mhz(ladder()[:15])


def test_band_table_missing_point():
    freqs = ladder()
    freqs[3, 1] = np.nan
    with pytest.raises(ValueError, match="missing or non-positive"):
        vco.band_ends_ghz(freqs)


# Kvco

def test_kvco_band_nearest_target():
    freqs = ladder()
    band, kvco = vco.kvco_mhz_per_v(freqs)
    # mid-window frequencies are 3.75 + 0.04k GHz, nearest to 4.0 at k = 6
    assert band == 6
    assert kvco == pytest.approx(200.0)


def test_kvco_uses_that_band_slope():
    freqs = ladder()
    freqs[6] = [3.95e9, 4.0e9, 4.04e9]
    assert vco.kvco_mhz_per_v(freqs) == (6, pytest.approx(180.0))


# quadrature error

@pytest.mark.parametrize("lag, error", [(90.0, 0.0), (92.5, 2.5), (87.5, 2.5), (-90.0, 180.0),
                                        (180.0, 90.0), (0.0, 90.0), (-179.0, 269.0)])
def test_quadrature_error(lag, error):
    assert vco.quadrature_error_deg(lag) == pytest.approx(error)


@pytest.mark.parametrize("lag", [270.0, -180.0, float("nan"), "bad"])
def test_quadrature_error_rejects(lag):
    with pytest.raises(ValueError):
        vco.quadrature_error_deg(lag)


# schedule

def test_plan_windows_follow_steps():
    schedule = vco.plan(3)
    windows = schedule["windows"]
    assert [w["vtune"] for w in windows] == [0.55, 0.30, 0.80]
    assert windows[0]["start"] == pytest.approx(vco.KICK_AT + vco.BIAS_SETTLE)
    assert all(b["start"] == pytest.approx(a["stop"] + vco.EDGE + vco.STEP_SETTLE)
               for a, b in zip(windows, windows[1:]))
    assert schedule["stop"] == pytest.approx(windows[-1]["stop"])

    # vtune holds each level from before its check window to the end of its window
    for window in windows:
        held = np.interp([window["start"] - vco.WINDOW, window["stop"]], *zip(*schedule["vtune"]))
        assert held == pytest.approx([window["vtune"]] * 2)


def test_settle_covers_the_bias_time_constants():
    # coupling-gate bias 2k with about 1.1 pF, varactor gate bias 1.5k with about 0.5 pF
    assert vco.BIAS_SETTLE - vco.WINDOW >= 3.5 * 2e3 * 1.1e-12
    assert vco.STEP_SETTLE - vco.WINDOW >= 2.5 * 1.5e3 * 0.5e-12


def test_plan_rotation_sets_kick_order():
    quarter = 1 / vco.nominal_hz(0) / 4
    forward = vco.plan(0)["kicks"]
    reverse = vco.plan(0, "reverse")["kicks"]
    assert forward["q"] - forward["i"] == pytest.approx(quarter)
    assert reverse["q"] - reverse["i"] == pytest.approx(-quarter)


def test_plan_cap_band_ramps():
    schedule = vco.plan(vco.CAP_BAND)
    assert [ramp["vtune"] for ramp in schedule["ramps"]] == [0.55, 0.30, 0.80]
    assert schedule["vtune"][0] == (0.0, pytest.approx(0.54))
    levels = [value for _, value in schedule["vtune"]]
    assert min(levels) == pytest.approx(0.29)
    assert max(levels) == pytest.approx(0.81)
    for ramp in schedule["ramps"]:
        first = schedule["windows"][ramp["first"]]
        second = schedule["windows"][ramp["second"]]
        assert second["start"] - first["stop"] == pytest.approx(vco.RAMP + vco.STEP_SETTLE)


def test_plan_sines_read_whole_cycles():
    schedule = vco.plan_sines()
    window = schedule["windows"][0]
    assert window["stop"] - window["start"] == pytest.approx(1 / vco.RIPPLE_HZ)
    assert window["start"] >= vco.KICK_AT + vco.BIAS_SETTLE
    assert schedule["stop"] >= window["stop"] + vco.WINDOW
    assert round(vco.SINE_HZ / vco.RIPPLE_HZ) * vco.RIPPLE_HZ == pytest.approx(vco.SINE_HZ)
    assert 1e6 <= vco.SINE_HZ <= 20e6 and vco.RIPPLE_HZ == 10e6

    # both sampled sines swing by their own amplitude about their own level
    vtune = np.array([value for _, value in schedule["vtune"]])
    ripple = np.array([value for _, value in schedule["ripple"]])
    assert vtune.max() - 0.55 == pytest.approx(vco.SINE_VOLTS, rel=1e-3)
    assert ripple.min() == pytest.approx(-vco.RIPPLE_VOLTS, rel=1e-3)
    assert schedule["vtune"][-1][0] >= schedule["stop"]


def test_schedules_cover_every_band_once():
    runs = vco.schedules()
    forward = sorted(s["band"] for name, s in runs.items() if name.startswith("band"))
    assert forward == list(range(vco.BANDS))
    reverse = sorted(s["band"] for s in runs.values() if s["rotation"] == "reverse")
    assert reverse == [0, vco.BANDS - 1]
    assert runs["band00"]["kick"] == vco.TINY_KICK
    assert runs["band15"]["kick"] == vco.TINY_KICK
    assert runs["band07"]["kick"] == vco.LARGE_KICK
    assert [name for name, s in runs.items() if s["sines"]] == ["sines"]


def test_quadrature_runs_hold_the_prescalers():
    runs = vco.schedules()
    plan = vco.decks(runs)
    names = [name for _, group, _ in plan for name in group]
    assert sorted(names) == sorted(runs)
    loaded = {name for _, group, loads in plan if loads == vco.PRESCALERS for name in group}
    assert loaded == {"band00", "band15", "reverse00", "reverse15"}
    deck = vco.deck("prescalers0", {"band00": runs["band00"]}, "h", "n", 1.2, "k", vco.PRESCALERS)
    assert f".include {vco.PRESCALERS}" in deck.splitlines()
    assert f".include {vco.STAND_IN}" not in deck.splitlines()


def test_groups_share_the_time():
    runs = vco.schedules()
    groups = vco.groups(runs)
    assert len(groups) == vco.WORKERS
    names = [name for group in groups.values() for name in group]
    assert sorted(names) == sorted(runs)
    spans = [sum(s["stop"] for s in group.values()) for group in groups.values()]
    longest = max(s["stop"] for s in runs.values())
    assert max(spans) - min(spans) <= longest


def test_commands_invert_bits():
    lines = vco.commands("band05", vco.plan(5), 1.2).splitlines()
    # band 5 sets b0 and b2, whose inverters need a low input
    assert "alter vnb0 dc = 0" in lines
    assert "alter vnb1 dc = 1.2" in lines
    assert "alter vnb2 dc = 0" in lines
    assert "alter vnb3 dc = 1.2" in lines


def test_commands_ripple_only_in_the_sine_run():
    held = vco.commands("band05", vco.plan(5), 1.2).splitlines()
    sines = vco.commands("sines", vco.plan_sines(), 1.2).splitlines()
    assert "alter @vdd[pwl] = [ 0 1.2 ]" in held
    assert "alter @vcore[pwl] = [ 0 1.2 ]" in held
    rippled = [line for line in sines if line.startswith("alter @vcore[pwl]")][0]
    values = [float(word) for word in rippled.split("= [")[1].split("]")[0].split()]
    assert max(values[1::2]) == pytest.approx(1.2 + vco.RIPPLE_VOLTS, rel=1e-4)
    assert min(values[1::2]) == pytest.approx(1.2 - vco.RIPPLE_VOLTS, rel=1e-4)


def test_benches_share_the_harness():
    deck = vco.deck("group0", {"band05": vco.plan(5)}, "header.spice", "netlist.spice", 1.2, "kit.spice",
                    vco.STAND_IN)
    assert f".include {vco.HARNESS}" in deck.splitlines()
    for name in ("quadrature.sp", "quadrature_detune.sp", "vco_quick.sp"):
        text = (Path(vco.ROOT) / "benches" / name).read_text().splitlines()
        assert ".include benches/qvco_harness.inc" in text
        # no source or instance of the harness is repeated in the deck
        harness = {line.split()[0] for line in vco.HARNESS.read_text().splitlines()
                   if line.strip() and not line.startswith("*")}
        assert not [line for line in text if line.split() and line.split()[0] in harness]


# whole analysis on synthetic tanks

def tanks(schedule, lag_deg=90.0, freq=4e9, amplitude=0.4, core=6e-3, chirp=0.0):
    t = np.arange(0, schedule["stop"] + 1e-12, 4e-12)
    phase = 2 * np.pi * (freq * t + 0.5 * chirp * t**2)
    lag = np.radians(lag_deg)
    return {
        "time": t,
        "ip": 0.7 + amplitude * np.sin(phase),
        "in": 0.7 - amplitude * np.sin(phase),
        "qp": 0.7 + amplitude * np.sin(phase - lag),
        "qn": 0.7 - amplitude * np.sin(phase - lag),
        "vtune": np.interp(t, *zip(*schedule["vtune"])),
        "itune": np.zeros_like(t),
        "icore": np.full_like(t, -core),
        "vcore": np.full_like(t, 1.2),
    }


def test_analyse_known_tanks():
    schedule = vco.plan(3)
    result = vco.analyse("band03", tanks(schedule), schedule)
    assert len(result["points"]) == 3
    for point in result["points"]:
        assert point["freq"] == pytest.approx(4e9, rel=1e-4)
        assert point["lag"] == pytest.approx(90.0, abs=0.5)
        assert point["current"] == pytest.approx(6e-3)
        assert point["amplitude"] == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("lag", [80.0, 100.0])
def test_analyse_lag_either_side(lag):
    schedule = vco.plan(0, levels=vco.ORDER[:1])
    result = vco.analyse("band00", tanks(schedule, lag_deg=lag), schedule)
    assert vco.quadrature_error_deg(result["points"][0]["lag"]) == pytest.approx(10.0, abs=0.5)


def test_analyse_reversed_rotation():
    schedule = vco.plan(0, "reverse", levels=vco.ORDER[:1])
    result = vco.analyse("reverse00", tanks(schedule, lag_deg=-90.0), schedule)
    assert vco.quadrature_error_deg(result["points"][0]["lag"]) == pytest.approx(180.0, abs=0.5)


def test_analyse_dead_tank():
    schedule = vco.plan(3)
    data = tanks(schedule, amplitude=0.0)
    with pytest.raises(ValueError, match="no oscillation"):
        vco.analyse("band03", data, schedule)


def test_analyse_growing_tank():
    schedule = vco.plan(3)
    data = tanks(schedule)
    grow = np.clip(data["time"] / schedule["windows"][0]["stop"], 0.1, 1.0)
    for node in ("ip", "in", "qp", "qn"):
        data[node] = 0.7 + (data[node] - 0.7) * grow
    with pytest.raises(ValueError, match="not settled"):
        vco.analyse("band03", data, schedule)


def test_analyse_drifting_frequency():
    # 4 MHz a ns still moving, as with an unsettled bias
    schedule = vco.plan(3)
    with pytest.raises(ValueError, match="not settled"):
        vco.analyse("band03", tanks(schedule, chirp=4e6 / 1e-9), schedule)


def test_analyse_cap_band_with_leak():
    # 0.6 pF on vtune plus 0.5 uA of DC current; the source branch current has the opposite sign
    schedule = vco.plan(vco.CAP_BAND)
    data = tanks(schedule)
    volts = np.interp(data["time"], *zip(*schedule["vtune"]))
    data["itune"] = -(0.6e-12 * np.gradient(volts, data["time"]) + 0.5e-6)
    caps = vco.analyse("band07", data, schedule)["caps"]
    assert sorted(caps) == sorted(vco.VTUNE)
    for value in caps.values():
        assert value == pytest.approx(0.6, rel=5e-3)


@pytest.mark.parametrize("mhz_per_v", [15.0, -40.0])
@pytest.mark.parametrize("cap", [0.35e-12, 0.7e-12])
def test_analyse_sine_run(mhz_per_v, cap):
    # the tank follows the ripple by mhz_per_v and the vtune sine by 250 MHz/V, and vtune carries cap
    schedule = vco.plan_sines()
    data = tanks(schedule)
    t = data["time"]
    ripple = 2 * np.pi * vco.RIPPLE_HZ
    sine = 2 * np.pi * vco.SINE_HZ
    deviation = mhz_per_v * 1e6 * vco.RIPPLE_VOLTS
    tuned = 250e6 * vco.SINE_VOLTS
    phase = (2 * np.pi * 4e9 * t - deviation / vco.RIPPLE_HZ * (np.cos(ripple * t) - 1)
             - tuned / vco.SINE_HZ * (np.cos(sine * t) - 1))
    for node, sign, shift in (("ip", 1, 0), ("in", -1, 0), ("qp", 1, np.pi / 2), ("qn", -1, np.pi / 2)):
        data[node] = 0.7 + sign * 0.4 * np.sin(phase - shift)
    data["vcore"] = 1.2 + vco.RIPPLE_VOLTS * np.sin(ripple * t)
    data["vtune"] = 0.55 + vco.SINE_VOLTS * np.sin(sine * t)
    # the ripple also pushes 1 pF worth of current into vtune at 10 MHz
    data["itune"] = -(cap * vco.SINE_VOLTS * sine * np.cos(sine * t) + 0.2e-6
                      + 1e-12 * vco.RIPPLE_VOLTS * ripple * np.cos(ripple * t))
    result = vco.analyse("sines", data, schedule)
    assert result["pushing"] == pytest.approx(abs(mhz_per_v), rel=0.02)
    assert result["sine_cap"] == pytest.approx(cap * 1e12, rel=0.01)
