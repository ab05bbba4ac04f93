# Kept-band phase margin bench

import concurrent.futures
import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# Take the model package before benches/ goes on the path, since benches/model.py would hide it.
from model import band_search, pll  # noqa: E402

sys.path.insert(1, str(ROOT / "benches"))
import measure  # noqa: E402
import model_blocks as blocks  # noqa: E402
import spice  # noqa: E402

WORKERS = int(os.environ.get("MARGIN_WORKERS", "2"))   # ngspice runs at once in one corner
TARGETS_HZ = np.arange(3920, 4081) * 1e6
PUMP_WINDOW_V = (0.30, 0.80)
LEVEL_STEP_V = 0.05
LEVELS_OUT = 6                 # grid points each side of vmid, which reach past both window ends
PUMP_LEVELS_V = (0.25, 0.40, 0.55, 0.70, 0.85)

# One transient a band and level, from the operating point with the AC-coupled biases preset
PROBE_STOP = 7.0e-9
PROBE_FROM = 5.5e-9
READ = (5.0e-9, 6.0e-9)
CHECK = (4.0e-9, 5.0e-9)
CAP_AT = 6.0e-9
CAP_RAMP = 0.1e-9
CAP_STEP = 0.02
CAP_READ = (8.0e-9, 9.0e-9)
STOP = 9.0e-9
PRESET_NODES = ("vn", "vb", "gpl", "gnl", "gp1", "gn1", "vgp", "vgn")
# vn and vb have no DC load, so in lock they sit at their divider taps behind the 100k filters.
TAP_ERROR_V = 5e-3
DRIFT_HZ = 1e6
WAVES = ["ip", "in", "itune", "vbi", "vbri", "vni", "vnri", "vbq", "vbrq", "vnq", "vnrq"]
FIRST_GUESS_STEP_HZ = 43e6


# decks

def band_lines(band, level, vdd, step=False):
    """Band bits, a held vtune with the capacitance step, and the kicks that start Q lagging I."""
    lines = [f"alter vnb{bit} dc = {0.0 if value else vdd:g}" for bit, value in enumerate(blocks.band_bits(band))]
    vtune = [0.0, level]
    if step:
        vtune += [CAP_AT, level, CAP_AT + CAP_RAMP, level + CAP_STEP]
    lines.append(f"alter @vtune[pwl] = {blocks.vector(vtune)}")
    quarter = 0.25 / (3.70e9 + band * FIRST_GUESS_STEP_HZ)
    for tank, at in (("i", blocks.KICK_AT), ("q", blocks.KICK_AT + quarter)):
        kick = [0, blocks.LARGE_KICK, at, blocks.KICK_EDGE, blocks.KICK_EDGE, blocks.KICK_WIDTH, 1]
        lines.append(f"alter @ik{tank}[pulse] = {blocks.vector(kick)}")
    return lines


def saved_nodes():
    return [f"v(xqvco.xcore{core}.{node})" for core in "iq" for node in PRESET_NODES]


def read_lines(name, band, level, vdd):
    """The read transient: frequency, then a vtune step for the load, with the taps saved."""
    taps = " ".join(f"v(xqvco.xcore{core}.{node})" for core in "iq" for node in ("vb", "vbr", "vn", "vnr"))
    return [*band_lines(band, level, vdd, step=True),
            f"save v(ip) v(in) v(vtune) i(vtune) {taps}",
            f"tran 5p {STOP:.4g} 0 {blocks.VCO_TMAX:.4g}",
            f"wrdata {name}.txt v(ip) v(in) i(vtune) {taps}",
            "destroy all"]


def probe_commands(name, band, level, vdd):
    """Preset each AC-coupled bias at its operating point less the step that the start-up gives it,
    print the presets and read the level with them."""
    lines = [f"echo \"band_margin: {name}, band {band} at {level:.4f} V\"", *band_lines(band, level, vdd),
             "save " + " ".join(saved_nodes()), "op"]
    lines += ["foreach core i q", "  foreach node " + " ".join(PRESET_NODES),
              "    let value = v(xqvco.xcore{$core}.{$node})",
              "    alterparam preset_{$core}_{$node} = $&value", "  end", "end", "reset"]
    lines += [*band_lines(band, level, vdd), "save v(ip) v(in) " + " ".join(saved_nodes()),
              f"tran 5p {PROBE_STOP:.4g} 0 {blocks.VCO_TMAX:.4g}",
              "let vi = v(ip) - v(in)",
              f"meas tran ta when vi=0 rise=1 td={PROBE_FROM:.4g}",
              f"meas tran tb when vi=0 rise=5 td={PROBE_FROM:.4g}",
              "foreach core i q", "  foreach node " + " ".join(PRESET_NODES),
              "    meas tran started avg v(xqvco.xcore{$core}.{$node}) from=$&ta to=$&tb",
              "    let value = 2*v(xqvco.xcore{$core}.{$node})[0] - started",
              "    alterparam preset_{$core}_{$node} = $&value",
              "    echo \"preset_{$core}_{$node} = $&value\"", "  end", "end",
              "destroy all", "reset"]
    return "\n".join(lines + read_lines(name, band, level, vdd))


def level_commands(name, band, level, vdd, presets):
    lines = [f"echo \"band_margin: {name}, band {band} at {level:.4f} V\""]
    lines += [f"alterparam {key} = {value:.6f}" for key, value in sorted(presets.items())]
    lines.append("reset")
    return "\n".join(lines + read_lines(name, band, level, vdd))


def run_deck(env, name, control):
    (env["workdir"] / f"{name}.txt").unlink(missing_ok=True)
    return blocks.simulate(env, "vco", {"control": control, "forcing": f".include {ROOT}/benches/qvco_preset.inc",
                                        "prescalers": blocks.STAND_IN, "solver": "klu"}, run=name)


# one read

def read_point(path, level):
    """Frequency, vtune load and bias settling of one read transient."""
    data = measure.read_wrdata(str(path), WAVES)
    t = data["time"]
    if t[-1] < STOP * (1 - 1e-6):
        raise RuntimeError(f"{path.name}: transient stopped at {t[-1] * 1e9:.2f} ns")
    vi = data["ip"] - data["in"]
    edges = measure.crossings(t, vi, 0.0, "rise")
    own = edges[(edges >= READ[0]) & (edges <= READ[1])]
    later = edges[(edges >= CAP_READ[0]) & (edges <= CAP_READ[1])]
    if own.size < 4 or later.size < 2:
        raise ValueError(f"{path.name}: no steady oscillation at {level:.3f} V")
    freq = measure.frequency(t, vi, 0.0, *READ)
    drift = freq - measure.frequency(t, vi, 0.0, *CHECK)
    taps = max(abs(measure.average(t, data[f"v{node}{core}"] - data[f"v{node}r{core}"], own[0], own[-1]))
               for node in "bn" for core in "iq")
    current = -data["itune"]
    leak = measure.average(t, current, own[0], own[-1])
    cap = measure.vtune_cap_pf(t, current, own[-1], later[-1], CAP_STEP, leak) * 1e-12
    return {"level": level, "freq": freq, "drift": drift, "tap_error": taps, "cap": cap,
            "stepped": measure.frequency(t, vi, 0.0, *CAP_READ)}


def check_read(name, point):
    if abs(point["drift"]) > DRIFT_HZ:
        raise ValueError(f"{name}: frequency still moving, {point['drift'] / 1e6:.2f} MHz from the nanosecond before")
    if point["tap_error"] > TAP_ERROR_V:
        raise ValueError(f"{name}: vb or vn is {point['tap_error'] * 1e3:.1f} mV off its divider tap at the read")
    return point


# tuning curves

def grid(vmid):
    """Control voltages read in a band: vmid and LEVEL_STEP_V steps each side of it."""
    return [round(vmid + LEVEL_STEP_V * k, 4) for k in range(-LEVELS_OUT, LEVELS_OUT + 1)]


def lock_point(levels, freqs, target, centre):
    """vctrl where the band's monotone cubic reaches the target, nearest the centre, and the slope there.

    None when the band does not reach the target over the levels read."""
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if levels.size < 2 or levels.shape != freqs.shape or np.any(np.diff(levels) <= 0):
        raise ValueError("a tuning curve needs two or more levels in rising order")
    curve = interpolate.PchipInterpolator(levels, freqs)
    slope = curve.derivative()
    fine = np.linspace(levels[0], levels[-1], 20 * (levels.size - 1) + 1)
    above = curve(fine) - target
    roots = []
    for index in np.nonzero(np.sign(above[:-1]) != np.sign(above[1:]))[0]:
        roots.append(optimize.brentq(lambda v: curve(v) - target, fine[index], fine[index + 1], xtol=1e-7))
    roots = [root for root in roots if slope(root) > 0]
    if not roots:
        return None
    vctrl = min(roots, key=lambda root: abs(root - centre))
    return float(vctrl), float(slope(vctrl))


class Band:
    """Reads of one band, keyed by level."""

    def __init__(self, band, presets):
        self.band = band
        self.presets = presets
        self.points = {}

    def add(self, point):
        self.points[point["level"]] = point

    def curve(self):
        levels = sorted(self.points)
        return levels, [self.points[level]["freq"] for level in levels]

    def cap_at(self, vctrl):
        levels = sorted(self.points)
        return float(np.interp(vctrl, [level + CAP_STEP / 2 for level in levels],
                               [self.points[level]["cap"] for level in levels]))


# pump, filter and divider

def pump_icp(env, levels):
    """Mean of the UP and DN currents with the pump output held at each level."""
    found = []
    for level in levels:
        log = blocks.simulate(env, "pump_static", {"vlock": f"{level:.4f}", "vlock_high": f"{level + 0.05:.4f}"},
                              run=f"pump_static_{level:.2f}")
        values = spice.measured(log, ["idle_a", "up_a", "down_a", "vmid_v"])
        icp_up, icp_dn, _ = blocks.pump_currents(values["idle_a"], values["up_a"], values["down_a"])
        found.append({"level": level, "icp_up_a": icp_up, "icp_dn_a": icp_dn, "vmid_v": values["vmid_v"]})
    return found


def divider_words(targets=TARGETS_HZ):
    """Words P = N - 16 on either side of every target's mean word."""
    ratios = np.asarray(targets) / blocks.F_REF - 16
    return list(range(int(np.floor(ratios.min())), int(np.ceil(ratios.max())) + 1))


def pfd_delay(env, vmid):
    """Width of DN in the lock cycle of the model's pump deck, with the pump output near vmid."""
    return blocks.measure_pump(env, vmid)["pfd_delay_s"]


# margins

def margins(bands, vmid, icp, loop, targets=TARGETS_HZ):
    """Phase margin of every target with every band that the search can keep for it.

    A target that its kept band reaches only outside the pump's window, or not at all over the
    levels read, or that the search flags as out of reach, is a miss."""
    vmid_hz = {number: band.points[vmid]["freq"] for number, band in bands.items()}
    levels = [entry["level"] for entry in icp]
    results = []
    for target in targets:
        for number, cal_fail in band_search.keepable(vmid_hz, target):
            case = {"target_hz": float(target), "band": number, "cal_fail": cal_fail}
            found = lock_point(*bands[number].curve(), target, vmid)
            if cal_fail or found is None or not PUMP_WINDOW_V[0] <= found[0] <= PUMP_WINDOW_V[1]:
                case.update(miss=True, vctrl_v=found[0] if found else float("nan"),
                            kvco_hz_per_v=found[1] if found else float("nan"))
                results.append(case)
                continue
            vctrl, kvco = found
            params = {**loop,
                      "icp_up_a": float(np.interp(vctrl, levels, [entry["icp_up_a"] for entry in icp])),
                      "icp_dn_a": float(np.interp(vctrl, levels, [entry["icp_dn_a"] for entry in icp]))}
            point = {"f_hz": float(target), "band": number, "vctrl_v": vctrl, "kvco_hz_per_v": kvco,
                     "vtune_cap_f": bands[number].cap_at(vctrl)}
            margin, crossover = pll.point_margin(params, point)
            case.update(miss=False, vctrl_v=vctrl, kvco_hz_per_v=kvco, vtune_cap_f=point["vtune_cap_f"],
                        icp_a=0.5 * (params["icp_up_a"] + params["icp_dn_a"]),
                        phase_margin_deg=margin, crossover_hz=crossover)
            results.append(case)
    return results


def needed_span(vmid_hz, targets=TARGETS_HZ):
    """Lowest and highest target for which each band can be kept."""
    span = {}
    for target in targets:
        for number, _ in band_search.keepable(vmid_hz, target):
            low, high = span.get(number, (target, target))
            span[number] = (min(low, target), max(high, target))
    return span


# the bench

class Bench:
    def __init__(self, env, pool):
        self.env = env
        self.pool = pool
        self.vdd = env["vdd"]
        self.bands = {}

    def open_band(self, number, vmid):
        name = f"band{number:02d}_probe"
        log = run_deck(self.env, name, probe_commands(name, number, vmid, self.vdd))
        keys = [f"preset_{core}_{node}" for core in "iq" for node in PRESET_NODES]
        band = Band(number, spice.measured(log, keys))
        band.add(check_read(name, read_point(self.env["workdir"] / f"{name}.txt", vmid)))
        return band

    def read_level(self, band, level):
        name = f"band{band.band:02d}_{level:.4f}"
        run_deck(self.env, name, level_commands(name, band.band, level, self.vdd, band.presets))
        return check_read(name, read_point(self.env["workdir"] / f"{name}.txt", level))

    def read_vmid(self, number, vmid):
        band = Band(number, self.bands[8].presets)
        band.add(self.read_level(band, vmid))
        return band

    def open_bands(self, numbers, vmid):
        jobs = {number: self.pool.submit(self.read_vmid, number, vmid) for number in sorted(numbers)}
        for number, job in jobs.items():
            self.bands[number] = job.result()
            spice.say(f"band {number} at vmid: {self.bands[number].points[vmid]['freq'] / 1e6:.2f} MHz")

    def bracket_bands(self, vmid):
        """Read bands at vmid until they reach past the targets on both sides.

        Band 8 is read first and gives the presets, then the bands about the first guess."""
        self.bands[8] = self.open_band(8, vmid)
        centre = 0.5 * (TARGETS_HZ[0] + TARGETS_HZ[-1])
        guess = 8 + int(round((centre - self.bands[8].points[vmid]["freq"]) / FIRST_GUESS_STEP_HZ))
        wanted = set(range(guess - 2, guess + 3))
        while True:
            wanted = {number for number in wanted if 0 <= number < band_search.BANDS and number not in self.bands}
            if wanted:
                self.open_bands(wanted, vmid)
            vmid_hz = {number: band.points[vmid]["freq"] for number, band in self.bands.items()}
            low, high = band_search.bracket(vmid_hz, TARGETS_HZ)
            known = sorted(self.bands)
            wanted = set()
            if low is None:
                wanted.add(known[0] - 1)
            if high is None:
                wanted.add(known[-1] + 1)
            first = known[0] if low is None else low
            last = known[-1] if high is None else high
            wanted |= {number for number in range(first, last + 1) if number not in self.bands}
            if not wanted:
                return vmid_hz

    def walk(self, band, span, vmid, direction):
        """Read levels away from vmid until the band passes the span's end or the level leaves the window."""
        levels = [level for level in grid(vmid) if (level - vmid) * direction > 0]
        levels.sort(key=lambda level: abs(level - vmid))
        end = span[1] if direction > 0 else span[0]
        for level in levels:
            point = self.read_level(band, level)
            band.add(point)
            beyond = (point["freq"] - end) * direction > 0
            outside = level > PUMP_WINDOW_V[1] if direction > 0 else level < PUMP_WINDOW_V[0]
            if beyond or outside:
                break

    def walk_bands(self, spans, vmid):
        jobs = [self.pool.submit(self.walk, self.bands[number], span, vmid, direction)
                for number, span in spans.items() for direction in (-1, 1)]
        for job in jobs:
            job.result()


def summary(cases):
    """The case with the least phase margin among those that lock inside the window, and the misses."""
    judged = [case for case in cases if not case["miss"]]
    misses = [case for case in cases if case["miss"]]
    worst = min(judged, key=lambda case: case["phase_margin_deg"]) if judged else None
    return worst, misses


def write_curves(path, bands):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "freq_mhz", "vtune_cap_pf", "tap_error_mv"])
        for number in sorted(bands):
            for level in sorted(bands[number].points):
                point = bands[number].points[level]
                writer.writerow([number, f"{level:.4f}", f"{point['freq'] / 1e6:.3f}", f"{point['cap'] * 1e12:.4f}",
                                 f"{point['tap_error'] * 1e3:.2f}"])


def write_cases(path, cases):
    keys = ["target_hz", "band", "cal_fail", "miss", "vctrl_v", "kvco_hz_per_v", "vtune_cap_f", "icp_a",
            "phase_margin_deg", "crossover_hz"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys, restval="")
        writer.writeheader()
        for case in cases:
            writer.writerow(case)


def main():
    env = spice.bench_env("band_margin")
    corner = env["corner"]
    spice.say(f"band margin bench at the {corner} corner, vdd {env['vdd']:g} V, {os.environ.get('SIGNOFF_TEMP')} C")
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            filter_job = pool.submit(blocks.measure_filter, env)
            pump_job = pool.submit(pump_icp, env, PUMP_LEVELS_V)
            divider_job = pool.submit(blocks.measure_divider, env, divider_words())
            icp = pump_job.result()
            vmid = round(icp[0]["vmid_v"], 4)
            spice.say(f"vmid {vmid:.4f} V")
            pfd_job = pool.submit(pfd_delay, env, vmid)

            bench = Bench(env, pool)
            vmid_hz = bench.bracket_bands(vmid)
            spans = needed_span(vmid_hz)
            spice.say("bands the search can keep: " + ", ".join(
                f"{number} for {low / 1e6:.0f} to {high / 1e6:.0f} MHz" for number, (low, high) in sorted(spans.items())))
            bench.walk_bands(spans, vmid)
            filter_values, _ = filter_job.result()
            delays = {"pfd_delay_s": pfd_job.result(), "div_delay_s": divider_job.result()}
    except (RuntimeError, ValueError, KeyError) as failure:
        sys.exit(f"band margin bench failed at {corner}: {failure}")

    loop = {"f_ref_hz": blocks.F_REF, "pfd_delay_s": delays["pfd_delay_s"], "div_delay_s": delays["div_delay_s"],
            "filter": filter_values, "vctrl_wire_f": spice.top_wire("vctrl")}
    try:
        cases = margins(bench.bands, vmid, icp, loop)
    except (RuntimeError, ValueError) as failure:
        sys.exit(f"band margin bench failed at {corner}: {failure}")
    write_curves(env["workdir"] / "curves.csv", bench.bands)
    write_cases(env["workdir"] / "cases.csv", cases)

    worst, misses = summary(cases)
    reads = sum(len(band.points) for band in bench.bands.values())
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.say(f"band margin bench used {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes in ngspice, "
              f"{reads} oscillator reads")
    print(f"vmid_v = {vmid:.4f}")
    print(f"oscillator_reads = {reads}")
    print(f"cases = {len(cases)}")
    print(f"kept_band_misses = {len(misses)}")
    for case in misses[:5]:
        spice.say(f"miss: {case['target_hz'] / 1e6:.0f} MHz in band {case['band']}, vctrl {case['vctrl_v']:.3f} V"
                  + (", flagged out of reach" if case["cal_fail"] else ""))
    if worst is None:
        sys.exit(f"band margin bench at {corner}: no target locks inside the pump's window")
    print(f"phase_margin_deg = {worst['phase_margin_deg']:.2f}")
    print(f"worst_target_mhz = {worst['target_hz'] / 1e6:.0f}")
    print(f"worst_band = {worst['band']}")
    print(f"worst_vctrl_v = {worst['vctrl_v']:.4f}")
    print(f"worst_kvco_mhz_per_v = {worst['kvco_hz_per_v'] / 1e6:.1f}")
    print(f"worst_vtune_cap_pf = {worst['vtune_cap_f'] * 1e12:.3f}")
    print(f"worst_crossover_mhz = {worst['crossover_hz'] / 1e6:.3f}")
    kvco = [case["kvco_hz_per_v"] / 1e6 for case in cases if not case["miss"]]
    print(f"lowest_kvco_mhz_per_v = {min(kvco):.1f}")
    print(f"highest_kvco_mhz_per_v = {max(kvco):.1f}")
    print(f"pfd_delay_ps = {delays['pfd_delay_s'] * 1e12:.1f}")


if __name__ == "__main__":
    main()
