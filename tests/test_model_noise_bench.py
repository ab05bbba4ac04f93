"""Pump noise and edge jitter measurements of the model bench"""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_noise  # noqa: E402

RAW = ROOT / "tests" / "cases" / "pump_noise_ascii.txt"
F_REF = 150e6
SHARES = {"idle": 0.8, "up": 0.1, "both": 0.1}
CURRENTS = {"idle": -40e-6, "up": 360e-6, "both": -40e-6}


def quiet_pump(size=3):
    """Every device that the rule names, silent, in every state."""
    zero = np.zeros(size)
    paths = (*model_noise.SHARED_DEVICES, *model_noise.MIRROR_INPUTS, *model_noise.OUTPUT_DEVICES)
    return {state: {path: {"density": zero.copy(), "flicker": zero.copy()} for path in paths}
            for state in model_noise.STATES}


def set_device(devices, path, density, flicker=None):
    for state in model_noise.STATES:
        devices[state][path] = {"density": np.full(3, density.get(state, 0.0)),
                                "flicker": np.full(3, (flicker or {}).get(state, 0.0))}


# combining rule

def test_shared_devices_cancel_in_lock():
    devices = quiet_pump()
    # one bias device scaling every branch with its state's current
    set_device(devices, "xbias.xmp", {state: 1e-15 * abs(current) for state, current in CURRENTS.items()})
    set_device(devices, "xcp.xmn0", {state: 2e-15 * abs(current) for state, current in CURRENTS.items()})
    total, parts = model_noise.combine_pump_noise(devices, CURRENTS, SHARES)
    added = sum(SHARES[state] * (1e-15 * CURRENTS[state]) ** 2 for state in SHARES)
    print(f"shared noise {parts['shared'][0]:.3g} A^2/Hz against {added:.3g} if powers were added")
    assert sum(SHARES[state] * CURRENTS[state] for state in SHARES) == pytest.approx(0, abs=1e-12)
    assert np.all(total < 1e-6 * added)


def test_shared_device_out_of_lock_keeps_its_sign():
    devices = quiet_pump()
    set_device(devices, "xbias.xmp", {"idle": 1e-12, "up": 3e-12, "both": 0.0})
    total, _ = model_noise.combine_pump_noise(devices, CURRENTS, SHARES)
    expected = (-0.8 * 1e-12 + 0.1 * 3e-12) ** 2
    assert total[0] == pytest.approx(expected, rel=1e-9)


def test_gated_white_source_gives_share_times_density():
    devices = quiet_pump()
    density = 4e-12
    set_device(devices, "xcp.xmp3", {"up": density})
    set_device(devices, "xcp.xmp1", {"up": density})
    total, parts = model_noise.combine_pump_noise(devices, CURRENTS, SHARES)
    print(f"white, on for 0.1 of the cycle: {parts['other'][0]:.3g} and {parts['output'][0]:.3g} A^2/Hz")
    assert parts["other"][0] == pytest.approx(0.1 * density ** 2, rel=1e-9)
    assert parts["output"][0] == pytest.approx(0.1 * density ** 2, rel=1e-9)
    assert total[0] == pytest.approx(0.2 * density ** 2, rel=1e-9)


def test_gated_flicker_gives_share_squared():
    devices = quiet_pump()
    density = 4e-12
    set_device(devices, "xcp.xmp1", {"up": density}, flicker={"up": density})
    set_device(devices, "xcp.xmn5", {"up": density, "both": density})
    _, parts = model_noise.combine_pump_noise(devices, CURRENTS, SHARES)
    assert parts["output"][0] == pytest.approx(0.1 ** 2 * density ** 2, rel=1e-9)
    assert parts["mirror"][0] == pytest.approx(0.2 ** 2 * density ** 2, rel=1e-9)


def test_output_device_splits_flicker_from_white():
    devices = quiet_pump()
    set_device(devices, "xcp.xmn6", {"idle": 5e-12, "both": 5e-12}, flicker={"idle": 3e-12, "both": 3e-12})
    _, parts = model_noise.combine_pump_noise(devices, CURRENTS, SHARES)
    expected = (0.9 * 3e-12) ** 2 + 0.9 * 4e-12 ** 2
    assert parts["output"][0] == pytest.approx(expected, rel=1e-9)


def test_pump_rule_refuses_bad_inputs():
    devices = quiet_pump()
    with pytest.raises(ValueError, match="add up to 1"):
        model_noise.combine_pump_noise(devices, CURRENTS, {"idle": 0.8, "up": 0.1, "both": 0.2})
    with pytest.raises(ValueError, match="exactly the states"):
        model_noise.combine_pump_noise(devices, CURRENTS, {"idle": 0.9, "up": 0.1})
    with pytest.raises(ValueError, match="non-negative"):
        model_noise.combine_pump_noise(devices, CURRENTS, {"idle": 1.1, "up": -0.1, "both": float("nan")})
    with pytest.raises(ValueError, match="no net current"):
        model_noise.combine_pump_noise(devices, dict(CURRENTS, up=0.0), SHARES)
    del devices["up"]["xcp.xmp0"]
    with pytest.raises(ValueError, match="other devices"):
        model_noise.combine_pump_noise(devices, CURRENTS, SHARES)
    for state in model_noise.STATES:
        devices[state].pop("xcp.xmp0", None)
    with pytest.raises(ValueError, match="xcp.xmp0"):
        model_noise.combine_pump_noise(devices, CURRENTS, SHARES)


# raw files

def test_raw_file_gives_device_and_flicker():
    devices = model_noise.device_spectra(model_noise.read_raw(RAW))
    print(f"devices read: {sorted(devices)}")
    assert sorted(devices) == ["xcp.xmp1"]
    assert devices["xcp.xmp1"]["density"] == pytest.approx([5e-12, 4e-12])
    assert devices["xcp.xmp1"]["flicker"] == pytest.approx([3e-12, 0.0])


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        model_noise.read_raw(tmp_path / "absent.raw")
    short = tmp_path / "short.raw"
    short.write_text(RAW.read_text().rsplit("\n", 3)[0])
    with pytest.raises(ValueError, match="values, expected"):
        model_noise.read_raw(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(RAW.read_text().replace("4.0e-12\n\t4.0e-12\n", "4.0e-12\n\tx.0e-12\n"))
    with pytest.raises(ValueError, match="non-numeric"):
        model_noise.read_raw(garbled)
    other = tmp_path / "other.txt"
    other.write_text("1e4 5e-12\n")
    with pytest.raises(ValueError, match="not an ngspice ascii raw"):
        model_noise.read_raw(other)


# edge jitter

def test_known_sigma_gives_sequence_psd():
    psd = model_noise.edge_psd(250e-15, F_REF)
    print(f"250 fs rms gives {psd:.4g} s^2/Hz")
    assert psd == pytest.approx(2 * (250e-15) ** 2 / F_REF, rel=1e-12)
    assert model_noise.edge_psd(500e-15, F_REF) == pytest.approx(4 * psd, rel=1e-12)


@pytest.mark.parametrize("bad", [None, "250e-15", float("nan"), 0.0, -1e-13, float("inf")])
def test_missing_or_garbled_sigma_fails(bad):
    with pytest.raises(ValueError):
        model_noise.edge_psd(bad, F_REF)


def test_sequence_sigma_of_white_edges_with_drift():
    random = np.random.default_rng(5)
    sigma = 200e-15
    edges = 350e-12 + sigma * random.standard_normal(4000) + 1e-15 * np.arange(4000)
    found = model_noise.sequence_sigma(edges)
    print(f"white 200 fs with drift: {found * 1e15:.1f} fs")
    assert found == pytest.approx(sigma, rel=0.05)


def test_sequence_sigma_refuses_short_or_bad_input():
    with pytest.raises(ValueError, match="at least"):
        model_noise.sequence_sigma(np.zeros(5))
    with pytest.raises(ValueError, match="nan"):
        model_noise.sequence_sigma(np.full(50, np.nan))


def test_source_sample_size_from_density():
    assert model_noise.channel_sigma(25e-24, 5e-12) == pytest.approx(math.sqrt(25e-24 / 10e-12), rel=1e-12)
    with pytest.raises(ValueError):
        model_noise.channel_sigma(0.0)


def test_white_floor_from_two_frequencies():
    white, corner = 16e-24, 1e8
    low, high = white * (1 + corner / 1e9), white * (1 + corner / 1e10)
    assert model_noise.white_density(low, high) == pytest.approx(white, rel=1e-9)
    with pytest.raises(ValueError, match="no white floor"):
        model_noise.white_density(2e-23, 1e-24)


def trace(transitions, first, stop, ramp=20e-12, step=1e-12):
    """Piecewise-linear logic trace from its first level and the times it toggles."""
    t = np.arange(0, stop, step)
    v = np.full_like(t, float(first))
    level = float(first)
    for when in transitions:
        target = 1.0 - level
        inside = t >= when
        v[inside] = level + (target - level) * np.clip((t[inside] - when) / ramp, 0, 1)
        level = target
    return t, v


def test_edge_sequences_sign_and_pairing():
    period, cycles = 2.5e-9, 24
    ref = [1e-9 + k * period for k in range(cycles)]
    late = 1e-12 * (np.arange(cycles) % 3)
    clock = np.array(ref) - 0.3e-9
    div = clock + 0.65e-9 + late
    up_on = np.array(ref) + 0.2e-9
    dn_on = div + 0.2e-9
    reset = div + 0.8e-9
    stop = ref[-1] + period
    t, v_ref = trace(sum(([r, r + 1e-9] for r in ref), []), 0, stop)
    _, v_div = trace(sum(([d, d + 1e-9] for d in div), []), 0, stop)
    _, v_gp3 = trace(sum(([a, b] for a, b in zip(up_on, reset)), []), 1, stop)
    _, v_gn3 = trace(sum(([a, b] for a, b in zip(dn_on, reset)), []), 0, stop)
    data = {"time": t, "ref": v_ref, "div": v_div, "gp3": v_gp3, "gn3": v_gn3}
    found = model_noise.edge_sequences(data, 1.0, clock, settle=0.0, period=period)

    # the div lag is taken out of the pump pulses, so only the divider sees the late edges
    print(f"divider spread {np.ptp(found['divider']) * 1e12:.2f} ps, pfd spread {np.ptp(found['pfd']) * 1e12:.3f} ps")
    assert found["divider"] - found["divider"][0] == pytest.approx(late - late[0], abs=0.05e-12)
    assert np.ptp(found["pfd"]) < 0.05e-12

    # an UP switch that turns on later shortens the net pulse
    _, v_gp3 = trace(sum(([a + 2e-12 * (k % 2), b] for k, (a, b) in enumerate(zip(up_on, reset))), []), 1, stop)
    found = model_noise.edge_sequences(dict(data, gp3=v_gp3), 1.0, clock, settle=0.0, period=period)
    assert found["pfd"] - found["pfd"][0] == pytest.approx(-2e-12 * (np.arange(cycles) % 2), abs=0.05e-12)


def test_edge_sequences_refuse_too_few_pulses():
    t, flat = trace([], 0, 20e-9)
    data = {"time": t, "ref": flat, "div": flat, "gp3": 1 - flat, "gn3": flat}
    with pytest.raises(ValueError, match="too few edges"):
        model_noise.edge_sequences(data, 1.0, np.array([1e-9]), settle=0.0)


def source_factor(line, volts):
    """Gain from the random node to the device current of one generated source line."""
    expression = re.sub(r"v\((\w+)\)", r'v("\1")', line.split(" i = ", 1)[1])
    names = {"v": lambda net: volts[net], "max": max, "min": min, "sqrt": math.sqrt}
    return eval(expression, {"__builtins__": {}}, names)


@pytest.mark.parametrize("model, on, off", [
    ("sg13_lv_nmos", {"g": 1.2, "d": 0.6, "s": 0.0}, {"g": 0.0, "d": 0.6, "s": 0.0}),
    ("sg13_lv_pmos", {"g": 0.0, "d": 0.6, "s": 1.2}, {"g": 1.2, "d": 0.6, "s": 1.2}),
])
def test_noise_source_follows_the_gate(model, on, off):
    device = {"name": "m1", "drain": "d", "gate": "g", "source": "s", "model": model,
              "w": "1u", "l": "130n", "ng": "1"}
    key = model_noise.device_key(device)
    vrn, bn = model_noise.noise_sources([device], {key: 20e-24}, 1.2, step=20e-12).splitlines()
    sigma = float(vrn.split()[-2])
    print(f"{model}: sample rms {sigma:.4g} A, {bn}")
    assert sigma == pytest.approx(math.sqrt(20e-24 / 40e-12), rel=1e-5)
    assert source_factor(bn, {"rn_m1": 1.0, **on}) == pytest.approx(1.0, rel=1e-5)
    assert source_factor(bn, {"rn_m1": 1.0, **off}) == pytest.approx(0.0, abs=1e-9)

    # the drain and source swap roles when the drain is the outer terminal
    swapped = {"rn_m1": 1.0, "g": on["g"], "d": on["s"], "s": on["d"]}
    assert source_factor(bn, swapped) == pytest.approx(1.0, rel=1e-5)
