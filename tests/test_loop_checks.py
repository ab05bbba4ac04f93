# Loop bench lock criteria

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import loop_checks as checks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = 1 / checks.F_REF
STOP = 8e-6


def locked_edges(lag=0.7e-9, swing=0.3e-9, drift=0.0):
    """Reference edges over the whole run and divider edges at a given lag."""
    ref = np.arange(1, int(STOP / PERIOD)) * PERIOD
    wobble = swing * np.sin(np.arange(ref.size) * 2.1)
    div = ref + lag + wobble + drift * ref
    return ref, div


# pairing

def test_pair_lags_known_answer():
    ref = np.array([0.0, 1.0, 2.0, 3.0]) * PERIOD
    div = ref + np.array([0.5e-9, -0.4e-9, 1.2e-9, 0.0])
    times, lags = checks.pair_lags(ref, div)
    assert times == pytest.approx(ref)
    assert lags == pytest.approx([0.5e-9, -0.4e-9, 1.2e-9, 0.0], abs=1e-15)


def test_pair_lags_sign_follows_the_divider():
    ref = np.arange(4) * PERIOD
    _, late = checks.pair_lags(ref, ref + 1e-9)
    _, early = checks.pair_lags(ref, ref - 1e-9)
    assert np.all(late > 0) and np.all(early < 0)


def test_pair_lags_rejects_garbage():
    with pytest.raises(ValueError):
        checks.pair_lags([], [1e-9])
    with pytest.raises(ValueError):
        checks.pair_lags([2e-9, 1e-9], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        checks.pair_lags([0.0, PERIOD], [np.nan, 1e-9])
    with pytest.raises(ValueError):
        checks.pair_lags([0.0], [0.6 * PERIOD])


# settled phase and frequency

def test_settled_phase_passes_a_locked_loop():
    times, lags = checks.pair_lags(*locked_edges())
    assert checks.settled_phase(times, lags, STOP)
    assert checks.cycles_complete(times, STOP)


def test_settled_phase_fails_a_drifting_loop():
    # 2e-4 relative frequency error moves the lag by 200 ps a microsecond
    times, lags = checks.pair_lags(*locked_edges(drift=2e-4))
    assert not checks.settled_phase(times, lags, STOP)


def test_settled_phase_fails_on_the_dn_side_and_beyond_late():
    for lag in (-0.3e-9, 2.4e-9):
        times, lags = checks.pair_lags(*locked_edges(lag=lag, swing=0.1e-9))
        assert not checks.settled_phase(times, lags, STOP)


def test_settled_phase_fails_a_large_swing():
    times, lags = checks.pair_lags(*locked_edges(lag=1.0e-9, swing=1.2e-9))
    assert not checks.settled_phase(times, lags, STOP)


def test_settled_phase_needs_the_cycles():
    times, lags = checks.pair_lags(*locked_edges())
    keep = times < STOP - 0.5e-6
    with pytest.raises(ValueError):
        checks.settled_phase(times[keep], lags[keep], STOP)
    assert not checks.cycles_complete(times[::2], STOP)


def test_settled_phase_holds_the_drift_rate_between_the_halves():
    # 25 ps a microsecond is a 2.5e-5 frequency error; twice it fails, half of it passes
    for drift, settled in ((5e-5, False), (1.25e-5, True)):
        times, lags = checks.pair_lags(*locked_edges(swing=0.1e-9, drift=drift))
        print(f"drift {drift:g}: settled {settled}")
        assert checks.settled_phase(times, lags, STOP) == settled
        times, lags = checks.pair_lags(*locked_edges(lag=1.5e-9, swing=0.1e-9, drift=-drift))
        assert checks.settled_phase(times, lags, STOP) == settled


def test_settled_in_time_needs_a_whole_window():
    assert checks.settled_in_time(0.7e-6, 2.25e-6)
    assert not checks.settled_in_time(1.3e-6, 2.25e-6)
    assert checks.settled_in_time(1.25e-6, 2.25e-6)
    with pytest.raises(ValueError):
        checks.settled_in_time(float("nan"), 2.25e-6)


def test_settled_frequency_in_both_directions():
    target = 4.0e9
    assert checks.settled_frequency(target + 0.5e6, target)
    assert checks.settled_frequency(target - 0.5e6, target)
    assert not checks.settled_frequency(target + 2e6, target)
    assert not checks.settled_frequency(target - 2e6, target)
    with pytest.raises(ValueError):
        checks.settled_frequency(float("nan"), target)


# division counts

def test_cycle_counts_known_answer():
    period = 0.25e-9
    vco = np.arange(200) * period
    words = np.array([10, 15, 7])
    starts = np.concatenate(([3], 3 + np.cumsum(16 + words)))
    div = vco[starts] + 0.1e-9
    passed, counts = checks.cycle_counts(vco, div, words)
    assert passed == [True, True, True]
    assert counts.tolist() == [26, 31, 23]


def test_cycle_counts_catch_a_swapped_or_wrong_word():
    period = 0.25e-9
    vco = np.arange(200) * period
    starts = np.array([3, 3 + 31, 3 + 31 + 23])
    div = vco[starts] + 0.1e-9
    passed, _ = checks.cycle_counts(vco, div, np.array([7, 15]))
    assert passed == [False, False]
    passed, _ = checks.cycle_counts(vco, div, np.array([15, 7]))
    assert passed == [True, True]


def test_cycle_counts_reject_bad_input():
    vco = np.arange(100) * 0.25e-9
    div = np.array([1e-9, 8e-9])
    with pytest.raises(ValueError):
        checks.cycle_counts(vco, div, np.array([10, 10]))
    with pytest.raises(ValueError):
        checks.cycle_counts(vco, div, np.array([16]))
    with pytest.raises(ValueError):
        checks.cycle_counts(vco[::-1], div, np.array([10]))
    with pytest.raises(ValueError):
        checks.cycle_counts(vco[:10], div, np.array([10]))


# pump charge

def test_pump_slope_known_answer_and_sign():
    lags = np.array([0.2, 0.7, 1.1, 1.8, 0.4]) * 1e-9
    offset = -40e-6 * PERIOD
    rising = checks.ICP * lags + offset
    assert checks.pump_slope(lags, rising) == pytest.approx(checks.ICP)
    assert checks.pump_correct(checks.pump_slope(lags, rising))
    assert not checks.pump_correct(checks.pump_slope(lags, -checks.ICP * lags + offset))


def test_pump_correct_bounds_a_factor_of_two():
    assert checks.pump_correct(0.6 * checks.ICP)
    assert checks.pump_correct(1.9 * checks.ICP)
    assert not checks.pump_correct(0.4 * checks.ICP)
    assert not checks.pump_correct(2.1 * checks.ICP)


def test_pump_slope_rejects_bad_input():
    with pytest.raises(ValueError):
        checks.pump_slope([1e-9, 2e-9], [1e-15, 2e-15])
    with pytest.raises(ValueError):
        checks.pump_slope([1e-9, 1.01e-9, 1.02e-9], [1e-15, 2e-15, 3e-15])
    with pytest.raises(ValueError):
        checks.pump_slope([0.0, 1e-9, np.nan], [1e-15, 2e-15, 3e-15])


# fault count

def test_lock_faults_counts_failures():
    assert checks.lock_faults([True] * 13) == 0
    assert checks.lock_faults([True, False, True, False]) == 2
    with pytest.raises(ValueError):
        checks.lock_faults([])
    with pytest.raises(ValueError):
        checks.lock_faults([True, 1])


def test_cycle_counts_ignore_edges_that_sit_on_a_vco_edge():
    # divider edges within a picosecond of a VCO edge, on either side of it
    period = 0.25e-9
    vco = np.arange(200) * period
    starts = np.array([3, 29, 55, 81])
    div = vco[starts] + np.array([0.4e-12, -0.3e-12, 0.5e-12, -0.4e-12])
    passed, counts = checks.cycle_counts(vco, div, np.array([10, 10, 10]))
    assert passed == [True, True, True]
    assert counts.tolist() == [26, 26, 26]


def test_cycle_counts_still_catch_an_extra_period():
    period = 0.25e-9
    vco = np.arange(200) * period
    starts = np.array([3, 29, 56, 82])
    div = vco[starts] + 0.2e-12
    passed, counts = checks.cycle_counts(vco, div, np.array([10, 10, 10]))
    assert passed == [True, False, True]
    assert counts.tolist() == [26, 27, 26]


# late flag

def test_late_expected_both_ways():
    assert checks.late_expected(0.7e-9) is False and checks.late_expected(-1.4e-9) is False
    assert checks.late_expected(2.5e-9) is True and checks.late_expected(-2.5e-9) is True
    assert checks.late_expected(1.8e-9) is None and checks.late_expected(-2.0e-9) is None
    with pytest.raises(ValueError):
        checks.late_expected(float("nan"))


def test_late_verdicts_known_answer_and_swapped_levels():
    vdd = 1.2
    lags = np.array([0.7e-9, 2.5e-9, 1.8e-9, -2.5e-9, -0.3e-9])
    right = np.array([0.0, 1.2, 0.0, 1.2, 0.05])
    assert checks.late_verdicts(lags, right, vdd) == [True, True, None, True, True]
    swapped = vdd - right
    assert checks.late_verdicts(lags, swapped, vdd) == [False, False, None, False, False]

    # a level between the thresholds fails either way
    assert checks.late_verdicts(lags[:2], np.array([0.6, 0.6]), vdd) == [False, False]


def test_late_verdicts_reject_missing_data():
    with pytest.raises(ValueError):
        checks.late_verdicts([0.7e-9, 0.8e-9], [0.0], 1.2)
    with pytest.raises(ValueError):
        checks.late_verdicts([], [], 1.2)
    with pytest.raises(ValueError):
        checks.late_verdicts([0.7e-9], [np.nan], 1.2)
    with pytest.raises(ValueError):
        checks.late_verdicts([0.7e-9], [0.0], 0.0)


def test_late_read_times_follow_the_later_edge():
    ref = np.array([0.0, PERIOD])
    reads = checks.late_read_times(ref, np.array([0.5e-9, -0.5e-9]))
    assert reads == pytest.approx([0.5e-9 + checks.LATE_READ, PERIOD + checks.LATE_READ], abs=1e-15)
    for lag in (6e-9, -5e-9):
        with pytest.raises(ValueError):
            checks.late_read_times(ref, np.array([0.5e-9, lag]))
    with pytest.raises(ValueError):
        checks.late_read_times(ref, np.array([0.5e-9]))
    with pytest.raises(ValueError):
        checks.late_read_times(ref, np.array([0.5e-9, np.nan]))


def late_waveform(lags, high):
    """Reference cycles at the given lags with late registered 3.7 ns after each later edge, as at slow."""
    times = 10e-9 + np.arange(len(lags)) * PERIOD
    t = np.linspace(0.0, times[-1] + PERIOD, 20000)
    late = np.zeros_like(t)
    for time, lag, level in zip(times, lags, high):
        late[t >= time + max(lag, 0.0) + 3.7e-9] = 1.2 if level else 0.0
    return t, late, times, np.asarray(lags)


def test_judge_late_reads_each_cycle_and_the_forced_one(capsys):
    lags = [0.7e-9, 0.9e-9, 2.6e-9, 0.1e-9, 0.8e-9]
    words = np.array([10, 11, 15, 7, 10])
    t, late, times, lags = late_waveform(lags, [False, False, True, False, False])
    bounds = np.concatenate(([times[0] - PERIOD], times + lags))
    assert loop.judge_late(t, late, times, lags, bounds, words, 1.2) == [True] * 5
    assert "cycle 2, after the division by 31" in capsys.readouterr().err

    # late still high in the cycle after the forced one, and never set in it
    t, late, times, lags = late_waveform(lags, [False, False, False, True, False])
    assert loop.judge_late(t, late, times, lags, bounds, words, 1.2) == [True, True, False, False, True]


def test_judge_late_logs_a_cycle_it_does_not_judge(capsys):
    lags = [0.7e-9, 0.9e-9, 1.9e-9, 0.1e-9]
    t, late, times, lags = late_waveform(lags, [False, False, True, False])
    bounds = np.concatenate(([times[0] - PERIOD], times + lags))
    verdicts = loop.judge_late(t, late, times, lags, bounds, np.array([10, 11, 15, 7]), 1.2)
    assert verdicts == [True, True, True]
    assert "cycle 2, after the division by 31, lag 1900 ps" in capsys.readouterr().err


def test_judge_late_needs_the_step_and_the_last_read():
    lags = [0.7e-9, 0.9e-9, 1.0e-9]
    t, late, times, lags = late_waveform(lags, [False] * 3)
    bounds = np.concatenate(([times[0] - PERIOD], times + lags))
    with pytest.raises(ValueError):
        loop.judge_late(t, late, times, lags, bounds, np.array([10, 11, 10]), 1.2)
    short = t < times[-1] + 3e-9
    with pytest.raises(ValueError):
        loop.judge_late(t[short], late[short], times, lags, bounds, np.array([15, 7, 10]), 1.2)


# loop bench pieces

def test_clock_loads_are_four_stand_ins_a_clock():
    text = loop.clock_loads()
    print(text)
    assert "sg13g2_dfrbp_1" not in text
    for clock in loop.CLOCKS:
        assert len(re.findall(rf"^xf{clock}_\d {clock} vbench 0 clock_pin_load$", text, re.MULTILINE)) == 4
    header, body = spice.subckt_body(loop.CLOCK_PIN_LOAD.read_text(), "clock_pin_load")
    assert header.split()[2:] == ["clk", "vdd", "vss"] and len(body) == 2


FILTER = """* filter
.subckt loop_filter cp vctrl vss
xr1 cp nz vss rppd w=2u l=38.4u
xc1 nz vss cap_cmim w=100u l=100u
xr3 cp vctrl vss rppd w=1u
+ l=20u
xw1 cp vss cparasitic c=2f ; wire
.ends
"""


def test_filter_nodes_are_the_inner_nets():
    assert loop.filter_nodes(FILTER) == ["nz"]
    with pytest.raises(ValueError):
        loop.filter_nodes(FILTER.replace("loop_filter", "other"))


def test_sensed_top_puts_the_source_between_pump_and_filter():
    text = loop.sensed_top("sensed")
    _, body = loop.subckt_body(text, "sensed")
    pump = next(line for line in body if line.startswith("xpump"))
    filt = next(line for line in body if line.startswith("xfilter"))
    assert loop.instance(pump)[1][4] == "cp_pump"
    assert loop.instance(filt)[1][0] == "cp"
    assert "vsense cp_pump cp 0" in body
    _, top = loop.top_body()
    assert len(body) == len(top) + 1


def test_sensed_top_needs_the_pump(monkeypatch):
    monkeypatch.setattr(loop, "PUMP", "xnopump")
    with pytest.raises(ValueError):
        loop.sensed_top("sensed")


LOG = """anchor              =  3.200000e-09
edge0               =  1.000000e-08
charge0             =  2.000000e-13 from=  6.666e-09 to=  1.3333e-08
edge1               =  1.666667e-08
charge1             =  -3.500000e-14 from=  1.3333e-08 to=  2.0000e-08
"""


def test_cycle_charges_read_the_log():
    edges, charges = loop.cycle_charges(LOG, 2)
    assert edges == pytest.approx([10e-9, 16.66667e-9])
    assert charges == pytest.approx([200e-15, -35e-15])


def test_cycle_charges_reject_a_missing_or_backward_cycle():
    with pytest.raises(ValueError):
        loop.cycle_charges(LOG, 3)
    with pytest.raises(ValueError):
        loop.cycle_charges(LOG.replace("charge1 ", "chargeX "), 2)
    with pytest.raises(ValueError):
        loop.cycle_charges(LOG.replace("edge1               =  1.666667e-08",
                                       "edge1               =  0.900000e-08"), 2)


CHARGE_DECK = """* charge measures on known pulses
.subckt sensed a b
vsense a b 0
.ends
vref ref 0 pulse(0 1.2 {ref_at} 40p 40p 3n {period})
vdiv div 0 pulse(0 1.2 3.5n 40p 40p 3n {period})
ipump 0 a pulse(0 {current} {pump_at} 10p 10p 1n {period})
xtop a 0 sensed
.control
tran 5p {stop} 0 10p
{measures}
.endc
.end
"""


def test_charge_measures_integrate_each_reference_cycle(tmp_path):
    # 400 uA for 1 ns after each reference edge is 400 fC a cycle
    period = 1 / loop.F_REF
    deck = CHARGE_DECK.format(ref_at="5n", period=f"{period:.8g}", current="400u", pump_at="5.2n",
                              stop=f"{5e-9 + 4.6 * period:.6g}",
                              measures=loop.charge_measures(1.2, 3))
    (tmp_path / "charge.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "charge.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-300:]
    edges, charges = loop.cycle_charges(done.stdout, 3)
    assert edges[0] == pytest.approx(5.02e-9 + period, abs=2e-12)
    assert np.diff(edges) == pytest.approx([period] * 2, abs=2e-12)
    assert charges == pytest.approx([400e-15] * 3, rel=0.01)


def test_settling_time_known_answer():
    times = np.arange(400) / loop.F_REF
    lags = 0.7e-9 + 1e-9 * np.exp(-times / 200e-9)
    # the running mean leaves the 50 ps band near 200 ns * ln(20) = 599 ns
    settled = measure.settling_time(times, lags, 0.7e-9, 50e-12, 16)
    assert settled == pytest.approx(599e-9, abs=60e-9)
    assert measure.settling_time(times, lags, 0.7e-9, 200e-12, 16) < settled
    with pytest.raises(ValueError):
        measure.settling_time(times[:10], lags[:10], 0.7e-9)
    with pytest.raises(ValueError):
        measure.settling_time(times, lags * np.nan, 0.7e-9)


def test_top_wire_sums_the_wire_loads():
    # the same sum by a plain search of the top netlist
    text = (ROOT / "circuits/ostiq.spice").read_text()
    for net in ("vctrl", "cp"):
        values = re.findall(rf"^x\w+ {net} vss cparasitic c=(\d+)f", text, re.MULTILINE)
        assert values
        assert spice.top_wire(net) == pytest.approx(sum(float(value) for value in values) * 1e-15)
    with pytest.raises(ValueError):
        spice.top_wire("nonet")
