# Solver settings of the QVCO runs

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vco  # noqa: E402

QUADRATURE = ROOT / "benches" / "quadrature.sp"


def run_blocks(control):
    # split a control section into the commands of each transient
    blocks, current = [], []
    for line in control.splitlines():
        current.append(line.strip())
        if line.strip() == "destroy all":
            blocks.append(current)
            current = []
    return blocks


def tolerance_before_tran(block):
    options = [index for index, line in enumerate(block) if line.startswith("option trtol=")]
    trans = [index for index, line in enumerate(block) if line.startswith("tran ")]
    assert len(trans) == 1 and len(options) == 1 and options[0] < trans[0], block
    return float(block[options[0]].split("=")[1])


# vco bench

def test_band_and_sine_runs_keep_the_default_tolerance():
    runs = vco.schedules()
    bands = [name for name in runs if name.startswith("band")]
    assert len(bands) == vco.BANDS
    for name in bands + ["sines"]:
        print(f"{name}: trtol {runs[name]['trtol']}")
        assert runs[name]["trtol"] == vco.TRTOL == 7


def test_reversed_starts_take_the_loose_tolerance():
    runs = vco.schedules()
    loose = sorted(name for name, schedule in runs.items() if schedule["trtol"] != vco.TRTOL)
    assert loose == ["reverse00", "reverse15"]
    assert all(runs[name]["trtol"] == vco.LOOSE_TRTOL for name in loose)
    assert vco.LOOSE_TRTOL > vco.TRTOL


def test_every_run_sets_its_own_tolerance():
    # options outlive a run, so a band run after a reversed start must set the default again
    runs = vco.schedules()
    group = {name: runs[name] for name in ("reverse15", "band05", "reverse00", "band07")}
    deck = vco.deck("group0", group, "h", "n", 1.2, "k", vco.STAND_IN)
    control = deck.split(".control")[1].split(".endc")[0]
    blocks = run_blocks(control)
    assert len(blocks) == len(group)
    found = [tolerance_before_tran(block) for block in blocks]
    print(f"tolerances in deck order: {found}")
    assert found == [vco.LOOSE_TRTOL, vco.TRTOL, vco.LOOSE_TRTOL, vco.TRTOL]


def test_deck_solver():
    deck = vco.deck("group1", {"band05": vco.plan(5)}, "h", "n", 1.2, "k", vco.STAND_IN)
    assert ".option method=trap klu" in deck.splitlines()


def test_schedule_without_tolerance_fails():
    schedule = vco.plan(5)
    del schedule["trtol"]
    with pytest.raises(KeyError):
        vco.commands("band05", schedule, 1.2)


# quadrature deck

def quadrature_times():
    text = QUADRATURE.read_text()
    read = re.findall(r"^\s*let tread = ([0-9.]+)n\s*$", text, re.MULTILINE)
    stops = re.findall(r"^\s*tran 5p ([0-9.]+)n ", text, re.MULTILINE)
    assert len(read) == 1 and len(stops) == 1, "quadrature.sp must set one read start and one stop"
    return text, float(read[0]) * 1e-9, float(stops[0]) * 1e-9


def test_quadrature_reads_after_the_bias_settles():
    _, read, stop = quadrature_times()
    print(f"quadrature.sp reads from {read * 1e9:g} ns to {stop * 1e9:g} ns")
    # coupling-gate bias, 2k with about 1.1 pF, four time constants after the kick at 0.3 ns
    assert read - 0.3e-9 >= 4 * 2e3 * 1.1e-12
    # eight rising edges after the read start at 3.5 GHz, below band 0 at every corner
    assert stop - read >= 8 / 3.5e9


def test_quadrature_measures_from_the_read_start():
    text, _, _ = quadrature_times()
    starts = re.findall(r"meas tran \w+ when v[iq]=0 rise=\S+ td=(\S+)", text)
    assert len(starts) == 5
    assert set(starts) == {"$&tread", "$&ta"}
    assert not re.search(r"td=[0-9]", text)
