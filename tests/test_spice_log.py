# ngspice log checks

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "spice_logs"


def lines(name):
    return (CASES / name).read_text().splitlines()


def test_singular_matrix_solved_by_stepping_passes():
    assert spice.log_failures(lines("singular_solved.log")) == []


def test_singular_matrix_left_unsolved_fails():
    bad = spice.log_failures(lines("singular_unsolved.log"))
    assert any("singular matrix" in line for line in bad)
    assert any("Transient op failed" in line for line in bad)


def test_singular_matrix_without_stepping_fails():
    bad = spice.log_failures(lines("singular_in_transient.log"))
    assert bad[0].startswith("Warning: singular matrix")
    assert len(bad) == 2


def test_time_reversal_is_not_a_failure():
    assert spice.log_failures(["ivlng: time reversal 1e-12", "Note: done"]) == []


def test_error_line_fails():
    assert spice.log_failures(["Error: unknown subckt: xtop"]) == ["Error: unknown subckt: xtop"]


def test_timed_run_counts_the_child_cpu_and_keeps_its_code(tmp_path):
    print("timing a child that spins for about 0.3 s of CPU")
    spin = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3:\n    pass\n"
    done, cpu = spice._run_timed([sys.executable, "-c", spin], tmp_path)
    assert done.returncode == 0
    assert 0.25 < cpu < 1.0


def test_timed_run_passes_a_failure_and_its_message(tmp_path):
    print("timing a child that fails")
    done, cpu = spice._run_timed([sys.executable, "-c", "import sys; sys.exit('broken deck')"], tmp_path)
    assert done.returncode == 1
    assert "broken deck" in done.stderr
    assert 0 <= cpu < 0.5
