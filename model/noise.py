"""Phase noise by source and integrated jitter"""

import functools
import math

import numpy as np
from scipy import constants, signal

from . import mash, spurs
from .parameters import FRAC_MODULUS, c3_total, check, divide_ratio, word_for
from .pll import open_loop, transimpedance

SOURCES = ["vco", "pump", "filter_resistors", "pfd", "divider", "mash", "folding", "reference"]
MASH_CYCLES = 1 << 18
MASH_SEGMENT = 1 << 15
FOLDING_SEGMENT = 1 << 14


def loglog(f_hz, table_hz, table_value):
    """Interpolate a positive quantity on log axes, extending the end slopes."""
    x = np.log(np.asarray(table_hz, dtype=float))
    y = np.log(np.asarray(table_value, dtype=float))
    u = np.log(np.asarray(f_hz, dtype=float))
    result = np.interp(u, x, y)
    low, high = u < x[0], u > x[-1]
    result[low] = y[0] + (u[low] - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    result[high] = y[-1] + (u[high] - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.exp(result)


def from_dbc(table_hz, table_dbc, f_hz):
    return loglog(f_hz, table_hz, 10 ** (np.asarray(table_dbc, dtype=float) / 10))


def to_dbc(level):
    return 10 * np.log10(level)


def nearest_point(params):
    """Operating point nearest the loop's own word (nint, frac)."""
    ratio = params["nint"] + params["frac"] / FRAC_MODULUS
    target = ratio * params["f_ref_hz"]
    return min(params["operating_points"], key=lambda point: abs(point["f_hz"] - target))


@functools.lru_cache(maxsize=8)
def mash_phase_psd(nint, frac, cycles=MASH_CYCLES, dither=True):
    """One-sided PSD of the divider phase sum q[k] = sum of (y - mean word), in cycles^2 per unit of f/f_ref.

    The sequence comes from the bit-exact twin of the RTL. The mean word is
    exact (frac/2^24, plus half an LSB with dither), so q stays bounded apart
    from the dither's own random walk, and only the mean is taken off each
    segment. A fitted slope would leak a false ramp into the low bins. The
    two lowest bins lie in the window's main lobe around DC and are dropped.
    """
    modulator = mash.Mash111(frac, nint=nint, dither=dither)
    y = np.array([modulator.step() for _ in range(cycles)], dtype=float)

    # Drop the pipeline's start-up before taking the sum
    mean = (frac + (0.5 if dither else 0.0)) / FRAC_MODULUS
    phase = np.cumsum(y[16:] - mean)
    freq, psd = signal.welch(phase, fs=1.0, window="hann", nperseg=MASH_SEGMENT,
                             detrend="constant", scaling="density")
    return freq[2:], psd[2:]


def mash_level(params, point, nint, frac, f_hz):
    """L(f) of the MASH's quantization at the VCO, as a power ratio.

    The divider phase sum in VCO cycles reaches the VCO as (2 pi)^2 |G/(1+G)|^2.
    Below the lowest bin the spectrum is carried on at the slope fitted to its
    lowest eight bins.
    """
    f_ref = params["f_ref_hz"]
    freq, psd = mash_phase_psd(nint, frac)
    relative = np.asarray(f_hz, dtype=float) / f_ref
    level = np.interp(np.log(relative), np.log(freq), np.log(psd))
    low = relative < freq[0]
    if np.any(low):
        slope = np.polyfit(np.log(freq[:8]), np.log(psd[:8]), 1)[0]
        level[low] = np.log(psd[0]) + slope * np.log(relative[low] / freq[0])
    one_sided = np.exp(level) / f_ref
    gain = open_loop(params, point, f_hz)
    return 0.5 * (2 * np.pi) ** 2 * one_sided * np.abs(gain / (1 + gain)) ** 2


def folding_level(params, point, nint, frac, f_hz):
    """L(f) that the loop's nonlinearity adds to the MASH's quantization, as a power ratio.

    The cycle-by-cycle loop runs twice on the same MASH sequence, once with
    the measured charge curve and word-dependent divider delay and once
    linearised at lock. The PSD of the difference between the two VCO
    phases is the folded part. Below the third bin the level is held, since
    folded noise is flat inside the loop, and above half the reference rate
    it follows |G/(1+G)|^2.
    """
    f_ref = params["f_ref_hz"]
    measured = spurs.cycle_loop(params, point, nint, frac)
    linear = spurs.cycle_loop(params, point, nint, frac, linear=True)
    freq, psd = signal.welch(2 * np.pi * (measured - linear), fs=f_ref, window="hann",
                             nperseg=FOLDING_SEGMENT, detrend="constant", scaling="density")
    freq, psd = freq[2:], psd[2:]
    f_hz = np.asarray(f_hz, dtype=float)
    level = np.exp(np.interp(np.log(f_hz), np.log(freq), np.log(psd)))
    above = f_hz > freq[-1]
    if np.any(above):
        gain = open_loop(params, point, np.append(f_hz[above], freq[-1]))
        closed = np.abs(gain / (1 + gain)) ** 2
        level[above] = psd[-1] * closed[:-1] / closed[-1]
    return 0.5 * level


def resistor_voltages(params, point, f_hz):
    """vctrl over the noise voltage in series with R1 and with R3, pump open."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    network = params["filter"]
    r1, c1, c2, r3 = (network[key] for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm"))
    c3t = c3_total(params, point)

    # Drive R1's branch into C2 beside the R3 and C3 branch
    rest = 1 / (s * c2 + 1 / (r3 + 1 / (s * c3t)))
    from_r1 = rest / (r1 + 1 / (s * c1) + rest) / (1 + s * r3 * c3t)

    # Drive R3's branch from C1 and C2 in parallel
    source = 1 / (1 / (r1 + 1 / (s * c1)) + s * c2)
    from_r3 = (1 / (s * c3t)) / (source + r3 + 1 / (s * c3t))
    return from_r1, from_r3


def by_source(params, offset_hz, point=None):
    """L(f) in dBc/Hz of each source at the VCO, at each offset.

    With no point given, the loop sits at the operating point nearest its own
    word (nint, frac). A given point runs the MASH at that point's word.
    """
    check(params)
    if point is None:
        point = nearest_point(params)
        nint, frac = params["nint"], params["frac"]
    else:
        nint, frac = word_for(params, point)
    f_hz = np.atleast_1d(np.asarray(offset_hz, dtype=float))
    if np.any(f_hz <= 0):
        raise ValueError("offsets must be above zero")

    ratio = divide_ratio(params, point)
    f_ref = params["f_ref_hz"]
    gain = open_loop(params, point, f_hz)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(ratio * gain / (1 + gain)) ** 2
    vco_per_volt = np.abs(point["kvco_hz_per_v"] / (1j * f_hz)) ** 2 * high_pass

    # Refer the edge jitter to radians at the reference
    edges = params["edge_noise_s2_per_hz"]
    edge_phase = (2 * np.pi * f_ref) ** 2

    # Put 4kT R of each filter resistor onto vctrl
    noise_density = 4 * constants.k * (params["temp_c"] + constants.zero_Celsius)
    from_r1, from_r3 = resistor_voltages(params, point, f_hz)
    network = params["filter"]
    resistor_volts = noise_density * (network["r1_ohm"] * np.abs(from_r1) ** 2
                                      + network["r3_ohm"] * np.abs(from_r3) ** 2)

    pump = loglog(f_hz, params["pump_noise"]["freq_hz"], params["pump_noise"]["a2_per_hz"])
    levels = {
        "vco": from_dbc(params["vco_noise"]["offset_hz"], params["vco_noise"]["l_dbc_per_hz"], f_hz)
        * high_pass,
        "pump": 0.5 * pump * np.abs(transimpedance(params, point, f_hz)) ** 2 * vco_per_volt,
        "filter_resistors": 0.5 * resistor_volts * vco_per_volt,
        "pfd": 0.5 * edges["pfd"] * edge_phase * low_pass,
        "divider": 0.5 * edges["divider"] * edge_phase * low_pass,
        "mash": mash_level(params, point, nint, frac, f_hz),
        "folding": folding_level(params, point, nint, frac, f_hz),
        "reference": from_dbc(params["reference_noise"]["offset_hz"],
                              params["reference_noise"]["l_dbc_per_hz"], f_hz) * low_pass,
    }
    return {source: to_dbc(levels[source]) for source in SOURCES}


def total_dbc(parts):
    """Sum of the sources' L(f), in dBc/Hz."""
    return to_dbc(sum(10 ** (np.asarray(level) / 10) for level in parts.values()))


def rms_jitter_ps(offset_hz, l_dbc_per_hz, carrier_hz, f_low, f_high):
    """RMS jitter in ps from single-sideband L(f), sigma^2 = 2 * integral of L."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    level = 10 ** (np.asarray(l_dbc_per_hz, dtype=float) / 10)
    inside = (offset_hz >= f_low) & (offset_hz <= f_high)
    if inside.sum() < 2:
        raise ValueError("the band holds fewer than two offsets")
    variance = 2 * np.trapezoid(level[inside], offset_hz[inside])
    return math.sqrt(variance) / (2 * math.pi * carrier_hz) * 1e12


def _covers(params, key, x_key, f_low, f_high):
    table = params[key][x_key]
    if table[0] > f_low * 1.0001 or table[-1] < f_high * 0.9999:
        raise ValueError(f"block figure params[{key!r}][{x_key!r}]: covers {table[0]:.3g} to "
                         f"{table[-1]:.3g} Hz, not the jitter band {f_low:.3g} to {f_high:.3g} Hz")


def point_jitter_ps(params, point, f_low=1e4, f_high=1e8, count=2001):
    """(total_ps, {source: ps}) at one operating point and its own word."""
    offsets = np.logspace(math.log10(f_low), math.log10(f_high), count)

    # Add every bin of the MASH spectrum, so that no tone falls between the log steps
    f_ref = params["f_ref_hz"]
    bins = np.arange(f_low, min(f_high, f_ref / 2), f_ref / MASH_SEGMENT)
    offsets = np.union1d(offsets, bins)
    parts = by_source(params, offsets, point)
    each = {source: rms_jitter_ps(offsets, level, point["f_hz"], f_low, f_high)
            for source, level in parts.items()}
    total = math.sqrt(sum(value**2 for value in each.values()))
    return total, each


def jitter_ps(params, f_low=1e4, f_high=1e8, point=None):
    """(total_ps, {source: ps}) integrated from f_low to f_high.

    The figure is an estimate from simulated device noise and sensitivities
    (pump and edge noise from .noise runs, VCO noise from its impulse
    sensitivity and device noise, the MASH from its bit-exact twin) carried
    through the loop, with the reference taken as the assumed source. It
    never comes from a noiseless transient, whose devices are silent. The
    parts add in power, which leaves out any correlation between the MASH's
    linear and folded parts.

    With no point given, the worst of the operating points is returned, each
    run with its own MASH word and dither on. The measured curves must cover
    the band, because a slope carried past their ends would be a guess.
    """
    check(params)
    _covers(params, "vco_noise", "offset_hz", f_low, f_high)
    _covers(params, "pump_noise", "freq_hz", f_low, f_high)
    _covers(params, "reference_noise", "offset_hz", f_low, f_high)
    if point is not None:
        return point_jitter_ps(params, point, f_low, f_high)
    results = [point_jitter_ps(params, each, f_low, f_high) for each in params["operating_points"]]
    return max(results, key=lambda result: result[0])
