# Block decks of the model bench

import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

F_REF = 150e6
PERIOD = 1 / F_REF
LAGS_NS = (-1.5, -1.0, -0.5, 0.0, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.5, 2.0)
# Each lag runs for two cycles and the second is read, since the pump node still carries the previous
# cycle's charge into the first.
LAG_CYCLES = 2
FIT_BAND_HZ = (1e4, 3e8)
FILTER_KEYS = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")


# decks

def render(name, values):
    """A deck of benches/ with its ${key} fields filled; a missing key raises."""
    text = (ROOT / "benches" / f"model_{name}.sp").read_text()

    def field(match):
        key = match.group(1)
        if key not in values:
            raise KeyError(f"model_{name}.sp needs a value for {key}")
        return str(values[key])
    return re.sub(r"\$\{(\w+)\}", field, text)


def simulate(env, name, values, run=None):
    """Run one model deck in the bench folder under its own run name and return its log."""
    run = run or name
    kit, _ = spice.kit_cells(spice.read_netlist(env["netlist"]),
                             [(ROOT / "benches" / f"model_{name}.sp").read_text(), *map(str, values.values())],
                             env["workdir"], f"kit_{run}.spice")
    deck = render(name, {"header": env["header"], "netlist": env["netlist"], "kit": kit,
                         "root": ROOT, **values})
    return spice.run(f"model_{run}", deck, env["workdir"])


def spectrum(path):
    data = measure.read_wrdata(str(path), ["density"])
    return data["time"], data["density"]


# loop filter

def filter_admittances(r1, c1, c2, r3, c3, freq):
    """Y11, Y12 and Y22 of the filter between cp and vctrl."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    y11 = 1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / r3
    y12 = -np.ones_like(s) / r3
    y22 = 1 / r3 + s * c3
    return y11, y12, y22


def fit_filter(freq, y11, y12, y22, band=FIT_BAND_HZ):
    """R1, C1, C2, R3 and C3 fitted to the filter's admittances, and the worst misfit."""
    freq = np.asarray(freq, dtype=float)
    measured = [np.asarray(y, dtype=complex) for y in (y11, y12, y22)]
    if freq.ndim != 1 or freq.size < 5 or any(y.shape != freq.shape for y in measured):
        raise ValueError("filter fit needs matching frequency and admittance arrays")
    if not all(np.all(np.isfinite(y)) for y in measured):
        raise ValueError("filter admittance holds nan or inf")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 5:
        raise ValueError("too few frequencies inside the fit band")
    freq = freq[inside]
    measured = [y[inside] for y in measured]

    # start from the plain readings
    omega = 2 * np.pi * freq
    r3 = -1 / np.real(measured[1][0])
    c3 = np.median(np.imag(measured[2]) / omega)
    rest = measured[0] - 1 / r3
    c1 = np.imag(rest[0]) / omega[0]
    r1 = 1 / np.real(rest[np.argmin(np.abs(freq - 3e6))])
    c2 = max(np.imag(rest[-1]) / omega[-1], 1e-15)
    if min(r1, c1, r3, c3) <= 0:
        raise ValueError("filter admittance has the wrong sign")

    def misfit(logs):
        model = filter_admittances(*np.exp(logs), freq)
        parts = [(m - y) / np.abs(y) for m, y in zip(model, measured)]
        return np.concatenate([np.concatenate([p.real, p.imag]) for p in parts])

    start = np.log([r1, c1, c2, r3, c3])
    found = optimize.least_squares(misfit, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(misfit(found.x))))
    return {key: float(value) for key, value in zip(FILTER_KEYS, np.exp(found.x))}, worst


def measure_filter(env):
    """Fitted loop filter of this corner: ({r1_ohm, c1_f, c2_f, r3_ohm, c3_f}, worst misfit)."""
    spice.say("model: loop filter admittances")
    simulate(env, "filter", {"vbias": 0.55})
    data = measure.read_wrdata(str(env["workdir"] / "filter.txt"),
                               ["y11r", "y11i", "y12r", "y12i", "y22r", "y22i"])
    return fit_filter(data["time"], data["y11r"] + 1j * data["y11i"],
                      data["y12r"] + 1j * data["y12i"], data["y22r"] + 1j * data["y22i"])


# PFD and charge pump

FIRST_EDGE = 4e-9
EDGE = 40e-12
DIV_WIDTH = 2e-9
# At typical a 40 ps step moved the sweep's charges by up to 6.5 fC and the lock lag by 5 ps, and a
# 10 ps step by 2.5 fC and 8 ps, so the sweep keeps 20 ps.
PUMP_TMAX = 20e-12


def pump_currents(idle, up, down):
    """Icp up, Icp down and the offset sink from the held output's currents (positive out of the pump)."""
    offset = -idle
    icp_up = up - idle
    icp_dn = idle - down
    if offset <= 0 or icp_up <= 0 or icp_dn <= 0:
        raise ValueError(f"pump currents have the wrong sign (idle {idle:.4g} A, up {up:.4g} A, "
                         f"down {down:.4g} A)")
    return icp_up, icp_dn, offset


def pulse_widths(t, v, level, start, stop):
    """Widths of the pulses that rise and fall inside the window."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        after = falls[falls > rise]
        if after.size and after[0] <= stop:
            widths.append(after[0] - rise)
    return np.array(widths)


def state_weights(up_width, dn_width, period=PERIOD):
    """Time shares of the pump's in-lock states: offset alone, UP alone, both on."""
    if up_width <= 0 or dn_width <= 0:
        raise ValueError(f"in lock both UP and DN must pulse (UP {up_width:.3g} s, DN {dn_width:.3g} s)")
    if dn_width > up_width:
        raise ValueError("DN outlasts UP in lock, but the offset sink needs net UP charge")
    both = dn_width / period
    up = (up_width - dn_width) / period
    return {"idle": 1 - up - both, "up": up, "both": both}


def sweep_source(lags_ns, vdd, first=FIRST_EDGE, period=PERIOD, repeat=LAG_CYCLES):
    """PWL of the divider: a cycle at zero lag, then each lag for repeat cycles."""
    points = []
    lags = [0.0] + [lag for lag in lags_ns for _ in range(repeat)]
    for k, lag in enumerate(lags):
        edge = first + k * period + lag * 1e-9
        if points and edge <= points[-1][0]:
            raise ValueError("divider lags overlap the previous pulse")
        points += [(edge, 0), (edge + EDGE, vdd), (edge + EDGE + DIV_WIDTH, vdd),
                   (edge + 2 * EDGE + DIV_WIDTH, 0)]
    return " ".join(f"{time:.6g} {level:g}" for time, level in points)


HOLD_PROBE_V = 0.05


def hold_tie_ohm(current, current_high, step):
    """Resistance from the held pump output to vmid, from the sensed current at two voltages.

    The sense source carries current from the pump output into the forcing source, so raising the
    forced voltage makes that current more negative.
    """
    if step <= 0:
        raise ValueError(f"hold probe step must be positive, got {step}")
    drop = current - current_high
    if not np.isfinite(drop) or drop <= 0:
        raise ValueError(f"held pump output takes {drop:g} A more at +{step} V, expected a positive change")
    return step / drop


def sampler_loads(env):
    """The late sampler's instances on ref, div, UP and DN as a subcircuit, with the rest tied."""
    # The loop bench imports this module, so it is taken here rather than at the top.
    import loop
    library = loop.cell_library(spice.read_netlist(env["netlist"]), loop.kit_library())
    return loop.sampler_loads(library)


def measure_pump(env, vlock):
    """Pump and PFD figures of this corner with the pump output near the lock voltage."""
    spice.say(f"model: pump states at {vlock:.3f} V")
    log = simulate(env, "pump_static", {"vlock": f"{vlock:.4f}",
                                        "vlock_high": f"{vlock + HOLD_PROBE_V:.4f}"})
    values = spice.measured(log, ["idle_a", "up_a", "down_a", "both_a", "vmid_v", "hold_a",
                                  "hold_high_a"])
    icp_up, icp_dn, offset = pump_currents(values["idle_a"], values["up_a"], values["down_a"])
    tie = hold_tie_ohm(values["hold_a"], values["hold_high_a"], HOLD_PROBE_V)

    spice.say("model: PFD and pump into the filter, lag sweep and lock cycle")
    lock_stop = FIRST_EDGE + 3.75 * PERIOD
    log = simulate(env, "pump", {
        "vlock": f"{vlock:.4f}", "sampler": sampler_loads(env),
        "lags": " ".join(f"{lag:g}" for lag in LAGS_NS),
        "sweep": sweep_source(LAGS_NS, env["vdd"]), "first_edge": f"{FIRST_EDGE:g}",
        "sweep_stop": f"{FIRST_EDGE + (LAG_CYCLES * len(LAGS_NS) + 0.6) * PERIOD:.6g}",
        "repeat": LAG_CYCLES,
        "lock_stop": f"{lock_stop:.6g}", "tmax": f"{PUMP_TMAX:g}"})
    charges = spice.measured(log, [f"charge_{k}" for k in range(1, len(LAGS_NS) + 1)])
    lock_lag = spice.measured(log, ["lock_lag_ns"])["lock_lag_ns"] * 1e-9

    # last cycle at the lock lag, from a quarter period before its reference edge
    data = measure.read_wrdata(str(env["workdir"] / "lock_cycle.txt"), ["i", "up", "dn"])
    t = data["time"]
    start = FIRST_EDGE + 3 * PERIOD - PERIOD / 4
    up = pulse_widths(t, data["up"], env["vdd"] / 2, start, start + PERIOD)
    dn = pulse_widths(t, data["dn"], env["vdd"] / 2, start, start + PERIOD)
    if up.size != 1 or dn.size != 1:
        raise ValueError(f"lock cycle shows {up.size} UP and {dn.size} DN pulses, expected one each")
    grid = np.linspace(start, start + PERIOD, 2001)

    return {
        "icp_up_a": icp_up, "icp_dn_a": icp_dn, "offset_a": offset, "vmid_v": values["vmid_v"],
        "hold_tie_ohm": tie,
        "pfd_delay_s": float(dn[0]), "lock_lag_s": lock_lag, "up_width_s": float(up[0]),
        "weights": state_weights(up[0], dn[0]),
        "pump_cycle": {"time_s": (grid - grid[0]).tolist(),
                       "current_a": np.interp(grid, t, data["i"]).tolist()},
        "charge_vs_phase": {"phase_s": [lag * 1e-9 for lag in LAGS_NS],
                            "charge_c": [charges[f"charge_{k}"] for k in range(1, len(LAGS_NS) + 1)]},
    }


# QVCO

BANDS = 16
TABLE_VTUNE = (0.30, 0.55, 0.80)
TARGETS_HZ = (3.92e9, 4.00e9, 4.08e9)
VCO_TMAX = 1 / (50 * 4.6e9)
KICK_AT = 0.3e-9
KICK_WIDTH = 40e-12
KICK_EDGE = 20e-12
LARGE_KICK = 1e-3
TINY_KICK = 20e-6
FIRST_SETTLE = 3e-9
STEP_SETTLE = 3e-9
WINDOW = 1e-9
RAMP = 0.2e-9
OP_STEP = 0.04
VCO_VECTORS = ["ip", "in", "qp", "qn", "vtune"]

# impulse sensitivity run
ISF_KICKS = 20
# Read one period earlier, the phase steps came out 13 % larger in rms at typical, since the
# amplitude is still recovering, so the kicks stay four periods apart.
ISF_SPACING = 4
# The kicks walk 1/17 of a cycle each, so 20 of them cover the cycle even when the band runs 0.2 % off
# the frequency that the plan assumed.
ISF_WALK = 1 / 17
ISF_CHARGE = 30e-15
ISF_FLAT = 20e-12
ISF_EDGE = 10e-12
ISF_SETTLE = 3.5e-9
BIAS_POINTS = 8


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(4)]


def vector(values):
    return "[ " + " ".join(f"{value:.7g}" for value in values) + " ]"


def vco_plan(band, levels, freq, kick=LARGE_KICK, first=FIRST_SETTLE, settle=STEP_SETTLE):
    """vtune steps and read windows of one transient that starts from the operating point."""
    vtune = [(0.0, levels[0])]
    windows = []
    t = KICK_AT + first
    for index, level in enumerate(levels):
        if index:
            vtune += [(t, levels[index - 1]), (t + RAMP, level)]
            t += RAMP + settle
        windows.append({"vtune": level, "start": t, "stop": t + WINDOW})
        t += WINDOW
    return {"band": band, "vtune": vtune, "windows": windows, "stop": t, "kick": kick,
            "kicks": {"i": KICK_AT, "q": KICK_AT + 0.25 / freq}}


def isf_plan(band, level, freq):
    """Start from a tiny kick, then small charge kicks that walk once round the cycle."""
    period = 1 / freq
    first = KICK_AT + ISF_SETTLE
    centres = [first + k * (ISF_SPACING + ISF_WALK) * period for k in range(ISF_KICKS)]
    height = ISF_CHARGE / (ISF_FLAT + ISF_EDGE)
    points = [(0.0, 0.0)]
    for centre in centres:
        begin = centre - ISF_FLAT / 2 - ISF_EDGE
        points += [(begin, 0.0), (begin + ISF_EDGE, height), (begin + ISF_EDGE + ISF_FLAT, height),
                   (begin + 2 * ISF_EDGE + ISF_FLAT, 0.0)]
    stop = centres[-1] + (ISF_SPACING + 1) * period
    return {"band": band, "vtune": [(0.0, level)], "windows": [], "stop": stop, "kick": TINY_KICK,
            "kicks": {"i": KICK_AT, "q": KICK_AT + 0.25 * period}, "isf": points,
            "centres": centres, "steady": (first - 1.5e-9, first - 0.25e-9)}


# The scale runs and the tank noise analysis hold both extracted prescalers. The point and impulse
# sensitivity runs take the vco bench's stand-in, which runs 2.8 times faster. Without the prescalers
# the tanks run about 1 MHz lower at typical. In the band table that shift crossed a step of the
# cold-start lock time (12.2 to 13.2 us), but in the point runs it moved Kvco by at most 0.5 %, the
# phase margin by 0.05 deg and the VCO jitter by 1 %, and it shows as 1 MHz of table error.
PRESCALERS = """* held at divide by 2, the one on Q a dummy
vctl ctlb 0 {vdd}
xp0r p0r ctlb vdd 0 sg13g2_inv_1
xmod mod ctlb vdd 0 sg13g2_inv_1
xwp0r p0r 0 cparasitic c=25f
xwmod mod 0 cparasitic c=25f
xprei tip tin p0r mod pre ipre0 vdd 0 prescaler
xpreq tqp tqn p0r mod pred ipre1 vdd 0 prescaler
xmmdia preb pre vdd 0 sg13g2_inv_8 ; MMD input
xmmdib preb pre vdd 0 sg13g2_inv_2
xmmdqa predb pred vdd 0 sg13g2_inv_8
xmmdqb predb pred vdd 0 sg13g2_inv_2
xwpre pre 0 cparasitic c=15f
xwpred pred 0 cparasitic c=15f
xwpreb preb 0 cparasitic c=10f
xwpredb predb 0 cparasitic c=10f
"""
STAND_IN = f".include {ROOT}/benches/prescaler_stand_in.inc"


def vco_commands(name, plan, vdd):
    lines = [f"echo \"model vco: {name}, band {plan['band']}\""]

    # the kit inverter in front of each bit flips the source level
    for bit, value in enumerate(band_bits(plan["band"])):
        lines.append(f"alter vnb{bit} dc = {0.0 if value else vdd:g}")
    lines.append(f"alter @vtune[pwl] = {vector([v for point in plan['vtune'] for v in point])}")
    for tank in ("i", "q"):
        pulse = [0, plan["kick"], plan["kicks"][tank], KICK_EDGE, KICK_EDGE, KICK_WIDTH, 1]
        lines.append(f"alter @ik{tank}[pulse] = {vector(pulse)}")
    lines.append(f"alter @iks[pwl] = {vector([v for point in plan.get('isf', [(0, 0)]) for v in point])}")
    lines.append(f"tran 5p {plan['stop']:.6g} 0 {VCO_TMAX:.4g}")
    lines.append(f"wrdata {name}.txt v(ip) v(in) v(qp) v(qn) i(vtune)")
    lines.append("destroy all")
    return "\n".join(lines)


def run_vco(env, name, plan, prescalers=STAND_IN):
    """Run one plan as its own ngspice process and read its waveforms."""
    (env["workdir"] / f"{name}.txt").unlink(missing_ok=True)
    simulate(env, "vco", {"control": vco_commands(name, plan, env["vdd"]), "forcing": "",
                          "prescalers": prescalers, "solver": "klu"}, run=f"vco_{name}")
    data = measure.read_wrdata(str(env["workdir"] / f"{name}.txt"), VCO_VECTORS)
    if data["time"][-1] < plan["stop"] * (1 - 1e-6):
        raise RuntimeError(f"{name}: transient stopped at {data['time'][-1] * 1e9:.2f} ns")
    return data


def window_frequencies(t, vdiff, windows):
    """Frequency in each window and its change from the nanosecond before (settling)."""
    found = []
    for window in windows:
        freq = measure.frequency(t, vdiff, 0.0, window["start"], window["stop"])
        before = measure.frequency(t, vdiff, 0.0, window["start"] - WINDOW, window["start"])
        found.append({**window, "freq": freq, "drift": freq - before})
    return found


def table_from_scale(scale, bank_caps):
    """Band table from two measured bands at each vtune and the bank's capacitance for every code.

    Each vtune level gives an inductance and a rest capacitance from 1/w^2 = L (C_rest + C_bank)."""
    bank_caps = np.asarray(bank_caps, dtype=float)
    if bank_caps.shape != (BANDS,) or not np.all(np.isfinite(bank_caps)) or np.any(bank_caps <= 0):
        raise ValueError("bank capacitance must hold 16 positive values")
    table = np.zeros((BANDS, len(TABLE_VTUNE)))
    inductance = []
    for column, level in enumerate(TABLE_VTUNE):
        low, high = scale[(0, level)], scale[(BANDS - 1, level)]
        if not 0 < low < high:
            raise ValueError(f"band 15 must run above band 0 at {level:.2f} V ({low:.4g}, {high:.4g} Hz)")
        inverse = [1 / (2 * np.pi * low) ** 2, 1 / (2 * np.pi * high) ** 2]
        henry = (inverse[0] - inverse[1]) / (bank_caps[0] - bank_caps[-1])
        if henry <= 0:
            raise ValueError("the bank capacitance does not fall from code 0 to code 15")
        rest = inverse[0] / henry - bank_caps[0]
        table[:, column] = 1 / (2 * np.pi * np.sqrt(henry * (rest + bank_caps)))
        inductance.append(henry)
    return table, inductance


def pick_point(table, target, hold_v):
    """Band the search takes with vtune held at hold_v, and the vtune that reaches the target in it."""
    table = np.asarray(table, dtype=float)
    at_hold = [np.interp(hold_v, TABLE_VTUNE, row) for row in table]
    band = int(np.argmin(np.abs(np.array(at_hold) - target)))
    coefficients = np.polyfit(TABLE_VTUNE, table[band], 2)
    coefficients[-1] -= target
    roots = [r.real for r in np.roots(coefficients) if abs(r.imag) < 1e-9 and 0.1 <= r.real <= 1.0]
    if not roots:
        raise ValueError(f"band {band} does not reach {target / 1e9:.3f} GHz within 0.1 to 1.0 V")
    return band, float(min(roots, key=lambda r: abs(r - hold_v)))


def bank_deck_values(vcm, vdd, freq=4e9):
    banks, reads = [], []
    for code in range(BANDS):
        bits = " ".join(f"b{code}_{bit}" for bit in range(4))
        banks.append(f"xbank{code} tp{code} tn{code} {bits} vdd 0 cap_bank")
        banks.append(f"vtp{code} tp{code} 0 dc {vcm:.4f} ac 0.5")
        banks.append(f"vtn{code} tn{code} 0 dc {vcm:.4f} ac 0.5 180")
        for bit, value in enumerate(band_bits(code)):
            banks.append(f"vb{code}_{bit} b{code}_{bit} 0 dc {vdd * value:g}")
        reads.append(f"let c = -imag(i(vtp{code}))/(2*pi*{freq:g})")
        reads.append(f"echo \"bank_cap_{code} = $&c\"")
    return {"banks": "\n".join(banks), "reads": "\n".join(reads), "freq": f"{freq:g}"}


def measure_bank(env, vcm):
    """Differential capacitance of the bank at 4 GHz for each code, about the tank level vcm."""
    spice.say(f"model: capacitor bank at {vcm:.3f} V")
    log = simulate(env, "bank", bank_deck_values(vcm, env["vdd"]))
    values = spice.measured(log, [f"bank_cap_{code}" for code in range(BANDS)])
    return [values[f"bank_cap_{code}"] for code in range(BANDS)]


def tank_edges(data):
    return measure.crossings(data["time"], data["ip"] - data["in"], 0.0, "rise")


def scale_plans():
    """Bands 0 and 15 at the three table levels, each read after the varactor gates have settled.

    The band table comes from these six oscillating points and the bank's capacitance at every code
    (measure_bank), instead of 48 oscillating points, which would take ten CPU minutes a corner. At
    typical it came within 3.3 MHz (1.8 MHz rms) of the vco bench's 48 points on the same circuits."""
    return {"scale_low": vco_plan(0, TABLE_VTUNE, 3.7e9),
            "scale_high": vco_plan(BANDS - 1, TABLE_VTUNE[::-1], 4.35e9)}


def read_scale(waves, plans):
    """Frequency at each band and level of the scale runs, the worst settling drift and the tank level."""
    scale, drift, levels = {}, 0.0, []
    for name, plan in plans.items():
        data = waves[name]
        vdiff = data["ip"] - data["in"]
        for found in window_frequencies(data["time"], vdiff, plan["windows"]):
            scale[(plan["band"], found["vtune"])] = found["freq"]
            drift = max(drift, abs(found["drift"]))
            edges = tank_edges(data)
            own = edges[(edges >= found["start"]) & (edges <= found["stop"])]
            levels.append(measure.average(data["time"], 0.5 * (data["ip"] + data["in"]), own[0], own[-1]))
    return {"scale": scale, "drift_hz": drift, "vcm": float(np.mean(levels))}


def point_plans(table, hold_v):
    """Runs at the bands and voltages that reach each target, vtune stepping up and back down by OP_STEP."""
    plans = {}
    for index, target in enumerate(TARGETS_HZ):
        band, level = pick_point(table, target, hold_v)
        low, high = level - OP_STEP / 2, level + OP_STEP / 2
        plans[f"point{index}"] = dict(vco_plan(band, (low, high, low), target), level=level)
    return plans


def read_operating_points(waves, plans, table):
    """Kvco, frequency and the vtune load at each target.

    The mean of the two outer windows takes out the slow drift that is left after the varactor gates
    have settled, to first order."""
    points = []
    for index, target in enumerate(TARGETS_HZ):
        plan = plans[f"point{index}"]
        band, level = plan["band"], plan["level"]
        data = waves[f"point{index}"]
        t = data["time"]
        current = -data["vtune"]
        edges = tank_edges(data)
        windows = window_frequencies(t, data["ip"] - data["in"], plan["windows"])
        outer = 0.5 * (windows[0]["freq"] + windows[2]["freq"])
        kvco = (windows[1]["freq"] - outer) / OP_STEP
        if kvco <= 0:
            raise ValueError(f"Kvco is not positive in band {band} at {level:.3f} V ({kvco:.4g} Hz/V)")

        # charge over whole cycles between the ends of the windows, less the leakage
        ends, leak = [], []
        for window in windows:
            own = edges[(edges >= window["start"]) & (edges <= window["stop"])]
            ends.append(own[-1])
            leak.append(measure.average(t, current, own[0], own[-1]))
        rise = measure.vtune_cap_pf(t, current, ends[0], ends[1], OP_STEP, 0.5 * (leak[0] + leak[1]))
        fall = measure.vtune_cap_pf(t, -current, ends[1], ends[2], OP_STEP, -0.5 * (leak[1] + leak[2]))
        middle = 0.5 * (windows[1]["freq"] + outer)
        points.append({"f_hz": target, "band": band, "vctrl_v": level + (target - middle) / kvco,
                       "kvco_hz_per_v": kvco, "vtune_cap_f": 0.5 * (rise + fall) * 1e-12,
                       "cap_rise_f": rise * 1e-12, "cap_fall_f": fall * 1e-12,
                       "table_error_hz": float(np.interp(level, TABLE_VTUNE, table[band])) - middle,
                       "drift_hz": windows[2]["freq"] - windows[0]["freq"]})
    return points


def isf_steps(edges, reference, centres, charge, average=2):
    """Phase step per charge (rad/C) of each kick, and the kick's phase in the cycle (rad).

    The kicked run's rising edges are timed against a run without kicks, edge by edge, so the
    slow start-up drift of both drops out. Each kick's step is the change of that difference
    over the last edges before the next kick, once the amplitude has recovered."""
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if charge == 0 or centres.size < 2:
        raise ValueError("impulse sensitivity needs a charge and two kicks")
    start = centres[0] - 0.5 * (centres[1] - centres[0])
    edges, reference = edges[edges >= start], reference[reference >= start]
    count = min(edges.size, reference.size)
    if count < 4 or abs(edges[0] - reference[0]) > 0.1 * (reference[1] - reference[0]):
        raise ValueError("the kicked and the plain run do not start together")
    edges, reference = edges[:count], reference[:count]
    period = np.median(np.diff(reference))
    if np.any(np.abs(np.diff(edges) - period) > 0.5 * period):
        raise ValueError("the tank edges skip or repeat a cycle")

    # edge-by-edge difference, read just before each next kick
    shift = edges - reference
    stops = np.append(centres[1:], reference[-1] + period)
    totals = []
    for kick, stop in zip(centres, stops):
        before = np.nonzero(reference < stop - 0.2 * period)[0][-average:]
        if before.size < average or reference[before[0]] < kick + period:
            raise ValueError("too few edges between the kicks")
        totals.append(np.mean(shift[before]))
    steps = np.diff(np.concatenate(([0.0], totals)))

    # the kick's place after the last rising edge before it
    phases = []
    for centre in centres:
        before = reference[reference <= centre]
        if before.size == 0:
            raise ValueError("a kick comes before the first edge")
        phases.append(2 * np.pi * ((centre - before[-1]) / period % 1.0))
    return np.array(phases), -2 * np.pi * steps / period / charge


def isf_mean(phases, values, points=720):
    """Cycle mean of the impulse sensitivity, however the kicks fell on the cycle."""
    return float(np.mean(isf_at(phases, values, 2 * np.pi * np.arange(points) / points)))


def isf_at(phases, values, phase):
    """Impulse sensitivity at phase, interpolated round the circle."""
    order = np.argsort(phases)
    x = np.asarray(phases)[order]
    y = np.asarray(values)[order]
    return np.interp(np.mod(phase, 2 * np.pi), np.concatenate(([x[-1] - 2 * np.pi], x, [x[0] + 2 * np.pi])),
                     np.concatenate(([y[-1]], y, [y[0]])))


def vco_phase_noise(phases, sensitivity, bias_phases, freq, densities, carrier, offsets, tanks=2):
    """L(offset) in dBc/Hz from the impulse sensitivity and the tank noise current at the bias points.

    densities[j] is the one-sided current noise (A^2/Hz) into one tank at bias_phases[j]. The density
    at the carrier stands for the white noise near every harmonic, weighted by the sensitivity at its
    bias point. What the density holds above that at the offset (flicker) is taken as stationary, at
    its cycle mean, and reaches the phase through the mean sensitivity, since .noise gives no sign
    for its modulation over the cycle."""
    freq = np.asarray(freq, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if densities.shape != (len(bias_phases), freq.size) or np.any(densities <= 0):
        raise ValueError("need one positive noise density for each bias point and frequency")
    offsets = np.asarray(offsets, dtype=float)
    if np.any(offsets < freq[0]) or np.any(offsets > freq[-1]) or carrier > freq[-1]:
        raise ValueError("the noise analysis does not span the offsets and the carrier")
    gain = isf_at(phases, sensitivity, np.asarray(bias_phases))

    def at(f):
        return np.exp([np.interp(np.log(f), np.log(freq), np.log(row)) for row in densities]).T

    white = at(np.array([carrier]))[0]
    excess = np.clip(at(offsets) - white[None, :], 0.0, None)
    low = isf_mean(phases, sensitivity) ** 2 * np.mean(excess, axis=1)
    level = tanks * (np.mean(gain ** 2 * white) + low) / (2 * (2 * np.pi * offsets) ** 2)
    return 10 * np.log10(level)


def isf_plans(band, level, freq):
    """The kicked run and the plain run that times it."""
    plan = isf_plan(band, level, freq)
    return {"isf": plan, "plain": dict(plan, isf=[(0.0, 0.0)])}


def analyse_isf(data, plain, plan):
    """Impulse sensitivity, start-up time and the tank voltages at the bias points of one cycle."""
    t = plain["time"]
    vdiff = plain["ip"] - plain["in"]
    edges = tank_edges(plain)
    phases, sensitivity = isf_steps(tank_edges(data), edges, plan["centres"], ISF_CHARGE)

    # start-up from the tiny kick, against the amplitude before the first charge kick
    start, stop = plan["steady"]
    amplitude = float(np.max(np.abs(vdiff[(t >= start) & (t <= stop)])))
    startup = measure.startup_ns(t, vdiff, KICK_AT, amplitude) * 1e-9

    # bias points over the last whole cycle before the kicks
    before = edges[edges <= stop]
    first, last = before[-2], before[-1]
    bias_phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = first + (last - first) * bias_phases / (2 * np.pi)
    tanks = {node: np.interp(times, t, plain[node]) for node in ("ip", "in", "qp", "qn")}
    return {"phases": phases, "sensitivity": sensitivity, "startup_s": startup, "amplitude_v": amplitude,
            "freq": measure.frequency(t, vdiff, 0.0, start, stop), "bias_phases": bias_phases,
            "tanks": tanks, "band": plan["band"], "vtune": plan["vtune"][0][1]}


FORCING = """* A 1 TOhm shunt on every node lets the noise analysis find its operating point.
.option rshunt=1e12
* hold the tanks at one instant of the cycle, sense the differential current into tank I
vfip ip 0 dc 0.6 ac 1
vfin in 0 dc 0.6
vfqp qp 0 dc 0.6
vfqn qn 0 dc 0.6
hsense sensed 0 poly(2) vfip vfin 0 0.5 -0.5
"""


def measure_vco_noise(env, isf, offsets):
    """Tank noise current at the bias points (.noise) and the phase noise it gives."""
    lines = ["save all"]
    for bit, value in enumerate(band_bits(isf["band"])):
        lines.append(f"alter vnb{bit} dc = {0.0 if value else env['vdd']:g}")
    lines.append(f"alter @vtune[pwl] = [ 0 {isf['vtune']:.5f} ]")
    for point in range(BIAS_POINTS):
        lines.append(f"echo \"model vco: tank noise at bias point {point}\"")
        for node in ("ip", "in", "qp", "qn"):
            lines.append(f"alter vf{node} dc = {isf['tanks'][node][point]:.5f}")
        lines += ["noise v(sensed) vfip dec 10 1k 10g", "setplot previous",
                  f"wrdata noise_tank{point}.txt onoise_spectrum", "destroy all"]
    simulate(env, "vco", {"control": "\n".join(lines), "forcing": FORCING, "prescalers": PRESCALERS,
                          "solver": ""}, run="vco_noise")
    spectra = [spectrum(env["workdir"] / f"noise_tank{point}.txt") for point in range(BIAS_POINTS)]
    freq = spectra[0][0]
    densities = np.array([density ** 2 for _, density in spectra])
    level = vco_phase_noise(isf["phases"], isf["sensitivity"], isf["bias_phases"], freq, densities,
                            isf["freq"], offsets)
    return {"offset_hz": list(map(float, offsets)), "l_dbc_per_hz": level.tolist()}, freq, densities


# divider

DIVIDER_WORDS = tuple(range(15, 6, -1))
DIVIDER_FREQ = 4.0e9
DIVIDER_START = 6e-9
WORD_HOLD = 1.3
# The first word holds one cycle more, so that a whole cycle of it starts after the second div edge
# read, however the first edges fall about the start. With one cycle less, a fast chain put its
# first edge just before the start and word 15 went unread.
FIRST_HOLD = WORD_HOLD + 1


def word_sources(words, vdd, freq=DIVIDER_FREQ, start=DIVIDER_START):
    """PWL of each word bit: the first word from time 0 to FIRST_HOLD cycles after the start, each
    later one for WORD_HOLD cycles."""
    period = 1 / freq
    times = [0.0]
    t = start
    for index, word in enumerate(words[:-1]):
        t += (FIRST_HOLD if index == 0 else WORD_HOLD) * (16 + word) * period
        times.append(t)
    stop = t + 3.2 * (16 + words[-1]) * period
    bits = []
    for bit in range(4):
        points = []
        for k, (time, word) in enumerate(zip(times, words)):
            level = vdd * ((word >> bit) & 1)
            if k:
                points.append((time, points[-1][1]))
                time += EDGE
            points.append((time, level))
        bits.append(" ".join(f"{time:.6g} {level:g}" for time, level in points))
    return bits, stop


def divider_delays(vco_edges, div_edges, period):
    """Delay from the VCO edge to the div edge for each word, read from the division cycles' lengths.

    The delay of a div edge follows the word on the pins while the cycle before it runs, which is the
    word of the cycle that the edge starts, so each edge is filed under the next cycle's length.
    A div edge's lag behind the VCO edges is known only within one VCO period. The lags are unwrapped
    about their circular mean and put between one and two periods, since the prescaler alone takes
    about one period."""
    vco_edges, div_edges = np.asarray(vco_edges, dtype=float), np.asarray(div_edges, dtype=float)
    if vco_edges.size < 2 or div_edges.size < 2:
        raise ValueError("need VCO and div edges")
    lag = np.mod(div_edges - vco_edges[0], period)
    angle = 2 * np.pi * lag / period
    centre = np.mod(np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))), 2 * np.pi) * period / (2 * np.pi)
    lag = centre + np.mod(lag - centre + period / 2, period) - period / 2 + period
    found = {}
    for k in range(1, div_edges.size - 1):
        word = int(round((div_edges[k + 1] - div_edges[k]) / period)) - 16
        found.setdefault(word, []).append(lag[k])
    return {word: float(np.mean(delays)) for word, delays in sorted(found.items())}


def measure_divider(env, words=DIVIDER_WORDS):
    """Divider delay at each word (P = 7..15 unless given) with a 4 GHz tank-like drive.

    The words run downwards, so the last and longest wait is for the shortest cycle."""
    words = sorted(words, reverse=True)
    spice.say(f"model: divider delays for P = {words[-1]}..{words[0]}")
    bits, stop = word_sources(words, env["vdd"])
    simulate(env, "divider", {"freq": f"{DIVIDER_FREQ:g}", "stop": f"{stop:.6g}",
                              "tmax": f"{1 / (30 * DIVIDER_FREQ):.4g}",
                              **{f"bit{bit}": bits[bit] for bit in range(4)}})
    data = measure.read_wrdata(str(env["workdir"] / "divider.txt"), ["tkp", "tkn", "out", "div"])
    t = data["time"]
    half = env["vdd"] / 2
    inside = lambda edges: edges[edges > DIVIDER_START]  # noqa: E731
    delays = divider_delays(inside(measure.crossings(t, data["tkp"] - data["tkn"], 0.0, "rise")),
                            inside(measure.crossings(t, data["div"], half, "rise")), 1 / DIVIDER_FREQ)
    missing = [word for word in words if word not in delays]
    if missing:
        raise ValueError(f"no division cycle was read for the words {missing}")
    words.sort()
    return {"p": words, "delay_s": [delays[word] for word in words]}


# bias

EN_AT = 100e-9
BIAS_STOP = 2.1e-6
SETTLED_SHARE = 0.01


def settle_time(t, x, start, share=SETTLED_SHARE):
    """Time from start until x stays within share of its final value, the mean of the last tenth."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    final = np.mean(x[t >= t[-1] - 0.1 * (t[-1] - start)])
    if final == 0:
        raise ValueError("the final value is zero, so no share of it can be judged")
    outside = np.nonzero((t >= start) & (np.abs(x - final) > share * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    if t[outside[-1]] > start + 0.8 * (t[-1] - start):
        raise ValueError("the signal has not settled within the first four fifths of the run")
    return float(t[outside[-1] + 1] - start)


def measure_bias(env):
    """Settled vmid and the time from en to the VCO currents and vmid within 1 % of their final values."""
    spice.say("model: bias start-up")
    simulate(env, "bias", {"en_at": f"{EN_AT:g}", "en_rise": f"{EN_AT + 40e-12:.6g}",
                           "stop": f"{BIAS_STOP:g}"})
    data = measure.read_wrdata(str(env["workdir"] / "bias_start.txt"), ["en", "iv0", "iv1", "vmid"])
    t = data["time"]
    start = measure.crossings(t, data["en"], env["vdd"] / 2, "rise")
    if start.size != 1:
        raise ValueError(f"en rose {start.size} times")
    startup = max(settle_time(t, data[key], start[0]) for key in ("iv0", "iv1", "vmid"))
    return {"vmid_v": float(data["vmid"][-1]), "startup_s": startup}
