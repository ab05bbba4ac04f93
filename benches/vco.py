# VCO bench

import concurrent.futures
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

HARNESS = ROOT / "benches" / "qvco_harness.inc"
# Both prescalers, behind the tap buffers and held at divide by 2, in the four runs that give the
# quadrature rows (DR-5). The frequency, load and pushing runs keep their bias diodes alone: with
# both prescalers in every run the bench ran over 50 minutes a corner in CI, and leaving them out
# moved band 8 by 0.65 MHz (typical, schematic).
PRESCALERS = ROOT / "benches" / "prescaler_loads.inc"
STAND_IN = ROOT / "benches" / "prescaler_stand_in.inc"
QUADRATURE_RUNS = (("band00", "reverse00"), ("band15", "reverse15"))

BANDS = 16
VTUNE = (0.30, 0.55, 0.80)
ORDER = (0.55, 0.30, 0.80)
TARGET_HZ = 4.0e9
WORKERS = 2

# vtune load from 20 mV steps in band 7, and in band 8 from a 20 MHz sine on vtune, read together
# with the pushing from a 10 MHz sine on both supplies
CAP_BAND = 7
CAP_STEP = 0.02
SINE_BAND = 8
SINE_HZ = 20e6
SINE_VOLTS = 0.01
RIPPLE_HZ = 10e6
RIPPLE_VOLTS = 0.03
SAMPLE = 0.5e-9

# kicks
KICK_AT = 0.3e-9
KICK_WIDTH = 40e-12
KICK_EDGE = 20e-12
LARGE_KICK = 1e-3
TINY_KICK = 20e-6

# timing in seconds
# The coupling-gate bias (2k with about 1.1 pF) is the slowest node after a start, and the varactor
# gate bias (1.5k with about 0.5 pF) the slowest after a vtune step. Each read waits four time constants,
# the last nanosecond of which is compared with the read window.
BIAS_SETTLE = 9e-9
STEP_SETTLE = 3e-9
WINDOW = 1.0e-9
EDGE = 50e-12
RAMP = 0.5e-9
MAX_STEP = 1 / (50 * 4.6e9)
# The tank steps are set by trap's truncation tolerance, not by MAX_STEP. A looser tolerance lowers
# every frequency (band 1 read 0.9 MHz low at 14, typical), so only the reversed starts take one,
# since no frequency of theirs is printed and their lag and current barely move. The sine run keeps
# the default, because at 25 the pushing at slow read 8.9 MHz/V against 6.05.
TRTOL = 7
LOOSE_TRTOL = 25
DRIFT_HZ = 1e6
AMPLITUDE_DRIFT = 0.02

VECTORS = ["ip", "in", "qp", "qn", "vtune", "itune", "icore", "vcore"]


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(4)]


# kick timing only
def nominal_hz(band):
    return 3.70e9 + band * (4.35e9 - 3.70e9) / (BANDS - 1)


def kicks(band, rotation):
    quarter = 1 / nominal_hz(band) / 4
    if rotation == "reverse":
        return {"i": KICK_AT + quarter, "q": KICK_AT}
    return {"i": KICK_AT, "q": KICK_AT + quarter}


# schedule of one transient

def plan(band, rotation="forward", kick=LARGE_KICK, levels=ORDER, trtol=TRTOL):
    """Hold each level, stepping vtune between them, and read each after its biases have settled.

    In the capacitance band each level is read on both sides of a 20 mV ramp."""
    def steps(level):
        if band == CAP_BAND:
            return [level - CAP_STEP / 2, level + CAP_STEP / 2]
        return [level]

    vtune = [(0.0, steps(levels[0])[0])]
    windows = []
    ramps = []
    start = KICK_AT + BIAS_SETTLE
    for level in levels:
        for index, volts in enumerate(steps(level)):
            if windows:
                step = windows[-1]["stop"]
                slope = RAMP if index else EDGE
                vtune += [(step, vtune[-1][1]), (step + slope, volts)]
                start = step + slope + STEP_SETTLE
            windows.append({"vtune": level, "start": start, "stop": start + WINDOW})
            if index:
                ramps.append({"vtune": level, "first": len(windows) - 2, "second": len(windows) - 1})
    return {"band": band, "rotation": rotation, "kick": kick, "kicks": kicks(band, rotation),
            "vtune": vtune, "windows": windows, "ramps": ramps, "sines": False, "trtol": trtol,
            "stop": windows[-1]["stop"]}


def plan_sines(band=SINE_BAND, level=0.55):
    """Both sines run from the start, so that the biases follow them by the read, one ripple cycle long."""
    start = KICK_AT + BIAS_SETTLE
    stop = start + 1 / RIPPLE_HZ
    times = np.arange(0, stop + WINDOW + SAMPLE / 2, SAMPLE)
    vtune = level + SINE_VOLTS * np.sin(2 * np.pi * SINE_HZ * times)
    return {"band": band, "rotation": "forward", "kick": LARGE_KICK, "kicks": kicks(band, "forward"),
            "vtune": list(zip(times, vtune)), "ripple": list(zip(times, RIPPLE_VOLTS * np.sin(2 * np.pi * RIPPLE_HZ * times))),
            "windows": [{"vtune": level, "start": start, "stop": stop}], "ramps": [], "sines": True,
            "trtol": TRTOL, "stop": stop + WINDOW}


def vector(values):
    return "[ " + " ".join(f"{value:.6g}" for value in values) + " ]"


def commands(name, schedule, vdd):
    lines = [f"echo \"vco: {name}, band {schedule['band']}, {schedule['rotation']} start\""]

    # the kit inverter in front of each bit flips the source level
    for bit, value in enumerate(band_bits(schedule["band"])):
        lines.append(f"alter vnb{bit} dc = {0.0 if value else vdd:g}")
    points = [value for point in schedule["vtune"] for value in point]
    lines.append(f"alter @vtune[pwl] = {vector(points)}")
    supply = [0, vdd]
    if schedule["sines"]:
        supply = [value for time, ripple in schedule["ripple"] for value in (time, vdd + ripple)]
    for source in ("vdd", "vcore"):
        lines.append(f"alter @{source}[pwl] = {vector(supply)}")
    for tank in ("i", "q"):
        pulse = [0, schedule["kick"], schedule["kicks"][tank], KICK_EDGE, KICK_EDGE, KICK_WIDTH, 1]
        lines.append(f"alter @ik{tank}[pulse] = {vector(pulse)}")

    lines.append(f"option trtol={schedule['trtol']:g}")
    lines.append(f"tran 5p {schedule['stop']:.6g} 0 {MAX_STEP:.4g}")
    lines.append(f"wrdata {name}.txt v(ip) v(in) v(qp) v(qn) v(vtune) i(vtune) i(vcore) v(vddcore)")
    lines.append("destroy all")
    return "\n".join(lines)


def deck(title, runs, header, netlist, vdd, kit, loads):
    control = "\n\n".join(commands(name, schedule, vdd) for name, schedule in runs.items())
    return f"""* ostiq vco bench, {title}
.include {header}
.include {netlist}
.include {kit}
.include {ROOT}/circuits/coil.spice
.include {ROOT}/circuits/qvco.spice
.include {HARNESS}
.include {loads}
* KLU in place of Sparse takes about a quarter off every run and moves the tank frequency by under
* 0.1 MHz. It often warns of a singular matrix at the operating point, which gmin stepping then solves.
.option method=trap klu

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn) v(vtune) i(vtune) i(vcore) v(vddcore)

{control}
.endc
.end
"""


# figures

def check_grid(freqs):
    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != (BANDS, len(VTUNE)):
        raise ValueError(f"band table must be {BANDS} x {len(VTUNE)}, got {freqs.shape}")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("band table holds a missing or non-positive frequency")
    return freqs


def band_ends_ghz(freqs):
    freqs = check_grid(freqs)
    return freqs[0, 0] / 1e9, freqs[-1, -1] / 1e9


def band_overlap_mhz(freqs):
    freqs = check_grid(freqs)
    return float(np.min(freqs[:-1, -1] - freqs[1:, 0])) / 1e6


def kvco_mhz_per_v(freqs, target=TARGET_HZ):
    freqs = check_grid(freqs)
    band = int(np.argmin(np.abs(freqs[:, 1] - target)))
    slope = (freqs[band, -1] - freqs[band, 0]) / (VTUNE[-1] - VTUNE[0])
    return band, slope / 1e6


def quadrature_error_deg(lag_deg):
    try:
        lag = float(lag_deg)
    except (TypeError, ValueError):
        raise ValueError(f"phase lag is not a number: {lag_deg!r}") from None
    if not -180.0 < lag <= 180.0:
        raise ValueError(f"phase lag must lie in (-180, 180], got {lag_deg}")
    return abs(lag - 90.0)


# measurement of one transient

def analyse(name, data, schedule):
    t = data["time"]
    vi = data["ip"] - data["in"]
    vq = data["qp"] - data["qn"]
    edges = measure.crossings(t, vi, 0.0, "rise")
    points = []
    for window in schedule["windows"]:
        start, stop = window["start"], window["stop"]
        own = edges[(edges >= start) & (edges <= stop)]
        if own.size < 3:
            raise ValueError(f"{name}: no oscillation at {window['vtune']:.2f} V "
                             f"from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        check = (start - WINDOW, start)
        points.append({
            **window,
            "band": schedule["band"],
            "freq": measure.frequency(t, vi, 0.0, start, stop),
            "drift": measure.frequency(t, vi, 0.0, start, stop) - measure.frequency(t, vi, 0.0, *check),
            "lag": measure.phase_lag_deg(t, vi, vq, 0.0, 0.0, start - WINDOW, stop),
            "amplitude": float(np.max(np.abs(vi[(t >= start) & (t <= stop)]))),
            "before": float(np.max(np.abs(vi[(t >= check[0]) & (t < check[1])]))),
            "current": -measure.average(t, data["icore"], own[0], own[-1]),
            "leak": measure.average(t, -data["itune"], own[0], own[-1]),
            "last_edge": own[-1],
        })

    # every read must follow settled biases, except under the sines, which move them on purpose
    for point in points:
        if schedule["sines"]:
            break
        if abs(point["drift"]) > DRIFT_HZ or abs(point["before"] / point["amplitude"] - 1) > AMPLITUDE_DRIFT:
            raise ValueError(f"{name}: not settled at {point['vtune']:.2f} V, frequency moved "
                             f"{point['drift'] / 1e6:.2f} MHz and amplitude {point['before']:.3f} to "
                             f"{point['amplitude']:.3f} V over the last {2 * WINDOW * 1e9:.0f} ns")

    # charge into vtune from one settled read to the next, less the leakage
    caps = {}
    for ramp in schedule["ramps"]:
        first, second = points[ramp["first"]], points[ramp["second"]]
        leak = 0.5 * (first["leak"] + second["leak"])
        caps[ramp["vtune"]] = measure.vtune_cap_pf(t, -data["itune"], first["last_edge"], second["last_edge"],
                                                   CAP_STEP, leak)

    result = {"points": points, "caps": caps}
    if schedule["sines"]:
        window = schedule["windows"][0]
        result["pushing"] = measure.pushing_mhz_per_v(t, data["vcore"], edges, RIPPLE_HZ, window["start"],
                                                      others=(SINE_HZ,))
        result["sine_cap"] = measure.sine_capacitance(t, data["vtune"], -data["itune"], SINE_HZ, window["start"],
                                                      cycles=round(SINE_HZ / RIPPLE_HZ), edges=edges,
                                                      others=(RIPPLE_HZ,))["cap_f"] * 1e12
    if schedule["kick"] < LARGE_KICK:
        result["startup"] = measure.startup_ns(t, vi, schedule["kicks"]["i"], points[0]["amplitude"])
    return result


def simulate(title, runs, env, kit, loads):
    # clear waveforms left by an earlier run
    workdir = env["workdir"]
    for name in runs:
        (workdir / f"{name}.txt").unlink(missing_ok=True)

    span = sum(schedule["stop"] for schedule in runs.values()) * 1e9
    spice.say(f"{title}: {len(runs)} transients, {span:.0f} ns")
    spice.run(title, deck(title, runs, env["header"], env["netlist"], env["vdd"], kit, loads), workdir)

    results = {}
    for name, schedule in runs.items():
        data = measure.read_wrdata(str(workdir / f"{name}.txt"), VECTORS)
        if data["time"][-1] < schedule["stop"] * (1 - 1e-6):
            raise RuntimeError(f"{name}: transient stopped at {data['time'][-1] * 1e9:.2f} ns")
        results[name] = analyse(name, data, schedule)
    spice.say(f"{title}: done")
    return results


def band_table(results):
    freqs = np.full((BANDS, len(VTUNE)), np.nan)
    values = {}
    for result in results:
        for point in result["points"]:
            values.setdefault((point["band"], point["vtune"]), []).append(point["freq"])
    for (band, level), found in values.items():
        freqs[band, VTUNE.index(level)] = np.mean(found)
    return freqs


def write_bands(path, freqs):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune", "freq_ghz"])
        for band in range(BANDS):
            for column, level in enumerate(VTUNE):
                writer.writerow([band, f"{level:.2f}", f"{freqs[band, column] / 1e9:.6f}"])


def schedules():
    # The band ends start from a tiny kick, which gives the start-up time, and again reversed.
    ends = (0, BANDS - 1)
    runs = {}
    for band in range(BANDS):
        runs[f"band{band:02d}"] = plan(band, kick=TINY_KICK if band in ends else LARGE_KICK)
    for band in ends:
        runs[f"reverse{band:02d}"] = plan(band, "reverse", levels=ORDER[:1], trtol=LOOSE_TRTOL)
    runs["sines"] = plan_sines()
    return runs


def groups(runs, count=WORKERS):
    # share the simulated time evenly, longest runs first
    loads = [0.0] * count
    result = [{} for _ in range(count)]
    for name, schedule in sorted(runs.items(), key=lambda item: -item[1]["stop"]):
        index = loads.index(min(loads))
        result[index][name] = schedule
        loads[index] += schedule["stop"]
    return {f"group{index}": group for index, group in enumerate(result)}


def decks(runs):
    """Title, runs and prescaler loads of each deck: the quadrature runs in pairs with both
    prescalers, the others shared among the workers with the stand-in."""
    taken = {name for pair in QUADRATURE_RUNS for name in pair}
    plan = [(f"prescalers{index}", {name: runs[name] for name in pair}, PRESCALERS)
            for index, pair in enumerate(QUADRATURE_RUNS)]
    rest = {name: schedule for name, schedule in runs.items() if name not in taken}
    plan += [(title, group, STAND_IN) for title, group in groups(rest).items()]
    return plan


def main():
    env = spice.bench_env("vco")
    corner = env["corner"]
    spice.say(f"vco bench at the {corner} corner, vdd {env['vdd']:g} V")

    results = {}
    try:
        netlist = spice.read_netlist(env["netlist"])
        kit, _ = spice.kit_cells(netlist, [netlist, HARNESS.read_text(), PRESCALERS.read_text()], env["workdir"])
        plan = decks(schedules())
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(plan)) as pool:
            jobs = [pool.submit(simulate, title, runs, env, kit, loads) for title, runs, loads in plan]
            for job in jobs:
                results.update(job.result())
    except (RuntimeError, ValueError) as failure:
        sys.exit(f"vco bench failed at {corner}: {failure}")

    try:
        freqs = band_table([result for name, result in results.items() if name.startswith("band")])
        write_bands(env["workdir"] / "bands.csv", freqs)
        low, high = band_ends_ghz(freqs)
        overlap = band_overlap_mhz(freqs)
        band, kvco = kvco_mhz_per_v(freqs)
        starts = [f"{kind}{band:02d}" for band in (0, BANDS - 1) for kind in ("band", "reverse")]
        errors = [quadrature_error_deg(results[name]["points"][0]["lag"]) for name in starts]
        caps = [results[f"band{CAP_BAND:02d}"]["caps"][level] for level in VTUNE]
        startup = max(results[f"band{band:02d}"]["startup"] for band in (0, BANDS - 1))
        current = max(point["current"] for result in results.values() for point in result["points"])
    except (KeyError, ValueError) as failure:
        sys.exit(f"vco bench failed at {corner}: {failure}")

    spice.say(f"Kvco read in band {band}, bands.csv written")
    print(f"band_low_ghz = {low:.5f}")
    print(f"band_high_ghz = {high:.5f}")
    print(f"band_overlap_mhz = {overlap:.2f}")
    for error in errors:
        print(f"quadrature_error_deg = {error:.3f}")
    # vtune load at 0.30, 0.55 and 0.80 V from settled steps, which holds up to about 20 MHz; the sine
    # figure checks it at 20 MHz and 0.55 V in band 8
    for cap in caps:
        print(f"vtune_cap_pf = {cap:.4f}")
    print(f"kvco_mhz_per_v = {kvco:.2f}")
    print(f"kvco_band = {band}")
    for column in range(len(VTUNE)):
        print(f"kvco_band_ghz = {freqs[band, column] / 1e9:.5f}")
    print(f"startup_ns = {startup:.3f}")
    # the two cores share the QVCO supply
    print(f"core_current_ma = {current / 2 * 1e3:.3f}")
    print(f"vtune_cap_sine_pf = {results['sines']['sine_cap']:.4f}")
    print(f"pushing_mhz_per_v = {results['sines']['pushing']:.2f}")


if __name__ == "__main__":
    main()
