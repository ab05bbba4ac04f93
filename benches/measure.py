# Waveform measurements

import os

import numpy as np


def _window(t, start, stop):
    lo = t[0] if start is None else start
    hi = t[-1] if stop is None else stop
    if hi <= lo:
        raise ValueError(f"empty window: start {lo:g} s is not before stop {hi:g} s")
    return lo, hi


def _as_trace(t, v, what="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"time and {what} must be 1-D arrays of the same length "
                         f"(got {t.shape} and {v.shape})")
    if t.size < 2:
        raise ValueError(f"need at least 2 samples, got {t.size}")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, v


def read_wrdata(path, names):
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file (did the simulation run?)")

    # parse every row, naming the first bad token
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            tokens = line.split()
            if not tokens:
                continue
            if len(tokens) != 2 * len(names):
                raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected "
                                 f"{2 * len(names)} for {len(names)} vectors")
            try:
                rows.append([float(token) for token in tokens])
            except ValueError:
                bad = next(token for token in tokens if not _is_number(token))
                raise ValueError(f"{path}:{number}: non-numeric token {bad!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: contains nan or inf")
    result = {"time": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    return result


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _as_trace(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    # interpolate between the two samples
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _edges_in(t, v, level, start, stop, edge="rise"):
    lo, hi = _window(t, start, stop)
    edges = crossings(t, v, level, edge)
    return edges[(edges >= lo) & (edges <= hi)]


def frequency(t, v, level, start=None, stop=None):
    edges = _edges_in(t, v, level, start, stop)
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising crossings of {level:g} in the window, need 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_lag_deg(t, a, b, level_a, level_b, start=None, stop=None):
    t, a = _as_trace(t, a, "a")
    t, b = _as_trace(t, b, "b")
    edges_a = _edges_in(t, a, level_a, start, stop)
    edges_b = crossings(t, b, level_b, "rise")
    if edges_a.size < 3:
        raise ValueError(f"only {edges_a.size} rising crossings of a in the window, need 3")
    if edges_b.size < 1:
        raise ValueError("b has no rising crossing")

    # pair each cycle of a with the first b edge inside it
    lags = []
    for t0, t1 in zip(edges_a[:-1], edges_a[1:]):
        inside = edges_b[(edges_b >= t0) & (edges_b < t1)]
        if inside.size:
            lags.append((inside[0] - t0) / (t1 - t0))
    if len(lags) < 2:
        raise ValueError(f"b has a rising edge in only {len(lags)} cycles of a, need 2")

    # average on the circle, then wrap to (-180, 180]
    angle = 2 * np.pi * np.array(lags)
    mean = np.degrees(np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))))
    return 180.0 if mean <= -180.0 else float(mean)


def counts_between(fast_edges, slow_edges):
    fast = np.asarray(fast_edges, dtype=float)
    slow = np.asarray(slow_edges, dtype=float)
    if fast.ndim != 1 or slow.ndim != 1:
        raise ValueError("edge lists must be 1-D")
    if slow.size < 2:
        raise ValueError(f"need at least 2 slow edges, got {slow.size}")
    if np.any(np.diff(slow) <= 0) or np.any(np.diff(fast) < 0):
        raise ValueError("edge times must increase")
    return np.diff(np.searchsorted(fast, slow, side="left")).astype(int)


def mean_power(t, v, i, start, stop):
    t, v = _as_trace(t, v)
    t, i = _as_trace(t, i, "i")
    lo, hi = _window(t, start, stop)
    if lo < t[0] or hi > t[-1]:
        raise ValueError(f"window {lo:g}..{hi:g} s lies outside the trace {t[0]:g}..{t[-1]:g} s")

    # integrate by trapezoids with interpolated ends
    inside = (t > lo) & (t < hi)
    times = np.concatenate(([lo], t[inside], [hi]))
    power = np.interp(times, t, v * i)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(times)) / (hi - lo))


def fit_poly(x, y, degree):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError(f"x and y must be 1-D arrays of the same length (got {x.shape} and {y.shape})")
    if degree < 0:
        raise ValueError(f"degree must not be negative, got {degree}")
    if np.unique(x).size < degree + 1:
        raise ValueError(f"degree {degree} needs {degree + 1} distinct x values, got {np.unique(x).size}")
    return np.polyfit(x, y, degree)


def average(t, x, start, stop):
    t = np.asarray(t, dtype=float)
    return mean_power(t, np.ones_like(t), x, start, stop)


def vtune_cap_pf(t, current, first, second, step, leak=0.0):
    if step <= 0:
        raise ValueError(f"vtune step must be positive, got {step}")
    if second <= first:
        raise ValueError(f"charge window is empty ({first:g} to {second:g} s)")
    charge = (average(t, current, first, second) - leak) * (second - first)
    return charge / step * 1e12


def startup_ns(t, vdiff, kick, amplitude):
    t, vdiff = _as_trace(t, vdiff, "voltage")
    if amplitude <= 0:
        raise ValueError(f"final amplitude must be positive, got {amplitude}")
    grown = np.nonzero((t > kick) & (np.abs(vdiff) >= 0.9 * amplitude))[0]
    if grown.size == 0:
        raise ValueError("oscillation never reaches 90 % of its final amplitude")
    return (t[grown[0]] - kick) * 1e9


# slow sine responses under a fast carrier

def cycle_means(t, x, edges):
    """Mean of x over each interval between consecutive edges, at the interval's midpoint."""
    t, x = _as_trace(t, x, "x")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError(f"need at least 2 edges, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must increase")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError(f"edges {edges[0]:g}..{edges[-1]:g} s lie outside the trace {t[0]:g}..{t[-1]:g} s")

    # difference the running integral at the edges
    running = np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))))
    area = np.interp(edges, t, running)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(area) / np.diff(edges)


def sine_phasor(t, x, freq, start, cycles=1, others=()):
    """Complex amplitude X of x = a + b*t + Re(X*exp(j*2*pi*freq*t)) over whole cycles from start.

    Each sample is weighted by the time it stands for, so uneven steps do not bias the fit, and the
    straight line takes out a drifting level. A line is not orthogonal to a sine over a window, so any
    other tone in x must be fitted too: list its frequencies in others."""
    t, x = _as_trace(t, x, "x")
    if freq <= 0 or cycles < 1 or int(cycles) != cycles:
        raise ValueError(f"need a positive frequency and a whole number of cycles, got {freq:g} Hz and {cycles}")
    stop = start + cycles / freq
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise ValueError(f"window {start:g}..{stop:g} s lies outside the trace {t[0]:g}..{t[-1]:g} s")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 16 * cycles:
        raise ValueError(f"only {np.count_nonzero(inside)} samples in {cycles} cycles, need {16 * cycles}")
    t, x = t[inside], x[inside]

    # weighted least squares on a line and the two quadratures of every tone
    weight = np.sqrt(np.gradient(t))
    columns = [np.ones_like(t), (t - start) * freq]
    for tone in (freq, *others):
        angle = 2 * np.pi * tone * t
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    solution = np.linalg.lstsq(basis * weight[:, None], x * weight, rcond=None)[0]
    return complex(solution[2], -solution[3])


def sine_capacitance(t, v, i, freq, start, cycles=1, edges=None, others=()):
    """Capacitance and conductance of a node driven at freq, from its voltage and the current into it.

    Drive the node with a small sine (a voltage source on vtune, say) and pass the current that flows into
    the node, so a capacitor reads positive. With edges (the rising zero crossings of a fast carrier, such as
    the tank), v and i are first averaged over each carrier cycle, which removes the carrier ripple. Other
    tones in v or i (supply ripple, say) go in others. Returns cap_f, conductance_s and both amplitudes."""
    t, v = _as_trace(t, v, "v")
    t, i = _as_trace(t, i, "i")
    if edges is not None:
        edges = _edges_around(edges, start, start + cycles / freq)
        _, v = cycle_means(t, v, edges)
        t, i = cycle_means(t, i, edges)
    volts = sine_phasor(t, v, freq, start, cycles, others)
    amps = sine_phasor(t, i, freq, start, cycles, others)
    if abs(volts) < 1e-9:
        raise ValueError(f"the node does not move at the drive frequency ({abs(volts):.3g} V)")
    admittance = amps / volts
    return {"cap_f": admittance.imag / (2 * np.pi * freq), "conductance_s": admittance.real,
            "v_amplitude": abs(volts), "i_amplitude": abs(amps)}


def _edges_around(edges, start, stop):
    # keep two carrier cycles either side, so the cycle midpoints span the whole window
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise ValueError(f"need at least 3 edges, got {edges.size}")
    margin = 2 * np.median(np.diff(edges))
    return edges[(edges >= start - margin) & (edges <= stop + margin)]


def edge_frequency(edges):
    """Frequency of each cycle between consecutive rising edges, at the cycle's midpoint."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise ValueError(f"need at least 3 edges, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must increase")
    return 0.5 * (edges[1:] + edges[:-1]), 1 / np.diff(edges)


def pushing_mhz_per_v(t, supply, edges, freq, start, cycles=1, others=()):
    """Size of the frequency swing over the supply swing at freq, in MHz/V; other tones that move the
    frequency (a sine on vtune, say) go in others."""
    middle, carrier = edge_frequency(_edges_around(edges, start, start + cycles / freq))
    volts = sine_phasor(t, supply, freq, start, cycles, others)
    hertz = sine_phasor(middle, carrier, freq, start, cycles, others)
    if abs(volts) < 1e-9:
        raise ValueError(f"the supply does not move at the ripple frequency ({abs(volts):.3g} V)")
    return abs(hertz / volts) / 1e6


# Loop bench measurements

def settling_time(times, lags, final, band=50e-12, average=16):
    """Time of the last reference cycle whose running mean of lags lies outside final +- band."""
    times = np.asarray(times, dtype=float)
    lags = np.asarray(lags, dtype=float)
    if times.ndim != 1 or times.shape != lags.shape or times.size <= average:
        raise ValueError(f"need more than {average} cycles of times and lags of the same length")
    if not np.all(np.isfinite(lags)) or not np.isfinite(final) or band <= 0:
        raise ValueError("lags, final lag and band must be finite, the band positive")

    # running mean centred on each cycle, ends left out
    smooth = np.convolve(lags, np.ones(average) / average, mode="valid")
    centres = times[average // 2:average // 2 + smooth.size]
    outside = np.nonzero(np.abs(smooth - final) > band)[0]
    return float(centres[outside[-1]]) if outside.size else float(times[0])


def step_agreement_pct(lags, model_lags, initial):
    """Largest gap between a measured and a modelled lag trajectory, over the initial error, in percent.

    Both trajectories are deviations from their final lag on the same reference cycles, and the model
    starts from the measured run's first lag and filter preset.
    """
    lags = np.asarray(lags, dtype=float)
    model_lags = np.asarray(model_lags, dtype=float)
    if lags.ndim != 1 or lags.shape != model_lags.shape or lags.size < 2:
        raise ValueError("need two trajectories of the same length, at least 2 cycles")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(model_lags))):
        raise ValueError("a trajectory holds nan or inf")
    if not np.isfinite(initial) or initial == 0:
        raise ValueError(f"the initial error must be finite and not zero, got {initial}")
    return float(100 * np.max(np.abs(lags - model_lags)) / abs(initial))


def division_ratios(t, v, level, period, start, count):
    """Lengths of the first count output periods after start, in input periods.

    Fewer are returned when the output stops toggling, so a stalled divider gives a short list."""
    if period <= 0 or count < 1:
        raise ValueError("the input period and the count must be positive")
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start][:count + 1]
    return np.diff(edges) / period


def divides_by(ratios, ratio, count, tolerance=0.05):
    """True when there are count periods and each is ratio input periods within the tolerance."""
    ratios = np.asarray(ratios, dtype=float)
    return len(ratios) == count and bool(np.all(np.abs(ratios - ratio) <= tolerance))


def words_at(t, bits, low, high, times):
    """Binary word on the bit traces (least significant first) at each time.

    A bit between low and high at a read, or a read outside the trace, raises, so a word that is
    still moving is never taken."""
    if not bits:
        raise ValueError("no bit traces given")
    if not low < high:
        raise ValueError(f"low {low:g} must be below high {high:g}")
    times = np.asarray(times, dtype=float)
    words = np.zeros(times.size, dtype=int)
    for weight, v in enumerate(bits):
        t, v = _as_trace(t, v, f"bit {weight}")
        if not np.all(np.isfinite(v)):
            raise ValueError(f"bit {weight} holds nan or inf")
        if times.size and (times.min() < t[0] or times.max() > t[-1]):
            raise ValueError(f"a read lies outside the trace ({t[0]:g} to {t[-1]:g} s)")
        level = np.interp(times, t, v)
        moving = (level > low) & (level < high)
        if np.any(moving):
            raise ValueError(f"bit {weight} is between levels at {times[moving][0]:g} s")
        words += (level >= high).astype(int) << weight
    return words


def count_errors(ratios, words, base, tolerance=0.25):
    """Division cycles whose length in input periods is not base + word within the tolerance."""
    ratios = np.asarray(ratios, dtype=float)
    words = np.asarray(words)
    if ratios.shape != words.shape or ratios.ndim != 1:
        raise ValueError(f"need one word for each cycle (got {ratios.shape} and {words.shape})")
    if not np.all(np.isfinite(ratios)):
        raise ValueError("a cycle length is nan or inf")
    return int(np.count_nonzero(np.abs(ratios - (base + words)) > tolerance))


# Output clocks

def duty_pct(t, v, level, start=None, stop=None):
    """Mean share of each whole cycle in the window that v spends above level, in percent."""
    rises = _edges_in(t, v, level, start, stop, "rise")
    falls = _edges_in(t, v, level, start, stop, "fall")
    if rises.size < 3:
        raise ValueError(f"only {rises.size} rising crossings of {level:g} in the window, need 3")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise ValueError(f"{fall.size} falling crossings in the cycle from {first:g} s, need 1")
        shares.append((fall[0] - first) / (second - first))
    return 100 * float(np.mean(shares))


def quarter_skew_ps(t, reference, other, quarters, level, start=None, stop=None):
    """Mean delay of other's rising edges after the reference's, less quarters of the local period."""
    t, other = _as_trace(t, other, "other")
    marks = _edges_in(t, reference, level, start, stop, "rise")
    if marks.size < 3:
        raise ValueError(f"only {marks.size} reference edges in the window, need 3")
    edges = crossings(t, other, level, "rise")
    skews = []
    for first, second in zip(marks[:-1], marks[1:]):
        inside = edges[(edges >= first) & (edges < second)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} rising edges in the reference cycle from {first:g} s, need 1")
        skews.append(inside[0] - first - quarters * (second - first) / 4)
    return float(np.mean(skews)) * 1e12


def transition_ps(t, v, low, high, edge, start=None, stop=None):
    """Mean time from low to high (rise) or high to low (fall) over the edges in the window."""
    if not low < high:
        raise ValueError(f"low {low:g} must be below high {high:g}")
    if edge == "rise":
        begins, ends = crossings(t, v, low, "rise"), _edges_in(t, v, high, start, stop, "rise")
    elif edge == "fall":
        begins, ends = crossings(t, v, high, "fall"), _edges_in(t, v, low, start, stop, "fall")
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    times = []
    for end in ends:
        before = begins[begins < end]
        if before.size:
            times.append(end - before[-1])
    if len(times) < 2:
        raise ValueError(f"only {len(times)} whole {edge} edges in the window, need 2")
    return float(np.mean(times)) * 1e12
