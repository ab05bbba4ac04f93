"""Loop gain, phase margin and step response of the model"""

import copy
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import parameters, pll, spurs  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_synthetic.json"
TINY_F = 1e-21


def synthetic():
    return json.loads(CASE.read_text())


def second_order(damping=0.7071, natural_hz=1e6):
    """The synthetic set cut down to R1 and C1, with the given loop.

    C2 and C3 are kept near 1e-4 of C1 and the delays near 1 ps, which moves
    the margin by under 0.05 degrees.
    """
    params = synthetic()
    params["pfd_delay_s"] = 0.5e-12
    params["div_delay_s"]["delay_s"] = [0.5e-12] * len(params["div_delay_s"]["p"])
    params["vctrl_wire_f"] = 1e-15
    params["filter"].update({"c2_f": 1e-14, "r3_ohm": 100.0, "c3_f": 8e-15})
    for point in params["operating_points"]:
        point["vtune_cap_f"] = 1e-15

    # Size C1 and R1 from omega_n^2 = Icp Kvco / (N C1) and zeta = R1 C1 omega_n / 2
    point = params["operating_points"][0]
    ratio = point["f_hz"] / params["f_ref_hz"]
    omega = 2 * math.pi * natural_hz
    icp = parameters.icp_mean(params)
    c1 = icp * point["kvco_hz_per_v"] / (ratio * omega**2)
    params["filter"]["c1_f"] = c1
    params["filter"]["r1_ohm"] = 2 * damping / (omega * c1)
    params["operating_points"] = [copy.deepcopy(point) for _ in range(3)]
    return params, omega


def test_second_order_margin_and_crossover():
    params, omega = second_order(damping=0.7071)
    result = pll.phase_margin(params)
    ratio = math.sqrt(2 * 0.7071**2 + math.sqrt(4 * 0.7071**4 + 1))
    expected = math.degrees(math.atan(2 * 0.7071 * ratio))
    print(f"margin {result['phase_margin_deg']:.3f} deg against {expected:.3f}")
    assert result["phase_margin_deg"] == pytest.approx(expected, abs=0.1)
    assert result["crossover_hz"] == pytest.approx(ratio * omega / (2 * math.pi), rel=1e-3)


def test_second_order_lower_damping():
    params, _ = second_order(damping=0.4)
    ratio = math.sqrt(2 * 0.4**2 + math.sqrt(4 * 0.4**4 + 1))
    expected = math.degrees(math.atan(2 * 0.4 * ratio))
    assert pll.phase_margin(params)["phase_margin_deg"] == pytest.approx(expected, abs=0.1)


def test_phase_step_response():
    damping = 0.5
    params, omega = second_order(damping=damping, natural_hz=1e6)
    time_s = np.linspace(0, 3e-6, 301)
    lag = pll.step_response(params, params["operating_points"][0], time_s, 100e-12)
    damped = omega * math.sqrt(1 - damping**2)
    expected = 100e-12 * np.exp(-damping * omega * time_s) * (
        np.cos(damped * time_s) - damping / math.sqrt(1 - damping**2) * np.sin(damped * time_s))
    print(f"largest error {np.max(np.abs(lag - expected)) * 1e12:.3f} ps")
    assert np.max(np.abs(lag - expected)) < 1e-12
    assert lag[1] < lag[0]


def test_vctrl_offset_response():
    damping = 0.5
    params, omega = second_order(damping=damping, natural_hz=1e6)
    point = params["operating_points"][0]
    time_s = np.linspace(0, 3e-6, 301)
    lag = pll.step_response(params, point, time_s, 0.0, initial_vctrl_offset_v=0.01)
    gain = point["kvco_hz_per_v"] / (point["f_hz"] / params["f_ref_hz"] * params["f_ref_hz"])
    damped = omega * math.sqrt(1 - damping**2)
    expected = -gain * 0.01 / damped * np.exp(-damping * omega * time_s) * np.sin(damped * time_s)
    print(f"deepest lag {lag.min() * 1e12:.2f} ps against {expected.min() * 1e12:.2f} ps")
    assert np.max(np.abs(lag - expected)) < 0.01 * np.max(np.abs(expected))


def test_step_response_settles_on_synthetic_set():
    params = synthetic()
    time_s = np.linspace(0, 5e-6, 101)
    lag = pll.step_response(params, params["operating_points"][1], time_s, 200e-12, 0.02)
    assert lag[0] == pytest.approx(200e-12)
    assert abs(lag[-1]) < 1e-13


def test_step_response_refuses_negative_time():
    params = synthetic()
    with pytest.raises(ValueError, match="time_s"):
        pll.step_response(params, params["operating_points"][0], [-1e-9, 0.0], 1e-10)


def test_delay_lowers_margin():
    params = synthetic()
    with_delay = pll.phase_margin(params)["phase_margin_deg"]
    params["pfd_delay_s"] = 2e-9
    assert pll.phase_margin(params)["phase_margin_deg"] < with_delay - 0.5


def test_worst_point_in_both_orders():
    params = synthetic()
    steep = copy.deepcopy(params["operating_points"][1])
    steep["kvco_hz_per_v"] *= 2
    others = [params["operating_points"][0], params["operating_points"][2]]

    params["operating_points"] = [steep] + others
    first = pll.phase_margin(params)
    params["operating_points"] = others + [steep]
    last = pll.phase_margin(params)
    print(f"steep point margin {first['phase_margin_deg']:.2f} deg")
    assert first["worst_point"] == 0 and last["worst_point"] == 2
    assert first["phase_margin_deg"] == pytest.approx(last["phase_margin_deg"])
    assert first["phase_margin_deg"] < min(p["phase_margin_deg"] for p in first["points"][1:])


def planned_loop(vtune_cap_f):
    """The planned filter with Icp 400 uA, N 26.67 and 195 MHz/V at every point."""
    params = synthetic()
    params["icp_up_a"] = params["icp_dn_a"] = 400e-6
    params["filter"] = {"r1_ohm": 5.0e3, "c1_f": 90e-12, "c2_f": 3e-12,
                        "r3_ohm": 7.5e3, "c3_f": 0.75e-12}
    for point in params["operating_points"]:
        point.update({"f_hz": 26.67 * 150e6, "kvco_hz_per_v": 195e6, "vtune_cap_f": vtune_cap_f})
    return params


def test_varactor_load_lowers_margin():
    loaded = pll.phase_margin(planned_loop(0.9e-12))["phase_margin_deg"]
    bare = pll.phase_margin(planned_loop(TINY_F))["phase_margin_deg"]
    print(f"margin {loaded:.2f} deg with 0.9 pF on vtune, {bare:.2f} deg without")
    assert loaded < bare - 3


def test_varactor_load_keeps_fifty_degrees():
    assert pll.phase_margin(planned_loop(0.9e-12))["phase_margin_deg"] >= 50


def test_open_loop_falls_with_frequency():
    params = synthetic()
    gain = np.abs(pll.open_loop(params, params["operating_points"][0], [1e4, 1e5, 1e6, 1e7]))
    assert np.all(np.diff(gain) < 0)
    assert gain[0] > 100 and gain[-1] < 0.1


def test_sampled_loop_agrees_with_step_response():
    params = synthetic()
    lag = np.array(params["charge_vs_phase"]["phase_s"])
    params["charge_vs_phase"]["charge_c"] = (parameters.icp_mean(params) * lag
                                             - params["offset_a"] / params["f_ref_hz"]).tolist()
    point = params["operating_points"][0]
    nint = 26
    params["div_delay_s"]["delay_s"] = [parameters.div_delay(params, nint - 16)] * 9
    point["f_hz"] = nint * params["f_ref_hz"]

    # Run the cycle-by-cycle loop on an integer word from a 100 ps lag
    cycles = 600
    phases = spurs.cycle_loop(params, point, nint, 0, dither=False, settle=0, record=cycles,
                              linear=True, initial_lag_s=100e-12)
    sampled = -phases / (nint * params["f_ref_hz"])
    time_s = np.arange(1, cycles + 1) / params["f_ref_hz"]
    continuous = pll.step_response(params, point, time_s, 100e-12)
    error = np.max(np.abs(sampled - continuous))
    print(f"sampled against continuous loop: {error * 1e12:.2f} ps worst on a 100 ps step")
    assert error < 10e-12


def test_margin_needs_only_the_words_about_the_point():
    params = synthetic()
    point = params["operating_points"][1]
    word = point["f_hz"] / params["f_ref_hz"] - 16
    low = int(math.floor(word))
    full, _ = pll.point_margin(params, point)

    # the two words either side of the mean word give the same margin
    table = params["div_delay_s"]
    pair = [table["p"].index(low), table["p"].index(low + 1)]
    params["div_delay_s"] = {"p": [table["p"][k] for k in pair], "delay_s": [table["delay_s"][k] for k in pair]}
    assert pll.point_margin(params, point)[0] == pytest.approx(full, abs=1e-9)

    # words that miss the point's mean word are refused
    params["div_delay_s"] = {"p": [low - 3, low - 2], "delay_s": table["delay_s"][:2]}
    with pytest.raises(ValueError, match="mean word"):
        pll.point_margin(params, point)
    del params["div_delay_s"]
    with pytest.raises(ValueError, match="div_delay_s"):
        pll.point_margin(params, point)
