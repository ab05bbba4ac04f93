# Nets that the stopped-clock deck reads

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

DECK = ROOT / "benches/sampler_stopped.sp"
CIRCUIT = ROOT / "circuits/late_sampler.spice"
SUPPLIES = {"vdd", "vss"}


def gate_nets(body, ports):
    """Inner nets of a subcircuit that reach a gate: a MOS gate, or any pin of a kit cell."""
    nets = set()
    for line in body:
        _, pins, model, _ = spice.instance(line)
        if model.startswith("sg13_lv_"):
            nets.add(pins[1])
        elif model != "cparasitic":
            nets.update(pins)
    return nets - set(ports) - SUPPLIES


def sampler_nets(text):
    """Every net that the deck must read, with the stage nets under each stage instance."""
    header, body = spice.subckt_body(text, "late_sampler")
    nets = gate_nets(body, header.split()[2:])
    stage_header, stage_body = spice.subckt_body(text, "late_tspc")
    stage = gate_nets(stage_body, stage_header.split()[2:])
    for line in body:
        name, _, model, _ = spice.instance(line)
        if model == "late_tspc":
            nets.update(f"{name}.{net}" for net in stage)
    return nets


def deck_nets(text):
    """Nets of the deck's read list, from its 'set nets' lines."""
    nets = set()
    for line in text.splitlines():
        match = re.match(r"\s*set nets = \((.*)\)\s*$", line)
        if match:
            nets.update(word for word in match.group(1).split() if word != "$nets")
    if not nets:
        raise ValueError("the deck has no net list")
    return nets


def test_deck_reads_every_sampler_net():
    print("comparing the deck's net list with the late sampler")
    missing = sampler_nets(CIRCUIT.read_text()) - deck_nets(DECK.read_text())
    assert not missing, f"the deck does not read {sorted(missing)}"


def test_stage_gate_nets_are_found():
    print("checking a known stage")
    text = """.subckt late_tspc qb clk x vdd vss
xp1 n1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1 a x n2 vss sg13_lv_nmos w=1u l=0.13u
xn3 b a n3 vss sg13_lv_nmos w=1u l=0.13u
xw a vss cparasitic c=1f
.ends late_tspc
.subckt late_sampler ref div up dn pclk late vdd vss
xbuf pck pclk vdd vss sg13g2_buf_8
xtr cr pck cr vdd vss late_tspc
.ends late_sampler
"""
    assert sampler_nets(text) == {"pck", "cr", "xtr.a"}


def test_missing_net_is_reported():
    print("checking that a net left out of the deck is found")
    text = CIRCUIT.read_text().replace(".ends late_sampler", "xextra spare late vdd vss sg13g2_inv_1\n.ends late_sampler")
    assert "spare" in sampler_nets(text) - deck_nets(DECK.read_text())


def test_deck_without_list_fails():
    print("checking a deck with no net list")
    with pytest.raises(ValueError):
        deck_nets("* deck\n.control\n.endc\n")
