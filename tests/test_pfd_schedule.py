# PFD deck offset schedule

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/pfd_quick.sp"
PERIOD_NS = 6.6667
FIRST_REF_NS = 4.0
READ_AFTER_NS = 3.2     # late is read this long after the later of the two edges
STAY_LOW_NS = 1.5       # the own row's bounds
FLAG_NS = 2.2
IN_LOCK_TOP_NS = 1.4
BAND_GHZ = (3.92, 4.08)


def word_list(text, name):
    match = re.search(rf"^set {name} = \((.*)\)\s*$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"the deck sets no list {name}")
    return match.group(1).split()


def phases(ratio, cycles):
    """Phases of the prescaler clock at successive reference edges, as fractions of its period."""
    return sorted((k * ratio) % 1.0 for k in range(cycles))


def widest_gap(points):
    """Widest gap between neighbouring phases around the circle."""
    gaps = [later - earlier for earlier, later in zip(points, points[1:])]
    gaps.append(points[0] + 1.0 - points[-1])
    return max(gaps)


def schedule(text):
    """The two runs as (prescaler period in s, [(offset ns, cycles)]), checked."""
    periods = [float(word) for word in word_list(text, "pcks")]
    if len(periods) != 2:
        raise ValueError("the deck needs a fast and a slow prescaler period")
    runs = []
    for number, period in enumerate(periods, start=1):
        offsets = [float(word) for word in word_list(text, f"offs{number}")]
        repeats = [int(word) for word in word_list(text, f"reps{number}")]
        if len(offsets) != len(repeats):
            raise ValueError(f"run {number} has {len(offsets)} offsets and {len(repeats)} counts")
        if any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
            raise ValueError(f"the offsets of run {number} must rise through the list")
        if any(count < 1 for count in repeats):
            raise ValueError(f"run {number} holds an empty count")
        if 0 in offsets and (number != 1 or dict(zip(offsets, repeats))[0] != 1):
            raise ValueError(f"run {number} holds zero offset, which only the fast run reads once")
        runs.append((period, list(zip(offsets, repeats))))
    if not re.search(r"^\s*let tstop = 4e-9 \+ \(\$k - 1\)\*\$period \+ ([\d.e-]+)\s*$", text, re.MULTILINE):
        raise ValueError("the deck gives no transient stop after the last cycle")
    return runs


def check_runs(runs):
    """Problems with the schedule against the row: an empty list passes."""
    problems = []
    (fast, early), (slow, late) = runs
    if fast > 2 / (BAND_GHZ[1] * 1e9):
        problems.append(f"the fast clock {fast:.4g} s is slower than the band's top")
    if slow < 2 / (BAND_GHZ[0] * 1e9):
        problems.append(f"the slow clock {slow:.4g} s is faster than the band's bottom")
    if IN_LOCK_TOP_NS not in dict(early):
        problems.append(f"the fast run lacks the in-lock top, {IN_LOCK_TOP_NS} ns")
    for period, run, bounds, name in ((fast, early, (STAY_LOW_NS, -STAY_LOW_NS), "fast"),
                                      (slow, late, (FLAG_NS, -FLAG_NS), "slow")):
        counts = dict(run)
        ratio = PERIOD_NS * 1e-9 / period
        for bound in bounds:
            if bound not in counts:
                problems.append(f"the {name} run lacks {bound} ns")
                continue
            if widest_gap(phases(ratio, counts[bound])) > 1.5 / counts[bound]:
                problems.append(f"{bound} ns sees the {name} clock's phases bunched")
    if any(abs(offset) > STAY_LOW_NS for offset, _ in early):
        problems.append("the fast run holds an offset that must set late")
    if any(abs(offset) < STAY_LOW_NS for offset, _ in late):
        problems.append("the slow run holds an offset that must leave late low")
    for _, run in runs:
        cycles = [offset for offset, count in run for _ in range(count)]
        for offset, following in zip(cycles, cycles[1:]):
            if max(offset, 0) + READ_AFTER_NS >= PERIOD_NS + min(following, 0):
                problems.append(f"offset {offset} ns is read after the next cycle starts")
    return problems


def test_deck_schedule_covers_the_row_limits():
    runs = schedule(DECK.read_text())
    print("runs", runs)
    assert check_runs(runs) == []


def test_phases_known_answer():
    assert phases(13 + 5 / 8, 8) == pytest.approx([k / 8 for k in range(8)])
    # eleven sixteenths in eight cycles leave a quarter of the period unseen
    assert phases(13 + 11 / 16, 8) == pytest.approx([k / 16 for k in (0, 1, 2, 6, 7, 11, 12, 13)])
    assert widest_gap(phases(13 + 11 / 16, 8)) == pytest.approx(4 / 16)
    assert widest_gap(phases(13 + 1 / 16, 16)) == pytest.approx(1 / 16)
    # eight cycles one sixteenth apart leave half the period unseen
    assert widest_gap(phases(13 + 1 / 16, 8)) == pytest.approx(9 / 16)


def test_schedule_faults_are_found():
    runs = schedule(DECK.read_text())
    (fast, early), (slow, late) = runs
    swapped = [(slow, early), (fast, late)]
    assert any("slower than" in problem for problem in check_runs(swapped))
    bunched = [(fast, early), (slow, [(offset, 3 if abs(offset) == FLAG_NS else count)
                                      for offset, count in late])]
    assert any("bunched" in problem for problem in check_runs(bunched))
    missing = [(fast, [item for item in early if item[0] != STAY_LOW_NS]), (slow, late)]
    assert any("lacks 1.5" in problem for problem in check_runs(missing))
    no_lock_top = [(fast, [item for item in early if item[0] != IN_LOCK_TOP_NS]), (slow, late)]
    assert any("in-lock top" in problem for problem in check_runs(no_lock_top))
    moved = [(fast, early + [(1.7, 2)]), (slow, late)]
    assert any("must set late" in problem for problem in check_runs(moved))


def test_garbled_schedules_fail():
    text = DECK.read_text()
    first = word_list(text, "offs1")
    reordered = text.replace(" ".join(first), " ".join([first[1], first[0], *first[2:]]))
    assert reordered != text
    with pytest.raises(ValueError):
        schedule(reordered)
    short = re.sub(r"^set reps2 = \((.*)\)\s*$", "set reps2 = ( 8 )", text, flags=re.MULTILINE)
    with pytest.raises(ValueError):
        schedule(short)
    with pytest.raises(ValueError):
        schedule(re.sub(r"^set pcks = .*$", "", text, flags=re.MULTILINE))
    with pytest.raises(ValueError):
        schedule(re.sub(r"^\s*let tstop = .*$", "", text, flags=re.MULTILINE))
    doubled = re.sub(r"^set reps1 = \( 8 1 ", "set reps1 = ( 8 2 ", text, flags=re.MULTILINE)
    assert doubled != text
    with pytest.raises(ValueError):
        schedule(doubled)
    zero_slow = re.sub(r"^set offs2 = \( -2.2 2.2 \)", "set offs2 = ( -2.2 0 2.2 )", text, flags=re.MULTILINE)
    zero_slow = re.sub(r"^set reps2 = \( 8 8 \)", "set reps2 = ( 8 1 8 )", zero_slow, flags=re.MULTILINE)
    assert zero_slow != text
    with pytest.raises(ValueError):
        schedule(zero_slow)
