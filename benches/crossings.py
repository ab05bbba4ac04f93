#!/usr/bin/env python3
# Block benches at the corner crossings

import argparse
import hashlib
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
CROSSINGS = ("slow_cold", "fast_hot_low", "slow_passives_fast", "fast_passives_slow")

# Benches in run order, each with its key figures and its pass criteria (figure, "max" or "min", bound).
# The criteria are the project's own rows, the bench's own failure counts and the start-up
# loop gain of the oscillator's design (at least 3 at every corner and crossing).
BENCHES = {
    "bias_quick": {"figures": ["icp_ua", "ivco0_ua", "vmid_v", "startup_ns", "power_uw"],
                   "criteria": []},
    "pfd_quick": {"figures": ["late_errors", "reset_pulse_ps", "late_lag_min_ns", "late_lag_max_ns",
                              "late_lead_min_ns", "late_lead_max_ns"],
                  "criteria": [("late_errors", "max", 0)]},
    "charge_pump_quick": {"figures": ["icp_up_ua_v0p55", "icp_dn_ua_v0p55", "offset_ua_v0p55",
                                      "mismatch_pct_worst", "lock_offset_ns", "pump_failures"],
                          "criteria": [("pump_failures", "max", 0)]},
    "loop_filter_quick": {"figures": ["c_total_pf", "zero_khz", "pole2_mhz", "pole3_mhz"],
                          "criteria": []},
    "hold_quick": {"figures": ["hold_error_mv", "hold_settle_needed_cycles", "vmid_ref_v"],
                   "criteria": [("hold_error_mv", "max", 10)]},
    "output_buffer_quick": {"figures": ["freq_ghz", "duty_pct", "rise_ps", "fall_ps", "power_mw"],
                            "criteria": []},
    "tap_buffer_quick": {"figures": ["gain", "swing_diff_mv", "out_cm_v", "prescaler_ghz"],
                         "criteria": []},
    "prescaler_quick": {"figures": ["prescaler_div2_ok", "prescaler_div3_ok", "prescaler_div2_ma"],
                        "criteria": [("prescaler_div2_ok", "min", 1), ("prescaler_div3_ok", "min", 1)]},
    "mmd_quick": {"figures": ["mmd_count_errors", "mmd_delay_392_ps", "mmd_delay_408_ps"],
                  "criteria": [("mmd_count_errors", "max", 0)]},
    "vco_quick": {"figures": ["freq_ghz", "quadrature_error_deg", "loop_gain", "amplitude_v",
                              "startup_ns", "core_ma"],
                  "criteria": [("loop_gain", "min", 3), ("quadrature_error_deg", "max", 3)]},
}

# Figures that take the worst of several printed ones
WORST_OF = {"mismatch_pct_worst": ("mismatch_pct_v0p30", "mismatch_pct_v0p55", "mismatch_pct_v0p80")}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def say(text):
    print(f"crossings: {text}", flush=True)


def parse_figures(text):
    """Every 'name = number' line of a log, the last one of each name winning."""
    figures = {}
    for name, value in re.findall(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text, re.MULTILINE):
        figures[name] = float(value)
    return figures


def add_worst(figures):
    for name, parts in WORST_OF.items():
        values = [figures[part] for part in parts if part in figures]
        if len(values) == len(parts):
            figures[name] = max(values, key=abs)
    return figures


def parse_rows(text):
    """Row verdicts that signoff prints, as {row: met}."""
    rows = {}
    for line in text.splitlines():
        match = re.match(r"row (\w+), (met|missed)\b", line.strip())
        if match:
            rows[match.group(1)] = match.group(2) == "met"
    return rows


def judge(figures, criteria):
    """(met, notes) for the criteria; a missing figure is a miss and is named."""
    met = True
    notes = []
    for name, sense, bound in criteria:
        if name not in figures:
            met = False
            notes.append(f"{name} missing")
            continue
        value = figures[name]
        ok = value <= bound if sense == "max" else value >= bound
        met = met and ok
        notes.append(f"{name} {value:.4g} {'<=' if sense == 'max' else '>='} {bound}"
                     + ("" if ok else " MISSED"))
    return met, notes


def circuit_state():
    """Short hash of every circuit file, to tell which state of the circuits a run saw."""
    digest = hashlib.sha1()
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        digest.update(path.name.encode() + path.read_bytes())
    return digest.hexdigest()[:10]


def crossing_temps():
    """Temperature of each crossing, as its corner in the configuration gives it."""
    corners = tomllib.loads((ROOT / CONFIG).read_text()).get("corner", [])
    temps = {corner["name"]: corner["temp"] for corner in corners if "temp" in corner}
    missing = [name for name in CROSSINGS if name not in temps]
    if missing:
        raise ValueError(f"{CONFIG} gives no temperature for {' '.join(missing)}")
    return temps


def run_one(bench, crossing, out_root):
    folder = out_root / "runs" / f"{bench}-{crossing}"
    started = time.time()
    state = circuit_state()
    # Pin the crossing's own temperature, which a row's own temperature list would replace
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing,
               "--at", f"temp={crossing_temps()[crossing]}", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + "\n" + done.stderr
    logs = sorted((folder / "spec" / bench).glob(f"{crossing}*/*.log")) if folder.exists() else []
    figures = {}
    for log in logs:
        figures.update(parse_figures(log.read_text(errors="replace")))
    add_worst(figures)
    met, notes = judge(figures, BENCHES[bench]["criteria"])
    missing = [name for name in BENCHES[bench]["figures"] if name not in figures]
    rows = parse_rows(text)
    crashed = crashed_run(done.returncode, bool(figures), rows)
    incomplete = any(name not in figures for name, _, _ in BENCHES[bench]["criteria"])
    result = {"bench": bench, "crossing": crossing, "returncode": done.returncode,
              "crashed": crashed, "incomplete": incomplete, "seconds": round(time.time() - started, 1),
              "finished": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), "circuits": state,
              "figures": {name: figures.get(name) for name in BENCHES[bench]["figures"]},
              "missing": missing, "criteria_met": met and not crashed, "criteria": notes,
              "rows": rows,
              "tail": text.strip().splitlines()[-3:]}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.txt").write_text(text)
    (out_root / "results").mkdir(parents=True, exist_ok=True)
    (out_root / "results" / f"{bench}-{crossing}.json").write_text(json.dumps(result, indent=1))
    return result


def crashed_run(returncode, has_figures, rows):
    """signoff sim also exits 1 when a row is missed, which is a result and not a crash."""
    if not has_figures:
        return True
    return returncode != 0 and all(rows.values())


def verdict(result):
    if result["crashed"]:
        return "crashed"
    if result["incomplete"]:
        return "incomplete"
    rows_met = all(result["rows"].values())
    return "met" if result["criteria_met"] and rows_met else "missed"


def table(results):
    lines = ["| Bench | Crossing | Result | Rows and criteria | Key figures | Run |",
             "|---|---|---|---|---|---|"]
    order = {name: k for k, name in enumerate(BENCHES)}
    for result in sorted(results, key=lambda r: (order.get(r["bench"], 99),
                                                 CROSSINGS.index(r["crossing"]))):
        checks = [f"{name} {'met' if ok else 'missed'}" for name, ok in result["rows"].items()]
        checks += result["criteria"]
        shown = ", ".join(f"{name} {value:.4g}" for name, value in result["figures"].items()
                          if value is not None)
        if result["missing"]:
            shown += (", " if shown else "") + "missing: " + " ".join(result["missing"])
        lines.append(f"| {result['bench']} | {result['crossing']} | {verdict(result)} | "
                     f"{'; '.join(checks) or 'runs only'} | {shown} | "
                     f"{result['finished']}, {result['seconds']:.0f} s, circuits "
                     f"{result.get('circuits', 'not recorded')} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the corner crossings.")
    parser.add_argument("--benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--crossings", nargs="*", default=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table-only", action="store_true", help="rebuild the table from stored runs")
    args = parser.parse_args()
    unknown = [name for name in args.benches if name not in BENCHES]
    unknown += [name for name in args.crossings if name not in CROSSINGS]
    if unknown:
        sys.exit(f"crossings: unknown bench or crossing {' '.join(unknown)}")
    out_root = ROOT / args.out
    out_root.mkdir(parents=True, exist_ok=True)

    # Run every bench at every crossing
    cases = [] if args.table_only else [(bench, crossing) for bench in args.benches
                                         for crossing in args.crossings]
    say(f"{len(cases)} runs, {args.jobs} at a time, results in {args.out}")
    fresh = []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(run_one, bench, crossing, out_root) for bench, crossing in cases]
        for k, future in enumerate(futures, 1):
            result = future.result()
            fresh.append(result)
            say(f"[{k}/{len(cases)}] {result['bench']} at {result['crossing']}: {verdict(result)} "
                f"in {result['seconds']:.0f} s")

    # Gather this and earlier runs into one table
    results = [json.loads(path.read_text()) for path in sorted((out_root / "results").glob("*.json"))]
    for result in results:
        result["crashed"] = crashed_run(result["returncode"], any(
            value is not None for value in result["figures"].values()), result["rows"])
    (out_root / "table.md").write_text(table(results))
    say(f"table written to {args.out}/table.md ({len(results)} runs)")
    broken = [f"{r['bench']} at {r['crossing']} ({verdict(r)})" for r in fresh
              if r["crashed"] or r["incomplete"]]
    if broken:
        say("not run through: " + ", ".join(broken))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
