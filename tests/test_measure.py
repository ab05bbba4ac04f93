# Measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

F0 = 4e9
PERIOD = 1 / F0


def uneven_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def sine(t, delay=0.0, offset=0.6, amplitude=0.3):
    return offset + amplitude * np.sin(2 * np.pi * F0 * (t - delay))


# read_wrdata

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return str(path)


def test_read_wrdata_columns(tmp_path):
    path = write(tmp_path, " 0.0e0 1.0 0.0e0 2.0\n 1.0e-9 3.0 1.0e-9 -4.5\n")
    data = measure.read_wrdata(path, ["a", "b"])
    assert list(data["time"]) == [0.0, 1e-9]
    assert list(data["a"]) == [1.0, 3.0]
    assert list(data["b"]) == [2.0, -4.5]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(str(tmp_path / "none.txt"), ["a"])


def test_read_wrdata_wrong_columns(tmp_path):
    path = write(tmp_path, "0 1 0 2\n1e-9 3 1e-9\n")
    with pytest.raises(ValueError, match=r":2: 3 columns, expected 4"):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_garbled(tmp_path):
    path = write(tmp_path, "0 1\n1e-9 nope\n")
    with pytest.raises(ValueError, match="non-numeric token 'nope'"):
        measure.read_wrdata(path, ["a"])


def test_read_wrdata_empty(tmp_path):
    with pytest.raises(ValueError, match="no data"):
        measure.read_wrdata(write(tmp_path, "\n"), ["a"])


# crossings

def test_crossings_rise_and_fall():
    t = uneven_time(10 * PERIOD, PERIOD / 50)
    v = sine(t)
    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v, 0.6, "fall")

    # the sine starts on the level, so the first rising edge is one period in
    assert np.allclose(rise[:4], PERIOD * np.arange(1, 5), atol=2e-3 * PERIOD)
    assert np.allclose(fall[:4], PERIOD * (np.arange(4) + 0.5), atol=2e-3 * PERIOD)


def test_crossings_linear_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [1.75])


def test_crossings_bad_edge():
    with pytest.raises(ValueError, match="edge must be"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_crossings_length_mismatch():
    with pytest.raises(ValueError, match="same length"):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


# frequency

def test_frequency_uneven_sine():
    t = uneven_time(20 * PERIOD, PERIOD / 50)
    assert measure.frequency(t, sine(t), 0.6) == pytest.approx(F0, rel=1e-4)


def test_frequency_window():
    # 4 GHz then 2 GHz; the window picks the second half
    t = uneven_time(40 * PERIOD, PERIOD / 50)
    phase = np.where(t < 20 * PERIOD, F0 * t, 10 + F0 / 2 * (t - 20 * PERIOD))
    v = np.sin(2 * np.pi * phase)
    assert measure.frequency(t, v, 0.0, start=21 * PERIOD) == pytest.approx(F0 / 2, rel=1e-4)
    assert measure.frequency(t, v, 0.0, stop=19 * PERIOD) == pytest.approx(F0, rel=1e-4)


def test_frequency_too_few_edges():
    t = uneven_time(1.5 * PERIOD, PERIOD / 50)
    with pytest.raises(ValueError, match="need 3"):
        measure.frequency(t, sine(t), 0.6)


def test_frequency_empty_window():
    t = uneven_time(10 * PERIOD, PERIOD / 50)
    with pytest.raises(ValueError, match="empty window"):
        measure.frequency(t, sine(t), 0.6, start=5 * PERIOD, stop=4 * PERIOD)


# phase_lag_deg

@pytest.mark.parametrize("fraction, expected", [(0.25, 90.0), (-0.25, -90.0), (0.75, -90.0),
                                                (0.1, 36.0), (0.5, 180.0), (0.0, 0.0)])
def test_phase_lag_sign(fraction, expected):
    t = uneven_time(12 * PERIOD, PERIOD / 50)
    a = sine(t)
    b = sine(t, delay=fraction * PERIOD, offset=0.5)
    lag = measure.phase_lag_deg(t, a, b, 0.6, 0.5, start=PERIOD)
    assert lag == pytest.approx(expected, abs=0.5)


def test_phase_lag_swapped():
    t = uneven_time(12 * PERIOD, PERIOD / 50)
    a = sine(t)
    b = sine(t, delay=PERIOD / 4)
    assert measure.phase_lag_deg(t, a, b, 0.6, 0.6) == pytest.approx(90.0, abs=0.5)
    assert measure.phase_lag_deg(t, b, a, 0.6, 0.6) == pytest.approx(-90.0, abs=0.5)


def test_phase_lag_near_zero_wraps():
    # lags jitter around 0; a plain mean of 1 and 359 degrees would give 180
    t = np.linspace(0, 12 * PERIOD, 12 * 400 + 1)
    a = sine(t)
    wobble = 0.005 * PERIOD * np.sign(np.sin(np.pi * F0 * t))
    b = sine(t + wobble)
    assert abs(measure.phase_lag_deg(t, a, b, 0.6, 0.6, start=PERIOD / 2)) < 3.0


def test_phase_lag_flat_b():
    t = uneven_time(12 * PERIOD, PERIOD / 50)
    with pytest.raises(ValueError, match="no rising crossing"):
        measure.phase_lag_deg(t, sine(t), np.zeros_like(t), 0.6, 0.6)


# counts_between

def test_counts_between_pattern():
    fast = np.array([0.0, 1.0, 2.0, 3.0, 5.0, 6.0, 7.0, 9.0])
    slow = np.array([0.0, 3.0, 6.0, 10.0])
    # the edge on a slow edge counts in the interval it opens
    assert list(measure.counts_between(fast, slow)) == [3, 2, 3]


def test_counts_between_dtype_and_empty_interval():
    counts = measure.counts_between([0.5, 0.6], [0.0, 1.0, 2.0])
    assert counts.dtype.kind == "i"
    assert list(counts) == [2, 0]


def test_counts_between_bad_input():
    with pytest.raises(ValueError, match="at least 2 slow edges"):
        measure.counts_between([1.0, 2.0], [1.0])
    with pytest.raises(ValueError, match="must increase"):
        measure.counts_between([1.0, 2.0], [3.0, 1.0])


# mean_power

def test_mean_power_constant():
    t = uneven_time(10e-9, 0.1e-9)
    p = measure.mean_power(t, np.full_like(t, 1.2), np.full_like(t, 2e-3), 1e-9, 9e-9)
    assert p == pytest.approx(2.4e-3, rel=1e-9)


def test_mean_power_sine():
    # v = 1 + sin, i = 1 + sin: average is 1 + 1/2
    t = np.linspace(0, 10 * PERIOD, 10 * 200 + 1)
    s = np.sin(2 * np.pi * F0 * t)
    assert measure.mean_power(t, 1 + s, 1 + s, 2 * PERIOD, 8 * PERIOD) == pytest.approx(1.5, rel=1e-3)


def test_mean_power_window_outside():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="outside the trace"):
        measure.mean_power(t, t, t, 0.5e-9, 2e-9)


# fit_poly

def test_fit_poly_highest_first():
    x = np.array([0.3, 0.55, 0.8, 1.0])
    coefficients = measure.fit_poly(x, 2 * x**2 - 3 * x + 1, 2)
    assert np.allclose(coefficients, [2, -3, 1])


def test_fit_poly_too_few_points():
    with pytest.raises(ValueError, match="needs 3 distinct"):
        measure.fit_poly([1.0, 2.0], [1.0, 2.0], 2)
    with pytest.raises(ValueError, match="needs 2 distinct"):
        measure.fit_poly([1.0, 1.0], [1.0, 2.0], 1)


# average and start-up

def test_average_of_a_ramp():
    t = uneven_time(10e-9, 0.05e-9)
    assert measure.average(t, 2 * t / 1e-9, 2e-9, 6e-9) == pytest.approx(8.0, rel=1e-9)


def test_startup_exponential_growth():
    # envelope 1 mV * exp(t / 0.5 ns) from the kick at 0.2 ns, limited at 0.3 V
    t = np.linspace(0, 8e-9, 80001)
    envelope = np.minimum(1e-3 * np.exp(np.clip(t - 0.2e-9, 0, None) / 0.5e-9), 0.3)
    vdiff = envelope * np.sin(2 * np.pi * 4e9 * t)
    expected = 0.5 * np.log(0.27 / 1e-3)
    assert measure.startup_ns(t, vdiff, 0.2e-9, 0.3) == pytest.approx(expected, abs=0.07)


def test_startup_never_grows():
    t = np.linspace(0, 8e-9, 801)
    with pytest.raises(ValueError, match="never reaches"):
        measure.startup_ns(t, 0.01 * np.sin(2 * np.pi * 4e9 * t), 0.2e-9, 0.3)


# vtune capacitance from a ramp

def test_ramp_cap():
    # 0.7 pF charged by 20 mV over a 0.5 ns ramp, plus a 4 GHz ripple over whole periods
    t = np.linspace(0, 3e-9, 3001)
    level = 0.7e-12 * 0.02 / 0.5e-9
    ramp = np.interp(t, [0.999e-9, 1.001e-9, 1.499e-9, 1.501e-9], [0, level, level, 0])
    current = ramp + 1e-3 * np.sin(2 * np.pi * 4e9 * t)
    assert measure.vtune_cap_pf(t, current, 0.5e-9, 2.5e-9, 0.02) == pytest.approx(0.7, rel=2e-3)
    assert measure.vtune_cap_pf(t, current + 1e-6, 0.5e-9, 2.5e-9, 0.02, leak=1e-6) == pytest.approx(0.7, rel=2e-3)


def test_ramp_cap_bad_window():
    t = np.linspace(0, 2e-9, 201)
    with pytest.raises(ValueError, match="empty"):
        measure.vtune_cap_pf(t, np.zeros_like(t), 1e-9, 0.5e-9, 0.02)
    with pytest.raises(ValueError, match="positive"):
        measure.vtune_cap_pf(t, np.zeros_like(t), 0.0, 1e-9, 0.0)


# slow sine under a 4 GHz carrier

SLOW = 10e6


def carrier_edges(stop, deviation=0.0, volts=None):
    # rising edges of a 4 GHz carrier whose frequency moves by deviation * sin(2 pi SLOW t)
    t = np.linspace(0, stop, int(stop * F0 * 400) + 1)
    phase = F0 * t - deviation / (2 * np.pi * SLOW) * (np.cos(2 * np.pi * SLOW * t) - 1)
    whole = np.floor(phase)
    index = np.nonzero(np.diff(whole) > 0)[0]
    fraction = (whole[index + 1] - phase[index]) / (phase[index + 1] - phase[index])
    return t[index] + fraction * (t[index + 1] - t[index])


@pytest.mark.parametrize("amplitude, degrees", [(0.02, 0.0), (0.01, 90.0), (0.03, -135.0)])
def test_sine_phasor_known(amplitude, degrees):
    t = uneven_time(2 / SLOW, 1e-9)
    x = 0.55 + 1e6 * t + amplitude * np.cos(2 * np.pi * SLOW * t + np.radians(degrees))
    phasor = measure.sine_phasor(t, x, SLOW, 0.3 / SLOW, cycles=1)
    assert abs(phasor) == pytest.approx(amplitude, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(degrees, abs=0.1)


def test_sine_phasor_other_tone():
    # a 20 MHz tone leaks into a 10 MHz fit through the line unless it is fitted as well
    t = uneven_time(1.2 / SLOW, 1e-9)
    x = 0.02 * np.sin(2 * np.pi * SLOW * t) + 0.05 * np.sin(2 * np.pi * 2 * SLOW * t)
    alone = measure.sine_phasor(t, x, SLOW, 0.1 / SLOW)
    joint = measure.sine_phasor(t, x, SLOW, 0.1 / SLOW, others=(2 * SLOW,))
    assert abs(abs(alone) / 0.02 - 1) > 0.1
    assert abs(joint) == pytest.approx(0.02, rel=1e-3)


def test_sine_phasor_rejects():
    t = uneven_time(1.5 / SLOW, 1e-9)
    x = np.sin(2 * np.pi * SLOW * t)
    with pytest.raises(ValueError, match="outside the trace"):
        measure.sine_phasor(t, x, SLOW, 0.0, cycles=2)
    with pytest.raises(ValueError, match="whole number"):
        measure.sine_phasor(t, x, SLOW, 0.0, cycles=0.5)
    with pytest.raises(ValueError, match="only 3 samples"):
        measure.sine_phasor(np.linspace(0, 1 / SLOW, 3), np.zeros(3), SLOW, 0.0)


def test_cycle_means_remove_the_carrier():
    t = uneven_time(5 * PERIOD, PERIOD / 200)
    x = 2.0 + np.sin(2 * np.pi * F0 * t) + 0.5 * np.sin(4 * np.pi * F0 * t)
    middle, means = measure.cycle_means(t, x, PERIOD * np.arange(5))
    assert np.allclose(middle, PERIOD * (np.arange(4) + 0.5))
    assert np.allclose(means, 2.0, atol=1e-4)


def test_cycle_means_edges_outside():
    t = np.linspace(0, 2 * PERIOD, 101)
    with pytest.raises(ValueError, match="outside the trace"):
        measure.cycle_means(t, t, [0.0, PERIOD, 3 * PERIOD])


def vtune_node(cap, conductance=1e-6, ripple=200e-6, leak=0.5e-6):
    # v(vtune) with a 20 mV sine at 10 MHz, and the current into the node with an 8 GHz ripple
    t = uneven_time(1.6 / SLOW, 4e-12)
    omega = 2 * np.pi * SLOW
    v = 0.55 + 0.02 * np.sin(omega * t)
    i = (cap * 0.02 * omega * np.cos(omega * t) + conductance * (v - 0.55) + leak
         + ripple * np.sin(2 * np.pi * 2 * F0 * t + 0.3))
    return t, v, i


@pytest.mark.parametrize("cap", [0.35e-12, 0.7e-12])
def test_sine_capacitance_known(cap):
    t, v, i = vtune_node(cap)
    result = measure.sine_capacitance(t, v, i, SLOW, 0.5 / SLOW, edges=carrier_edges(t[-1]))
    assert result["cap_f"] == pytest.approx(cap, rel=5e-3)
    assert result["conductance_s"] == pytest.approx(1e-6, abs=0.3e-6)
    assert result["v_amplitude"] == pytest.approx(0.02, rel=1e-3)


def test_sine_capacitance_sign():
    # the current out of the node reads as a negative capacitance
    t, v, i = vtune_node(0.7e-12)
    result = measure.sine_capacitance(t, v, -i, SLOW, 0.5 / SLOW, edges=carrier_edges(t[-1]))
    assert result["cap_f"] == pytest.approx(-0.7e-12, rel=5e-3)


def test_sine_capacitance_flat_node():
    t, v, i = vtune_node(0.7e-12)
    with pytest.raises(ValueError, match="does not move"):
        measure.sine_capacitance(t, np.full_like(t, 0.55), i, SLOW, 0.5 / SLOW, edges=carrier_edges(t[-1]))


def test_sine_capacitance_short_trace():
    t, v, i = vtune_node(0.7e-12)
    with pytest.raises(ValueError, match="outside the trace"):
        measure.sine_capacitance(t, v, i, SLOW, 0.9 / SLOW, edges=carrier_edges(t[-1]))


# supply pushing

def test_edge_frequency():
    middle, freq = measure.edge_frequency([0.0, 1.0, 3.0, 4.0])
    assert list(middle) == [0.5, 2.0, 3.5]
    assert list(freq) == [1.0, 0.5, 1.0]
    with pytest.raises(ValueError, match="increase"):
        measure.edge_frequency([0.0, 2.0, 1.0])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("mhz_per_v", [15.0, 115.0])
def test_pushing_known(mhz_per_v, sign):
    # 30 mV of supply ripple at 10 MHz moves the carrier by mhz_per_v * 30 mV, either way
    stop = 1.6 / SLOW
    t = np.linspace(0, stop, 20001)
    supply = 1.2 + 0.03 * np.sin(2 * np.pi * SLOW * t)
    edges = carrier_edges(stop, deviation=sign * mhz_per_v * 1e6 * 0.03)
    assert measure.pushing_mhz_per_v(t, supply, edges, SLOW, 0.5 / SLOW) == pytest.approx(mhz_per_v, rel=0.01)


def test_pushing_flat_supply():
    stop = 1.6 / SLOW
    t = np.linspace(0, stop, 20001)
    with pytest.raises(ValueError, match="does not move"):
        measure.pushing_mhz_per_v(t, np.full_like(t, 1.2), carrier_edges(stop), SLOW, 0.5 / SLOW)


# output clocks

def clock(t, duty=0.5, rise=30e-12, fall=60e-12, delay=0.0, vdd=1.2):
    """Trapezoid clock at F0 whose rising ramp starts at delay; duty counts from the ramps' middles."""
    phase = np.mod(t - delay, PERIOD)
    high_end = duty * PERIOD + rise / 2 - fall / 2
    v = np.where(phase < rise, phase / rise, 1.0)
    v = np.where(phase >= high_end, np.clip(1 - (phase - high_end) / fall, 0, 1), v)
    return vdd * v


def test_duty_known():
    t = uneven_time(5e-9, 0.2e-12)
    assert measure.duty_pct(t, clock(t, duty=0.4), 0.6, 1e-9) == pytest.approx(40, abs=0.2)
    assert measure.duty_pct(t, clock(t, duty=0.6), 0.6, 1e-9) == pytest.approx(60, abs=0.2)


def test_duty_missing_edges():
    t = uneven_time(5e-9, 0.2e-12)
    with pytest.raises(ValueError):
        measure.duty_pct(t, np.full_like(t, 1.2), 0.6)


def test_quarter_skew_known_and_signed():
    t = uneven_time(5e-9, 0.2e-12)
    reference = clock(t)
    late = clock(t, delay=PERIOD / 4 + 7e-12)
    early = clock(t, delay=PERIOD / 2 - 5e-12)
    assert measure.quarter_skew_ps(t, reference, late, 1, 0.6, 1e-9) == pytest.approx(7, abs=0.3)
    assert measure.quarter_skew_ps(t, reference, early, 2, 0.6, 1e-9) == pytest.approx(-5, abs=0.3)


def test_quarter_skew_swapped_order():
    # clk90 taken as the reference puts clk0 three quarters later, not one
    t = uneven_time(5e-9, 0.2e-12)
    first, second = clock(t), clock(t, delay=PERIOD / 4)
    assert measure.quarter_skew_ps(t, second, first, 1, 0.6, 1e-9) == pytest.approx(PERIOD / 2 * 1e12, abs=0.5)


def test_quarter_skew_missing_clock():
    t = uneven_time(5e-9, 0.2e-12)
    with pytest.raises(ValueError):
        measure.quarter_skew_ps(t, clock(t), np.zeros_like(t), 1, 0.6, 1e-9)


def test_transition_rise_and_fall():
    t = uneven_time(5e-9, 0.2e-12)
    v = clock(t, rise=30e-12, fall=60e-12)
    assert measure.transition_ps(t, v, 0.24, 0.96, "rise", 1e-9) == pytest.approx(18, abs=0.5)
    assert measure.transition_ps(t, v, 0.24, 0.96, "fall", 1e-9) == pytest.approx(36, abs=0.5)


def test_transition_bad_input():
    t = uneven_time(5e-9, 0.2e-12)
    v = clock(t)
    with pytest.raises(ValueError):
        measure.transition_ps(t, v, 0.96, 0.24, "rise")
    with pytest.raises(ValueError):
        measure.transition_ps(t, v, 0.24, 0.96, "both")
    with pytest.raises(ValueError):
        measure.transition_ps(t, np.full_like(t, 0.5), 0.24, 0.96, "rise")
