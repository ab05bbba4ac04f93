# Divider chain bench

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import prescaler  # noqa: E402

MHZ = 4600
PERIOD = 1e-6 / MHZ
DECK = ROOT / "benches" / "prescaler_step.sp"
PRESET_LOG = ROOT / "tests" / "cases" / "spice_logs" / "prescaler_preset.log"


def trace(lengths, words, step=2e-12):
    """Columns as the deck writes them: div, p0 to p3 and the supply current, each after its time."""
    first = (prescaler.SETTLE + 3) * PERIOD
    edges = first + PERIOD * np.concatenate(([0], np.cumsum(lengths)))
    t = np.arange(0, prescaler.stop_cycles() * PERIOD, step)
    div = np.zeros_like(t)
    for edge in edges:
        div[(t >= edge) & (t < edge + 8 * PERIOD)] = 1.2
    present = np.full(t.size, words[0])
    for k, edge in enumerate(edges[:-1]):
        present[t >= edge + 0.2e-9] = words[(k + 1) % len(words)]
    columns = [div] + [1.2 * ((present >> weight) & 1) for weight in range(4)] + [np.full_like(t, -4e-3)]
    return np.column_stack([value for column in columns for value in (t, column)])


def write(tmp_path, data):
    path = tmp_path / "step.txt"
    np.savetxt(path, data)
    return path


def cycle(count):
    words = [prescaler.WORDS[k % len(prescaler.WORDS)] for k in range(count)]
    return words, [prescaler.BASE + word for word in words]


def test_judge_passes_a_right_chain(tmp_path):
    print(f"{prescaler.CYCLES} cycles of the counter's words, each as long as 16 + P")
    words, lengths = cycle(prescaler.CYCLES + 1)
    ok, seen, ratios = prescaler.judge(write(tmp_path, trace(lengths, words)), 0.6, MHZ)
    print(f"words {seen.tolist()}, lengths {np.round(ratios, 2).tolist()}")
    assert ok
    assert seen.tolist() == words[:prescaler.CYCLES]
    assert ratios == pytest.approx(lengths[:prescaler.CYCLES], abs=0.02)


def test_judge_fails_one_period_too_many(tmp_path):
    for place in (0, prescaler.CYCLES - 1):
        print(f"cycle {place} one input period long")
        words, lengths = cycle(prescaler.CYCLES + 1)
        lengths[place] += 1
        ok, _, _ = prescaler.judge(write(tmp_path, trace(lengths, words)), 0.6, MHZ)
        assert not ok


def test_judge_fails_at_twice_the_frequency(tmp_path):
    print("a right chain judged as if the input ran at twice its frequency")
    words, lengths = cycle(prescaler.CYCLES + 1)
    ok, _, _ = prescaler.judge(write(tmp_path, trace(lengths, words)), 0.6, 2 * MHZ)
    assert not ok


def test_judge_fails_a_stalled_divider(tmp_path):
    print("div stops after three cycles")
    words, lengths = cycle(3)
    ok, _, ratios = prescaler.judge(write(tmp_path, trace(lengths, words)), 0.6, MHZ)
    assert not ok and len(ratios) < prescaler.CYCLES


def test_judge_fails_a_stuck_counter(tmp_path):
    print("word 15 in every cycle, each counted right")
    lengths = [prescaler.BASE + 15] * (prescaler.CYCLES + 1)
    ok, seen, _ = prescaler.judge(write(tmp_path, trace(lengths, [15])), 0.6, MHZ)
    assert set(seen.tolist()) == {15}
    assert not ok


def test_judge_misses_a_word_moving_at_an_edge(tmp_path):
    print("p0 half-way between levels at the fourth judged edge")
    words, lengths = cycle(prescaler.CYCLES + 1)
    data = trace(lengths, words)
    edge = (prescaler.SETTLE + 3 + sum(lengths[:3])) * PERIOD
    near = np.abs(data[:, 2] - edge) < 20e-12
    data[near, 3] = 0.6
    ok, seen, ratios = prescaler.judge(write(tmp_path, data), 0.6, MHZ)
    assert not ok and len(seen) == 0 and len(ratios) == prescaler.CYCLES


def test_judge_refuses_a_garbled_or_missing_trace(tmp_path):
    print("a trace with a text token, and no trace at all")
    path = tmp_path / "step.txt"
    path.write_text("0 0.1 0 0 0 0 0 0 0 0 0 nan?\n")
    with pytest.raises(ValueError):
        prescaler.judge(path, 0.6, MHZ)
    with pytest.raises(ValueError):
        prescaler.judge(tmp_path / "missing.txt", 0.6, MHZ)


def test_run_holds_every_judged_cycle():
    print(f"{prescaler.stop_cycles()} input cycles a run")
    lengths = [prescaler.BASE + word for word in prescaler.WORDS]
    for first in range(len(lengths)):
        window = sum(lengths[(first + k) % len(lengths)] for k in range(prescaler.CYCLES))
        # the first judged edge can come a whole longest cycle after the settling time
        assert prescaler.SETTLE + max(lengths) + window < prescaler.stop_cycles()


def test_deck_counter_steps_the_words():
    print("the deck's two flops and gates, stepped from reset")
    gates = {}
    for line in DECK.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[-1] in ("sg13g2_dfrbp_1", "sg13g2_nand2_1", "sg13g2_buf_1"):
            gates[words[0]] = (words[-1], words[1:-3])
    flops = {name: pins for name, (cell, pins) in gates.items() if cell == "sg13g2_dfrbp_1"}
    assert len(flops) == 2 and all(pins[2] == "div" for pins in flops.values())
    state = {net: 0 for pins in flops.values() for net in pins[:2]}
    for pins in flops.values():
        state[pins[1]] = 1

    def settle():
        for _ in range(4):
            for cell, pins in gates.values():
                if cell == "sg13g2_nand2_1":
                    state[pins[0]] = 1 - (state[pins[1]] & state[pins[2]])
                elif cell == "sg13g2_buf_1":
                    state[pins[0]] = state[pins[1]]

    seen = []
    for _ in range(2 * len(prescaler.WORDS)):
        settle()
        seen.append(sum(state[f"p{k}"] << k for k in range(4)))
        latched = {pins[0]: state[pins[3]] for pins in flops.values()}
        for pins in flops.values():
            state[pins[0]] = latched[pins[0]]
            state[pins[1]] = 1 - latched[pins[0]]
    print(f"words {seen}")
    assert seen == list(prescaler.WORDS) * 2


def test_deck_gets_every_field():
    print("every field of the deck filled, and a missing one refused")
    text = DECK.read_text()
    fields = {name: "1" for name in re.findall(r"\$\{(\w+)\}", text)}
    assert "${" not in prescaler.render(fields)
    fields.pop("t_reset")
    with pytest.raises(KeyError, match="t_reset"):
        prescaler.render(fields)


def test_judged_cycles_hold_both_moduli_and_every_word():
    print(f"{prescaler.CYCLES} judged cycles from each place in the counter's order")
    for first in range(len(prescaler.WORDS)):
        words = [prescaler.WORDS[(first + k) % len(prescaler.WORDS)] for k in range(prescaler.CYCLES)]
        assert set(words) == set(prescaler.WORDS)
        assert {word & 1 for word in words} == {0, 1}
        assert {15, 7} <= set(words)


# Starting state

def test_operating_point_reads_the_log():
    print("node voltages from a preset run's log")
    nodes = prescaler.operating_point(PRESET_LOG.read_text())
    assert nodes["xpre.q1p"] == pytest.approx(0.441532)
    assert nodes["xpre.q1n"] == pytest.approx(1.14)
    assert nodes["xmmd.f1"] == pytest.approx(0.783787)
    assert nodes["vdd#branch"] == pytest.approx(-0.00212322)
    assert "no." not in nodes and "half" not in nodes


def test_operating_point_refuses_a_missing_or_garbled_table():
    text = PRESET_LOG.read_text()
    print("no table, an empty table and a line without a number")
    with pytest.raises(ValueError, match="no initial transient solution"):
        prescaler.operating_point(text.replace("Initial Transient Solution", "Transient op failed"))
    with pytest.raises(ValueError, match="empty"):
        prescaler.operating_point("Initial Transient Solution\n---\n\nNode Voltage\n---- ----\n\n")
    with pytest.raises(ValueError):
        prescaler.operating_point(text.replace("0.441532", "0.44 V"))
    with pytest.raises(ValueError):
        prescaler.operating_point(text.replace("0.441532", "nan?"))


def test_preset_carries_the_latches_and_the_mmd():
    print("the latch levels and MMD nodes carried, the held clock path and the bias left to each step")
    lines = prescaler.preset_lines(prescaler.operating_point(PRESET_LOG.read_text())).splitlines()
    carried = dict(re.fullmatch(r"\.ic v\(([\w.]+)\)=(\S+)", line).groups() for line in lines)
    assert float(carried["xpre.q1p"]) == pytest.approx(0.441532)
    assert float(carried["xpre.m1n"]) == pytest.approx(0.466021)
    assert float(carried["xmmd.xc2.xfa.a"]) == pytest.approx(0.341542)
    assert len(carried) == len(prescaler.LATCHES) + 4
    for name in ("xpre.gp", "xpre.gn", "xpre.ckp", "xpre.ckn", "xpre.vin", "xbias.pbias", "vdd", "out"):
        assert name not in carried
    assert not any("#" in name for name in carried)


def test_preset_refuses_a_missing_latch_or_divider():
    nodes = prescaler.operating_point(PRESET_LOG.read_text())
    print("an operating point without q2n, and one without the MMD")
    with pytest.raises(ValueError, match="q2n"):
        prescaler.preset_lines({name: value for name, value in nodes.items() if name != "xpre.q2n"})
    with pytest.raises(ValueError, match="MMD"):
        prescaler.preset_lines({name: value for name, value in nodes.items() if not name.startswith("xmmd.")})


def test_drive_starts_at_its_mean_towards_the_held_clock():
    print("sp rises from 0.6 V at t = 0, sn falls, and the preset holds the side that sp drives high")
    sources = {}
    for line in DECK.read_text().splitlines():
        match = re.match(r"(vs[pn]) \w+ 0 sin\(([^)]*)\)", line)
        if match:
            sources[match.group(1)] = [float(value) for value in match.group(2).replace("{fin}", "0").split()]
    assert sources["vsp"][5] == 0 and sources["vsn"][5] == 180
    assert sources["vsp"][0] == sources["vsn"][0] == pytest.approx(0.6)
    assert "v(xpre.gp)={vdd}" in prescaler.HOLD and "v(xpre.gn)=0" in prescaler.HOLD
    assert re.search(r"^xtap tkp tkn inp inn ", DECK.read_text(), re.MULTILINE)
    assert re.search(r"^xpre inp inn ", DECK.read_text(), re.MULTILINE)


def test_preset_holds_nodes_only_at_the_rails():
    print(f"the preset run's held nodes: {prescaler.HOLD}")
    held = re.findall(r"v\(([\w.]+)\)=(\S+)", prescaler.HOLD)
    assert len(held) == 12
    assert all(value in ("{vdd}", "0") for _, value in held)
    assert not re.search(r"\.nodeset", prescaler.HOLD)
    held = dict(held)
    assert held["xpre.gp"] == "{vdd}" and held["xpre.gn"] == "0"
    assert held["xpre.q1n"] == held["xpre.q2n"] == held["xpre.m1p"] == held["xpre.m2n"] == "{vdd}"
    for low in ("xpre.q1p", "xpre.q2p", "xpre.m1n", "xpre.m2p"):
        assert low not in held


def test_deck_starts_only_from_the_preset():
    print("the deck forces no node of its own, and a step's deck holds the preset it is given")
    text = DECK.read_text()
    assert not re.search(r"^\.(ic|nodeset)\b", text, re.MULTILINE | re.IGNORECASE)
    fields = {name: "1" for name in re.findall(r"\$\{(\w+)\}", text)}
    fields["start"] = ".ic v(xpre.q1p)=0.44"
    assert "\n.ic v(xpre.q1p)=0.44\n" in prescaler.render(fields)


# Frequency search

def chain(fmax, also=()):
    """A chain that counts right up to fmax MHz and at the frequencies in also, logging each run."""
    runs = []

    def step(mhz):
        runs.append(mhz)
        return mhz <= fmax or mhz in also
    return step, runs


@pytest.mark.parametrize("workers", [1, 3])
def test_search_finds_the_last_pass_in_20_mhz(workers):
    for fmax, figure in ((4750, 4740), (4780, 4780), (4700, 4700), (4619, 4600), (5230, 5220),
                         (5200, 5200), (5990, 5980)):
        step, runs = chain(fmax)
        found, results = prescaler.search(step, workers)
        print(f"{workers} workers, counts right to {fmax} MHz: {found} MHz after {sorted(runs)}")
        assert found == figure
        assert sorted(runs) == sorted(results)


def test_search_takes_the_first_coarse_miss():
    print("a miss at 4.8 GHz with passes above it, and a pass inside the interval above a miss")
    step, _ = chain(4700, also=(5000, 5200, 4760))
    assert prescaler.search(step, 1)[0] == 4760
    step, _ = chain(4700, also=(5000, 5200))
    assert prescaler.search(step, 3)[0] == 4700


def test_search_steps_the_recorded_corners_in_few_runs():
    print("typical and fast to the top, slow between 4.7 and 4.8 GHz")
    step, runs = chain(7000)
    assert prescaler.search(step, 1)[0] == prescaler.TOP_MHZ
    assert runs == list(range(4600, 6001, 200))
    for fmax in range(4700, 4800, 20):
        step, runs = chain(fmax)
        prescaler.search(step, 1)
        print(f"slow at {fmax} MHz: {runs}")
        assert runs[:2] == [4600, 4800] and runs[2:] == list(range(4780, fmax - 1, -20))
        step, runs = chain(fmax)
        prescaler.search(step, 3)
        assert len(runs) <= 9


def test_search_passing_at_the_top_gives_the_top():
    for workers in (1, 3):
        step, runs = chain(6000)
        assert prescaler.search(step, workers)[0] == 6000
        assert max(runs) == 6000


def test_search_fails_a_miss_at_the_first_step():
    for workers in (1, 3):
        print(f"no step counts right, {workers} workers")
        step, _ = chain(0)
        with pytest.raises(prescaler.FirstStepMissed, match="4.60 GHz"):
            prescaler.search(step, workers)
        step, _ = chain(4599, also=(4800, 5000))
        with pytest.raises(prescaler.FirstStepMissed):
            prescaler.search(step, workers)


def test_search_fails_a_broken_run():
    print("a run whose output cannot be read, needed or not")

    def broken(at):
        def step(mhz):
            if mhz == at:
                raise ValueError("garbled trace")
            return mhz <= 4750
        return step

    for at, workers in ((4600, 1), (4760, 1), (5000, 3), (4740, 3)):
        with pytest.raises(ValueError, match="garbled"):
            prescaler.search(broken(at), workers)


def test_plan_refuses_a_grid_off_the_fine_step():
    for grid in ({"coarse": 210}, {"top": 6010}, {"start": 6000}, {"fine": 0}):
        with pytest.raises(ValueError):
            prescaler.plan({}, **grid)


def test_report_fails_plainly_on_a_first_miss(capsys):
    for workers in (1, 3):
        print(f"the bench prints no figure when its first step misses, {workers} workers")
        step, _ = chain(4500)
        with pytest.raises(SystemExit) as ended:
            prescaler.report(step, workers)
        assert "4.60 GHz" in str(ended.value.code)
        assert "fmax_ghz" not in capsys.readouterr().out


def test_report_prints_the_figure_in_ghz(capsys):
    step, runs = chain(4750)
    prescaler.report(step, 1)
    out = capsys.readouterr().out
    assert "fmax_ghz = 4.74\n" in out and f"runs = {len(runs)}\n" in out
