# Tests of the model bench's block measurements

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_blocks as blocks  # noqa: E402
import spice  # noqa: E402

FILTER = {"r1_ohm": 5.2e3, "c1_f": 88e-12, "c2_f": 3.1e-12, "r3_ohm": 7.3e3, "c3_f": 0.8e-12}


# deck fields

def test_render_fills_fields_and_names_a_missing_one():
    deck = blocks.render("filter", {"header": "h.spice", "netlist": "n.spice", "vbias": 0.5})
    assert ".include h.spice" in deck and "dc 0.5 ac 1" in deck
    with pytest.raises(KeyError, match="vbias"):
        blocks.render("filter", {"header": "h.spice", "netlist": "n.spice"})


# loop filter

def filter_data(values=FILTER):
    freq = np.logspace(3, 9, 121)
    return (freq, *blocks.filter_admittances(*[values[key] for key in blocks.FILTER_KEYS], freq))


def test_filter_fit_recovers_each_value():
    print("fitting a filter with known values")
    found, misfit = blocks.fit_filter(*filter_data())
    for key, value in FILTER.items():
        assert found[key] == pytest.approx(value, rel=1e-4), key
    assert misfit < 1e-6


def test_filter_fit_tells_r1_from_r3():
    swapped = dict(FILTER, r1_ohm=FILTER["r3_ohm"], r3_ohm=FILTER["r1_ohm"])
    found, _ = blocks.fit_filter(*filter_data(swapped))
    assert found["r1_ohm"] == pytest.approx(FILTER["r3_ohm"], rel=1e-4)
    assert found["r3_ohm"] == pytest.approx(FILTER["r1_ohm"], rel=1e-4)


def test_filter_fit_refuses_garbled_input():
    freq, y11, y12, y22 = filter_data()
    y11 = y11.copy()
    y11[40] = np.nan
    with pytest.raises(ValueError, match="nan"):
        blocks.fit_filter(freq, y11, y12, y22)
    with pytest.raises(ValueError):
        blocks.fit_filter(freq[:3], y11[:3], y12[:3], y22[:3])
    with pytest.raises(ValueError, match="sign"):
        blocks.fit_filter(freq, *filter_data()[1:2], -filter_data()[2], filter_data()[3])


# pump

def test_pump_currents_from_the_held_output():
    up, dn, offset = blocks.pump_currents(idle=-40e-6, up=365e-6, down=-442e-6)
    assert up == pytest.approx(405e-6)
    assert dn == pytest.approx(402e-6)
    assert offset == pytest.approx(40e-6)


def test_pump_currents_refuse_a_swapped_sign():
    with pytest.raises(ValueError, match="sign"):
        blocks.pump_currents(idle=40e-6, up=365e-6, down=-442e-6)
    with pytest.raises(ValueError, match="sign"):
        blocks.pump_currents(idle=-40e-6, up=-442e-6, down=365e-6)


def test_pulse_widths_of_known_pulses():
    t = np.linspace(0, 10e-9, 10001)
    v = ((t > 2e-9) & (t < 3.1e-9)).astype(float) + ((t > 6e-9) & (t < 6.5e-9))
    widths = blocks.pulse_widths(t, v, 0.5, 0, 10e-9)
    assert widths == pytest.approx([1.1e-9, 0.5e-9], abs=2e-12)
    assert blocks.pulse_widths(t, v, 0.5, 4e-9, 10e-9) == pytest.approx([0.5e-9], abs=2e-12)


def test_state_weights_split_the_cycle():
    period = 6.6667e-9
    weights = blocks.state_weights(1.1e-9, 0.5e-9, period)
    assert weights["both"] == pytest.approx(0.5e-9 / period)
    assert weights["up"] == pytest.approx(0.6e-9 / period)
    assert sum(weights.values()) == pytest.approx(1.0)


def test_state_weights_refuse_down_outlasting_up():
    with pytest.raises(ValueError, match="DN outlasts"):
        blocks.state_weights(0.5e-9, 1.1e-9)
    with pytest.raises(ValueError):
        blocks.state_weights(1.1e-9, 0.0)


def test_sweep_source_places_each_lag():
    text = blocks.sweep_source([-1.0, 2.0], 1.2, first=4e-9, period=6e-9, repeat=1)
    times = [float(value) for value in text.split()[::2]]
    assert times[0] == pytest.approx(4e-9)
    assert times[4] == pytest.approx(4e-9 + 6e-9 - 1e-9)
    assert times[8] == pytest.approx(4e-9 + 12e-9 + 2e-9)
    assert all(b > a for a, b in zip(times, times[1:]))


def test_sweep_source_repeats_each_lag():
    text = blocks.sweep_source([-1.0, 2.0], 1.2, first=4e-9, period=6e-9, repeat=2)
    starts = [float(value) for value in text.split()[::2]][::4]
    assert starts == pytest.approx([4e-9, 9e-9, 15e-9, 24e-9, 30e-9])


# band table

def synthetic_scale(henry=2.4e-9, rest=(0.40e-12, 0.36e-12, 0.33e-12)):
    caps = 0.27e-12 - 0.0125e-12 * np.arange(16)
    scale = {}
    for column, level in enumerate(blocks.TABLE_VTUNE):
        for band in (0, 15):
            scale[(band, level)] = 1 / (2 * np.pi * np.sqrt(henry * (rest[column] + caps[band])))
    return scale, caps, henry, rest


def test_table_reproduces_every_band():
    print("building a band table from two bands and the bank steps")
    scale, caps, henry, rest = synthetic_scale()
    table, inductance = blocks.table_from_scale(scale, caps)
    assert inductance == pytest.approx([henry] * 3, rel=1e-9)
    expected = 1 / (2 * np.pi * np.sqrt(henry * (rest[1] + caps[7])))
    assert table[7, 1] == pytest.approx(expected, rel=1e-9)
    assert np.all(np.diff(table[:, 1]) > 0)


def test_table_refuses_a_bank_that_does_not_fall():
    scale, caps, _, _ = synthetic_scale()
    with pytest.raises(ValueError):
        blocks.table_from_scale(scale, caps[::-1])
    with pytest.raises(ValueError, match="16"):
        blocks.table_from_scale(scale, caps[:15])


def test_pick_point_takes_the_nearest_band_at_hold():
    table = np.array([[3.9e9 + 0.05e9 * band + 0.2e9 * (v - 0.55) for v in blocks.TABLE_VTUNE]
                      for band in range(16)])
    band, level = blocks.pick_point(table, 4.00e9, 0.55)
    assert band == 2
    assert level == pytest.approx(0.55, abs=1e-9)
    band, level = blocks.pick_point(table, 4.01e9, 0.55)
    assert band == 2 and level == pytest.approx(0.60, abs=1e-9)
    band, level = blocks.pick_point(table, 4.04e9, 0.55)
    assert band == 3 and level == pytest.approx(0.50, abs=1e-9)


# impulse sensitivity and phase noise

def synthetic_edges(steps, period=0.25e-9, spacing=4.05, cycles=120):
    index = np.arange(cycles)
    plain = 1e-9 + index * period + 2e-3 * period * (index / cycles) ** 2
    centres = 1e-9 + (8 + spacing * np.arange(len(steps))) * period + 0.3 * period
    kicked = plain.copy()
    for centre, step in zip(centres, steps):
        kicked[kicked > centre] += step
    return kicked, plain, centres


def test_isf_steps_recover_sign_and_size():
    print("reading phase steps against a plain run")
    period = 0.25e-9
    shifts = np.array([-0.4e-12, 0.2e-12, 0.0, 0.6e-12])
    kicked, plain, centres = synthetic_edges(shifts)
    phases, sensitivity = blocks.isf_steps(kicked, plain, centres, 30e-15)
    expected = -2 * np.pi * shifts / period / 30e-15
    assert sensitivity == pytest.approx(expected, abs=1e-4 * np.max(np.abs(expected)))
    assert phases == pytest.approx(2 * np.pi * (0.3 + 0.05 * np.arange(4)), abs=1e-3)


def test_isf_steps_refuse_a_missing_cycle_or_a_late_start():
    kicked, plain, centres = synthetic_edges([0.1e-12, 0.2e-12])
    with pytest.raises(ValueError, match="skip"):
        blocks.isf_steps(np.delete(kicked, 30), plain, centres, 30e-15)
    with pytest.raises(ValueError, match="together"):
        blocks.isf_steps(kicked + 0.1e-9, plain, centres, 30e-15)
    with pytest.raises(ValueError):
        blocks.isf_steps(kicked, plain, centres, 0.0)


def test_isf_at_wraps_round_the_circle():
    phases = np.array([0.5, 3.0, 5.5])
    values = np.array([1.0, 3.0, 2.0])
    assert blocks.isf_at(phases, values, 3.0) == pytest.approx(3.0)
    edge = blocks.isf_at(phases, values, 0.0)
    share = (2 * np.pi - 5.5) / (2 * np.pi - 5.5 + 0.5)
    assert edge == pytest.approx(2.0 + share * (1.0 - 2.0))


def test_phase_noise_of_a_constant_sensitivity():
    freq = np.logspace(3, 10, 71)
    density = 1e-22 * np.ones((4, freq.size))
    gain = 2e11
    level = blocks.vco_phase_noise(np.linspace(0, 6, 4), gain * np.ones(4), np.linspace(0, 6, 4),
                                   freq, density, 4e9, np.array([1e6]), tanks=2)
    expected = 10 * np.log10(2 * gain ** 2 * 1e-22 / (2 * (2 * np.pi * 1e6) ** 2))
    assert level[0] == pytest.approx(expected, abs=0.01)


def test_phase_noise_counts_white_noise_through_the_rms():
    freq = np.logspace(3, 10, 71)
    density = 1e-22 * np.ones((2, freq.size))
    # a sensitivity of +g and -g has no mean, so only the carrier's noise counts
    level = blocks.vco_phase_noise(np.array([0.0, np.pi]), np.array([1e11, -1e11]), np.array([0.0, np.pi]),
                                   freq, density, 4e9, np.array([1e5, 1e6]), tanks=1)
    expected = 10 * np.log10(1e22 * 1e-22 / (2 * (2 * np.pi * np.array([1e5, 1e6])) ** 2))
    assert level == pytest.approx(expected, abs=0.01)
    assert level[0] - level[1] == pytest.approx(20.0, abs=0.01)


def test_phase_noise_adds_flicker_through_the_mean_sensitivity():
    freq = np.logspace(3, 10, 71)
    white = 1e-22
    density = np.vstack([white + 1e-22 * 1e7 / freq] * 2)
    phases = np.array([0.0, np.pi])
    # a sensitivity of 3g and -g has a mean of g and a mean square of 5g^2
    gain = np.array([3e11, -1e11])
    level = blocks.vco_phase_noise(phases, gain, phases, freq, density, 4e9, np.array([1e5]), tanks=1)
    excess = 1e-22 * 1e7 / 1e5 - 1e-22 * 1e7 / 4e9
    expected = (5e22 * white + (1e11) ** 2 * excess) / (2 * (2 * np.pi * 1e5) ** 2)
    assert level[0] == pytest.approx(10 * np.log10(expected), abs=0.01)


def test_isf_mean_weights_the_cycle_evenly():
    # three kicks crowd the first quarter, one stands for the rest
    phases = np.array([0.0, 0.5, 1.0, np.pi])
    values = np.array([1.0, 1.0, 1.0, -1.0])
    grid = np.linspace(0, 2 * np.pi, 7200, endpoint=False)
    expected = np.mean(np.interp(grid, [0.0, 1.0, np.pi, 2 * np.pi], [1.0, 1.0, -1.0, 1.0]))
    assert blocks.isf_mean(phases, values) == pytest.approx(expected, abs=1e-3)
    assert np.mean(values) == pytest.approx(0.5)


def test_phase_noise_refuses_a_short_analysis():
    freq = np.logspace(3, 8, 51)
    with pytest.raises(ValueError, match="span"):
        blocks.vco_phase_noise(np.zeros(2), np.ones(2), np.zeros(2), freq, np.ones((2, 51)), 4e9,
                               np.array([1e6]))


# divider

def test_divider_delays_per_word():
    # each edge's delay follows the word of the cycle that it starts
    period = 0.25e-9
    vco = 1e-9 + period * np.arange(400)
    words = [7, 15, 7, 12, 12]
    div = [vco[10] + 355e-12]
    position = 10
    for word in words:
        div[-1] += 6e-12 if word >= 12 else 0.0
        position += 16 + word
        div.append(vco[position] + 355e-12)
    delays = blocks.divider_delays(vco, np.array(div), period)
    assert delays[7] == pytest.approx(355e-12, abs=1e-15)
    assert delays[12] == pytest.approx(361e-12, abs=1e-15)
    assert delays[15] == pytest.approx(361e-12, abs=1e-15)
    assert sorted(delays) == [7, 12, 15]


def test_divider_delays_do_not_split_across_a_period():
    period = 0.25e-9
    vco = 1e-9 + period * np.arange(400)
    div = [vco[10] + 498e-12]
    position = 10
    for word in [8, 9, 8, 8]:
        div[-1] += 6e-12 if word == 9 else 0.0
        position += 16 + word
        div.append(vco[position] + 498e-12)
    delays = blocks.divider_delays(vco, np.array(div), period)
    assert delays[9] - delays[8] == pytest.approx(6e-12, abs=1e-15)
    assert 250e-12 <= delays[8] < 500e-12


def test_word_sources_encode_each_word():
    bits, stop = blocks.word_sources([7, 8, 15], 1.2, freq=4e9, start=6e-9)
    levels = []
    for text in bits:
        values = [float(value) for value in text.split()]
        times, volts = values[::2], values[1::2]
        levels.append([np.interp(t, times, volts) for t in (3e-9, 18e-9, 22e-9, 30e-9)])
    words = [sum(int(levels[bit][k] > 0.6) << bit for bit in range(4)) for k in range(4)]
    # word 7 holds 2.3 cycles of 23 periods after 6 ns (to 19.2 ns), word 8 1.3 cycles (to 27.0 ns)
    assert words == [7, 7, 8, 15]
    assert stop > 30e-9


# bias

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 2e-6, 20001)
    x = 1 - np.exp(-np.clip(t - 1e-7, 0, None) / 50e-9)
    x[t < 1e-7] = 0
    assert blocks.settle_time(t, x, 1e-7) == pytest.approx(50e-9 * np.log(100), rel=0.01)
    with pytest.raises(ValueError, match="settled"):
        blocks.settle_time(t, t, 0.0)


def test_hold_tie_known_answer_and_sign():
    print("hold tie from two sensed currents")
    assert blocks.hold_tie_ohm(1e-6, 1e-6 - 0.05 / 500.0, 0.05) == pytest.approx(500.0)
    with pytest.raises(ValueError):
        blocks.hold_tie_ohm(1e-6 - 0.05 / 500.0, 1e-6, 0.05)
    with pytest.raises(ValueError):
        blocks.hold_tie_ohm(float("nan"), 0.0, 0.05)


# pump deck

def test_pump_deck_takes_the_sampler_by_its_input_loads(tmp_path):
    print("cutting the late sampler down to the loads on its inputs")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits/late_sampler.spice").read_text())
    text = blocks.sampler_loads({"netlist": netlist})
    header, body = spice.subckt_body(text, "late_sampler_load")
    assert header.split()[2:] == ["ref", "div", "up", "dn", "vdd", "vss"]
    assert body and all({"ref", "div", "up", "dn"} & set(spice.instance(line)[1]) for line in body)
    assert not any("pclk" in spice.instance(line)[1] for line in body)

    deck = blocks.render("pump", {key: "0" for key in ("header", "netlist", "kit", "vlock", "lags", "sweep",
                                                        "first_edge", "sweep_stop", "repeat", "lock_stop",
                                                        "tmax")} | {"sampler": text})
    assert "xsampler ref div up dn vdd 0 late_sampler_load" in deck
    assert " late_sampler\n" not in deck


def test_pump_deck_refuses_a_netlist_without_the_sampler(tmp_path):
    print("cutting the late sampler from a netlist that lacks it")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits/loop_filter.spice").read_text())
    with pytest.raises(ValueError, match="late_sampler"):
        blocks.sampler_loads({"netlist": netlist})
