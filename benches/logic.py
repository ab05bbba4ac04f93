#!/usr/bin/env python3
"""Logic bench: pll_ctrl in Icarus with its loops closed around the plant"""

import json
import os
import re
import sys
import tempfile
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "logic" / "cases.py"
PARAMS = ROOT / "tests" / "cases" / "logic_plant.json"
SOURCES = ["mash111", "registers", "band_search", "lock_detector", "sequencer", "pll_ctrl"]


def divider_word(f_hz, f_ref_hz):
    """NINT and FRAC for a VCO frequency."""
    ratio = f_hz / f_ref_hz
    nint = int(np.floor(ratio))
    frac = int(round((ratio - nint) * 2**24))
    if frac == 2**24:
        nint, frac = nint + 1, 0
    return nint, frac


def with_overlap(params, overlap_hz):
    """Copy of params with every band's span scaled about its middle point so that
    the smallest overlap of adjacent bands is overlap_hz."""
    table = np.asarray(params["bands"]["f_hz"], dtype=float)
    middle = table[:, 1:2]

    def smallest(scale):
        scaled = middle + scale * (table - middle)
        return float(np.min(scaled[:-1, -1] - scaled[1:, 0]))

    low, high = 0.1, 3.0
    if not smallest(low) < overlap_hz < smallest(high):
        raise ValueError(f"an overlap of {overlap_hz / 1e6:.1f} MHz cannot be reached by scaling")
    for _ in range(60):
        mid = (low + high) / 2
        low, high = (mid, high) if smallest(mid) < overlap_hz else (low, mid)
    result = json.loads(json.dumps(params))
    result["bands"]["f_hz"] = (middle + high * (table - middle)).tolist()
    return result


def shifted(params, shift_hz):
    """Copy of params with every band moved by shift_hz."""
    result = json.loads(json.dumps(params))
    result["bands"]["f_hz"] = (np.asarray(params["bands"]["f_hz"]) + shift_hz).tolist()
    return result


def say(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def case_names():
    """Names of the cocotb cases, in file order."""
    text = CASES.read_text()
    names = re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)\(", text)
    if not names:
        raise RuntimeError(f"no cases found in {CASES}")
    return names


def follow(results_file, finished):
    """Report each case as the simulator records it."""
    reported = set()
    while True:
        stop = finished.wait(2.0)
        try:
            cases = json.loads(results_file.read_text())["cases"]
        except (OSError, ValueError, KeyError):
            cases = {}
        for name, case in cases.items():
            if name not in reported:
                reported.add(name)
                say(f"case {name} done: {'pass' if case.get('passed') else 'FAIL'}")
        if stop:
            return


def simulate(folder, params, testcase=None, extra_env=None, rtl=ROOT / "rtl", parameters=None):
    """Build pll_ctrl and run the cases; returns the results dictionary."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / "params.json"
    params_file.write_text(json.dumps(params))
    results_file = folder / "results.json"
    if results_file.exists():
        results_file.unlink()

    # The simulator takes its module path from sys.path; lend it the case folder for this run
    saved_path = list(sys.path)
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    try:
        runner = get_runner("icarus")
        say("building pll_ctrl with Icarus")
        runner.build(sources=[Path(rtl) / f"{name}.sv" for name in SOURCES],
                     hdl_toplevel="pll_ctrl", parameters=parameters or {},
                     build_dir=folder / "sim_build", timescale=("1ns", "1ps"),
                     build_args=["-g2012"], log_file=folder / "build.log", always=True)
        env = {"LOGIC_PARAMS": str(params_file), "LOGIC_RESULTS": str(results_file)}
        env.update(extra_env or {})
        say(f"running {testcase or 'every case'}")
        finished = threading.Event()
        reporter = threading.Thread(target=follow, args=(results_file, finished), daemon=True)
        reporter.start()
        try:
            runner.test(test_module="cases", hdl_toplevel="pll_ctrl", testcase=testcase,
                        build_dir=folder / "sim_build", test_dir=folder, extra_env=env, seed=1,
                        results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
        finally:
            finished.set()
            reporter.join()
    except SystemExit as stop:
        # The runner exits when the simulator dies; report that as a failed run
        raise RuntimeError(f"the simulator stopped ({stop}); see {folder / 'sim.log'}") from None
    finally:
        sys.path[:] = saved_path
    if not results_file.exists():
        raise RuntimeError(f"the simulation wrote no results (see {folder / 'sim.log'})")
    return json.loads(results_file.read_text())


def cold_start_lock_time_us(params):
    """Time from en to lock in a cold start at the params' word, start-up time added."""
    f_hz = (params["nint"] + params["frac"] / 2**24) * params["f_ref_hz"]
    with tempfile.TemporaryDirectory(prefix="logic_cold_") as folder:
        lock_file = Path(folder) / "lock_us.txt"
        results = simulate(folder, params, testcase="cold_start_4000",
                           extra_env={"LOGIC_TARGET_HZ": repr(f_hz),
                                      "LOGIC_LOCK_TIME": str(lock_file)})
        if not lock_file.exists():
            case = results["cases"].get("cold_start_4000")
            raise RuntimeError(f"the cold start did not lock: {case}")
        lock_us = float(lock_file.read_text())
    return lock_us + params["startup_s"] * 1e6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    params = json.loads(PARAMS.read_text())
    names = case_names()
    try:
        results = simulate(folder, params)
    except Exception as error:  # noqa: BLE001
        sys.exit(f"logic bench: the simulation could not run: {error}")

    try:
        failures, cases, unknown = summary(results, names)
    except ValueError as error:
        sys.exit(f"logic bench: {error}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    if cases < len(names):
        sys.exit("logic bench: some cases gave no result")


def summary(results, names):
    """Failures, cases run and unknown outputs; a case without a result is a failure."""
    if not isinstance(results.get("unknown_outputs"), int):
        raise ValueError("the reset check reported nothing")
    failures = 0
    cases = 0
    for name in names:
        case = results.get("cases", {}).get(name)
        if case is None or "passed" not in case:
            say(f"{name}: no result")
            failures += 1
            continue
        cases += 1
        details = {key: value for key, value in case.items() if key != "passed"}
        say(f"{name}: {'pass' if case['passed'] else 'FAIL'} {details}")
        failures += not case["passed"]
    for example in results.get("unknown_examples", []):
        say(f"unknown output: {example}")
    return failures, cases, results["unknown_outputs"]


if __name__ == "__main__":
    main()
