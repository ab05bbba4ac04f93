# Closed-loop bench

import concurrent.futures
import csv
import json
import os
import re
import resource
import string
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop_checks as checks  # noqa: E402
import measure  # noqa: E402
from model import pll  # noqa: E402

# model_blocks puts benches/ first on the path, where model.py would shadow the model package
import model_blocks as blocks  # noqa: E402
import spice  # noqa: E402
from spice import instance, say, subckt_body  # noqa: E402

# operating point, N = 26 + 2/3
# The review's runs at the band edges and from the window's edge move it through LOOP_NINT,
# LOOP_FRAC, LOOP_BAND, LOOP_START_V, LOOP_PHASE_ERROR_NS and LOOP_SETTLE_US, outside CI.
F_REF = checks.F_REF
NINT = int(os.environ.get("LOOP_NINT", 26))
FRAC = int(os.environ.get("LOOP_FRAC", round(2**24 * 2 / 3)))
FORCED_BAND = int(os.environ["LOOP_BAND"]) if "LOOP_BAND" in os.environ else None
F_TARGET = (NINT + FRAC / 2**24) * F_REF
FIT_WORD = NINT - 16
BANDS = 16
# the bands that have held 4.000 GHz at the three corners, and their neighbours
FIRST_BANDS = (7, 8, 9, 10)
VTUNE = (0.30, 0.55, 0.80)
OFFSET_RATIO = 0.1

# level runs, seconds
# Each level is its own run from the operating point at that vtune, so no vtune step is
# left settling on the varactor gates.
KICK_AT = 0.3e-9
KICK = 1e-3
KICK_WIDTH = 40e-12
SETTLE = 2.5e-9
WINDOW = 1.0e-9
EDGE = 50e-12
FIT_TMAX = 1 / (50 * 4.6e9)
PROBE_ROUNDS = 3
NOMINAL_STEP = (4.35e9 - 3.70e9) / 15

# load run at the fitted vctrl
# One cycle of a 50 MHz sine gives the same load as one of 20 MHz within 1 % (typical), in
# 20 ns in place of 50. The window opens after the start-up has died away on the varactor
# gates, and the settled frequency is read against the run's own early window.
LOAD_FREQ = 50e6
LOAD_AMPLITUDE = 0.02
LOAD_START = 20e-9
LOAD_CYCLES = 1
LOAD_MARGIN = 0.5e-9

# settling run
# The run must settle a whole judging window before it stops (0.38 to 0.70 us at the corners).
SETTLE_STOP = float(os.environ.get("LOOP_SETTLE_US", 2.25)) * 1e-6
COSIM_DELAY = 200e-12
SETTLE_TMAX = 100e-12
TICK_STEP = 8
START_OFFSET = -0.04
PHASE_ERROR = float(os.environ.get("LOOP_PHASE_ERROR_NS", 1)) * 1e-9
FIRST_COUNT = 40
BUFFER_DELAY = 55e-12
TABLE_VOLTS = np.round(np.arange(0.20, 0.901, 0.05), 2)
SMOOTH = 16
SETTLE_BAND = 50e-12

# whole transistor settling run, a make target outside CI
FULL_STOP = float(os.environ["LOOP_FULL_US"]) * 1e-6 if "LOOP_FULL_US" in os.environ else None

# ten-cycle run
CYCLES = 10
START_UP = 3e-9
LONGEST_CYCLE = 31 / 3.92e9
FORCE_AT = 5
TRAIL = 100e-12
TANK_KICK = 0.02
CLOCKS = ("clk0", "clk90", "clk180", "clk270")
CLOCK_PINS = 4
CLOCK_PIN_LOAD = ROOT / "benches/clock_pin_load.inc"
WORD_LEAD = 100e-12
PUMP_SKIP = 1
EDGE_MATCH = 5e-12
# room after the last cycle to read its late flag
LATE_TAIL = 1e-9

FIT_BLOCKS = ("xbias", "xqvco", "xtapi", "xtapq", "xpre", "xmmd", "xpred", "xtied", "xmmdla", "xmmdlb",
              "xmmdlc", "xob0", "xob1", "xob2", "xob3")
FIT_PORTS = "ip in qp qn vctrl icp clk0 clk90 clk180 clk270 div p0 p1 p2 p3 b0 b1 b2 b3 en vdd vss"
LOOP_BLOCKS = ("xbias", "xpfd", "xpump", "xfilter")
LOOP_PORTS = "ref div hold en vctrl vdd vss"
PUMP = "xpump"

# late sampler, its own instance in the top
SAMPLER = "xsampler"
SAMPLER_CELL = "late_sampler"
SAMPLER_INPUTS = ("ref", "div", "up", "dn")
SUPPLIES = ("vdd", "vss")


# netlist text

def top_body():
    return subckt_body((ROOT / "circuits/ostiq.spice").read_text(), "ostiq")


def open_top(keep, ports, name, extra=()):
    """The top with only the listed blocks, their wire loads, the extra lines and new ports."""
    _, body = top_body()
    blocks = [line for line in body if instance(line)[2] != "cparasitic"]
    missing = set(keep) - {instance(line)[0] for line in blocks}
    if missing:
        raise ValueError(f"the top has no instance {sorted(missing)}")
    kept = [line for line in blocks if instance(line)[0] in keep]
    nets = set(ports.split())
    for line in kept:
        nets.update(instance(line)[1])
    wires = [line for line in body
             if instance(line)[2] == "cparasitic" and instance(line)[1][0] in nets]
    return "\n".join([f"* {name}, cut from the top", f".subckt {name} {ports}", *kept, *extra, *wires,
                      f".ends {name}", ""])


def top_instance(label):
    """Nets and model of one instance of the top, or None."""
    _, body = top_body()
    for line in body:
        name, nets, model, _ = instance(line)
        if name == label:
            return nets, model
    return None


def cell_library(*texts):
    """Ports and body lines of every subcircuit in the texts, by lower-case name."""
    cells = {}
    for text in texts:
        name = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                name, body = words[1].lower(), []
                ports = [port.lower() for port in words[2:] if "=" not in port]
            elif keyword.startswith(".ends"):
                if name is not None and name not in cells:
                    cells[name] = (ports, body)
                name = None
            elif name is not None:
                if words[0].startswith("+") and body:
                    body[-1] += " " + line.strip()[1:]
                else:
                    body.append(line)
    return cells


def driven_pins(cell, library, seen=None):
    """Pins of a cell that reach a transistor's drain or source, at any depth."""
    seen = {} if seen is None else seen
    if cell in seen:
        return seen[cell]
    seen[cell] = set()
    ports, body = library[cell]
    driven = set()
    for line in body:
        _, nets, model, _ = instance(line)
        nets = [net.lower() for net in nets]
        model = model.lower()
        if model in library:
            inner = library[model][0]
            below = driven_pins(model, library, seen)
            driven.update(net for net, pin in zip(nets, inner) if pin in below)
        elif re.search(r"nmos|pmos", model) and len(nets) == 4:
            driven.update((nets[0], nets[2]))
    seen[cell] = driven & set(ports)
    return seen[cell]


def sampler_loads(library, cell=SAMPLER_CELL, inputs=SAMPLER_INPUTS, supplies=SUPPLIES,
                  name="late_sampler_load"):
    """The sampler's instances that touch its inputs, as a subcircuit of those inputs.

    Every other net of those instances keeps its name where one of them drives it, and is tied
    to the first supply otherwise, so that no gate floats.
    """
    if cell not in library:
        raise ValueError(f"no subcircuit {cell}")
    ports, body = library[cell]
    absent = set(inputs) | set(supplies)
    absent -= set(ports)
    if absent:
        raise ValueError(f"{cell} has no port {sorted(absent)}")
    kept = [line for line in body if set(net.lower() for net in instance(line)[1]) & set(inputs)]
    loaded = set().union(*(set(net.lower() for net in instance(line)[1]) for line in kept)) & set(inputs)
    if loaded != set(inputs):
        raise ValueError(f"{cell} puts no load on {sorted(set(inputs) - loaded)}")

    # nets that a kept instance drives
    driven = set()
    for line in kept:
        _, nets, model, _ = instance(line)
        nets = [net.lower() for net in nets]
        if model.lower() in library:
            pins = library[model.lower()][0]
            below = driven_pins(model.lower(), library)
            driven.update(net for net, pin in zip(nets, pins) if pin in below)

    lines = [f"* {name}, the instances of {cell} on {', '.join(inputs)}",
             f".subckt {name} {' '.join([*inputs, *supplies])}"]
    for line in kept:
        label, nets, model, params = instance(line)
        tied = [net if net.lower() in set(inputs) | set(supplies) | driven else supplies[0]
                for net in nets]
        lines.append(" ".join([label, *tied, model, *(f"{key}={value}" for key, value in params.items())]))
    return "\n".join([*lines, f".ends {name}", ""])


def kit_library():
    return (Path(os.environ["PDK_ROOT"]) / spice.KIT_LIBRARY).read_text()


def settle_cut(library):
    """Text of the bias, PFD, pump and filter for the settling run, the sampler by its input loads."""
    sampler = top_instance(SAMPLER)
    if sampler is None:
        raise ValueError(f"the top has no {SAMPLER}")
    nets, model = sampler
    definitions = sampler_loads(library, model.lower())
    wired = dict(zip(library[model.lower()][0], nets))
    extra = [" ".join([SAMPLER, *(wired[pin] for pin in [*SAMPLER_INPUTS, *SUPPLIES]), "late_sampler_load"])]
    return definitions + open_top(LOOP_BLOCKS, LOOP_PORTS, "ostiq_loop", extra)


def sensed_top(name):
    """The whole top with a 0 V source between the pump output and the filter."""
    header, body = top_body()
    ports = header.split()[2:]
    lines = []
    found = False
    for line in body:
        label, nets, model, params = instance(line)
        if label == PUMP:
            # the pump's output is the fifth pin (up upb dn dnb out ...)
            if nets[4] != "cp":
                raise ValueError(f"the pump output is on {nets[4]}, not cp")
            nets = nets[:4] + ["cp_pump"] + nets[5:]
            line = " ".join([label, *nets, model, *(f"{k}={v}" for k, v in params.items())])
            found = True
        lines.append(line)
    if not found:
        raise ValueError(f"the top has no instance {PUMP}")
    return "\n".join([f"* {name}, the top with the pump current sensed", f".subckt {name} {' '.join(ports)}",
                      *lines, "vsense cp_pump cp 0", f".ends {name}", ""])


def filter_nodes(netlist_text):
    _, body = subckt_body(netlist_text, "loop_filter")
    nodes = set()
    for line in body:
        nodes.update(instance(line)[1])
    return sorted(nodes - {"cp", "vctrl", "vss"})


# bench pieces

def logic_inputs(levels):
    """Kit inverters drive each logic input; levels maps a net to a list of (time, bit)."""
    lines = []
    for net, points in levels.items():
        steps = []
        for time, bit in points:
            level = "0" if bit else "{vdd}"
            if steps:
                steps.append(f"{time:.6g} {steps[-1].split()[1]}")
                steps.append(f"{time + EDGE:.6g} {level}")
            else:
                steps.append(f"0 {level}")
        lines.append(f"vn{net} n{net} 0 pwl({' '.join(steps)})")
        lines.append(f"xi{net} {net} n{net} vbench 0 sg13g2_inv_1")
    return "\n".join(lines)


def static_inputs(band=None, word=None, hold=0, en=1):
    levels = {}
    if band is not None:
        levels.update({f"b{bit}": [(0.0, (band >> bit) & 1)] for bit in range(4)})
    if word is not None:
        levels.update({f"p{bit}": [(0.0, (word >> bit) & 1)] for bit in range(4)})
    levels["en"] = [(0.0, en)]
    if hold is not None:
        levels["hold"] = [(0.0, hold)]
    return levels


def clock_loads():
    """Four flip-flop clock pins on each output clock, and the logic's gate on div."""
    # A stand-in of two gates takes the place of each kit flip-flop, which cost about eight
    # times as much to simulate. The clock_load bench holds its pin capacitance to the
    # flip-flop's at every corner.
    lines = [f".include {CLOCK_PIN_LOAD}"]
    for clock in CLOCKS:
        lines.append(f"xw{clock} {clock} 0 cparasitic c=20f")
        for k in range(CLOCK_PINS):
            lines.append(f"xf{clock}_{k} {clock} vbench 0 clock_pin_load")
    lines.append("xdivload divl div vbench 0 sg13g2_inv_1")
    return "\n".join(lines)


def fill(template, **values):
    return string.Template((ROOT / "benches" / template).read_text()).substitute(values)


def compile_logic(top, workdir, params, log_name):
    target = workdir / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", top,
               f'-DMASH_P_LOG="{workdir / log_name}"']
    command += [f"-P{top}.{key}={value}" for key, value in params.items()]
    command += [str(ROOT / "benches" / f"{top}.sv"), str(ROOT / "benches/mash_cosim.sv"),
                str(ROOT / "rtl/mash111.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed for {top}: {done.stderr.strip()[-300:]}")
    return target


def divider_presets():
    """Latch states for the operating point, as in the divider's own decks."""
    ic = []
    for prescaler in ("xtop.xpre", "xtop.xpred"):
        ic += [f"v({prescaler}.{node})={{{level}}}" for node, level in (
            ("ckp", "vdd-0.1"), ("ckn", "vdd-0.5"), ("nb", "vdd"), ("q1p", "vdd-0.5"), ("q1n", "vdd"),
            ("q2p", "vdd-0.5"), ("q2n", "vdd"), ("m1p", "vdd"), ("m1n", "vdd-0.5"), ("m2p", "vdd-0.5"),
            ("m2n", "vdd"))]
    ic += ["v(xtop.xmmd.mod2)=0"] + [f"v(xtop.xmmd.xc{cell}.q2b)={{vdd}}" for cell in (1, 2, 3)]
    return ic


def pfd_presets():
    """The late sampler's halving flip-flops and arm flip-flops at 0, a state that holds at
    either level of the prescaler clock."""
    # With the clock low a TSPC stage precharges b and holds qb; with it high b stays up on
    # its keeper while qb is 0. Left free, the toggles' feedback gives the operating point
    # no single answer, and at fast gmin and source stepping both failed (Design failures).
    path = f"xtop.{SAMPLER}"
    ic = [f"v({path}.{stage}.b)={{vdd}}" for stage in ("xtr", "xtr2", "xtf", "xtf2")]
    return ic + [f"v({path}.{node})=0" for node in ("cr", "cr2", "cf", "cf2", "osr", "osd")]


# open-loop runs of the oscillator and divider

def open_loop_run(name, band, vtune, stop, workdir, env):
    """QVCO and divider at one band with vtune from a source, kicked at KICK_AT."""
    # Each run writes its own copy, since the probes run side by side in one folder.
    parent = workdir / f"{name}_top.spice"
    parent.write_text(open_top(FIT_BLOCKS, FIT_PORTS, "ostiq_fit"))
    deck = fill("loop_fit.sp", header=env["header"], netlist=env["netlist"], kit=env["kit"], root=ROOT,
                parent=parent, subckt="ostiq_fit", name=name, vtune=vtune,
                inputs=logic_inputs(static_inputs(band=band, word=FIT_WORD, hold=None)),
                loads=clock_loads(), kick=f"{KICK:g}", kick_i=f"{KICK_AT:.6g}",
                kick_q=f"{KICK_AT + 1 / (4 * F_TARGET):.6g}", kick_width=f"{KICK_WIDTH:g}",
                stop=f"{stop:.6g}", tmax=f"{FIT_TMAX:.4g}", ic=" ".join(divider_presets()))
    spice.run(name, deck, workdir)
    data = measure.read_wrdata(str(workdir / f"{name}.txt"), ["ip", "in", "qp", "qn", "div", "vtune", "itune"])
    if data["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"{name}: transient stopped at {data['time'][-1] * 1e9:.2f} ns")
    return data


def level_frequency(band, level, workdir, env):
    """Frequency at one fixed vtune over WINDOW after the start-up, and the tank DC levels."""
    start = KICK_AT + SETTLE
    data = open_loop_run(f"level_band{band}_{round(level * 1000)}mv", band, f"{level:g}",
                         start + WINDOW, workdir, env)
    vi = data["ip"] - data["in"]
    edges = measure.crossings(data["time"], vi, 0.0, "rise")
    if np.count_nonzero(edges >= start) < 3:
        raise ValueError(f"band {band} at {level:.2f} V does not oscillate")
    return {"freq": measure.frequency(data["time"], vi, 0.0, start, start + WINDOW),
            "dc_i": float(0.5 * (data["ip"][0] + data["in"][0])),
            "dc_q": float(0.5 * (data["qp"][0] + data["qn"][0]))}


def curve_point(coefficients):
    """Control voltage for F_TARGET on a quadratic f(vtune), and Kvco there."""
    roots = np.roots(np.asarray(coefficients) - np.array([0.0, 0.0, F_TARGET]))
    real = [root.real for root in roots if abs(root.imag) < 1e-9 and 0.0 < root.real < 1.2]
    if not real:
        raise ValueError("the fitted band never reaches the target frequency")
    vlock = float(min(real, key=lambda root: abs(root - VTUNE[1])))
    return vlock, float(np.polyval(np.polyder(coefficients), vlock))


def fit_vco(workdir, env):
    """Probe bands at mid-window, a few at a time, until two adjacent ones bracket the target,
    then fit the nearer."""
    mid = {}
    candidates = FIRST_BANDS if FORCED_BAND is None else (FORCED_BAND,)
    for _ in range(PROBE_ROUNDS):
        bands = [band for band in candidates if 0 <= band < BANDS and band not in mid]
        if not bands:
            break
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(bands)) as pool:
            jobs = {band: pool.submit(level_frequency, band, VTUNE[1], workdir, env) for band in bands}
            for band in bands:
                mid[band] = jobs[band].result()
                say(f"band {band}: {mid[band]['freq'] / 1e9:.4f} GHz at {VTUNE[1]:.2f} V")
        hertz = {key: value["freq"] for key, value in mid.items()}
        bracket = any(key + 1 in hertz and hertz[key] <= F_TARGET <= hertz[key + 1] for key in hertz)
        if bracket or FORCED_BAND is not None:
            break

        # step from the nearest band by the band spacing seen so far
        keys = sorted(mid)
        spacing = max(NOMINAL_STEP / 4, (hertz[keys[-1]] - hertz[keys[0]]) / max(1, keys[-1] - keys[0]))
        nearest = min(mid, key=lambda key: abs(hertz[key] - F_TARGET))
        jump = int(np.clip(round((F_TARGET - hertz[nearest]) / spacing), -3, 3))
        if jump == 0:
            jump = 1 if hertz[nearest] < F_TARGET else -1
        candidates = range(nearest + jump - 1, nearest + jump + 2)
    best = min(mid, key=lambda key: abs(mid[key]["freq"] - F_TARGET))

    # the two outer levels side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {level: pool.submit(level_frequency, best, level, workdir, env)
                for level in (VTUNE[0], VTUNE[2])}
        levels = {level: job.result() for level, job in jobs.items()}
    levels[VTUNE[1]] = mid[best]
    freqs = [levels[level]["freq"] for level in VTUNE]
    say(f"band {best}: {', '.join(f'{f / 1e9:.4f}' for f in freqs)} GHz at "
        f"{', '.join(f'{v:.2f}' for v in VTUNE)} V")
    coefficients = measure.fit_poly(VTUNE, freqs, 2)
    vlock, kvco = curve_point(coefficients)
    return {"band": best, "freqs": freqs, "coefficients": coefficients, "vlock": vlock, "kvco": kvco,
            "dc_i": mid[best]["dc_i"], "dc_q": mid[best]["dc_q"]}


def load_run(fit, workdir, env):
    """vtune load at LOAD_FREQ, settled frequency and divider delay at the fitted vctrl.

    The level runs read their frequency before the start-up shift of the gate biases has died
    away. The frequency of the load window against the same early window of this run gives the
    drift, which moves the whole fitted curve.
    """
    stop = LOAD_START + LOAD_CYCLES / LOAD_FREQ
    data = open_loop_run("load", fit["band"], f"sin({fit['vlock']:.5f} {LOAD_AMPLITUDE:g} {LOAD_FREQ:g} 0)",
                         stop + LOAD_MARGIN, workdir, env)
    t = data["time"]
    vi = data["ip"] - data["in"]
    vco = measure.crossings(t, vi, 0.0, "rise")
    load = measure.sine_capacitance(t, data["vtune"], -data["itune"], LOAD_FREQ, LOAD_START,
                                    LOAD_CYCLES, edges=vco)

    # drift from the early window to the load window, the early one taken back to the fitted vctrl
    early = KICK_AT + SETTLE
    f_early = measure.frequency(t, vi, 0.0, early, early + WINDOW)
    v_early = measure.average(t, data["vtune"], early, early + WINDOW)
    f_late = measure.frequency(t, vi, 0.0, LOAD_START, stop)
    shift = f_late - f_early + fit["kvco"] * (v_early - fit["vlock"])

    # divider on FIT_WORD, delay taken from the VCO edge before each divider edge
    div = measure.crossings(t, data["div"], env["vdd"] / 2, "rise")
    div = div[div > KICK_AT + SETTLE]
    if div.size < 2:
        raise ValueError(f"only {div.size} divider edges while the VCO runs, need 2")
    passed, counts = checks.cycle_counts(vco, div, np.full(div.size - 1, FIT_WORD))
    if not all(passed):
        raise ValueError(f"divider counted {counts.tolist()} VCO periods, expected {16 + FIT_WORD}")
    delay = float(np.mean([edge - vco[vco < edge][-1] for edge in div]))

    coefficients = np.array(fit["coefficients"], dtype=float)
    coefficients[-1] += shift
    vlock, kvco = curve_point(coefficients)
    say(f"load run: {load['cap_f'] * 1e12:.3f} pF at {LOAD_FREQ / 1e6:.0f} MHz, "
        f"{shift / 1e6:+.2f} MHz from {early * 1e9:.1f} ns to {LOAD_START * 1e9:.0f}-{stop * 1e9:.0f} ns")
    return {"coefficients": coefficients, "vlock": vlock, "kvco": kvco, "cvar": load["cap_f"],
            "shift": shift, "delay": delay}


# settling run

def start_vctrl(point):
    if "LOOP_START_V" in os.environ:
        return float(os.environ["LOOP_START_V"])
    return point["vlock"] + START_OFFSET


def settle_run(workdir, env, fit, point, netlist_text):
    vstart = start_vctrl(point)
    table = np.polyval(point["coefficients"], TABLE_VOLTS)
    f_start = float(np.polyval(point["coefficients"], vstart))

    delay = behavioural_delay(point)
    vvp = compile_logic("loop_settle", workdir, {
        "NINT": NINT, "FRAC": FRAC, "STEP": TICK_STEP, "FIRST_COUNT": FIRST_COUNT,
        "DELAY_PS": f"{delay * 1e12:.3f}", "HIGH_PS": 2000.0}, "settle_p.txt")

    # first reference edge ahead of the first divider edge by the static offset and the error
    first_div = FIRST_COUNT / f_start + delay + COSIM_DELAY + BUFFER_DELAY
    lead = OFFSET_RATIO / F_REF + PHASE_ERROR
    ic = " ".join(f"v(xtop.{node})={vstart:.4f}" for node in ["vctrl", "cp"] +
                  [f"xfilter.{name}" for name in filter_nodes(netlist_text)])
    parent = workdir / "ostiq_loop.spice"
    parent.write_text(settle_cut(cell_library(netlist_text, kit_library())))
    deck = fill("loop_settle.sp", header=env["header"], netlist=env["netlist"], kit=env["kit"],
                parent=parent, subckt="ostiq_loop",
                inputs=logic_inputs(static_inputs(hold=0)),
                cvar=f"{point['cvar']:.5g}", cntl=" ".join(f"{v:.3f}" for v in TABLE_VOLTS),
                freq=" ".join(f"{f / (2 * TICK_STEP):.8e}" for f in table), vvp=vvp,
                cosim_delay=f"{COSIM_DELAY:g}", ref_delay=f"{first_div - lead:.6g}",
                ref_high=f"{0.5 / F_REF - 40e-12:.6g}",
                ref_period=f"{1 / F_REF:.8g}", ic=ic, stop=f"{SETTLE_STOP:.6g}",
                tmax=f"{SETTLE_TMAX:.4g}")
    spice.run("settle", deck, workdir)
    data = measure.read_wrdata(str(workdir / "settle.txt"), ["ref", "div", "vctrl", "cp"])
    if data["time"][-1] < SETTLE_STOP * (1 - 1e-6):
        raise RuntimeError(f"settle: transient stopped at {data['time'][-1] * 1e6:.3f} us")
    return data


def analyse_settle(data, point, vdd):
    t = data["time"]
    ref = measure.crossings(t, data["ref"], vdd / 2, "rise")
    div = measure.crossings(t, data["div"], vdd / 2, "rise")
    times, lags = checks.pair_lags(ref, div)
    stop = t[-1]

    # VCO frequency over the last window, from the table the oscillator follows
    vmean = measure.average(t, data["vctrl"], stop - checks.WINDOW, stop)
    f_mean = float(np.polyval(point["coefficients"], vmean))
    phase_ok = checks.settled_phase(times, lags, stop) and checks.cycles_complete(times, stop)
    freq_ok = checks.settled_frequency(f_mean, F_TARGET)

    # settling time, 16-cycle average of the lag within 50 ps of its final value
    final = float(np.mean(lags[times >= stop - checks.WINDOW]))
    settle = measure.settling_time(times, lags, final, SETTLE_BAND, SMOOTH)
    in_time = checks.settled_in_time(settle, stop)
    say(f"settle: lag {final * 1e12:.1f} ps, vctrl {vmean:.4f} V, VCO {f_mean / 1e9:.6f} GHz, "
        f"phase {'settled' if phase_ok else 'NOT settled'}, "
        f"frequency {'settled' if freq_ok else 'NOT settled'}, settled at {settle * 1e6:.3f} us "
        f"{'within' if in_time else 'LATER than'} {checks.WINDOW * 1e6:.0f} us before the stop")
    return {"phase_ok": phase_ok, "freq_ok": freq_ok, "in_time": in_time, "settle": float(settle),
            "offset": float(final),
            "vctrl": float(vmean), "times": times, "lags": lags, "div": div,
            "preset": start_vctrl(point), "vctrl_at": np.interp(times, t, data["vctrl"])}


def write_settle_plot(path, settle, model_lags):
    """One row a reference cycle, the model's lag beside the transistor one."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "phase_error_ps", "vctrl_v", "model_phase_error_ps"])
        for index, time in enumerate(settle["times"]):
            model = "" if model_lags is None else f"{(model_lags[index] + settle['offset']) * 1e12:.2f}"
            writer.writerow([f"{time * 1e6:.5f}", f"{settle['lags'][index] * 1e12:.2f}",
                             f"{settle['vctrl_at'][index]:.5f}", model])


# ten-cycle run

def charge_measures(vdd, count):
    """Control lines that find each aligned reference edge and integrate the pump current over
    the reference cycle centred on it."""
    period = 1 / F_REF
    lines = [f"meas tran anchor when v(div)={vdd / 2:.4f} rise=1 td={START_UP:.6g}",
             f"let search0 = anchor + {0.5 * period:.6g}"]
    for k in range(count):
        lines += [f"meas tran edge{k} when v(ref)={vdd / 2:.4f} rise=1 td=$&search{k}",
                  f"let from{k} = edge{k} - {0.5 * period:.6g}",
                  f"let to{k} = edge{k} + {0.5 * period:.6g}",
                  f"meas tran charge{k} integ i(v.xtop.vsense) from=$&from{k} to=$&to{k}",
                  f"let search{k + 1} = edge{k} + {0.5 * period:.6g}"]
    return "\n".join(lines)


def cycle_charges(log_text, count):
    """Reference edge times and pump charges of the aligned cycles, from the ten-cycle log."""
    values = spice.measured(log_text, [f"edge{k}" for k in range(count)] +
                            [f"charge{k}" for k in range(count)])
    edges = np.array([values[f"edge{k}"] for k in range(count)])
    charges = np.array([values[f"charge{k}"] for k in range(count)])
    if np.any(np.diff(edges) <= 0):
        raise ValueError("the reference edges of the charge measures do not increase")
    return edges, charges


def start_presets(fit, vctrl, netlist_text):
    """vctrl on every filter node, a kicked I tank and the divider's latches."""
    ic = [f"v(xtop.{node})={vctrl:.4f}" for node in
          ["vctrl", "cp"] + [f"xfilter.{name}" for name in filter_nodes(netlist_text)]]
    # The coil shorts the tank at DC, so the preset difference sets a coil current of about
    # 6 mA (TANK_KICK over the coil loss), which starts I with the energy of a 0.2 V swing.
    ic += [f"v(xtop.ip)={fit['dc_i'] + TANK_KICK / 2:.4f}",
           f"v(xtop.in)={fit['dc_i'] - TANK_KICK / 2:.4f}",
           f"v(xtop.qp)={fit['dc_q']:.4f}", f"v(xtop.qn)={fit['dc_q']:.4f}"]
    return ic + divider_presets() + pfd_presets()


def cycles_run(workdir, env, fit, netlist_text):
    vvp = compile_logic("loop_cycles", workdir, {
        "NINT": NINT, "FRAC": FRAC, "FORCE_AT": FORCE_AT, "START_PS": START_UP * 1e12,
        "PERIOD_PS": f"{1e12 / F_REF:.4f}", "LEAD_PS": f"{OFFSET_RATIO / F_REF * 1e12:.1f}",
        "TRAIL_PS": TRAIL * 1e12,
        "OUT_PS": f"{(COSIM_DELAY + BUFFER_DELAY) * 1e12:.1f}"}, "cycles_p.txt")
    ic = start_presets(fit, fit["vlock"], netlist_text)
    parent = workdir / "ostiq_sensed.spice"
    parent.write_text(sensed_top("ostiq_sensed"))
    saves = ["v(ref)", "v(div)", "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(xtop.ip)", "v(xtop.in)",
             "i(v.xtop.vsense)", "i(vdd)", "v(late)"] + [f"v({clock})" for clock in CLOCKS]
    stop = START_UP + LONGEST_CYCLE + (CYCLES + 0.6) / F_REF + LATE_TAIL
    deck = fill("loop_cycles.sp", header=env["header"], netlist=env["netlist"], kit=env["kit"],
                root=ROOT, parent=parent, subckt="ostiq_sensed",
                inputs=logic_inputs(static_inputs(fit["band"], hold=0)), loads=clock_loads(),
                vvp=vvp, cosim_delay=f"{COSIM_DELAY:g}", ic=" ".join(ic), saves=" ".join(saves),
                stop=f"{stop:.6g}", tmax=f"{1 / (50 * F_TARGET):.4g}",
                measures=charge_measures(env["vdd"], CYCLES))
    text = spice.run("cycles", deck, workdir)
    names = ["ref", "div", "p0", "p1", "p2", "p3", "ip", "in", "isense", "idd", "late", *CLOCKS]
    data = measure.read_wrdata(str(workdir / "cycles.txt"), names)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"cycles: transient stopped at {data['time'][-1] * 1e9:.2f} ns")
    return data, text


def full_run(workdir, env, fit, point, netlist_text):
    """The whole chip on transistors from the settling run's preset vctrl and phase error."""
    vvp = compile_logic("loop_cycles", workdir, {
        "NINT": NINT, "FRAC": FRAC, "FORCE_AT": 0, "START_PS": START_UP * 1e12,
        "PERIOD_PS": f"{1e12 / F_REF:.4f}", "LEAD_PS": f"{(OFFSET_RATIO / F_REF + PHASE_ERROR) * 1e12:.1f}",
        "TRAIL_PS": TRAIL * 1e12,
        "OUT_PS": f"{(COSIM_DELAY + BUFFER_DELAY) * 1e12:.1f}"}, "full_p.txt")
    ic = start_presets(fit, start_vctrl(point), netlist_text)
    parent = workdir / "ostiq_sensed.spice"
    parent.write_text(sensed_top("ostiq_sensed"))
    saves = ["v(ref)", "v(div)", "v(xtop.vctrl)", "i(vdd)"]
    stop = START_UP + LONGEST_CYCLE + FULL_STOP
    deck = fill("loop_cycles.sp", header=env["header"], netlist=env["netlist"], kit=env["kit"],
                root=ROOT, parent=parent, subckt="ostiq_sensed",
                inputs=logic_inputs(static_inputs(fit["band"], hold=0)), loads=clock_loads(),
                vvp=vvp, cosim_delay=f"{COSIM_DELAY:g}", ic=" ".join(ic), saves=" ".join(saves),
                stop=f"{stop:.6g}", tmax=f"{1 / (50 * F_TARGET):.4g}", measures="")
    deck = deck.replace("wrdata cycles.txt", "wrdata full.txt")
    spice.run("full", deck, workdir)
    data = measure.read_wrdata(str(workdir / "full.txt"), ["ref", "div", "vctrl", "idd"])
    if data["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"full: transient stopped at {data['time'][-1] * 1e9:.2f} ns")
    return data


def full_main(env, fit, point, netlist_text):
    started = time.monotonic()
    data = full_run(env["workdir"], env, fit, point, netlist_text)
    settle = analyse_settle(data, point, env["vdd"])
    write_settle_plot(env["workdir"] / "full_plot.csv", settle, None)
    say(f"full run: {(time.monotonic() - started) / 3600:.2f} hours")
    print(f"lock_faults = {checks.lock_faults([settle['phase_ok'], settle['freq_ok'], settle['in_time']])}")
    print(f"settle_us = {settle['settle'] * 1e6:.3f}")
    print(f"vctrl_lock_v = {settle['vctrl']:.4f}")
    print(f"static_offset_ps = {settle['offset'] * 1e12:.1f}")


def analyse_cycles(data, log_text, vdd, icp, workdir):
    t = data["time"]
    vco = measure.crossings(t, data["ip"] - data["in"], 0.0, "rise")
    div = measure.crossings(t, data["div"], vdd / 2, "rise")
    ref = measure.crossings(t, data["ref"], vdd / 2, "rise")

    # ten division cycles from the anchor edge the reference was aligned to
    anchor = np.nonzero(div >= START_UP)[0]
    if anchor.size == 0 or anchor[0] + CYCLES >= div.size:
        raise ValueError(f"only {div.size} divider edges, too few for {CYCLES} cycles after start-up")
    bounds = div[anchor[0]:anchor[0] + CYCLES + 1]

    # The MMD latches the word as div rises and spends it on the cycle that follows. Read
    # the lines just before each edge, ahead of the next word from the MASH.
    bits = [np.interp(bounds[:-1] - WORD_LEAD, t, data[f"p{bit}"]) > vdd / 2 for bit in range(4)]
    words = sum(bit.astype(int) << index for index, bit in enumerate(bits))
    count_ok, counts = checks.cycle_counts(vco, bounds, words)

    # pump charge of each aligned reference cycle against the divider lag, leaving out the
    # reset pulse that answered the anchor edge
    aligned = ref[ref > bounds[0] + 0.5 / F_REF][:CYCLES]
    if aligned.size < CYCLES or aligned[-1] + 0.5 / F_REF > t[-1]:
        raise ValueError(f"only {aligned.size} whole reference cycles after the anchor, need {CYCLES}")
    edges, charges = cycle_charges(log_text, CYCLES)
    if np.max(np.abs(edges - aligned)) > EDGE_MATCH:
        raise ValueError("the charge measures found other reference edges than the waveform")
    times, lags = checks.pair_lags(aligned, div)
    if times.size != CYCLES:
        raise ValueError(f"only {times.size} of {CYCLES} reference edges have a divider edge")

    late_ok = judge_late(t, data["late"], times, lags, bounds, words, vdd)

    # The first cycle still carries the start-up of the tanks, so it is left out of the slope.
    times, lags, charges = times[PUMP_SKIP:], lags[PUMP_SKIP:], charges[PUMP_SKIP:]
    slope = checks.pump_slope(lags, charges)
    pump_ok = checks.pump_correct(slope, icp)

    power = measure.mean_power(t, np.full_like(t, vdd), -data["idd"], bounds[0], bounds[-1])
    clocks = output_clocks(data, vdd, bounds[0], bounds[-1])

    with open(workdir / "cycles_record.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "start_ns", "word", "vco_periods", "expected", "pass"])
        for k in range(CYCLES):
            writer.writerow([k, f"{bounds[k] * 1e9:.4f}", int(words[k]), int(counts[k]),
                             16 + int(words[k]), int(count_ok[k])])
    with open(workdir / "cycles_pump.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ref_ns", "lag_ps", "charge_fc"])
        for time, lag, charge in zip(times, lags, charges):
            writer.writerow([f"{time * 1e9:.4f}", f"{lag * 1e12:.2f}", f"{charge * 1e15:.2f}"])
    say(f"cycles: words {words.tolist()}, periods {counts.tolist()}, "
        f"lags {np.round(lags * 1e12).astype(int).tolist()} ps, "
        f"charges {np.round(charges * 1e15).astype(int).tolist()} fC, "
        f"pump slope {slope * 1e6:.0f} uA against Icp {icp * 1e6:.0f} uA")
    return {"count_ok": count_ok, "pump_ok": pump_ok, "late_ok": late_ok, "slope": slope, "power": power,
            "clocks": clocks}


def judge_late(t, late, times, lags, bounds, words, vdd):
    """late against the lag of every aligned cycle; the verdicts of the judged ones.

    Each cycle is read after its own two samples, so the flag is never read from the start-up.
    """
    reads = checks.late_read_times(times, lags)
    if reads[-1] > t[-1]:
        raise ValueError(f"the run ends at {t[-1] * 1e9:.2f} ns, before the last late read "
                         f"at {reads[-1] * 1e9:.2f} ns")
    levels = np.interp(reads, t, late)
    verdicts = checks.late_verdicts(lags, levels, vdd)

    # the cycle that the division by 31 (word 15, then 7) pushes late
    steps = [k for k in range(len(words) - 1) if words[k] == 15 and words[k + 1] == 7]
    if not steps:
        raise ValueError(f"the words {list(map(int, words))} hold no step from 15 to 7")
    forced = int(np.argmin(np.abs(times + lags - bounds[steps[0] + 1])))
    for k, (lag, level, verdict) in enumerate(zip(lags, levels, verdicts)):
        state = "high" if level > vdd / 2 else "low"
        if verdict is None:
            judged = (f"not judged, {checks.LATE_CLEAR * 1e9:.1f} ns < |lag| < "
                      f"{checks.LATE_SET * 1e9:.1f} ns")
        else:
            wanted = "high" if checks.late_expected(lag) else "low"
            judged = f"must be {wanted}, {'pass' if verdict else 'FAIL'}"
        note = ", after the division by 31" if k == forced else ""
        say(f"late: cycle {k}{note}, lag {lag * 1e12:.0f} ps, late {state} ({level:.2f} V) at "
            f"{reads[k] * 1e9:.2f} ns, {judged}")
    return [verdict for verdict in verdicts if verdict is not None]


def output_clocks(data, vdd, start, stop):
    """Duty cycle, skew against the ideal quarter and 20 to 80 % edges of each output clock, at the
    flip-flop clock pins over the ten cycles."""
    t = data["time"]
    figures = {}
    for quarters, clock in enumerate(CLOCKS):
        v = data[clock]
        figures[f"{clock}_duty_pct"] = measure.duty_pct(t, v, vdd / 2, start, stop)
        if quarters:
            figures[f"{clock}_skew_ps"] = measure.quarter_skew_ps(t, data["clk0"], v, quarters, vdd / 2,
                                                                 start, stop)
        for edge in ("rise", "fall"):
            figures[f"{clock}_{edge}_ps"] = measure.transition_ps(t, v, 0.2 * vdd, 0.8 * vdd, edge,
                                                                  start, stop)
    say("clocks: " + ", ".join(f"{name} {value:.1f}" for name, value in figures.items()))
    return figures


# model against the settling run

def behavioural_delay(point):
    """Divider delay of the settling run, from the VCO edge that ends a count to div rising.

    The fitted delay is known within one VCO period, and the co-simulation output and the kit
    buffer take their share of it, so whole periods are added until the behavioural part is positive.
    """
    delay = point["delay"] - BUFFER_DELAY - COSIM_DELAY
    while delay <= 0:
        delay += 1 / F_TARGET
    return delay


def model_parameters(env, filter_values, pump, fit, point):
    """The figures of this run in the model's form, for the one operating point of the loop.

    Every divider word gets the settling run's delay, because its behavioural divider has one delay.
    """
    delay = behavioural_delay(point) + COSIM_DELAY + BUFFER_DELAY
    return {
        "corner": env["corner"], "f_ref_hz": F_REF, "vdd_v": env["vdd"], "temp_c": env["temp"],
        "nint": NINT, "frac": FRAC,
        **{key: pump[key] for key in ("icp_up_a", "icp_dn_a", "offset_a", "pfd_delay_s", "vmid_v")},
        "filter": filter_values, "vctrl_wire_f": spice.top_wire("vctrl"),
        "div_delay_s": {"p": list(range(7, 16)), "delay_s": [delay] * 9},
        "operating_points": [{"f_hz": F_TARGET, "band": fit["band"], "vctrl_v": point["vlock"],
                              "kvco_hz_per_v": point["kvco"], "vtune_cap_f": point["cvar"]}],
    }


def mash_steps(times, lags, div_edges):
    """Lag step of every division cycle against the mean ratio, on the reference cycle it reaches.

    A cycle of N VCO periods moves every later divider edge by (N - N mean) periods. The counts come
    from the divider edges, since the behavioural oscillator stays within a few MHz of the target.
    """
    div = np.asarray(div_edges, dtype=float)
    periods = np.diff(div) * F_TARGET
    counts = np.round(periods)
    if np.max(np.abs(periods - counts)) > 0.25:
        raise ValueError("a division cycle is not close to a whole number of VCO periods")
    paired = np.searchsorted(div, np.asarray(times) + np.asarray(lags) - 1e-12)
    steps = np.zeros(len(times))
    for cycle, count in enumerate(counts):
        reached = np.nonzero(paired == cycle + 1)[0]
        if reached.size:
            steps[reached[0]] += (count - NINT - FRAC / 2**24) / F_TARGET
    return steps


def model_lags(settle, params, point):
    """The model's lag on the settling run's reference cycles, from the same start.

    The MASH moves the divider by whole VCO periods every cycle, and the first cycles after its
    reset run short. Each of those lag steps enters the model through its own step response, so both
    trajectories carry the same MASH phase and differ only in how the loop answers.
    """
    start = settle["times"][0]
    elapsed = settle["times"] - start
    initial_lag = settle["lags"][0] - settle["offset"]
    response = pll.step_response(params, point, elapsed, 1.0, 0.0)
    steps = mash_steps(settle["times"], settle["lags"], settle["div"])
    mash = np.convolve(steps, response)[:elapsed.size]
    lags = pll.step_response(params, point, elapsed, initial_lag, settle["preset"] - settle["vctrl"]) + mash
    final = settle["times"] >= settle["times"][-1] - checks.WINDOW
    return lags - np.mean(lags[final]), initial_lag


def main():
    env = spice.bench_env("loop")
    env["temp"] = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    workdir = env["workdir"]
    corner = env["corner"]
    say(f"loop bench at the {corner} corner, target {F_TARGET / 1e9:.6f} GHz")

    try:
        netlist_text = spice.read_netlist(env["netlist"])
        texts = [(ROOT / "circuits/ostiq.spice").read_text(), clock_loads(), CLOCK_PIN_LOAD.read_text(),
                 logic_inputs({"x": [(0.0, 0)]})]
        texts += [(ROOT / "benches" / name).read_text() for name in ("loop_fit.sp", "loop_settle.sp",
                                                                     "loop_cycles.sp")]
        env["kit"], extra = spice.kit_cells(netlist_text, texts, workdir)
        if extra:
            say(f"kit cells taken from the kit library: {', '.join(extra)}")

        # band, f(vtune) and the tank levels at this corner
        fit = fit_vco(workdir, env)
        say(f"band {fit['band']}: level runs put vctrl at {fit['vlock']:.4f} V, "
            f"Kvco {fit['kvco'] / 1e6:.1f} MHz/V")

        if FULL_STOP is not None:
            full_main(env, fit, load_run(fit, workdir, env), netlist_text)
            return

        # ten-cycle run beside the load and settling runs, pump and filter beside the settling run
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            cycles_job = pool.submit(cycles_run, workdir, env, fit, netlist_text)
            filter_job = pool.submit(blocks.measure_filter, env)
            point = load_run(fit, workdir, env)
            pump_job = pool.submit(blocks.measure_pump, env, point["vlock"])
            settle_data = settle_run(workdir, env, fit, point, netlist_text)
            filter_values, _ = filter_job.result()
            pump = pump_job.result()
            cycles_data, cycles_log = cycles_job.result()
        say(f"band {fit['band']}: vctrl {point['vlock']:.4f} V, Kvco {point['kvco'] / 1e6:.1f} MHz/V, "
            f"vtune load {point['cvar'] * 1e12:.3f} pF, divider delay {point['delay'] * 1e12:.1f} ps")

        settle = analyse_settle(settle_data, point, env["vdd"])
        icp = 0.5 * (pump["icp_up_a"] + pump["icp_dn_a"])
        cycles = analyse_cycles(cycles_data, cycles_log, env["vdd"], icp, workdir)
        faults = checks.lock_faults([settle["phase_ok"], settle["freq_ok"], settle["in_time"],
                                     *cycles["count_ok"], cycles["pump_ok"], *cycles["late_ok"]])
    except (RuntimeError, ValueError, KeyError) as failure:
        sys.exit(f"loop bench failed at {corner}: {failure}")

    # A model that refuses these figures leaves the row unmeasured, and the lock figures still print.
    agreement = None
    try:
        params = model_parameters(env, filter_values, pump, fit, point)
        (workdir / "model_parameters.json").write_text(json.dumps(params, indent=1))
        lags, initial = model_lags(settle, params, params["operating_points"][0])
        agreement = measure.step_agreement_pct(settle["lags"] - settle["offset"], lags, initial)
        say(f"model: Icp {params['icp_up_a'] * 1e6:.1f}/{params['icp_dn_a'] * 1e6:.1f} uA, "
            f"R1 {params['filter']['r1_ohm'] / 1e3:.2f} kOhm, C1 {params['filter']['c1_f'] * 1e12:.1f} pF, "
            f"start {initial * 1e12:.0f} ps, step agreement {agreement:.1f} %")
    except (ValueError, KeyError) as failure:
        lags = None
        say(f"step agreement not measured: {failure}")
    write_settle_plot(workdir / "settle_plot.csv", settle, lags)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"CPU {(usage.ru_utime + usage.ru_stime) / 60:.1f} min in simulations")
    print(f"lock_faults = {faults}")
    print(f"power_mw = {cycles['power'] * 1e3:.2f}")
    print(f"settle_us = {settle['settle'] * 1e6:.3f}")
    print(f"vctrl_lock_v = {settle['vctrl']:.4f}")
    print(f"static_offset_ps = {settle['offset'] * 1e12:.1f}")
    print(f"kvco_mhz_per_v = {point['kvco'] / 1e6:.2f}")
    print(f"vtune_load_pf = {point['cvar'] * 1e12:.3f}")
    print(f"pump_slope_ua = {cycles['slope'] * 1e6:.1f}")
    print(f"icp_ua = {icp * 1e6:.1f}")
    print(f"band = {fit['band']}")
    if agreement is not None:
        print(f"step_agreement_pct = {agreement:.2f}")
    for name, value in cycles["clocks"].items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
