# Divider chain margin run

import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import chain_margin  # noqa: E402
import prescaler  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "chain_margin"
ENV = {"header": "header.spice", "netlist": "cells.spice"}


def test_grid_runs_20_mhz_steps_from_4p4_to_4p8_ghz():
    steps = chain_margin.grid()
    print(f"{len(steps)} steps, {steps[0]} to {steps[-1]} MHz")
    assert steps[0] == 4400 and steps[-1] == 4800 and len(steps) == 21
    assert set(np.diff(steps)) == {20}
    for bad in ((4800, 4400, 20), (4400, 4800, 0)):
        with pytest.raises(ValueError):
            chain_margin.grid(*bad)


def test_sweep_stops_at_the_first_failure():
    tried = []

    def passes(mhz):
        tried.append(mhz)
        return mhz < 4620 or mhz == 4700
    print("passing below 4620 MHz and again at 4700 MHz")
    highest, failed = chain_margin.sweep(chain_margin.grid(), passes)
    assert (highest, failed) == (4600, 4620)
    assert tried[-1] == 4620


def test_sweep_at_both_ends():
    print("every step passing, then the first step failing")
    assert chain_margin.sweep([4400, 4420, 4440], lambda mhz: True) == (4440, None)
    assert chain_margin.sweep([4400, 4420, 4440], lambda mhz: False) == (None, 4400)


def test_margin_against_the_railed_oscillator():
    print("4.6 GHz against 4.422 GHz, both orders")
    assert chain_margin.margin_pct(4.6, 4.422) == pytest.approx(4.025, abs=1e-3)
    assert chain_margin.margin_pct(4.422, 4.6) == pytest.approx(-3.870, abs=1e-3)
    for bad in (0.0, -4.4, float("nan")):
        with pytest.raises(ValueError):
            chain_margin.margin_pct(4.6, bad)


def test_drive_scales_to_the_target_swing():
    print("a 0.9 V peak reached 0.8 V, so 0.9 V needs a larger source")
    assert chain_margin.scaled_drive(0.9, 0.9, 0.8) == pytest.approx(1.0125)
    assert chain_margin.scaled_drive(0.45, 0.9, 0.8) == pytest.approx(0.50625)
    for bad in ((0.9, 0.9, 0.0), (0.0, 0.9, 0.8), (0.9, -0.9, 0.8)):
        with pytest.raises(ValueError):
            chain_margin.scaled_drive(*bad)


def test_swing_must_hold_on_both_sides():
    print("3 % either side of 0.8 V")
    assert chain_margin.swing_holds(0.82, 0.8)
    assert chain_margin.swing_holds(0.78, 0.8)
    assert not chain_margin.swing_holds(0.83, 0.8)
    assert not chain_margin.swing_holds(0.77, 0.8)
    assert not chain_margin.swing_holds(0.4, 0.8)


def test_railed_oscillator_figures_from_its_log():
    log = (CASES / "vco_railed.log").read_text()
    print("frequency and swing from a vco_railed log")
    assert chain_margin.railed_oscillator(log) == (pytest.approx(4.4301), pytest.approx(0.7655))


def test_railed_oscillator_refuses_a_bad_log():
    print("a log without the swing, one in Hz, and a garbled one")
    with pytest.raises(ValueError):
        chain_margin.railed_oscillator("freq_ghz = 4.42\nvco_railed: done\n")
    with pytest.raises(ValueError):
        chain_margin.railed_oscillator("freq_ghz = 4.42e9\namplitude_v = 0.83\n")
    with pytest.raises(ValueError):
        chain_margin.railed_oscillator("freq_ghz = nan\namplitude_v = x\n")


def test_step_deck_is_filled_in_whole():
    fields = chain_margin.fields(ENV, 4600, "kit.spice", 0.85)
    cycle = 1e-6 / 4600
    print(f"time step {fields['tstep']}, stop {fields['tstop']}, window from {fields['window_from']}")
    assert float(fields["tstep"]) == pytest.approx(cycle / 50, rel=1e-5)
    assert float(fields["tstop"]) == pytest.approx(prescaler.stop_cycles(chain_margin.SETTLE, chain_margin.CYCLES) * cycle, rel=1e-5)
    assert float(fields["window_from"]) == pytest.approx(chain_margin.SETTLE * cycle, rel=1e-5)
    deck = chain_margin.render(fields)
    assert "${" not in deck and "$&half" in deck
    assert "drive=0.85" in deck and ".include kit.spice" in deck
    short = chain_margin.fields(ENV, 4600, "kit.spice", 0.85, cycles=40)
    assert float(short["tstop"]) == pytest.approx(40 * cycle, rel=1e-5)
    del fields["drive"]
    with pytest.raises(KeyError):
        chain_margin.render(fields)


def step_log(swing):
    lines = ["half = 0.57", f"drive_swing_v = {swing}", "prescaler_rail_avg = 1.131",
             "prescaler_rail_min = 1.126", "mmd_rail_avg = 1.137", "mmd_rail_min = 1.101",
             "divider_ma = 5.2"]
    return "\n".join(lines) + "\n"


def chain_trace(mhz, lengths):
    """The six columns of the step deck for a chain whose cycles last the given lengths."""
    period = 1e-6 / mhz
    words = [prescaler.WORDS[k % len(prescaler.WORDS)] for k in range(len(lengths) + 1)]
    edges = (chain_margin.SETTLE + 3) * period + period * np.concatenate(([0], np.cumsum(lengths)))
    t = np.arange(0, prescaler.stop_cycles(chain_margin.SETTLE, chain_margin.CYCLES) * period, 2e-12)
    div = np.zeros_like(t)
    for edge in edges:
        div[(t >= edge) & (t < edge + 8 * period)] = 1.14
    present = np.full(t.size, words[0])
    for k, edge in enumerate(edges[:-1]):
        present[t >= edge + 0.2e-9] = words[k + 1]
    columns = [div] + [1.14 * ((present >> bit) & 1) for bit in range(4)] + [np.full_like(t, -5e-3)]
    return np.column_stack([value for column in columns for value in (t, column)])


@pytest.mark.parametrize("extra, expected", [(0, True), (1, False)])
def test_step_judges_the_chain(tmp_path, monkeypatch, extra, expected):
    mhz = 4600
    lengths = [prescaler.BASE + prescaler.WORDS[k % 4] for k in range(chain_margin.CYCLES + 1)]
    lengths[3] += extra
    print(f"cycle 3 {extra} input period long, the drive on target")

    def run(name, deck, workdir):
        np.savetxt(Path(workdir) / f"{name}.txt", chain_trace(mhz, lengths))
        return step_log(0.80)
    monkeypatch.setattr(spice, "run", run)
    ok, read = chain_margin.run_step({**ENV, "workdir": tmp_path}, mhz, "kit.spice", 0.9, 0.8)
    assert ok is expected
    assert read["mmd_rail_min"] == pytest.approx(1.101)


def test_step_refuses_a_drive_off_target(tmp_path, monkeypatch):
    print("the tap buffer saw 0.7 V where 0.8 V was set")
    monkeypatch.setattr(spice, "run", lambda name, deck, workdir: step_log(0.70))
    with pytest.raises(RuntimeError):
        chain_margin.run_step({**ENV, "workdir": tmp_path}, 4600, "kit.spice", 0.9, 0.8)


def test_step_refuses_a_log_without_its_rails(tmp_path, monkeypatch):
    print("a log that lost the rail figures")
    monkeypatch.setattr(spice, "run", lambda name, deck, workdir: "half = 0.57\ndrive_swing_v = 0.8\n")
    with pytest.raises(ValueError):
        chain_margin.run_step({**ENV, "workdir": tmp_path}, 4600, "kit.spice", 0.9, 0.8)


def test_configuration_holds_the_crossing_with_wire_resistance():
    own = tomllib.loads((ROOT / "benches/chain_margin.toml").read_text())
    crossings = tomllib.loads((ROOT / "benches/crossings.toml").read_text())
    print("the crossing as benches/crossings.toml gives it, and the prescaler with rc")
    corner = next(c for c in own["corner"] if c["name"] == "slow_passives_fast")
    assert corner == next(c for c in crossings["corner"] if c["name"] == "slow_passives_fast")
    cell = next(c for c in own["cell"] if c["name"] == "prescaler")
    assert cell["parasitics"] == "rc"


def test_report_gives_the_margin_and_first_miss():
    print("4.60 GHz counted right, 4.62 GHz missed, against 4.422 GHz")
    lines = chain_margin.report(4.422, 0.77, 4600, 4620)
    assert "chain_fmax_ghz = 4.60" in lines and "first_fail_ghz = 4.62" in lines
    assert "margin_pct = 4.03" in lines and "chain_above_railed = 1" in lines


def test_report_below_the_oscillator():
    print("4.40 GHz counted right against a 4.45 GHz oscillator")
    lines = chain_margin.report(4.45, 0.77, 4400, 4420)
    assert "margin_pct = -1.12" in lines and "chain_above_railed = 0" in lines


def test_report_without_a_miss_gives_no_first_miss():
    print("every step counted right")
    lines = chain_margin.report(4.422, 0.77, 4800, None)
    assert not any(line.startswith("first_fail_ghz") for line in lines)
    assert "chain_fmax_ghz = 4.80" in lines


def test_report_refuses_a_miss_at_the_first_step():
    print("a miss at 4.40 GHz gives no figure")
    with pytest.raises(chain_margin.FirstStepMissed):
        chain_margin.report(4.422, 0.77, None, 4400)


def test_divider_sits_on_its_modelled_rails():
    deck = chain_margin.render(chain_margin.fields(ENV, 4600, "kit.spice", 0.85))
    print("the prescaler and the MMD on their own rails behind the bond wires")
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line.strip()
             and not line.startswith(("*", "."))}
    assert lines["xpre"][-4:] == ["ipre", "pvdd", "pvss", "prescaler"]
    assert lines["xmmd"][-3:] == ["mvdd", "mvss", "mmd"]
    assert lines["vpad"][1:3] == ["pad", "0"] and lines["lbond_vdd"][1:4] == ["pad", "dvdd_l", "1n"]
    assert lines["lbond_vss"][1:4] == ["dvss", "dvss_l", "1n"]
