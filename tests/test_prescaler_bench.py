# Prescaler range measurement

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import prescaler  # noqa: E402

FIN = 5e9
PERIOD = 1 / FIN


def square(edges, stop, width=40e-12, step=1e-12):
    """A 0 to 1 V trace that rises at each edge and stays high for width."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = 1.0
    return t, v


def test_division_by_two_and_three_read_in_input_periods():
    edges = [k * 2 * PERIOD + 10e-12 for k in range(12)]
    t, v = square(edges, 12 * 2 * PERIOD)
    ratios = measure.division_ratios(t, v, 0.5, PERIOD, 0.0, 8)
    assert ratios == pytest.approx([2.0] * 8, abs=0.01)
    assert measure.divides_by(ratios, 2, 8)
    assert not measure.divides_by(ratios, 3, 8)

    edges = [k * 3 * PERIOD + 10e-12 for k in range(12)]
    t, v = square(edges, 12 * 3 * PERIOD)
    ratios = measure.division_ratios(t, v, 0.5, PERIOD, 0.0, 8)
    assert measure.divides_by(ratios, 3, 8)
    assert not measure.divides_by(ratios, 2, 8)


def test_a_miscount_fails_and_pattern_delay_passes():
    lengths = [3, 3, 2, 3, 3, 3, 3, 3, 3]
    edges = np.cumsum([0] + lengths) * PERIOD + 10e-12
    t, v = square(edges, edges[-1] + PERIOD)
    assert not measure.divides_by(measure.division_ratios(t, v, 0.5, PERIOD, 0.0, 8), 3, 8)

    # edges alternately 20 ps early and late, a tenth of an input period
    edges = np.array([k * 3 * PERIOD + 30e-12 + (20e-12 if k % 2 else -20e-12) for k in range(10)])
    t, v = square(edges, edges[-1] + PERIOD)
    ratios = measure.division_ratios(t, v, 0.5, PERIOD, 0.0, 8)
    assert measure.divides_by(ratios, 3, 8, prescaler.TOLERANCE)
    assert not measure.divides_by(ratios, 3, 8, 0.05)


def test_a_stalled_output_gives_too_few_periods():
    edges = [k * 2 * PERIOD + 10e-12 for k in range(4)]
    t, v = square(edges, 20 * 2 * PERIOD)
    ratios = measure.division_ratios(t, v, 0.5, PERIOD, 0.0, 8)
    assert len(ratios) == 3
    assert not measure.divides_by(ratios, 2, 8)


def test_edges_before_the_start_are_ignored():
    edges = [10e-12, 50e-12] + [1e-9 + k * 2 * PERIOD for k in range(10)]
    t, v = square(edges, 1e-9 + 10 * 2 * PERIOD)
    ratios = measure.division_ratios(t, v, 0.5, PERIOD, 0.9e-9, 8)
    assert measure.divides_by(ratios, 2, 8)


def test_bad_arguments_fail():
    t, v = square([0.0], 1e-9)
    with pytest.raises(ValueError):
        measure.division_ratios(t, v, 0.5, 0.0, 0.0, 8)
    with pytest.raises(ValueError):
        measure.division_ratios(t, v, 0.5, PERIOD, 0.0, 0)


def test_judge_reads_a_written_trace(tmp_path):
    mhz = 5000
    edges = [k * 2 * PERIOD + 10e-12 for k in range(prescaler.P0_RISE // 2)]
    edges += [prescaler.P0_RISE * PERIOD + k * 3 * PERIOD + 10e-12 for k in range(14)]
    t, v = square(edges, prescaler.STOP * PERIOD, step=2e-12)
    path = tmp_path / "step.txt"
    np.savetxt(path, np.column_stack([t, v, t, np.full_like(t, -3e-3)]))
    ok, by2, by3 = prescaler.judge(path, 0.5, mhz)
    assert ok
    assert by2 == pytest.approx([2.0] * 8, abs=0.02)
    assert by3 == pytest.approx([3.0] * 8, abs=0.02)


def test_judge_refuses_a_garbled_trace(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("0 0.1 0 nan?\n")
    with pytest.raises(ValueError):
        prescaler.judge(path, 0.5, 5000)
    with pytest.raises(ValueError):
        prescaler.judge(tmp_path / "missing.txt", 0.5, 5000)
