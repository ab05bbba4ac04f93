"""Reference and fractional spurs"""

import bisect
import functools
import math

import numpy as np
from scipy import linalg, signal

from . import mash
from .parameters import FRAC_MODULUS, LOOP_KEYS, c3_total, check, div_delay
from .pll import transimpedance

SETTLE_CYCLES = 1 << 13
RECORD_CYCLES = 1 << 16
WINDOW_LOBE_BINS = 8
NEAR_INTEGER_FRAC = FRAC_MODULUS // 1024
CHARGE_FIT_DEGREE = 3


def harmonic(time_s, current_a, f_hz):
    """Complex amplitude of the f_hz component, (2/T) times the integral of i e^(-jwt) over one period.

    The current is taken as piecewise linear between its samples, and each
    segment is integrated exactly, so a coarse table loses nothing.
    """
    t = np.asarray(time_s, dtype=float)
    t = t - t[0]
    i = np.asarray(current_a, dtype=float)
    omega = 2 * np.pi * f_hz
    slope = np.diff(i) / np.diff(t)
    intercept = i[:-1] - slope * t[:-1]

    # Integrate (a + b t) e^(-jwt) as e^(-jwt) (j (a + b t) / w + b / w^2)
    def primitive(x):
        return np.exp(-1j * omega * x) * (1j * (intercept + slope * x) / omega + slope / omega**2)

    integral = np.sum(primitive(t[1:]) - primitive(t[:-1]))
    return 2 * f_hz * integral


def reference_spur(params):
    """Reference spur of each operating point and the worst, in dBc.

    The pump's in-lock current over one reference cycle gives its first
    harmonic, which the filter with the vtune load turns into a ripple Vm on
    vctrl. Narrowband FM then gives sidebands of Kvco Vm / (2 f_ref).
    """
    check(params, LOOP_KEYS + ["operating_points", "pump_cycle"])
    f_ref = params["f_ref_hz"]
    cycle = params["pump_cycle"]
    current = abs(harmonic(cycle["time_s"], cycle["current_a"], f_ref))
    points = []
    for point in params["operating_points"]:
        ripple = current * abs(transimpedance(params, point, f_ref))
        level = 20 * math.log10(point["kvco_hz_per_v"] * ripple / (2 * f_ref))
        points.append({"f_hz": point["f_hz"], "ripple_v": float(ripple), "spur_dbc": level})
    worst = max(range(len(points)), key=lambda index: points[index]["spur_dbc"])
    return {"spur_dbc": points[worst]["spur_dbc"], "harmonic_a": float(current),
            "worst_point": worst, "points": points}


def reference_spur_dbc(params):
    return reference_spur(params)["spur_dbc"]


class _Table:
    """Linear interpolation in a rising table that refuses to extrapolate."""

    def __init__(self, x, y, name):
        self.x = [float(value) for value in x]
        self.y = [float(value) for value in y]
        self.name = name

    def __call__(self, value):
        if not self.x[0] <= value <= self.x[-1]:
            raise ValueError(f"block figure {self.name}: the loop reached {value:.4g}, outside "
                             f"the measured {self.x[0]:.4g} to {self.x[-1]:.4g}")
        index = min(bisect.bisect_right(self.x, value), len(self.x) - 1)
        x0, x1 = self.x[index - 1], self.x[index]
        y0, y1 = self.y[index - 1], self.y[index]
        return y0 + (y1 - y0) * (value - x0) / (x1 - x0)

    def root(self):
        """First x where y crosses zero going up."""
        for index in range(1, len(self.x)):
            y0, y1 = self.y[index - 1], self.y[index]
            if y0 <= 0 < y1:
                x0, x1 = self.x[index - 1], self.x[index]
                return x0 + (x1 - x0) * (-y0) / (y1 - y0)
        raise ValueError(f"block figure {self.name}: the net charge never crosses zero")


class _Fit(_Table):
    """Least-squares polynomial through a rising table, refusing to extrapolate.

    The pump's charge table is fitted rather than interpolated, because the slope changes
    between its segments are scatter of the one-cycle charge integrals, and every kink of a
    piecewise-linear curve folds MASH noise into the band."""

    def __init__(self, x, y, name, degree=CHARGE_FIT_DEGREE):
        super().__init__(x, y, name)
        if len(self.x) < degree + 2:
            raise ValueError(f"block figure {self.name}: {len(self.x)} points are too few for a "
                             f"degree {degree} fit")
        centre = 0.5 * (self.x[0] + self.x[-1])
        scale = 0.5 * (self.x[-1] - self.x[0])
        if not scale > 0:
            raise ValueError(f"block figure {self.name}: the table does not rise")
        self.centre, self.scale = centre, scale
        self.coefficients = np.polyfit([(value - centre) / scale for value in self.x], self.y, degree)
        self.terms = [float(value) for value in self.coefficients]

    def __call__(self, value):
        if not self.x[0] <= value <= self.x[-1]:
            raise ValueError(f"block figure {self.name}: the loop reached {value:.4g}, outside "
                             f"the measured {self.x[0]:.4g} to {self.x[-1]:.4g}")
        u = (value - self.centre) / self.scale
        total = 0.0
        for term in self.terms:
            total = total * u + term
        return total

    def root(self):
        """First x where the fit crosses zero going up."""
        roots = np.roots(self.coefficients)
        found = sorted(self.centre + self.scale * float(root.real) for root in roots
                       if abs(root.imag) < 1e-9 and -1 <= root.real <= 1
                       and np.polyval(np.polyder(self.coefficients), root.real) > 0)
        if not found:
            raise ValueError(f"block figure {self.name}: the net charge never crosses zero")
        return found[0]


def cycle_transition(params, point):
    """Filter and VCO phase over one reference period after a charge lands on C2.

    x = [vC1, vcp, vctrl, VCO phase in cycles], voltages as offsets from lock.
    Returns (Phi, Gamma) with x[k+1] = Phi x[k] + Gamma Q[k].
    """
    network = params["filter"]
    r1, c1, c2, r3 = (network[key] for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm"))
    c3t = c3_total(params, point)
    matrix = np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0, 0],
        [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2), 0],
        [0, 1 / (r3 * c3t), -1 / (r3 * c3t), 0],
        [0, 0, point["kvco_hz_per_v"], 0]])
    transition = linalg.expm(matrix / params["f_ref_hz"])
    return transition, transition @ np.array([0, 1 / c2, 0, 0])


@functools.lru_cache(maxsize=8)
def mash_words(nint, frac, dither, count):
    """(y, P) of the bit-exact twin for count cycles after reset."""
    modulator = mash.Mash111(frac, nint=nint, dither=dither)
    sequence = []
    for _ in range(count):
        modulator.step()
        sequence.append((modulator.y, modulator.p))
    return tuple(sequence)


def cycle_loop(params, point, nint, frac, dither=True, settle=SETTLE_CYCLES,
               record=RECORD_CYCLES, linear=False, initial_lag_s=0.0):
    """VCO phase in cycles at each reference edge, one value a cycle, after settling.

    The loop runs cycle by cycle around the bit-exact MASH. The divider edge
    lags the reference by the MASH's phase sum less the VCO's excess phase,
    in VCO periods, plus the divider delay of the word that ends the cycle.
    The pump's net charge at that lag, from a cubic fit to the measured
    curve, lands on C2, and the filter and the VCO phase then run linearly
    for one period. With linear set, the charge follows the tangent of the
    fitted curve at lock and every word
    gets the mean delay, which leaves the MASH's own quantization alone.
    initial_lag_s starts the VCO phase that far behind lock.
    """
    f_ref = params["f_ref_hz"]
    ratio = nint + frac / FRAC_MODULUS
    vco_period = 1 / (ratio * f_ref)
    transition, kick = cycle_transition(params, point)
    phi = [[float(value) for value in row] for row in transition]
    gamma = [float(value) for value in kick]

    table = params["charge_vs_phase"]
    charge = _Fit(table["phase_s"], table["charge_c"], "params['charge_vs_phase']['phase_s']")
    lock_lag = charge.root()
    mean_delay = div_delay(params, ratio - 16)
    words = params["div_delay_s"]
    delays = dict(zip((int(p) for p in words["p"]), words["delay_s"]))
    if linear:
        step = 1e-12
        slope = (charge(lock_lag + step) - charge(lock_lag - step)) / (2 * step)
        delays = {word: mean_delay for word in delays}
    mean_word = (frac + (0.5 if dither else 0.0)) / FRAC_MODULUS

    # Unroll the update, since the VCO phase feeds nothing back inside one period
    (a00, a01, a02, _), (a10, a11, a12, _), (a20, a21, a22, _), (a30, a31, a32, _) = phi
    g0, g1, g2, g3 = gamma
    missing = set(word for _, word in mash_words(nint, frac, dither, settle + record)) - set(delays)
    if missing:
        raise ValueError(f"block figure params['div_delay_s']: no delay for P = {sorted(missing)}")

    # Run the loop from lock, each step one reference cycle
    v1 = v2 = v3 = 0.0
    phase = -initial_lag_s / vco_period
    phase_sum = 0.0
    phases = []
    for cycle, (y, word) in enumerate(mash_words(nint, frac, dither, settle + record)):
        phase_sum += y - mean_word
        lag = lock_lag + vco_period * (phase_sum - phase) + delays[word] - mean_delay
        net = slope * (lag - lock_lag) if linear else charge(lag)
        v1, v2, v3, phase = (a00 * v1 + a01 * v2 + a02 * v3 + g0 * net,
                             a10 * v1 + a11 * v2 + a12 * v3 + g1 * net,
                             a20 * v1 + a21 * v2 + a22 * v3 + g2 * net,
                             a30 * v1 + a31 * v2 + a32 * v3 + phase + g3 * net)
        if cycle >= settle:
            phases.append(phase)
    return np.array(phases)


def fractional_run(params, nint=26, frac=NEAR_INTEGER_FRAC, dither=True):
    """VCO phase of the cycle-by-cycle loop at a word, with the operating point nearest it."""
    check(params, LOOP_KEYS + ["operating_points", "charge_vs_phase"])
    target = (nint + frac / FRAC_MODULUS) * params["f_ref_hz"]
    point = min(params["operating_points"], key=lambda p: abs(p["f_hz"] - target))
    return cycle_loop(params, point, nint, frac, dither), point


def tone_levels(phase_cycles, f_ref):
    """Sideband level in dBc at each offset, from the VCO phase sampled at f_ref.

    A phase of beta sin(wt) radians gives sidebands of beta/2, which a window
    w reads as |X| / sum(w) at the tone's bin.
    """
    window = signal.windows.blackmanharris(len(phase_cycles), sym=False)
    radians = 2 * np.pi * (phase_cycles - np.mean(phase_cycles))
    spectrum = np.abs(np.fft.rfft(radians * window)) / window.sum()
    offsets = np.fft.rfftfreq(len(phase_cycles), 1 / f_ref)
    with np.errstate(divide="ignore"):
        return offsets, 20 * np.log10(spectrum)


def fractional_spur(params, nint=26, frac=NEAR_INTEGER_FRAC, dither=True):
    """Largest spur away from the carrier, from the cycle-by-cycle loop.

    Offsets from eight bins (about 18 kHz) up to half the reference rate are
    searched, which is every offset that the sampled loop resolves.
    """
    phases, point = fractional_run(params, nint, frac, dither)
    offsets, levels = tone_levels(phases, params["f_ref_hz"])
    search = slice(WINDOW_LOBE_BINS, None)
    index = int(np.argmax(levels[search])) + WINDOW_LOBE_BINS
    return {"spur_dbc": float(levels[index]), "offset_hz": float(offsets[index]),
            "point_f_hz": point["f_hz"], "nint": nint, "frac": frac}


def fractional_spur_dbc(params, nint=26, frac=NEAR_INTEGER_FRAC):
    return fractional_spur(params, nint, frac)["spur_dbc"]
