"""Reference and fractional spurs of the model"""

import copy
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import mash, pll, spurs  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_synthetic.json"
F_REF = 150e6


def synthetic():
    return json.loads(CASE.read_text())


def ripple_cycle(mean_a, ripple_a, samples=256):
    time_s = np.linspace(0, 1 / F_REF, samples + 1)
    return {"time_s": time_s.tolist(),
            "current_a": (mean_a + ripple_a * np.cos(2 * np.pi * F_REF * time_s)).tolist()}


def capacitive_filter(params):
    """R1 branch open, R3 shorted: Zt is 1/(jw Ctotal) with Ctotal = 5 pF."""
    params["filter"] = {"r1_ohm": 1e12, "c1_f": 1e-15, "c2_f": 3e-12, "r3_ohm": 1e-3, "c3_f": 1.5e-12}
    params["vctrl_wire_f"] = 0.05e-12
    for point in params["operating_points"]:
        point["vtune_cap_f"] = 0.45e-12
        point["kvco_hz_per_v"] = 150e6
    return params


def test_cosine_harmonic():
    cycle = ripple_cycle(-40e-6, 10e-6)
    amplitude = spurs.harmonic(cycle["time_s"], cycle["current_a"], F_REF)
    assert abs(amplitude) == pytest.approx(10e-6, rel=1e-3)
    assert amplitude.real > 0


def test_pulse_harmonic():
    width = 0.7e-9
    edge = 1e-15
    time_s = [0, edge, width, width + edge, 1 / F_REF]
    current_a = [0, 400e-6, 400e-6, 0, 0]
    amplitude = abs(spurs.harmonic(time_s, current_a, F_REF))
    expected = 2 * 400e-6 / math.pi * abs(math.sin(math.pi * width * F_REF))
    assert amplitude == pytest.approx(expected, rel=1e-4)


def test_known_ripple_gives_known_spur():
    params = capacitive_filter(synthetic())
    params["pump_cycle"] = ripple_cycle(0.0, 10e-6)
    ripple = 10e-6 / (2 * math.pi * F_REF * 5e-12)
    expected = 20 * math.log10(150e6 * ripple / (2 * F_REF))
    level = spurs.reference_spur_dbc(params)
    print(f"10 uA into 5 pF gives {level:.2f} dBc against {expected:.2f}")
    assert level == pytest.approx(expected, abs=0.05)


def test_spur_worst_point_in_both_orders():
    params = synthetic()
    steep = copy.deepcopy(params["operating_points"][1])
    steep["kvco_hz_per_v"] *= 2
    others = [params["operating_points"][0], params["operating_points"][2]]
    params["operating_points"] = [steep] + others
    first = spurs.reference_spur(params)
    params["operating_points"] = others + [steep]
    last = spurs.reference_spur(params)
    assert first["worst_point"] == 0 and last["worst_point"] == 2
    assert first["spur_dbc"] == pytest.approx(last["spur_dbc"])
    assert first["spur_dbc"] > max(p["spur_dbc"] for p in first["points"][1:]) + 5


def test_vtune_load_lowers_spur():
    params = synthetic()
    light = spurs.reference_spur_dbc(params)
    for point in params["operating_points"]:
        point["vtune_cap_f"] *= 2
    assert spurs.reference_spur_dbc(params) < light - 1


def test_garbled_pump_cycle_named():
    params = synthetic()
    params["pump_cycle"]["current_a"][3] = float("nan")
    with pytest.raises(ValueError, match=r"pump_cycle.*\[3\]"):
        spurs.reference_spur_dbc(params)


def ideal_loop(params):
    """A linear pump (mean Icp) and one divider delay for every word."""
    lag = np.array(params["charge_vs_phase"]["phase_s"])
    slope = 0.5 * (params["icp_up_a"] + params["icp_dn_a"])
    params["charge_vs_phase"]["charge_c"] = (slope * lag - params["offset_a"] / F_REF).tolist()
    params["div_delay_s"]["delay_s"] = [600e-12] * len(params["div_delay_s"]["p"])
    return params


def test_fractional_spur_of_linear_loop_is_low():
    result = spurs.fractional_spur(ideal_loop(synthetic()))
    print(f"linear loop {result['spur_dbc']:.1f} dBc at {result['offset_hz'] / 1e3:.1f} kHz")
    assert result["spur_dbc"] < -60


def test_word_dependent_delay_gives_known_spur():
    params = ideal_loop(synthetic())
    steps = {7: 0.0, 8: 1e-12, 9: 0.0, 10: 1e-12, 11: 0.0, 12: 1e-12, 13: 0.0, 14: 1e-12, 15: 0.0}
    params["div_delay_s"]["delay_s"] = [600e-12 + steps[p] for p in params["div_delay_s"]["p"]]
    result = spurs.fractional_spur(params)

    # Predict the tone from the delay sequence, which the loop passes to the VCO times N
    words = mash.divider_words(2**24 // 1024, 26, spurs.SETTLE_CYCLES + spurs.RECORD_CYCLES)
    delay = np.array([steps[word] for word in words[spurs.SETTLE_CYCLES:]])
    offsets, _ = spurs.tone_levels(np.zeros(len(delay)), F_REF)
    window = spurs.signal.windows.blackmanharris(len(delay), sym=False)
    spectrum = np.abs(np.fft.rfft((delay - delay.mean()) * window)) / window.sum()
    index = int(np.argmin(np.abs(offsets - result["offset_hz"])))
    ratio = 26 + 1 / 1024
    point = min(params["operating_points"], key=lambda p: abs(p["f_hz"] - ratio * F_REF))
    gain = pll.open_loop(params, point, offsets[index])
    expected = 20 * math.log10(ratio * 2 * math.pi * F_REF * spectrum[index] * abs(gain / (1 + gain)))
    print(f"1 ps even-word delay: {result['spur_dbc']:.2f} dBc at {offsets[index] / 1e3:.1f} kHz, "
          f"predicted {expected:.2f}")
    assert result["spur_dbc"] > -60
    assert result["spur_dbc"] == pytest.approx(expected, abs=1.0)


def test_fractional_loop_refuses_short_charge_table():
    params = synthetic()
    table = params["charge_vs_phase"]
    keep = [index for index, lag in enumerate(table["phase_s"]) if 0.6e-9 <= lag <= 0.8e-9]
    table["phase_s"] = [table["phase_s"][index] for index in keep]
    table["charge_c"] = [table["charge_c"][index] for index in keep]
    with pytest.raises(ValueError, match="charge_vs_phase"):
        spurs.fractional_spur_dbc(params)


def test_tone_level_of_known_phase():
    count = 1 << 14
    beta = 1e-3
    time_s = np.arange(count) / F_REF
    offset = F_REF * 300 / count
    phase_cycles = beta * np.sin(2 * np.pi * offset * time_s) / (2 * np.pi)
    offsets, levels = spurs.tone_levels(phase_cycles, F_REF)
    index = int(np.argmax(levels))
    assert offsets[index] == pytest.approx(offset)
    assert levels[index] == pytest.approx(20 * math.log10(beta / 2), abs=0.01)
