# CPU minutes of each bench run

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpu_minutes  # noqa: E402

TICK = cpu_minutes.TICK
LOOP = "/work/project/build/signoff/ostiq/spec/loop/typical"
FAULT = "/work/project/build/signoff/ostiq/faults/r1_short/run/spec/model/slow"


def stat_line(pid, name, start, user, system):
    # fields 3 to 22 of /proc/PID/stat, state first
    fields = ["S", "1", str(pid), str(pid), "0", "-1", "4194304", "0", "0", "0", "0",
              str(user), str(system), "0", "0", "20", "0", "1", "0", str(start), "1000", "10"]
    return f"{pid} ({name}) " + " ".join(fields) + "\n"


def fake_process(proc, pid, name, start, user, system, folder=None, signoff_dir=None):
    base = proc / str(pid)
    base.mkdir(parents=True, exist_ok=True)
    (base / "stat").write_text(stat_line(pid, name, start, user, system))
    environ = [b"PATH=/usr/bin"] + ([f"SIGNOFF_DIR={signoff_dir}".encode()] if signoff_dir else [])
    (base / "environ").write_bytes(b"\0".join(environ) + b"\0")
    if (base / "cwd").is_symlink():
        (base / "cwd").unlink()
    os.symlink(folder or "/", base / "cwd")


def test_stat_ticks_reads_start_and_user_plus_system():
    assert cpu_minutes.stat_ticks(stat_line(42, "ng spice (x)", 999, 150, 50)) == (999, 200)


def test_stat_ticks_keeps_user_and_system_apart_from_other_fields():
    start, ticks = cpu_minutes.stat_ticks(stat_line(42, "python3", 7, 3, 300))
    assert (start, ticks) == (7, 303)


@pytest.mark.parametrize("text", ["", "42 ngspice S 1 2 3", "42 (ngspice) S 1 2 3"])
def test_stat_ticks_refuses_a_garbled_line(text):
    with pytest.raises(ValueError):
        cpu_minutes.stat_ticks(text)


def test_sample_keeps_the_last_ticks_of_each_bench_process(tmp_path):
    proc = tmp_path / "proc"
    fake_process(proc, 10, "ngspice", 100, 60 * TICK, 0, folder=LOOP)
    fake_process(proc, 11, "python3", 101, 5 * TICK, 5 * TICK, signoff_dir=FAULT)
    fake_process(proc, 12, "bash", 102, 999 * TICK, 0, folder="/root")
    seen = {}
    cpu_minutes.sample(proc, seen)
    fake_process(proc, 10, "ngspice", 100, 90 * TICK, 30 * TICK, folder=LOOP)
    cpu_minutes.sample(proc, seen)
    assert seen[(10, 100)] == [LOOP, 120 * TICK]
    assert seen[(11, 101)] == [FAULT, 10 * TICK]
    assert seen[(12, 102)] is None


def test_sample_takes_signoff_dir_before_the_working_folder(tmp_path):
    proc = tmp_path / "proc"
    fake_process(proc, 20, "ngspice", 5, TICK, 0, folder="/work/project", signoff_dir=LOOP)
    seen = {}
    cpu_minutes.sample(proc, seen)
    assert seen[(20, 5)][0] == LOOP


def test_sample_counts_a_reused_pid_as_a_new_process(tmp_path):
    proc = tmp_path / "proc"
    fake_process(proc, 30, "ngspice", 1, 40 * TICK, 0, folder=LOOP)
    seen = {}
    cpu_minutes.sample(proc, seen)
    fake_process(proc, 30, "ngspice", 2, 20 * TICK, 0, folder=LOOP)
    cpu_minutes.sample(proc, seen)
    cpu_minutes.write(seen, tmp_path / "cpu.csv")
    runs = cpu_minutes.read_runs(tmp_path / "cpu.csv")
    assert runs[("ostiq", "", "loop", "typical")] == pytest.approx(60.0)


def test_written_totals_read_back_by_run(tmp_path):
    seen = {(1, 1): [LOOP, 600 * TICK], (2, 1): [LOOP, 300 * TICK], (3, 1): [FAULT, 120 * TICK],
            (4, 1): None}
    cpu_minutes.write(seen, tmp_path / "cpu.csv")
    runs = cpu_minutes.read_runs(tmp_path / "cpu.csv")
    assert runs == {("ostiq", "", "loop", "typical"): pytest.approx(900.0),
                    ("ostiq", "r1_short", "model", "slow"): pytest.approx(120.0)}


@pytest.mark.parametrize("text", ["", "folder,seconds\n", f"run,cpu_s\n{LOOP}\n",
                                  "run,cpu_s\n/tmp/elsewhere,3\n", f"run,cpu_s\n{LOOP},-1\n",
                                  f"run,cpu_s\n{LOOP},nan\n", f"run,cpu_s\n{LOOP},three\n"])
def test_read_runs_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "cpu.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        cpu_minutes.read_runs(path)


def test_read_runs_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        cpu_minutes.read_runs(tmp_path / "none.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_table_marks_only_the_run_over_its_budget(order):
    runs = dict(list({("ostiq", "", "loop", "slow"): 31 * 60.0,
                      ("ostiq", "", "loop", "typical"): 29 * 60.0}.items())[::order])
    lines = cpu_minutes.table(runs)
    slow = next(line for line in lines if " slow " in line)
    typical = next(line for line in lines if " typical " in line)
    assert slow.endswith("over") and "31.0" in slow
    assert not typical.endswith("over") and "29.0" in typical
    assert "ostiq: spec 60.0 CPU-min, faults 0.0 CPU-min" in "\n".join(lines)


def test_table_gives_block_decks_their_budget_and_faults_none():
    lines = cpu_minutes.table({("ostiq", "", "pfd_quick", "slow"): 150.0,
                               ("ostiq", "r1_short", "model", "slow"): 3000.0})
    deck = next(line for line in lines if "pfd_quick" in line)
    fault = next(line for line in lines if "r1_short" in line)
    assert deck.endswith("over") and " 2 " in deck
    assert not fault.endswith("over")
    assert "faults 50.0 CPU-min" in lines[-2]


def test_progress_counts_runs_and_their_minutes():
    tick = cpu_minutes.TICK
    seen = {(1, 10): ["a/signoff/ostiq/spec/loop/typical", 90 * tick],
            (2, 11): ["a/signoff/ostiq/spec/loop/typical", 30 * tick],
            (3, 12): ["a/signoff/ostiq/spec/vco/slow", 60 * tick],
            (4, 13): None}
    line = cpu_minutes.progress(seen)
    print(line)
    assert line == "cpu minutes: 2 bench runs started so far, 3.0 CPU-min in them"
    assert cpu_minutes.progress({}) == "cpu minutes: 0 bench runs started so far, 0.0 CPU-min in them"
