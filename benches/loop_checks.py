# Lock criteria of the loop bench

import numpy as np

ICP = 400e-6
F_REF = 150e6

# settling run, judged over its last microsecond
WINDOW = 1e-6
DRIFT_RATE = 25e-12 / 1e-6
SWING_MAX = 1.0e-9
LAG_LOW = 0.0
LAG_HIGH = 2.0e-9
FREQ_TOL = 1e6

# ten-cycle run
SLOPE_LOW = 0.5
SLOPE_HIGH = 2.0
SPREAD_MIN = 100e-12
MODULUS_BASE = 16

# late flag in the ten-cycle run
# pfd_late_both_ways holds late low below 1.5 ns and high beyond 2.2 ns of lag either way.
LATE_CLEAR = 1.5e-9
LATE_SET = 2.2e-9
# The sample clocks fire 2.42, 2.83 and 3.14 ns after their edge at fast, typical and slow, and
# the flip-flop and OR gate add up to about 0.5 ns (the sampler alone with a 2 GHz clock, and late
# 3.21 ns after the divider edge in the ten-cycle run at typical). late is read 4.3 ns after the
# later edge of the cycle, which must come before the next cycle's first sample clock.
LATE_READ = 4.3e-9
FIRST_SAMPLE = 2.4e-9
SHORTEST_CYCLE = 23 / 4.08e9
LEVEL_LOW = 0.3
LEVEL_HIGH = 0.7


def _edges(name, edges, least=1):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise ValueError(f"{name}: need at least {least} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: edge times must be finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edge times must increase")
    return edges


def pair_lags(ref_edges, div_edges, period=1 / F_REF):
    """Divider lag behind each reference edge, from the nearest divider edge."""
    ref = _edges("reference", ref_edges)
    div = _edges("divider", div_edges)
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")

    # nearest divider edge, kept only within half a period
    index = np.searchsorted(div, ref)
    before = div[np.clip(index - 1, 0, div.size - 1)]
    after = div[np.clip(index, 0, div.size - 1)]
    nearest = np.where(np.abs(after - ref) < np.abs(before - ref), after, before)
    lags = nearest - ref
    keep = np.abs(lags) < period / 2
    if not np.any(keep):
        raise ValueError("no divider edge lies within half a period of a reference edge")
    return ref[keep], lags[keep]


def settled_phase(times, lags, stop, window=WINDOW):
    """The lag holds still on the UP side over the last window.

    The drift is the step between the means of the window's two halves, held to DRIFT_RATE.
    """
    times = np.asarray(times, dtype=float)
    lags = np.asarray(lags, dtype=float)
    if times.shape != lags.shape or times.ndim != 1:
        raise ValueError("times and lags must be 1-D arrays of the same length")
    middle = stop - window / 2
    first = lags[(times >= stop - window) & (times < middle)]
    second = lags[(times >= middle) & (times <= stop)]
    need = int(0.9 * window / 2 * F_REF)
    if first.size < need or second.size < need:
        raise ValueError(f"too few paired cycles to judge the phase "
                         f"({first.size} and {second.size} in the two halves, need {need})")

    last = np.concatenate((first, second))
    mean = np.mean(last)
    drift = abs(np.mean(second) - np.mean(first))
    swing = np.max(np.abs(last - mean))
    return bool(LAG_LOW <= mean <= LAG_HIGH and drift <= DRIFT_RATE * window / 2 and swing <= SWING_MAX)


def settled_in_time(settle, stop, window=WINDOW):
    """The lag settled a whole judging window before the run stopped."""
    if not np.isfinite(settle) or not np.isfinite(stop) or window <= 0:
        raise ValueError(f"settling time {settle} or stop {stop} is not a usable number")
    return bool(settle + window <= stop)


def cycles_complete(times, stop, window=WINDOW):
    """Every reference cycle of the last window found its divider edge."""
    times = np.asarray(times, dtype=float)
    found = np.count_nonzero((times >= stop - window) & (times <= stop))
    expected = int(window * F_REF)
    return found >= expected - 1


def settled_frequency(frequency, target, tolerance=FREQ_TOL):
    if not np.isfinite(frequency) or not np.isfinite(target) or target <= 0:
        raise ValueError(f"frequency {frequency} or target {target} is not a usable number")
    return bool(abs(frequency - target) <= tolerance)


def cycle_counts(vco_edges, div_edges, words):
    """Pass or fail for each division cycle: VCO periods equal 16 + P.

    The divider delay can put its edges next to a VCO edge, where a few picoseconds of
    drift would move a count between neighbouring cycles. Every boundary is therefore
    moved by the same amount to halfway between VCO edges before counting.
    """
    vco = _edges("VCO", vco_edges, 2)
    div = _edges("divider", div_edges, 2)
    words = np.asarray(words)
    if words.ndim != 1 or words.size != div.size - 1:
        raise ValueError(f"need one word for each of the {div.size - 1} cycles, got {words.size}")
    if np.any((words < 0) | (words > 15)):
        raise ValueError("a divider word lies outside 0 to 15")
    index = np.searchsorted(vco, div, side="right") - 1
    if index[0] < 1 or index[-1] + 2 > vco.size:
        raise ValueError("VCO edges do not cover the divider cycles")

    # common phase of the divider edges within their VCO periods
    period = vco[index + 1] - vco[index]
    angle = 2 * np.pi * (div - vco[index]) / period
    mean = (np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi)) % 1.0
    bounds = div - (mean - 0.5) * period

    counts = np.diff(np.searchsorted(vco, bounds, side="left"))
    return [bool(count == MODULUS_BASE + word) for count, word in zip(counts, words)], counts


def pump_slope(lags, charges):
    """Least-squares slope of the cycle charge against the divider lag, in amperes."""
    lags = np.asarray(lags, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if lags.shape != charges.shape or lags.ndim != 1 or lags.size < 3:
        raise ValueError("need at least 3 cycles of lag and charge")
    if not np.all(np.isfinite(lags)) or not np.all(np.isfinite(charges)):
        raise ValueError("lag or charge holds nan or inf")
    if np.ptp(lags) < SPREAD_MIN:
        raise ValueError(f"lags spread over only {np.ptp(lags) * 1e12:.0f} ps, "
                         f"need {SPREAD_MIN * 1e12:.0f} ps")
    return float(np.polyfit(lags, charges, 1)[0])


def pump_correct(slope, icp=ICP):
    """A later divider must add charge, at a rate within a factor of two of Icp."""
    if not np.isfinite(slope) or icp <= 0:
        raise ValueError(f"slope {slope} or Icp {icp} is not a usable number")
    return bool(SLOPE_LOW * icp <= slope <= SLOPE_HIGH * icp)


def late_read_times(ref_times, lags, period=1 / F_REF):
    """Where late holds the verdict of each cycle, LATE_READ after its later edge."""
    ref = np.asarray(ref_times, dtype=float)
    lags = np.asarray(lags, dtype=float)
    if ref.ndim != 1 or ref.shape != lags.shape or ref.size == 0:
        raise ValueError("need reference times and lags of the same length")
    if not np.all(np.isfinite(ref)) or not np.all(np.isfinite(lags)):
        raise ValueError("reference times or lags hold nan or inf")
    read = ref + np.maximum(lags, 0.0) + LATE_READ

    # the next cycle's first sample must not come before the read
    next_edge = np.minimum(ref + period, ref + lags + SHORTEST_CYCLE)
    if np.any(read >= next_edge + FIRST_SAMPLE):
        raise ValueError("a lag is too large to read late before the next cycle's sample")
    return read


def late_expected(lag):
    """True where late must be set, False where it must be clear, None between."""
    if not np.isfinite(lag):
        raise ValueError(f"lag {lag} is not a usable number")
    if abs(lag) < LATE_CLEAR:
        return False
    if abs(lag) > LATE_SET:
        return True
    return None


def late_verdicts(lags, levels, vdd):
    """Pass or fail of late in each cycle against its lag, None for a lag not judged.

    A level between the logic thresholds fails.
    """
    lags = np.asarray(lags, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if lags.ndim != 1 or lags.shape != levels.shape or lags.size == 0:
        raise ValueError("need one late level for each lag")
    if not np.all(np.isfinite(levels)) or not np.isfinite(vdd) or vdd <= 0:
        raise ValueError("late levels or vdd hold an unusable number")
    verdicts = []
    for lag, level in zip(lags, levels):
        expected = late_expected(lag)
        if expected is None:
            verdicts.append(None)
        elif expected:
            verdicts.append(bool(level > LEVEL_HIGH * vdd))
        else:
            verdicts.append(bool(level < LEVEL_LOW * vdd))
    return verdicts


def lock_faults(results):
    results = list(results)
    if not results:
        raise ValueError("no criteria were judged")
    if any(not isinstance(result, (bool, np.bool_)) for result in results):
        raise ValueError("every criterion must be a pass or a fail")
    return sum(1 for result in results if not result)
