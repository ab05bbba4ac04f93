# PFD deck offset schedule

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/pfd_quick.sp"
PERIOD_NS = 6.6667
FIRST_REF_NS = 4.0
READ_AFTER_NS = 2.8   # late is read this long after the later of the two edges


def word_list(text, name):
    match = re.search(rf"^set {name} = \((.*)\)\s*$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"the deck sets no list {name}")
    return match.group(1).split()


def label(offset):
    """Deck label of an offset in ns, such as m1p5 for -1.5 and zero for 0."""
    if offset == 0:
        return "zero"
    whole, tenth = f"{abs(offset):.1f}".split(".")
    return ("m" if offset < 0 else "p") + whole + "p" + tenth


def schedule(text):
    """Offsets of the one-transient sweep, checked against the labels and the run length."""
    offsets = [float(word) for word in word_list(text, "offs")]
    labels = word_list(text, "labs")
    if len(labels) != len(offsets):
        raise ValueError(f"{len(offsets)} offsets and {len(labels)} labels")
    for offset, name in zip(offsets, labels):
        if label(offset) != name:
            raise ValueError(f"offset {offset} ns is labelled {name}")
    if offsets[0] != 0 or 0 in offsets[1:]:
        raise ValueError("zero offset must come first and alone, since it has a run of its own")
    swept = offsets[1:]
    if any(later <= earlier for earlier, later in zip(swept, swept[1:])):
        raise ValueError("the swept offsets must rise through the list")

    # check that the run reaches the last read
    match = re.search(r"^let tstop = 4e-9 \+ (\d+)\*\$period \+ ([\d.e-]+)\s*$", text, re.MULTILINE)
    if not match:
        raise ValueError("the deck gives no transient stop")
    cycles, tail = int(match.group(1)), float(match.group(2)) * 1e9
    if cycles != len(swept):
        raise ValueError(f"the sweep has {cycles} read cycles for {len(swept)} offsets")
    if tail < max(swept[-1], 0) + READ_AFTER_NS:
        raise ValueError(f"the sweep stops {tail} ns after the last reference edge, before the read")
    return swept


def test_deck_schedule_covers_the_row_limits():
    offsets = schedule(DECK.read_text())
    print("swept offsets", offsets)
    for limit in (1.5, 2.2):
        assert limit in offsets and -limit in offsets


def test_reads_end_before_the_next_cycle_starts():
    offsets = schedule(DECK.read_text())
    for k, (offset, following) in enumerate(zip(offsets, offsets[1:]), start=1):
        read = FIRST_REF_NS + k * PERIOD_NS + max(offset, 0) + READ_AFTER_NS
        next_edge = FIRST_REF_NS + (k + 1) * PERIOD_NS + min(following, 0)
        assert read < next_edge, f"offset {offset} ns is read after the next cycle starts"


def test_labels():
    assert label(-1.5) == "m1p5"
    assert label(2.2) == "p2p2"
    assert label(0.0) == "zero"
    assert label(-0.2) == "m0p2"


def test_garbled_schedules_fail():
    text = DECK.read_text()
    swapped = text.replace("-1.4 -1.3", "-1.3 -1.4")
    assert swapped != text
    with pytest.raises(ValueError):
        schedule(swapped)
    relabelled = text.replace("m1p5 m1p4", "m1p4 m1p5")
    assert relabelled != text
    with pytest.raises(ValueError):
        schedule(relabelled)
    short = re.sub(r"^let tstop = .*$", "let tstop = 4e-9 + 32*$period + 1e-9", text, flags=re.MULTILINE)
    with pytest.raises(ValueError):
        schedule(short)
    with pytest.raises(ValueError):
        schedule(re.sub(r"^set labs = .*$", "", text, flags=re.MULTILINE))
