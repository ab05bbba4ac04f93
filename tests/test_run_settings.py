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


# decks started from the bias presets

PRESET = ROOT / "benches" / "qvco_preset.inc"
PRESET_DECKS = ("quadrature.sp", "vco_quick.sp", "tank_voltages.sp")
NODES = ["vn", "vb", "gpl", "gnl", "gp1", "gn1", "vgp", "vgn"]


def control(name):
    text = (ROOT / "benches" / name).read_text()
    return text, text.split(".control")[1].split(".endc")[0]


def transients(text):
    return [float(value) * 1e-9 for value in re.findall(r"^\s*tran 5p ([0-9.]+)n ", text, re.MULTILINE)]


def test_preset_covers_every_coupled_node_of_both_cores():
    text = PRESET.read_text()
    for core in "iq":
        for node in NODES:
            assert re.search(rf"\.ic .*v\(xqvco\.xcore{core}\.{node}\)=\{{preset_{core}_{node}\}}", text), node
            assert re.search(rf"\.param .*\bpreset_{core}_{node}=", text), node


@pytest.mark.parametrize("name", PRESET_DECKS)
def test_deck_presets_before_each_read(name):
    text, commands = control(name)
    assert ".include benches/qvco_preset.inc" in text.splitlines()
    # both node loops name the same nodes as the include
    loops = re.findall(r"foreach node ((?:\w+ ?)+)$", commands, re.MULTILINE)
    full = [loop.split() for loop in loops if len(loop.split()) > 2]
    assert full and all(nodes == NODES for nodes in full), full
    # operating point, then a probe, then the run, each after a reset
    order = [line.strip().split()[0] for line in commands.splitlines()
             if line.strip().split()[:1] in (["op"], ["reset"], ["tran"], ["alterparam"])]
    compact = [word for index, word in enumerate(order) if index == 0 or word != order[index - 1]]
    print(f"{name}: {' '.join(compact)}")
    assert re.search(r"op alterparam (op )*reset tran alterparam reset tran", " ".join(compact))
    # the probe starts at the operating point and gives the step, which the preset takes off
    assert "let step = started - v(xqvco.xcore{$core}.{$node})[0]" in commands
    assert "let value = v(xqvco.xcore{$core}.{$node})[0] - step" in commands


@pytest.mark.parametrize("name", PRESET_DECKS)
def test_deck_fails_on_unsettled_filters(name):
    _, commands = control(name)
    assert "let across = v(xqvco.xcore{$core}.v{$node}) - v(xqvco.xcore{$core}.v{$node}r)" in commands
    bound = re.search(r"if offset > ([0-9.]+)m\s*\n\s*echo \"\w+: ERROR, v\$node", commands)
    assert bound and float(bound.group(1)) <= 2
    assert re.search(r"foreach node n b\b", commands)


def quadrature_times():
    text, commands = control("quadrature.sp")
    read = re.findall(r"^\s*let tread = ([0-9.]+)n\s*$", text, re.MULTILINE)
    check = re.findall(r"^\s*let tcheck = ([0-9.]+)n\s*$", text, re.MULTILINE)
    assert len(read) == 1 and len(check) == 1, "quadrature.sp must set one read start and one check span"
    return commands, float(read[0]) * 1e-9, float(check[0]) * 1e-9, transients(commands)


def test_quadrature_reads_after_the_check_window():
    _, read, check, stops = quadrature_times()
    assert len(stops) == 2, stops
    probe, stop = stops
    print(f"quadrature.sp probes to {probe * 1e9:g} ns, checks from {(read - check) * 1e9:g} ns, "
          f"reads from {read * 1e9:g} ns to {stop * 1e9:g} ns")
    # eight rising edges in the check span and in the read at 3.5 GHz, below band 0 at every corner
    assert check >= 7 / 3.5e9
    assert stop - read >= 8 / 3.5e9
    assert read - check > probe - 1e-9


def test_quadrature_takes_the_worse_half():
    commands, _, _, _ = quadrature_times()
    assert "let error_deg = abs(lag - 90)" in commands
    assert "let error_check = abs(lagcheck - 90)" in commands
    assert re.search(r"if error_check > error_deg\s*\n\s*let error_deg = error_check", commands)
    assert "quit 1" not in commands.split("let drift = abs(lag - lagcheck)")[1].split("destroy all")[0]


def test_quadrature_measures_from_the_read_start():
    commands, _, _, _ = quadrature_times()
    starts = re.findall(r"meas tran \w+ when v[iq]=0 rise=\S+ td=(\S+)", commands)
    print(f"crossing starts: {starts}")
    assert set(starts) == {"$&tprobe", "$&tread", "$&from", "$&ta"}
    assert not re.search(r"td=[0-9]", commands)
