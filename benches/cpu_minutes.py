# CPU minutes of each bench run

import argparse
import csv
import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
POLL_S = 0.5
WRITE_EVERY = 60
REPORT_EVERY = 600

# CPU-minutes a run (architecture document, Verification); the quadrature figure is a sample
# The architecture document gives no budget for band_margin; 15 is set in the project, and its
# runs took 10.0 to 22.7 CPU-minutes a point in the two CI runs of 2026-12-26.
BUDGETS = {"loop": 30, "vco": 8, "model": 6, "quadrature": 1.5, "prescaler": 8, "logic": 1, "flow": 10,
           "band_margin": 15}
BLOCK_DECK_BUDGET = 2
FAULT_BUDGET = 15

# build/signoff/CONFIG/[faults/FAULT/run/]spec/BENCH/POINT
RUN = re.compile(r"(?:^|/)signoff/(?P<config>[^/]+)/(?:faults/(?P<fault>[^/]+)/run/)?spec/(?P<bench>[^/]+)/"
                 r"(?P<point>[^/]+)")


def run_folder(proc, pid):
    """The bench run a process works for: its SIGNOFF_DIR, else its working folder."""
    base = Path(proc) / str(pid)
    try:
        environ = (base / "environ").read_bytes().split(b"\0")
    except OSError:
        environ = []
    for entry in environ:
        if entry.startswith(b"SIGNOFF_DIR="):
            return entry.split(b"=", 1)[1].decode(errors="replace")
    try:
        return os.readlink(base / "cwd")
    except OSError:
        return None


def stat_ticks(text):
    """(start time, user plus system ticks) from the text of /proc/PID/stat."""
    # The command name sits in parentheses and may hold spaces, so split after its last ')'.
    close = text.rfind(")")
    if close < 0:
        raise ValueError("no command name in the stat line")
    fields = text[close + 2:].split()
    if len(fields) < 20:
        raise ValueError(f"only {len(fields)} fields after the command name")
    return int(fields[19]), int(fields[11]) + int(fields[12])


def sample(proc, seen):
    """Read every process once; seen maps (pid, start) to [run folder, ticks]."""
    for entry in os.listdir(proc):
        if not entry.isdigit():
            continue
        try:
            start, ticks = stat_ticks((Path(proc) / entry / "stat").read_text())
        except (OSError, ValueError):
            continue
        key = (int(entry), start)
        if key not in seen:
            folder = run_folder(proc, entry)
            if folder is None or not RUN.search(folder):
                seen[key] = None
                continue
            seen[key] = [folder, ticks]
        elif seen[key] is not None:
            seen[key][1] = max(seen[key][1], ticks)


def totals_by_run(seen):
    totals = defaultdict(int)
    for value in seen.values():
        if value is not None:
            totals[value[0]] += value[1]
    return totals


def progress(seen):
    """One line on the bench runs seen so far and their CPU minutes."""
    totals = totals_by_run(seen)
    return (f"cpu minutes: {len(totals)} bench runs started so far, "
            f"{sum(totals.values()) / TICK / 60:.1f} CPU-min in them")


def write(seen, path):
    totals = totals_by_run(seen)
    temporary = Path(f"{path}.part")
    with open(temporary, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "cpu_s"])
        for folder in sorted(totals):
            writer.writerow([folder, f"{totals[folder] / TICK:.2f}"])
    temporary.replace(path)


def watch(path, proc="/proc"):
    """Sample twice a second until SIGTERM or SIGINT, writing the totals now and then and at the end."""
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    signal.signal(signal.SIGINT, lambda *_: stopping.append(True))
    seen = {}
    polls = 0
    while not stopping:
        sample(proc, seen)
        polls += 1
        if polls % WRITE_EVERY == 0:
            write(seen, path)
        if polls % REPORT_EVERY == 0:
            print(progress(seen), flush=True)
        time.sleep(POLL_S)
    sample(proc, seen)
    write(seen, path)


def read_runs(path):
    """{(config, fault, bench, point): CPU seconds} from a file that watch wrote."""
    runs = defaultdict(float)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["run", "cpu_s"]:
        raise ValueError(f"{path} has no header row 'run,cpu_s'")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise ValueError(f"{path} line {number}: {len(row)} fields, expected 2")
        match = RUN.search(row[0])
        if not match:
            raise ValueError(f"{path} line {number}: {row[0]!r} is not a bench run folder")
        seconds = float(row[1])
        if not seconds >= 0:
            raise ValueError(f"{path} line {number}: CPU time {row[1]!r} is not a time")
        runs[(match["config"], match["fault"] or "", match["bench"], match["point"])] += seconds
    return dict(runs)


def budget(bench):
    return BUDGETS.get(bench, BLOCK_DECK_BUDGET)


def table(runs):
    """Lines of the table: every run, then each configuration's spec and fault totals."""
    lines = [f"{'configuration':<12} {'fault':<20} {'bench':<24} {'run':<28} {'CPU min':>8} {'budget':>7}"]
    for (config, fault, bench, point), seconds in sorted(runs.items()):
        limit = "" if fault else f"{budget(bench):g}"
        mark = " over" if not fault and seconds / 60 > budget(bench) else ""
        lines.append(f"{config:<12} {fault or '-':<20} {bench:<24} {point:<28} {seconds / 60:>8.1f} "
                     f"{limit:>7}{mark}")
    for config in sorted({key[0] for key in runs}):
        spec = sum(value for key, value in runs.items() if key[0] == config and not key[1])
        faults = sum(value for key, value in runs.items() if key[0] == config and key[1])
        lines.append(f"{config}: spec {spec / 60:.1f} CPU-min, faults {faults / 60:.1f} CPU-min "
                     f"(faults budget {FAULT_BUDGET} in all)")
    total = sum(runs.values())
    lines.append(f"all configurations: {total / 60:.1f} CPU-min, sampled twice a second, so up to half a "
                 "second of each process is not counted")
    return lines


def main():
    parser = argparse.ArgumentParser(description="CPU minutes of each bench run")
    parser.add_argument("mode", choices=["watch", "table"])
    parser.add_argument("file")
    args = parser.parse_args()
    if args.mode == "watch":
        watch(args.file)
        return
    try:
        runs = read_runs(args.file)
    except (OSError, ValueError) as failure:
        sys.exit(f"cpu minutes: {failure}")
    if not runs:
        sys.exit(f"cpu minutes: {args.file} holds no bench run")
    print("\n".join(table(runs)))


if __name__ == "__main__":
    main()
