# Word steps and windows of the block decks

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MMD = ROOT / "benches" / "mmd_quick.sp"
PUMP = ROOT / "benches" / "charge_pump_quick.sp"

# cycles counted from the first division edge, each with the word it loads
WORDS = [15, 7, 7, 8, 14]
MARGIN = 3

# PFD reset pulse, generous
RESET = 0.5e-9


def periods(text, name):
    # multiple of tin that a "let NAME = e0 + N*tin" line adds
    found = re.findall(rf"^\s*let {name} = e0 \+ (\d+)\*tin\b", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of {name} in the deck")
    return int(found[0])


def mmd_plan(text):
    plan = {name: periods(text, name) for name in ("sa", "sb", "sc", "tend")}
    cycles = re.findall(r"^\s*dowhile k <= (\d+)", text, re.MULTILINE)
    if len(cycles) != 1:
        raise ValueError("no single cycle loop in the deck")
    plan["cycles"] = int(cycles[0])
    return plan


def edges(words):
    total, found = 0, [0]
    for word in words:
        total += 16 + word
        found.append(total)
    return found


def test_mmd_steps_sit_three_periods_from_their_edges():
    print("reading the word steps of mmd_quick")
    plan = mmd_plan(MMD.read_text())
    at = edges(WORDS)
    print(f"steps {plan}, edges {at}")
    assert plan["cycles"] == len(WORDS)
    assert plan["sa"] == at[1] - MARGIN
    assert plan["sb"] == at[2] + MARGIN
    assert plan["sc"] == at[4] - MARGIN
    assert plan["tend"] == at[-1]


def test_mmd_plan_catches_a_step_on_the_wrong_side():
    print("moving the step to 8 before its edge")
    text = MMD.read_text().replace("let sb = e0 + 57*tin", "let sb = e0 + 51*tin")
    plan = mmd_plan(text)
    assert plan["sb"] != edges(WORDS)[2] + MARGIN


def test_mmd_plan_without_a_step_fails():
    print("dropping the step to 14")
    text = re.sub(r"^\s*let sc = .*$", "", MMD.read_text(), flags=re.MULTILINE)
    with pytest.raises(ValueError):
        mmd_plan(text)


def pump_plan(text):
    offsets = re.findall(r"^set offs = \(([^)]*)\)", text, re.MULTILINE)
    stops = re.findall(r"^tran 2p ([0-9.]+)n 0 10p", text, re.MULTILINE)
    pulses = re.findall(r"^\+ \{4n\+(\d+)\*tref\+o(\d+)\}", text, re.MULTILINE)
    if len(offsets) != 1 or len(stops) != 1 or not pulses:
        raise ValueError("the offset run is not in the deck")
    return [float(value) for value in offsets[0].split()], float(stops[0]) * 1e-9, pulses


def test_pump_windows_hold_their_own_pulse():
    print("reading the offset run of charge_pump_quick")
    offsets, stop, pulses = pump_plan(PUMP.read_text())
    tref = 6.6667e-9
    assert all(cycle == index for cycle, index in pulses)
    assert len(pulses) == len(offsets) + 2
    previous = offsets[0]
    for k, offset in enumerate(offsets, start=1):
        edge = 4e-9 + (k + 1) * tref
        start, end = edge - tref / 2, edge + tref / 2
        pulse = edge + offset * 1e-9
        print(f"offset {offset} ns: window {start * 1e9:.2f} to {end * 1e9:.2f} ns, div at {pulse * 1e9:.2f} ns")
        assert start < min(edge, pulse) and max(edge, pulse) + RESET < end
        assert max(edge - tref, edge - tref + previous * 1e-9) + RESET < start
        assert end <= stop
        previous = offset


def test_pump_plan_without_the_run_fails():
    print("removing the offset transient")
    text = re.sub(r"^tran 2p 80.8n 0 10p$", "", PUMP.read_text(), flags=re.MULTILINE)
    with pytest.raises(ValueError):
        pump_plan(text)
