"""Phase noise by source and integrated jitter of the model"""

import copy
import json
import math
import pathlib
import sys

import numpy as np
import pytest
from scipy import constants

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import mash, noise, parameters, pll, spurs  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_synthetic.json"


def synthetic():
    return json.loads(CASE.read_text())


def test_white_phase_noise_jitter():
    offsets = np.logspace(3, 9, 3001)
    level = np.full_like(offsets, -120.0)
    jitter = noise.rms_jitter_ps(offsets, level, 4e9, 1e4, 1e8)
    expected = math.sqrt(2 * 1e-12 * (1e8 - 1e4)) / (2 * math.pi * 4e9) * 1e12
    print(f"white -120 dBc/Hz gives {jitter:.4f} ps against {expected:.4f} ps")
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_jitter_band_needs_offsets():
    with pytest.raises(ValueError, match="fewer than two"):
        noise.rms_jitter_ps([1e3, 2e3], [-100, -100], 4e9, 1e4, 1e8)


def test_pump_noise_in_band():
    params = synthetic()
    point = params["operating_points"][1]
    offset = 1e4
    level = noise.by_source(params, [offset], point)["pump"][0]
    current = noise.loglog([offset], params["pump_noise"]["freq_hz"],
                           params["pump_noise"]["a2_per_hz"])[0]
    ratio = point["f_hz"] / params["f_ref_hz"]
    expected = 10 * math.log10(0.5 * current * (2 * math.pi * ratio / parameters.icp_mean(params)) ** 2)
    print(f"pump at 10 kHz {level:.2f} dBc/Hz against {expected:.2f}")
    assert level == pytest.approx(expected, abs=0.3)


def test_edge_noise_in_band():
    params = synthetic()
    point = params["operating_points"][0]
    parts = noise.by_source(params, [1e4], point)
    ratio = point["f_hz"] / params["f_ref_hz"]
    for source in ("pfd", "divider"):
        density = params["edge_noise_s2_per_hz"][source]
        expected = 10 * math.log10(0.5 * density * (2 * math.pi * params["f_ref_hz"] * ratio) ** 2)
        assert parts[source][0] == pytest.approx(expected, abs=0.3)


def test_reference_in_band_and_vco_out_of_band():
    params = synthetic()
    point = params["operating_points"][2]
    parts = noise.by_source(params, [1e4, 3e8], point)
    ratio = point["f_hz"] / params["f_ref_hz"]
    reference = noise.from_dbc(params["reference_noise"]["offset_hz"],
                               params["reference_noise"]["l_dbc_per_hz"], [1e4])[0]
    vco = 10 * np.log10(noise.from_dbc(params["vco_noise"]["offset_hz"],
                                       params["vco_noise"]["l_dbc_per_hz"], [1e4, 3e8]))
    in_band = 10 * math.log10(reference) + 20 * math.log10(ratio)
    assert parts["reference"][0] == pytest.approx(in_band, abs=0.3)
    assert parts["vco"][1] == pytest.approx(vco[1], abs=0.1)
    assert parts["vco"][0] < vco[0] - 40


def nodal_vctrl(params, point, f_hz, branch):
    """vctrl per volt of noise in R1 or R3, from a two-node admittance solve."""
    s = 2j * math.pi * f_hz
    network = params["filter"]
    y1 = 1 / (network["r1_ohm"] + 1 / (s * network["c1_f"]))
    y3 = 1 / network["r3_ohm"]
    c3t = network["c3_f"] + point["vtune_cap_f"] + params["vctrl_wire_f"]
    matrix = np.array([[y1 + s * network["c2_f"] + y3, -y3], [-y3, y3 + s * c3t]])
    drive = np.array([y1, 0]) if branch == "r1" else np.array([-y3, y3])
    return np.linalg.solve(matrix, drive)[1]


@pytest.mark.parametrize("f_hz", [3e4, 1e6, 3e7])
def test_resistor_transfer_against_nodal_solve(f_hz):
    params = synthetic()
    point = params["operating_points"][1]
    from_r1, from_r3 = noise.resistor_voltages(params, point, np.array([f_hz]))
    assert abs(from_r1[0]) == pytest.approx(abs(nodal_vctrl(params, point, f_hz, "r1")), rel=1e-9)
    assert abs(from_r3[0]) == pytest.approx(abs(nodal_vctrl(params, point, f_hz, "r3")), rel=1e-9)


def test_resistor_noise_follows_kelvin():
    params = synthetic()
    point = params["operating_points"][1]
    cool = noise.by_source(params, [1e6], point)["filter_resistors"][0]
    params["temp_c"] = 125.0
    hot = noise.by_source(params, [1e6], point)["filter_resistors"][0]
    expected = 10 * math.log10((125 + constants.zero_Celsius) / (27 + constants.zero_Celsius))
    assert hot - cool == pytest.approx(expected, abs=1e-6)


def test_mash_spectrum_against_third_order_shaping():
    freq, psd = noise.mash_phase_psd(26, 6207460, dither=False)
    band = (freq > 2e5 / 150e6) & (freq < 2e7 / 150e6)
    shaped = 2 / 12 * (2 * np.sin(np.pi * freq[band])) ** 4
    error_db = 10 * np.log10(np.mean(psd[band] / shaped))
    print(f"MASH phase sum against (1/12)(2 sin)^4: {error_db:+.2f} dB")
    assert abs(error_db) < 1.0


def test_mash_jitter_near_budget():
    params = synthetic()
    point = params["operating_points"][1]
    _, parts = noise.point_jitter_ps(params, point)
    print(f"MASH part {parts['mash']:.3f} ps")
    assert 0.3 < parts["mash"] < 1.5


def test_jitter_worst_point_in_both_orders():
    params = synthetic()
    noisy = copy.deepcopy(params["operating_points"][1])
    noisy["kvco_hz_per_v"] *= 1.6
    others = [params["operating_points"][0], params["operating_points"][2]]
    params["operating_points"] = [noisy] + others
    first, _ = noise.jitter_ps(params)
    alone, _ = noise.jitter_ps(params, point=noisy)
    params["operating_points"] = others + [noisy]
    last, _ = noise.jitter_ps(params)
    others_worst = max(noise.jitter_ps(params, point=point)[0] for point in others)
    print(f"worst {first:.4f} ps, the others {others_worst:.4f} ps")
    assert first == pytest.approx(alone) and last == pytest.approx(alone)
    assert alone > others_worst


def test_jitter_parts_add_in_power():
    params = synthetic()
    total, parts = noise.jitter_ps(params, point=params["operating_points"][1])
    assert set(parts) == set(noise.SOURCES)
    assert total == pytest.approx(math.sqrt(sum(value**2 for value in parts.values())))


def test_short_vco_curve_refused():
    params = synthetic()
    curve = params["vco_noise"]
    keep = [index for index, offset in enumerate(curve["offset_hz"]) if offset >= 2e4]
    curve["offset_hz"] = [curve["offset_hz"][index] for index in keep]
    curve["l_dbc_per_hz"] = [curve["l_dbc_per_hz"][index] for index in keep]
    with pytest.raises(ValueError, match="vco_noise"):
        noise.jitter_ps(params)


def test_missing_pump_noise_named():
    params = synthetic()
    del params["pump_noise"]["a2_per_hz"]
    with pytest.raises(ValueError, match="pump_noise.*a2_per_hz"):
        noise.by_source(params, [1e5])


def test_loop_gain_shapes_vco_and_reference_oppositely():
    params = synthetic()
    point = params["operating_points"][0]
    gain = pll.open_loop(params, point, np.array([1e4, 1e8]))
    assert abs(gain[0]) > 1 > abs(gain[1])


def linear_loop(params):
    """A linear pump (mean Icp) and one divider delay for every word."""
    lag = np.array(params["charge_vs_phase"]["phase_s"])
    slope = parameters.icp_mean(params)
    params["charge_vs_phase"]["charge_c"] = (slope * lag - params["offset_a"] / params["f_ref_hz"]).tolist()
    params["div_delay_s"]["delay_s"] = [600e-12] * len(params["div_delay_s"]["p"])
    return params


def test_linear_loop_folds_nothing():
    params = linear_loop(synthetic())
    point = params["operating_points"][1]
    nint, frac = parameters.word_for(params, point)
    level = noise.folding_level(params, point, nint, frac, np.array([1e5, 1e6]))
    print(f"folding of a linear loop {10 * np.log10(level.max()):.1f} dBc/Hz")
    assert np.all(level < 1e-20)


def test_word_dependent_delay_folds_known_noise():
    params = linear_loop(synthetic())
    steps = {word: 1e-12 * (word % 2) for word in range(7, 16)}
    params["div_delay_s"]["delay_s"] = [600e-12 + steps[word] for word in params["div_delay_s"]["p"]]
    point = params["operating_points"][1]
    nint, frac = parameters.word_for(params, point)
    band = np.logspace(5, 6, 21)
    level = noise.folding_level(params, point, nint, frac, band)

    # Predict it from the delay sequence, which reaches the VCO times N through G/(1+G)
    words = mash.divider_words(frac, nint, spurs.SETTLE_CYCLES + spurs.RECORD_CYCLES)
    delay = np.array([steps[word] for word in words[spurs.SETTLE_CYCLES:]])
    freq, density = noise.signal.welch(delay, fs=150e6, window="hann", nperseg=noise.FOLDING_SEGMENT,
                                       detrend="constant", scaling="density")
    gain = pll.open_loop(params, point, band)
    ratio = point["f_hz"] / 150e6
    closed = np.abs(gain / (1 + gain)) ** 2
    expected = 0.5 * (2 * np.pi * 150e6 * ratio) ** 2 * closed * np.interp(band, freq, density)
    error_db = 10 * np.log10(np.mean(level) / np.mean(expected))
    print(f"folded delay noise {10 * np.log10(np.mean(level)):.1f} dBc/Hz, "
          f"{error_db:+.2f} dB from prediction")
    assert abs(error_db) < 1.0


def test_charge_scatter_folds_little():
    params = linear_loop(synthetic())
    steps = {word: 1e-12 * (word % 2) for word in range(7, 16)}
    params["div_delay_s"]["delay_s"] = [600e-12 + steps[word] for word in params["div_delay_s"]["p"]]
    point = params["operating_points"][1]
    nint, frac = parameters.word_for(params, point)
    band = np.logspace(5, 6, 21)

    # twelve measured lags, on the line and with 1.5 fC of alternating scatter
    lag = np.array([-1.5, -1.0, -0.6, -0.3, 0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.4, 2.0]) * 1e-9
    line = parameters.icp_mean(params) * lag - params["offset_a"] / params["f_ref_hz"]
    levels = []
    for scatter in (0.0, 1.5e-15):
        params["charge_vs_phase"] = {"phase_s": lag.tolist(),
                                     "charge_c": (line + scatter * (-1) ** np.arange(lag.size)).tolist()}
        levels.append(np.mean(noise.folding_level(params, point, nint, frac, band)))
    change_db = 10 * np.log10(levels[1] / levels[0])
    print(f"folding {10 * np.log10(levels[0]):.1f} dBc/Hz on the line, {change_db:+.2f} dB with scatter")
    assert abs(change_db) < 0.5
