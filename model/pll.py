"""Loop gain, phase margin and step response"""

import numpy as np
from scipy import linalg, optimize

from .parameters import LOOP_KEYS, c3_total, check, check_loop, divide_ratio, icp_mean, loop_delay


def filter_impedance(params, point, f_hz):
    """Impedance at cp: (R1 + 1/sC1) || 1/sC2 || (R3 + 1/sC3t)."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    network = params["filter"]
    c3t = c3_total(params, point)
    admittance = (1 / (network["r1_ohm"] + 1 / (s * network["c1_f"]))
                  + s * network["c2_f"]
                  + 1 / (network["r3_ohm"] + 1 / (s * c3t)))
    return 1 / admittance


def transimpedance(params, point, f_hz):
    """vctrl over pump current, Zt = Z / (1 + s R3 C3t)."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    r3 = params["filter"]["r3_ohm"]
    return filter_impedance(params, point, f_hz) / (1 + s * r3 * c3_total(params, point))


def open_loop(params, point, f_hz):
    """G(s) = Icp Kvco Zt(s) e^(-s tau) / (N s), with Icp the mean of UP and DN.

    The pump puts Icp/2pi on the filter for each radian of phase error at the
    reference, the VCO turns volts into 2pi Kvco/s radians and the divider
    takes 1/N of them. tau is the PFD delay plus the divider delay at the
    point's mean word. The PFD samples at 150 MHz, so this continuous-time
    gain holds while the crossover stays far below the reference (2 MHz
    against 150 MHz here).
    """
    check_loop(params, point)
    f_hz = np.asarray(f_hz, dtype=float)
    s = 2j * np.pi * f_hz
    ratio = divide_ratio(params, point)
    delay = np.exp(-s * loop_delay(params, point))
    return (icp_mean(params) * point["kvco_hz_per_v"] * transimpedance(params, point, f_hz)
            * delay / (ratio * s))


def crossings(params, point, f_low=1e3, f_high=None):
    """Every frequency where |G| passes through one."""
    if f_high is None:
        f_high = params["f_ref_hz"] / 2
    grid = np.logspace(np.log10(f_low), np.log10(f_high), 2001)
    level = np.log(np.abs(open_loop(params, point, grid)))
    found = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        root = optimize.brentq(lambda f: np.log(abs(open_loop(params, point, f))),
                               grid[index], grid[index + 1], xtol=1e-6, rtol=1e-12)
        found.append(root)
    return found


def point_margin(params, point):
    """(phase margin in degrees, crossover in Hz) of one operating point.

    Where |G| crosses one more than once, the crossing with the least margin
    is kept.
    """
    found = crossings(params, point)
    if not found:
        raise ValueError(f"open-loop gain at {point['f_hz']:.4g} Hz never crosses one")
    grid = np.logspace(1, np.log10(max(found) * 1.0001), 4001)
    phase = np.unwrap(np.angle(open_loop(params, point, grid)))

    # Anchor the unwrapped phase at -180 degrees far below the crossover, where the two integrators rule
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    margins = [180 + np.degrees(np.interp(np.log(f), np.log(grid), phase)) for f in found]
    worst = int(np.argmin(margins))
    return float(margins[worst]), float(found[worst])


def phase_margin(params):
    """Worst phase margin over the operating points.

    Returns phase_margin_deg, crossover_hz and worst_point (an index into
    operating_points) with the figures of every point under "points".
    """
    check(params, LOOP_KEYS + ["operating_points"])
    points = []
    for point in params["operating_points"]:
        margin, crossover = point_margin(params, point)
        points.append({"f_hz": point["f_hz"], "phase_margin_deg": margin, "crossover_hz": crossover})
    worst = min(range(len(points)), key=lambda index: points[index]["phase_margin_deg"])
    return {"phase_margin_deg": points[worst]["phase_margin_deg"],
            "crossover_hz": points[worst]["crossover_hz"],
            "worst_point": worst,
            "points": points}


def _pade(delay):
    """Second-order Pade form of e^(-s delay) as (A, B, C, D)."""
    if delay <= 0:
        return np.zeros((0, 0)), np.zeros((0, 1)), np.zeros((1, 0)), np.ones((1, 1))
    a1, a0 = 6 / delay, 12 / delay**2
    matrix = np.array([[0.0, 1.0], [-a0, -a1]])
    column = np.array([[0.0], [1.0]])
    row = np.array([[0.0, -2 * a1]])
    return matrix, column, row, np.ones((1, 1))


def state_space(params, point):
    """Loop state matrix for x = [vC1, vcp, vctrl, lag, delay states].

    Voltages are offsets from lock and lag is the divider lag in seconds. A
    positive lag gives net UP charge, which raises vctrl and speeds the VCO,
    so the lag falls. The loop delay sits between the lag and the pump as a
    second-order Pade form, which is exact to well under a degree at the
    crossover because tau is near 1 ns.
    """
    network = params["filter"]
    r1, c1, c2, r3 = (network[key] for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm"))
    c3t = c3_total(params, point)
    ratio = divide_ratio(params, point)
    f_ref = params["f_ref_hz"]
    pump_gain = icp_mean(params) * f_ref
    pade_a, pade_b, pade_c, pade_d = _pade(loop_delay(params, point))
    order = pade_a.shape[0]

    matrix = np.zeros((4 + order, 4 + order))
    matrix[0, :3] = [-1 / (r1 * c1), 1 / (r1 * c1), 0]
    matrix[1, :3] = [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)]
    matrix[2, :3] = [0, 1 / (r3 * c3t), -1 / (r3 * c3t)]
    matrix[3, 2] = -point["kvco_hz_per_v"] / (ratio * f_ref)

    # Feed the delayed lag to the pump
    matrix[4:, 3] = pade_b[:, 0]
    matrix[4:, 4:] = pade_a
    delayed = np.zeros(4 + order)
    delayed[3] = pade_d[0, 0]
    delayed[4:] = pade_c[0]
    matrix[1] += pump_gain / c2 * delayed
    return matrix, delayed


def step_response(params, point, time_s, initial_lag_s, initial_vctrl_offset_v=0.0):
    """Divider lag in seconds, as an offset from its final value, at each time.

    The loop starts at t = 0 with a lag of initial_lag_s and every filter
    capacitor offset by initial_vctrl_offset_v from lock, and the lag held
    before t = 0. The linear continuous-time loop serves because the
    crossover is near 2 MHz against the 150 MHz reference.
    """
    check_loop(params, point)
    time_s = np.asarray(time_s, dtype=float)
    if time_s.ndim != 1 or not np.all(np.isfinite(time_s)) or np.any(time_s < 0):
        raise ValueError("time_s must be a list of finite times from t = 0 on")
    matrix, delayed = state_space(params, point)

    # Start the delay states settled on the held lag
    start = np.zeros(matrix.shape[0])
    start[:3] = initial_vctrl_offset_v
    start[3] = initial_lag_s
    if matrix.shape[0] > 4:
        start[4] = initial_lag_s / -matrix[5, 4]

    # Balance the matrix before the exponential, since volts, seconds and the delay states differ by decades
    balanced, (scale, _) = linalg.matrix_balance(matrix, permute=False, separate=True)

    # Step from one sorted time to the next, reusing the transition of a repeated interval
    order = np.argsort(time_s)
    state = start / scale
    now = 0.0
    transitions = {}
    lag = np.empty_like(time_s)
    for index in order:
        interval = time_s[index] - now
        key = float(f"{interval:.9e}")
        if key not in transitions:
            transitions[key] = linalg.expm(balanced * interval)
        state = transitions[key] @ state
        now = time_s[index]
        lag[index] = (state * scale) @ delayed
    if not np.all(np.isfinite(lag)):
        raise RuntimeError("step response overflowed")
    return lag
