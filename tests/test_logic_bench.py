"""Logic bench helpers, the reset check and the latch check"""

import importlib.util
import json
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Load the bench by path, so benches/ never sits on sys.path ahead of the model package
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

PARAMS = json.loads((ROOT / "tests" / "cases" / "logic_plant.json").read_text())
SEARCHING, SETTLING, WAITING, LOCKED, FAILED = 2, 3, 4, 5, 6
LATCH_CELLS = "t:$dlatch t:$adlatch t:$dlatchsr"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} must be on PATH")
    return path


def latch_check(files, top):
    """Run yosys with read_slang and proc; returns (passed, log)."""
    # read_slang turns an incomplete always_comb into a loop rather than a latch cell
    script = f"read_slang {' '.join(str(f) for f in files)} --top {top}; proc; check -assert; " \
             f"select -assert-none {LATCH_CELLS}"
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    return result.returncode == 0, result.stdout + result.stderr


def test_rtl_infers_no_latch():
    print("yosys read_slang and proc on every rtl/*.sv")
    files = sorted((ROOT / "rtl").glob("*.sv"))
    assert len(files) >= 6
    passed, log = latch_check(files, "pll_ctrl")
    assert passed, log


def test_latch_check_sees_a_latch():
    print("yosys on an incomplete always @* and an incomplete always_comb")
    example = ROOT / "tests" / "cases" / "latch_example.sv"
    passed, log = latch_check([example], "latch_example")
    assert not passed and "selection is not empty" in log
    passed, log = latch_check([example], "comb_latch_example")
    assert not passed and "check -assert" in log


def test_divider_word_known_answers():
    print("NINT and FRAC for 4.000, 3.920 and 4.080 GHz")
    assert logic.divider_word(4.000e9, 150e6) == (26, 11184811)
    assert logic.divider_word(3.900e9, 150e6) == (26, 0)
    nint, frac = logic.divider_word(4.080e9, 150e6)
    assert nint == 27 and abs(frac - 0.2 * 2**24) <= 1


def test_overlap_scaling_reaches_the_asked_overlap():
    print("band table narrowed to 26 MHz of overlap and widened to 40 MHz")
    for overlap in (26e6, 40e6):
        table = np.asarray(logic.with_overlap(PARAMS, overlap)["bands"]["f_hz"])
        assert np.min(table[:-1, -1] - table[1:, 0]) == pytest.approx(overlap, abs=1e3)
        assert np.allclose(table[:, 1], np.asarray(PARAMS["bands"]["f_hz"])[:, 1])
    with pytest.raises(ValueError):
        logic.with_overlap(PARAMS, 1e9)


def test_summary_counts_failures_and_missing_cases():
    print("bench summary on made-up results")
    results = {"cases": {"first": {"passed": True}, "second": {"passed": False}},
               "unknown_outputs": 3}
    assert logic.summary(results, ["first", "second"]) == (1, 2, 3)
    assert logic.summary(results, ["second", "first", "third"]) == (2, 2, 3)
    with pytest.raises(ValueError):
        logic.summary({"cases": results["cases"]}, ["first"])
    with pytest.raises(ValueError):
        logic.summary({**results, "unknown_outputs": "none"}, ["first"])


def test_case_names_are_found():
    print("cases listed in the cocotb module")
    names = logic.case_names()
    assert names[0] == "cold_start_4000"
    assert len(names) == len(set(names)) >= 8


def load_harness():
    # Restore sys.path, which the harness rearranges for the simulator
    saved = list(sys.path)
    try:
        spec = importlib.util.spec_from_file_location("logic_harness",
                                                      ROOT / "tests" / "logic" / "harness.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path[:] = saved
    return module


class FakeHarness:
    def __init__(self, state):
        self.cycle, self.state, self.lock, self.band, self.running = 100, state, False, 7, 0

    def step(self, state, lock=False, band=7, running=0):
        self.cycle += 1
        self.state, self.lock, self.band, self.running = state, lock, band, running


def test_sparse_pattern_is_seeded_and_exact():
    print("5 % late patterns of 6000 cycles from seeds 1 and 2")
    harness = load_harness()
    first = harness.sparse_pattern(1, 6000, 0.05)
    np.random.default_rng(1).random(1000)
    assert first.dtype == bool and first.size == 6000 and first.sum() == 300
    assert np.array_equal(first, harness.sparse_pattern(1, 6000, 0.05))
    assert not np.array_equal(first, harness.sparse_pattern(2, 6000, 0.05))
    assert harness.sparse_pattern(3, 1500, 0.05).sum() == 75
    # Leave no run of 512 clean cycles for a lock
    assert np.max(np.diff(np.flatnonzero(first))) < 512


def test_trace_reads_locks_losses_and_closures():
    print("trace over a made-up lock, loss, search, two closures and a flag")
    harness = load_harness()
    fake = FakeHarness(LOCKED)
    fake.lock = True
    trace = harness.Trace(fake, until=lambda: fake.state == FAILED)
    steps = [(LOCKED, True, 7, 0)] * 3 + [
        (LOCKED, False, 7, -1), (SEARCHING, False, 9, 0), (WAITING, False, 8, 0),
        (WAITING, False, 8, 0), (SETTLING, False, 9, 0), (WAITING, False, 9, 0),
        (LOCKED, True, 9, 0)]
    for state, lock, band, running in steps:
        fake.step(state, lock, band, running)
        assert not trace()
    fake.step(FAILED, band=9, running=2)
    assert trace()
    assert trace.losses == [{"cycle": 4, "running": -1}, {"cycle": 11, "running": 2}]
    assert trace.closures == [{"cycle": 6, "band": 8}, {"cycle": 9, "band": 9}]
    assert trace.locks == [10] and trace.band_steps == 1


def test_trace_counts_a_closure_in_progress_and_refuses_an_unknown_state():
    print("trace started in a closed loop, then a sequencer state of X")
    harness = load_harness()
    fake = FakeHarness(WAITING)
    trace = harness.Trace(fake)
    fake.step(WAITING, lock=True)
    assert not trace()
    assert trace.closures == [{"cycle": 0, "band": 7}] and trace.locks == [1]
    fake.step(None)
    with pytest.raises(ValueError):
        trace()


def test_reset_check_sees_an_unreset_register(tmp_path):
    print("cold start with the band register left without reset")
    tool("iverilog")
    tool("patch")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "band_reset.patch"
    subprocess.run([tool("patch"), "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    results = logic.simulate(tmp_path / "run", PARAMS, testcase="cold_start_4000",
                             rtl=tmp_path / "rtl")
    assert results["unknown_outputs"] > 0
    assert any(example.startswith("band=") for example in results["unknown_examples"])


def test_short_settle_shows_in_the_counts(tmp_path):
    print("search from either rail with a 16-cycle first settle and the 4.2 kOhm vmid tie of the first loop")
    results = logic.simulate(tmp_path, {**PARAMS, "hold_tie_ohm": 4200.0}, testcase="search_after_rail",
                             parameters={"FIRST_SETTLE": 16})
    case = results["cases"]["search_after_rail"]
    assert not case["passed"]
    assert max(abs(case[rail]["worst_count_error"]) for rail in ("low", "high")) > 1.25


def test_simulation_that_cannot_build_fails(tmp_path):
    print("bench with no RTL to build")
    (tmp_path / "rtl").mkdir()
    with pytest.raises(RuntimeError):
        logic.simulate(tmp_path / "run", PARAMS, testcase="cold_start_4000", rtl=tmp_path / "rtl")


def test_cold_start_lock_time():
    print("cold start at 4.000 GHz through the model-bench entry point")
    lock_us = logic.cold_start_lock_time_us(PARAMS)
    assert 5.0 < lock_us < 20.0
    stopped = json.loads(json.dumps(PARAMS))
    stopped["bands"]["f_hz"] = (np.asarray(PARAMS["bands"]["f_hz"]) - 600e6).tolist()
    with pytest.raises(RuntimeError):
        logic.cold_start_lock_time_us(stopped)
