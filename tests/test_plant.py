"""Behavioural loop plant"""

import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.plant import Plant  # noqa: E402

PARAMS = json.loads((ROOT / "tests" / "cases" / "logic_plant.json").read_text())
BAND = 5
RATIO = 26
F_TARGET = RATIO * PARAMS["f_ref_hz"]
STATIC_LAG = PARAMS["offset_a"] / PARAMS["icp_up_a"] / PARAMS["f_ref_hz"]
UNTIED = {key: value for key, value in PARAMS.items() if key != "hold_tie_ohm"}


def test_hold_relaxes_to_vmid_with_its_time_constant():
    print("hold from 0.80 V for one time constant of 0.8 us")
    plant = Plant({**UNTIED, "hold_tau_s": 0.8e-6}, vctrl=0.80)
    cycles = round(0.8e-6 * PARAMS["f_ref_hz"])
    for _ in range(cycles):
        plant.run_cycle(BAND, True, RATIO)
    expected = PARAMS["vmid_v"] + (0.80 - PARAMS["vmid_v"]) / math.e
    assert plant.vctrl == pytest.approx(expected, abs=2e-3)


def test_hold_time_constant_comes_from_params():
    print("hold with a 0.2 us time constant")
    plant = Plant({**UNTIED, "hold_tau_s": 0.2e-6}, vctrl=0.30)
    for _ in range(30):
        plant.run_cycle(BAND, True, RATIO)
    expected = PARAMS["vmid_v"] - 0.25 * math.exp(-30 / PARAMS["f_ref_hz"] / 0.2e-6)
    assert plant.vctrl == pytest.approx(expected, abs=2e-3)


def test_locked_loop_holds_its_phase():
    print("integer-N lock at 3.9 GHz in band 5")
    plant = Plant(PARAMS)
    for _ in range(3000):
        plant.run_cycle(BAND, False, RATIO)
    lags = []
    for _ in range(500):
        plant.run_cycle(BAND, False, RATIO)
        lags.append(plant.last_lag)
        assert not plant.late
    # The offset sink holds the pump on the UP side by Ioffset/Icp of a period
    assert min(lags) == pytest.approx(STATIC_LAG, abs=10e-12)
    assert max(lags) - min(lags) < 1e-12
    assert plant.frequency(BAND, plant.vctrl) == pytest.approx(F_TARGET, rel=1e-6)


def test_frequency_error_gives_expected_count():
    print("open loop, 256 reference cycles at two frequencies")
    for vctrl in (0.30, 0.80):
        plant = Plant({**UNTIED, "hold_tau_s": 1.0}, vctrl=vctrl)
        plant.run_cycle(BAND, True, RATIO)
        edges = sum(len(plant.run_cycle(BAND, True, RATIO)) for _ in range(256))
        expected = 256 * PARAMS["bands"]["f_hz"][BAND][0 if vctrl == 0.30 else 2] / RATIO \
            / PARAMS["f_ref_hz"]
        assert abs(edges - expected) <= 1


def test_swapped_tuning_sign_diverges():
    print("tuning curve with a negative slope")
    swapped = json.loads(json.dumps(PARAMS))
    swapped["bands"]["f_hz"] = [row[::-1] for row in PARAMS["bands"]["f_hz"]]
    plant = Plant(swapped)
    late = 0
    for _ in range(3000):
        plant.run_cycle(BAND, False, RATIO)
        late += plant.late
    assert plant.vctrl < 0.05 or plant.vctrl > PARAMS["vdd_v"] - 0.05
    assert late > 1000


def test_late_flags_a_lagging_and_a_leading_divider():
    print("divider 10 MHz slow and 10 MHz fast from coincident edges, loop held")
    drift = 10e6 / F_TARGET / PARAMS["f_ref_hz"]
    expected = 2e-9 / drift
    for shift in (-10e6, 10e6):
        plant = Plant(PARAMS, vctrl=0.55)
        plant.frequency_shift = F_TARGET - plant.frequency(BAND, 0.55) + shift
        plant.remaining = 0.0
        flags = []
        for _ in range(200):
            plant.run_cycle(BAND, True, RATIO)
            flags.append(plant.late)
        first = flags.index(True)
        assert abs(first - expected) < 5, (shift, first, expected)


def test_missing_or_bad_parameter_fails():
    print("missing and garbled parameters")
    broken = json.loads(json.dumps(PARAMS))
    del broken["filter"]["r3_ohm"]
    with pytest.raises(ValueError, match="r3_ohm"):
        Plant(broken)
    with pytest.raises(ValueError, match="icp_up_a"):
        Plant({**PARAMS, "icp_up_a": -1.0})
    with pytest.raises(ValueError, match="bands"):
        Plant({**PARAMS, "bands": {"vctrl_v": [0.3, 0.8], "f_hz": [[4e9, 4.1e9]] * 15}})


def test_hold_tie_drains_c1_through_r1():
    print("hold through a 500 Ohm tie from 0.30 V")
    tie = 500.0
    plant = Plant({**PARAMS, "hold_tie_ohm": tie}, vctrl=0.30)
    for _ in range(150):
        plant.run_cycle(BAND, True, RATIO)

    # C1 dominates, so its error decays through R1 plus the tie and vctrl keeps the tie's share of it
    network = PARAMS["filter"]
    tau = (network["r1_ohm"] + tie) * network["c1_f"]
    share = tie / (network["r1_ohm"] + tie)
    expected = -0.25 * math.exp(-150 / PARAMS["f_ref_hz"] / tau) * share
    assert plant.vctrl - PARAMS["vmid_v"] == pytest.approx(expected, rel=0.1)


def test_weaker_hold_tie_settles_slower():
    print("hold through 500 Ohm and 2 kOhm ties from 0.80 V")
    errors = []
    for tie in (2000.0, 500.0):
        plant = Plant({**PARAMS, "hold_tie_ohm": tie}, vctrl=0.80)
        for _ in range(128):
            plant.run_cycle(BAND, True, RATIO)
        errors.append(plant.vctrl - PARAMS["vmid_v"])
    assert errors[0] > 2 * errors[1] > 0


def test_hold_needs_a_tie_or_a_time_constant():
    print("plant with neither hold figure")
    with pytest.raises(ValueError, match="hold_tau_s"):
        Plant(UNTIED)
