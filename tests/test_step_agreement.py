# Step agreement between the model and the settling run

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop  # noqa: E402
import measure  # noqa: E402
from model import mash, pll  # noqa: E402

LIMIT_PCT = 20.0
TIMES = np.arange(450) / loop.F_REF
INITIAL_LAG = 1.0e-9
INITIAL_VCTRL = -0.04


@pytest.fixture
def params():
    with open(ROOT / "tests/cases/model_synthetic.json") as handle:
        return json.load(handle)


def response(params, icp_scale=1.0):
    changed = copy.deepcopy(params)
    changed["icp_up_a"] *= icp_scale
    changed["icp_dn_a"] *= icp_scale
    point = changed["operating_points"][1]
    return pll.step_response(changed, point, TIMES, INITIAL_LAG, INITIAL_VCTRL)


def test_identical_trajectories_agree(params):
    lags = response(params)
    print(f"identical: {measure.step_agreement_pct(lags, lags, INITIAL_LAG):.3f} %")
    assert measure.step_agreement_pct(lags, lags, INITIAL_LAG) == 0.0


def test_constant_trajectory_scaled_by_one_and_a_half():
    lags = np.full(100, 0.8e-9)
    assert measure.step_agreement_pct(lags, 1.5 * lags, 0.8e-9) == pytest.approx(50.0)
    assert measure.step_agreement_pct(1.5 * lags, lags, 0.8e-9) == pytest.approx(50.0)
    assert measure.step_agreement_pct(lags, 1.5 * lags, -0.8e-9) == pytest.approx(50.0)


def test_loop_trajectory_scaled_by_one_and_a_half(params):
    # half the largest excursion, over the initial error
    lags = response(params)
    expected = 50.0 * np.max(np.abs(lags)) / INITIAL_LAG
    assert measure.step_agreement_pct(lags, 1.5 * lags, INITIAL_LAG) == pytest.approx(expected)
    assert 50.0 <= expected < 51.0


def test_doubled_icp_in_the_model_fails(params):
    figure = measure.step_agreement_pct(response(params), response(params, 2.0), INITIAL_LAG)
    print(f"Icp doubled: {figure:.1f} %")
    assert figure > LIMIT_PCT


def settling_run(params, counts, preset=INITIAL_VCTRL):
    """A run that follows the model exactly, with the given VCO periods in each division cycle."""
    point = params["operating_points"][1]
    mean = loop.NINT + loop.FRAC / 2**24
    times = 8e-9 + TIMES
    # no division cycle ends at the first divider edge, the count of cycle k shows at edge k + 1
    steps = np.concatenate(([0.0], (np.asarray(counts[:-1]) - mean) / loop.F_TARGET))
    h = pll.step_response(params, point, TIMES, 1.0, 0.0)
    lags = response(params) + np.convolve(steps, h)[:TIMES.size]
    final = times >= times[-1] - 1e-6
    offset = 0.67e-9 + np.mean(lags[final])
    lags = lags + 0.67e-9
    div = times + lags
    return {"times": times, "lags": lags, "offset": offset, "vctrl": 0.484, "preset": 0.484 + preset,
            "div": div, "vctrl_at": np.full(TIMES.size, 0.484)}, point


def test_model_lags_follow_a_run_with_mash_steps(params):
    # the MASH's own words from reset, as the settling run's divider spends them
    counts = [16 + word for word in mash.divider_words(loop.FRAC, loop.NINT, TIMES.size)]
    run, point = settling_run(params, counts)
    model, initial = loop.model_lags(run, params, point)
    assert initial == pytest.approx(run["lags"][0] - run["offset"])
    figure = measure.step_agreement_pct(run["lags"] - run["offset"], model, initial)
    print(f"same run with MASH steps: {figure:.3f} %")
    assert figure < 1.0

    # leaving the MASH out of the model must show
    plain = pll.step_response(params, point, TIMES, initial, INITIAL_VCTRL)
    assert measure.step_agreement_pct(run["lags"] - run["offset"], plain, initial) > LIMIT_PCT


def test_mash_steps_known_answer_and_broken_count():
    counts = np.array([26, 27, 26, 28])
    div = np.concatenate(([0.0], np.cumsum(counts))) / loop.F_TARGET
    times = div[1:] - 0.5e-9
    steps = loop.mash_steps(times, np.full(4, 0.5e-9), div)
    mean = loop.NINT + loop.FRAC / 2**24
    assert steps == pytest.approx((counts - mean) / loop.F_TARGET)
    assert steps[1] == pytest.approx(1 / (3 * loop.F_TARGET))
    div[2] += 0.4 / loop.F_TARGET
    with pytest.raises(ValueError):
        loop.mash_steps(times, np.full(4, 0.5e-9), div)


def test_step_agreement_rejects_bad_input():
    lags = np.full(40, 1e-9)
    with pytest.raises(ValueError):
        measure.step_agreement_pct(lags, lags[:-1], 1e-9)
    with pytest.raises(ValueError):
        measure.step_agreement_pct(lags[:1], lags[:1], 1e-9)
    with pytest.raises(ValueError):
        measure.step_agreement_pct(lags, lags, 0.0)
    with pytest.raises(ValueError):
        measure.step_agreement_pct(lags, lags * np.nan, 1e-9)
