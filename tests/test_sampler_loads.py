# Late sampler loads of the settling run

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from spice import instance, subckt_body  # noqa: E402

SYNTHETIC = (ROOT / "tests/cases/sampler_synthetic.spice").read_text()
SPLIT_TOP = """.subckt ostiq ref clk0 clk90 clk180 clk270 div late p0 p1 p2 p3 b0 b1 b2 b3 hold en vdd vss
xbias en icp ivco0 ivco1 ipre0 ipre1 itap0 itap1 ibuf0 ibuf1 ibuf2 ibuf3 vmid vdd vss bias
xpfd ref div up upb dn dnb vdd vss pfd
xsampler ref div up dn pred late vdd vss toy_sampler
xpump up upb dn dnb cp hold vmid icp vdd vss charge_pump
xfilter cp vctrl vss loop_filter
xwup up vss cparasitic c=15f
xwpred pred vss cparasitic c=30f
.ends ostiq
"""


def load_lines(text):
    _, body = subckt_body(text, "late_sampler_load")
    return {instance(line)[0]: line for line in body}


def test_driven_pins_are_drains_and_sources_at_any_depth():
    library = loop.cell_library(SYNTHETIC)
    print("toy_flop and toy_gate pins read")
    assert loop.driven_pins("toy_flop", library) == {"q", "vdd", "vss"}
    assert loop.driven_pins("toy_gate", library) == {"y", "vdd", "vss"}


def test_loads_hold_the_instances_on_the_inputs_with_the_rest_tied():
    text = loop.sampler_loads(loop.cell_library(SYNTHETIC), "toy_sampler")
    print(text)
    lines = load_lines(text)
    assert sorted(lines) == ["xa", "xb", "xbuf", "xd", "xw"]
    assert instance(lines["xa"])[1] == ["ra", "ref", "vdd", "vdd", "vdd", "vss"]
    assert instance(lines["xd"])[1] == ["ldn", "vdd", "dn", "vdd", "vdd", "vss"]
    assert instance(lines["xbuf"])[1] == ["upb", "up", "vdd", "vss"]
    assert instance(lines["xw"])[3] == {"c": "2f"}
    header, _ = subckt_body(text, "late_sampler_load")
    assert header.split()[2:] == ["ref", "div", "up", "dn", "vdd", "vss"]


def test_every_inner_net_of_the_loads_is_driven():
    library = loop.cell_library(SYNTHETIC)
    lines = load_lines(loop.sampler_loads(library, "toy_sampler"))
    driven, used = set(), set()
    for line in lines.values():
        _, nets, model, _ = instance(line)
        used.update(nets)
        if model in library:
            pins = library[model][0]
            driven.update(net for net, pin in zip(nets, pins) if pin in loop.driven_pins(model, library))
    print(f"inner nets {sorted(used - {'ref', 'div', 'up', 'dn', 'vdd', 'vss'})}")
    assert used - {"ref", "div", "up", "dn", "vdd", "vss"} <= driven


def test_loads_refuse_a_missing_cell_port_or_load():
    library = loop.cell_library(SYNTHETIC)
    with pytest.raises(ValueError):
        loop.sampler_loads(library, "late_sampler")
    with pytest.raises(ValueError):
        loop.sampler_loads(library, "toy_flop")
    unloaded = loop.cell_library(SYNTHETIC.replace("xbuf upb up vdd vss toy_inv", "* xbuf"))
    with pytest.raises(ValueError):
        loop.sampler_loads(unloaded, "toy_sampler")


def test_settle_cut_puts_the_loads_in_place_of_the_sampler(monkeypatch):
    monkeypatch.setattr(loop, "top_body", lambda: subckt_body(SPLIT_TOP, "ostiq"))
    text = loop.settle_cut(loop.cell_library(SYNTHETIC))
    print(text)
    assert ".subckt ostiq_loop ref div hold en vctrl vdd vss" in text
    _, body = subckt_body(text, "ostiq_loop")
    labels = [instance(line)[0] for line in body]
    assert "xsampler ref div up dn vdd vss late_sampler_load" in body
    assert "xwpred" not in labels and "xwup" in labels


def test_settle_cut_refuses_a_top_without_the_sampler(monkeypatch):
    top = SPLIT_TOP.replace("xsampler ref div up dn pred late vdd vss toy_sampler\n", "")
    assert top != SPLIT_TOP
    monkeypatch.setattr(loop, "top_body", lambda: subckt_body(top, "ostiq"))
    with pytest.raises(ValueError):
        loop.settle_cut(loop.cell_library(SYNTHETIC))
