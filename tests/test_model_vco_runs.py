# QVCO run plans and reads

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_blocks as blocks  # noqa: E402

STEP = 1e-12


def flat_table(slope=0.25e9):
    return np.array([[3.7e9 + 0.04e9 * band + slope * (v - 0.55) for v in blocks.TABLE_VTUNE]
                     for band in range(blocks.BANDS)])


def vtune_wave(plan, t):
    points = np.array(plan["vtune"])
    return np.interp(t, points[:, 0], points[:, 1])


def synthetic_run(plan, freq_of, cap=0.5e-12, centre=0.0):
    """Tank waveforms whose frequency follows vtune, with the varactor charge in the vtune source."""
    t = np.arange(0.0, plan["stop"] + STEP / 2, STEP)
    vtune = vtune_wave(plan, t)
    phase = 2 * np.pi * np.cumsum(freq_of(vtune)) * STEP
    swing = 0.3 * np.sin(phase)
    return {"time": t, "ip": 0.7 + swing, "in": 0.7 - swing, "qp": 0.7 + 0.3 * np.cos(phase),
            "qn": 0.7 - 0.3 * np.cos(phase), "vtune": -cap * np.gradient(vtune, t) + centre}


def test_point_plans_step_about_the_picked_level():
    print("planning the three operating point runs")
    table = flat_table()
    plans = blocks.point_plans(table, 0.55)
    assert list(plans) == ["point0", "point1", "point2"]
    for target, plan in zip(blocks.TARGETS_HZ, plans.values()):
        band, level = blocks.pick_point(table, target, 0.55)
        assert plan["band"] == band and plan["level"] == pytest.approx(level)
        steps = [window["vtune"] - level for window in plan["windows"]]
        assert steps == pytest.approx([-blocks.OP_STEP / 2, blocks.OP_STEP / 2, -blocks.OP_STEP / 2])


def point_waves(plans, kvco, cap):
    waves = {}
    for name, plan in plans.items():
        target = blocks.TARGETS_HZ[int(name[-1])]
        waves[name] = synthetic_run(plan, lambda v, plan=plan, target=target: target + kvco * (v - plan["level"]),
                                    cap=cap)
    return waves


def test_operating_points_read_a_known_gain_and_load():
    print("reading Kvco and the vtune load from synthetic runs")
    table = flat_table()
    plans = blocks.point_plans(table, 0.55)
    points = blocks.read_operating_points(point_waves(plans, 240e6, 0.5e-12), plans, table)
    for plan, point in zip(plans.values(), points):
        assert point["kvco_hz_per_v"] == pytest.approx(240e6, rel=0.01)
        assert point["vtune_cap_f"] == pytest.approx(0.5e-12, rel=0.02)
        assert point["vctrl_v"] == pytest.approx(plan["level"], abs=2e-3)
        assert point["band"] == plan["band"]


def test_operating_points_refuse_a_falling_gain_or_a_missing_run():
    print("refusing a negative Kvco and a missing run")
    table = flat_table()
    plans = blocks.point_plans(table, 0.55)
    with pytest.raises(ValueError, match="Kvco is not positive"):
        blocks.read_operating_points(point_waves(plans, -240e6, 0.5e-12), plans, table)
    waves = point_waves(plans, 240e6, 0.5e-12)
    del waves["point2"]
    with pytest.raises(KeyError):
        blocks.read_operating_points(waves, plans, table)


def test_scale_reads_each_band_and_level():
    print("reading the band scale from synthetic runs")
    plans = blocks.scale_plans()

    def run(plan, base):
        return synthetic_run(plan, lambda v: base + 0.3e9 * (v - 0.55))
    waves = {"scale_low": run(plans["scale_low"], 3.70e9), "scale_high": run(plans["scale_high"], 4.30e9)}
    found = blocks.read_scale(waves, plans)
    for level in blocks.TABLE_VTUNE:
        assert found["scale"][(0, level)] == pytest.approx(3.70e9 + 0.3e9 * (level - 0.55), rel=2e-4)
        assert found["scale"][(blocks.BANDS - 1, level)] == pytest.approx(4.30e9 + 0.3e9 * (level - 0.55),
                                                                         rel=2e-4)
    assert found["vcm"] == pytest.approx(0.7, abs=1e-3)

    # a run without oscillation cannot give a frequency
    waves["scale_high"]["ip"] = waves["scale_high"]["in"].copy()
    with pytest.raises(ValueError):
        blocks.read_scale(waves, plans)


def test_isf_plans_differ_only_in_the_kicks():
    print("planning the kicked and the plain run")
    plans = blocks.isf_plans(9, 0.53, 4.0e9)
    kicked, plain = plans["isf"], plans["plain"]
    assert len(kicked["isf"]) == 1 + 4 * blocks.ISF_KICKS
    assert plain["isf"] == [(0.0, 0.0)]
    assert {key: value for key, value in kicked.items() if key != "isf"} == \
        {key: value for key, value in plain.items() if key != "isf"}


def test_vco_deck_needs_its_prescalers_field():
    print("rendering the QVCO deck with and without the prescaler field")
    values = {"header": "h.spice", "netlist": "n.spice", "kit": "k.spice", "root": "/r", "control": "",
              "forcing": "", "solver": "klu"}
    with pytest.raises(KeyError, match="prescalers"):
        blocks.render("vco", values)
    deck = blocks.render("vco", {**values, "prescalers": blocks.STAND_IN})
    assert "prescaler_stand_in.inc" in deck and " prescaler\n" not in deck
    deck = blocks.render("vco", {**values, "prescalers": blocks.PRESCALERS})
    assert deck.count(" prescaler\n") == 2
