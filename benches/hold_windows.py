# Hold error at the band count windows

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_wrdata  # noqa: E402

LIMIT_MV = 10.0
PLAN = ("hold_settle_cycles", "hold_windows", "hold_gap_cycles", "hold_count_cycles", "hold_tref_ns")
TRACES = ("vclo", "vchi", "vmidref", "vmidlo", "vmidhi")


def read_plan(text):
    plan = {}
    for name in PLAN:
        found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not found:
            raise ValueError(f"the deck log holds no value for {name}")
        plan[name] = float(found[-1])
    if plan["hold_windows"] < 1 or plan["hold_tref_ns"] <= 0 or plan["hold_count_cycles"] <= 0:
        raise ValueError(f"the window plan makes no sense: {plan}")
    return plan


def window_openings(settle, windows, gap, count, tref):
    """Opening time of each count window, hold asserted at time zero."""
    return np.array([(settle + k * (count + gap)) * tref for k in range(int(windows))])


def errors_at(t, v, reference, times):
    """v minus reference in mV at each time, interpolated."""
    t = np.asarray(t, dtype=float)
    if len(times) and (min(times) < t[0] or max(times) > t[-1]):
        raise ValueError(f"a window at {max(times):g} s lies outside the run (0 to {t[-1]:g} s)")
    error = np.asarray(v, dtype=float) - np.asarray(reference, dtype=float)
    return 1e3 * np.interp(times, t, error)


def settle_time(t, v, reference, stop, limit_mv=LIMIT_MV):
    """Last time before stop at which |v - reference| exceeds the limit; zero if it never does."""
    t = np.asarray(t, dtype=float)
    if stop > t[-1]:
        raise ValueError(f"the settling region ends at {stop:g} s, after the run ({t[-1]:g} s)")
    error = 1e3 * np.abs(np.asarray(v, dtype=float) - np.asarray(reference, dtype=float))
    inside = t < stop
    outside = np.nonzero(inside & (error > limit_mv))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size or not inside[last + 1]:
        return stop

    # interpolate the crossing back into the limit
    e0, e1 = error[last], error[last + 1]
    return t[last] + (t[last + 1] - t[last]) * (e0 - limit_mv) / (e0 - e1)


def figures(data, plan):
    tref = plan["hold_tref_ns"] * 1e-9
    openings = window_openings(plan["hold_settle_cycles"], plan["hold_windows"],
                               plan["hold_gap_cycles"], plan["hold_count_cycles"], tref)
    first_close = openings[0] + plan["hold_count_cycles"] * tref
    t = data["time"]
    result = {}
    worst_first = worst_later = settle = load = 0.0
    for rail, trace, vmid in (("lo", "vclo", "vmidlo"), ("hi", "vchi", "vmidhi")):
        errors = errors_at(t, data[trace], data["vmidref"], openings)
        result[f"hold_error_{rail}_first_mv"] = errors[0]
        worst_first = max(worst_first, abs(errors[0]))
        if errors.size > 1:
            worst_later = max(worst_later, np.max(np.abs(errors[1:])))
        settle = max(settle, settle_time(t, data[trace], data["vmidref"], first_close) / tref)
        load = max(load, 1e3 * np.max(np.abs(data[vmid] - data["vmidref"])))
    result["hold_error_first_mv"] = worst_first
    result["hold_error_later_mv"] = worst_later
    result["hold_error_mv"] = max(worst_first, worst_later)
    result["hold_settle_needed_cycles"] = settle
    result["vmid_load_shift_mv"] = load
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"hold_windows: reading {folder}/run.log and hold_wave.txt", file=sys.stderr)
    log = folder / "run.log"
    if not log.is_file():
        sys.exit(f"hold_windows: {log} is missing")
    plan = read_plan(log.read_text(errors="replace"))
    data = read_wrdata(str(folder / "hold_wave.txt"), TRACES)
    for name, value in figures(data, plan).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as problem:
        sys.exit(f"hold_windows: {problem}")
