# Division cycles against their words

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

FIN = 4.6e9
PERIOD = 1 / FIN
WORDS = [15, 7, 8, 14, 15, 7]
STEP = 2e-12


def chain(words, lengths=None, change=150e-12, stop_extra=3e-9, after=8):
    """div pulses at cycle starts and p0 to p3 that take the next word shortly after each edge.

    The word present at an edge sets the length of the cycle that it opens."""
    lengths = [16 + word for word in words] if lengths is None else lengths
    edges = 1e-9 + PERIOD * np.concatenate(([0], np.cumsum(lengths)))
    t = np.arange(0, edges[-1] + stop_extra, STEP)
    div = np.zeros_like(t)
    for edge in edges:
        div[(t >= edge) & (t < edge + 8 * PERIOD)] = 1.2
    present = np.full(t.size, words[0])
    for k, edge in enumerate(edges[:-1]):
        present[t >= edge + change] = words[k + 1] if k + 1 < len(words) else after
    bits = [1.2 * ((present >> weight) & 1).astype(float) for weight in range(4)]
    return t, div, bits, edges


def read(t, div, bits, start=0.5e-9, count=len(WORDS), period=PERIOD):
    ratios = measure.division_ratios(t, div, 0.6, period, start, count)
    edges = measure.crossings(t, div, 0.6, "rise")
    edges = edges[edges >= start][:len(ratios)]
    return ratios, measure.words_at(t, bits, 0.24, 0.96, edges), edges


def test_known_chain_counts_right():
    print("six cycles of 15, 7, 8, 14, 15, 7 read back with their words")
    t, div, bits, _ = chain(WORDS)
    ratios, words, _ = read(t, div, bits)
    print(f"words {words.tolist()}, lengths {np.round(ratios, 3).tolist()}")
    assert words.tolist() == WORDS
    assert ratios == pytest.approx([16 + word for word in WORDS], abs=0.01)
    assert measure.count_errors(ratios, words, 16) == 0


def test_one_long_cycle_is_one_error_in_either_place():
    for place in (0, len(WORDS) - 1):
        print(f"cycle {place} one input period long")
        lengths = [16 + word for word in WORDS]
        lengths[place] += 1
        t, div, bits, _ = chain(WORDS, lengths)
        ratios, words, _ = read(t, div, bits)
        assert measure.count_errors(ratios, words, 16) == 1


def test_wrong_period_fails_every_cycle():
    print("the same chain judged against half and twice the input frequency")
    t, div, bits, _ = chain(WORDS)
    for period in (PERIOD / 2, 2 * PERIOD):
        ratios, words, _ = read(t, div, bits, period=period)
        assert measure.count_errors(ratios, words, 16) == len(WORDS)


def test_words_read_at_the_closing_edge_fail():
    print("each cycle judged by the word of the edge that ends it")
    t, div, bits, _ = chain(WORDS)
    ratios, _, edges = read(t, div, bits)
    closing = measure.crossings(t, div, 0.6, "rise")
    closing = closing[closing > edges[0]][:len(ratios)]
    words = measure.words_at(t, bits, 0.24, 0.96, closing)
    assert measure.count_errors(ratios, words, 16) == len(WORDS)


def test_words_read_at_the_falling_edge_fail():
    print("each cycle judged by the word after div falls")
    t, div, bits, _ = chain(WORDS)
    ratios, _, _ = read(t, div, bits)
    falls = measure.crossings(t, div, 0.6, "fall")
    falls = falls[falls >= 0.5e-9][:len(ratios)]
    words = measure.words_at(t, bits, 0.24, 0.96, falls)
    assert measure.count_errors(ratios, words, 16) > 0


def test_word_moving_at_the_edge_is_refused():
    print("a word that changes at the very edge it is read on")
    t, div, bits, _ = chain(WORDS, change=0.0)
    with pytest.raises(ValueError, match="between levels"):
        read(t, div, bits)


def test_garbled_inputs_are_refused():
    print("nan in a bit, a read past the trace, no bits, bad levels, mismatched or nan lengths")
    t, div, bits, edges = chain(WORDS)
    broken = [bit.copy() for bit in bits]
    broken[2][100] = np.nan
    with pytest.raises(ValueError, match="nan"):
        measure.words_at(t, broken, 0.24, 0.96, edges[:2])
    with pytest.raises(ValueError, match="outside"):
        measure.words_at(t, bits, 0.24, 0.96, [t[-1] + 1e-9])
    with pytest.raises(ValueError):
        measure.words_at(t, [], 0.24, 0.96, edges[:2])
    with pytest.raises(ValueError):
        measure.words_at(t, bits, 0.96, 0.24, edges[:2])
    with pytest.raises(ValueError):
        measure.count_errors([31.0, 23.0], [15], 16)
    with pytest.raises(ValueError):
        measure.count_errors([31.0, np.nan], [15, 7], 16)
