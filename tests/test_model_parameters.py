"""Checks on the block figures the model reads"""

import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import parameters, pll  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_synthetic.json"


def synthetic():
    return json.loads(CASE.read_text())


def test_synthetic_set_passes():
    params = synthetic()
    assert parameters.check(params) is params


@pytest.mark.parametrize("key", ["f_ref_hz", "icp_up_a", "icp_dn_a", "offset_a", "pfd_delay_s",
                                 "vctrl_wire_f", "temp_c", "nint", "frac", "pump_noise",
                                 "pump_cycle", "charge_vs_phase", "div_delay_s", "vco_noise",
                                 "reference_noise", "edge_noise_s2_per_hz", "bands", "corner"])
def test_missing_key_is_named(key):
    params = synthetic()
    del params[key]
    with pytest.raises(ValueError, match=f"'{key}'.*missing"):
        parameters.check(params)


@pytest.mark.parametrize("key", parameters.FILTER_KEYS)
def test_missing_filter_element_is_named(key):
    params = synthetic()
    del params["filter"][key]
    with pytest.raises(ValueError, match=f"'filter'.*'{key}'"):
        parameters.check(params)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -1e-12, 0.0, "0.75p", None, True])
def test_garbled_vtune_load_is_named(value):
    params = synthetic()
    params["operating_points"][2]["vtune_cap_f"] = value
    with pytest.raises(ValueError, match=r"\[2\]\['vtune_cap_f'\]"):
        parameters.check(params)


def test_garbled_kvco_stops_phase_margin():
    params = synthetic()
    params["operating_points"][0]["kvco_hz_per_v"] = "150M"
    with pytest.raises(ValueError, match="kvco_hz_per_v"):
        pll.phase_margin(params)


def test_two_operating_points_refused():
    params = synthetic()
    params["operating_points"].pop()
    with pytest.raises(ValueError, match="operating_points"):
        parameters.check(params)


def test_curve_lengths_must_agree():
    params = synthetic()
    params["vco_noise"]["l_dbc_per_hz"].pop()
    with pytest.raises(ValueError, match="vco_noise"):
        parameters.check(params)


def test_unsorted_offsets_refused():
    params = synthetic()
    offsets = params["pump_noise"]["freq_hz"]
    offsets[3], offsets[4] = offsets[4], offsets[3]
    with pytest.raises(ValueError, match="pump_noise.*rise"):
        parameters.check(params)


def test_pump_cycle_must_span_one_period():
    params = synthetic()
    params["pump_cycle"]["time_s"] = [t * 2 for t in params["pump_cycle"]["time_s"]]
    with pytest.raises(ValueError, match="pump_cycle.*period"):
        parameters.check(params)


def test_falling_charge_refused():
    params = synthetic()
    params["charge_vs_phase"]["charge_c"].reverse()
    with pytest.raises(ValueError, match="charge_vs_phase"):
        parameters.check(params)


def test_divider_words_must_cover_seven_to_fifteen():
    params = synthetic()
    params["div_delay_s"] = {"p": [7, 8, 9], "delay_s": [6e-10, 6e-10, 6e-10]}
    with pytest.raises(ValueError, match="div_delay_s.*15"):
        parameters.check(params)


def test_zero_edge_noise_refused():
    params = synthetic()
    params["edge_noise_s2_per_hz"]["divider"] = 0.0
    with pytest.raises(ValueError, match="divider"):
        parameters.check(params)


def test_reference_profile_points():
    profile = parameters.reference_profile([1e4, 1e5, 1e8])
    level = profile["l_dbc_per_hz"]
    assert level[0] == pytest.approx(-130, abs=0.01)
    assert level[1] == pytest.approx(10 * math.log10(1e-14 + 1e-15 - 1e-16), abs=0.01)
    assert level[2] == pytest.approx(10 * math.log10(1e-15 + 1e-17 - 1e-19), abs=0.01)
