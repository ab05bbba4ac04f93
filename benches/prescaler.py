# Divider chain range

import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

# Start at the specification's limit, so that a miss at the first step fails the row whatever
# lies below it. Slow counted right to 4.78 GHz and missed 4.8 GHz, and typical and fast counted
# right to 6.0 GHz, so 200 MHz steps reach the top in 8 runs, and stepping down from a miss at
# 4.8 GHz finds the slow figure in 1 to 5 more.
START_MHZ = 4600
COARSE_MHZ = 200
FINE_MHZ = 20
TOP_MHZ = 6000         # 1.6 GHz above the railed oscillator; a figure of 6.0 means at least that
# One run at a time, so that no run is made whose answer the search does not use
WORKERS = int(os.environ.get("PRESCALER_WORKERS", "1"))
BASE = 16              # N = 16 + P
WORDS = (15, 7, 8, 14)  # the deck's counter order, both prescaler moduli and every bit moving
CYCLES = 4             # division cycles judged, each word once
TOLERANCE = 0.25       # input periods
# times in input cycles: the word counter leaves reset, the chain settles, then the judged cycles
# The first div edge from the preset comes 4.6 to 5.8 input cycles in, and the cycle it opens can
# miss its word (24 for 31 at slow), so judging starts at the edge after it.
RESET = 2
SETTLE = 8
STEPS_PER_CYCLE = 25   # the same counts as a run at 50 at slow, 4.6 GHz
FIXTURES = ["tap_buffer", "mmd", "bias"]


def stop_cycles(settle=SETTLE, cycles=CYCLES):
    """Input cycles that always hold the judged division cycles after the settling time."""
    lengths = [BASE + word for word in WORDS]
    longest = max(sum(lengths[(first + k) % len(lengths)] for k in range(cycles))
                  for first in range(len(lengths)))
    return settle + max(lengths) + longest + 2


def values(env, mhz, kit, fixtures, start):
    cycle = 1e-6 / mhz
    return {"header": env["header"], "netlist": env["netlist"], "kit": kit, "fixtures": fixtures,
            "freq": f"{mhz * 1e6:.6g}", "name": f"step_{mhz}", "start": start,
            "tstep": f"{cycle / STEPS_PER_CYCLE:.6g}", "tstop": f"{stop_cycles() * cycle:.6g}",
            "t_reset": f"{RESET * cycle:.6g}", "t_reset_up": f"{RESET * cycle + 40e-12:.6g}",
            "tap_wire": f"{spice.top_wire('tip'):.6g}", "out_wire": f"{spice.top_wire('pre'):.6g}",
            "mod_wire": f"{spice.top_wire('mod'):.6g}", "p0_wire": f"{spice.top_wire('p0r'):.6g}",
            "div_wire": f"{spice.top_wire('div'):.6g}", "ipre_wire": f"{spice.top_wire('ipre0'):.6g}"}


def render(fields):
    text = (ROOT / "benches/prescaler_step.sp").read_text()

    def field(match):
        if match.group(1) not in fields:
            raise KeyError(f"prescaler_step.sp needs a value for {match.group(1)}")
        return str(fields[match.group(1)])
    return re.sub(r"\$\{(\w+)\}", field, text)


# Starting state

# The preset run holds the clock amplifier's gates at the rails, so that the masters are open and
# the slaves hold, and stops after its operating point. It picks the state m1 = 1, m2 = q1 = q2 = 0
# by holding the off side of each latch at vdd, the level its load gives without current, and the
# prescaler output and the CMOS nodes that store the MMD's state at their rails. Every other level
# carried into the steps, the CML low levels among them, is the corner's own solution.
HOLD = """.ic v(xpre.gp)={vdd} v(xpre.gn)=0
.ic v(xpre.m1p)={vdd} v(xpre.q1n)={vdd} v(xpre.m2n)={vdd} v(xpre.q2n)={vdd} v(xpre.nb)={vdd} v(out)=0
.ic v(xmmd.mod2)=0 v(xmmd.xc1.q2b)={vdd} v(xmmd.xc2.q2b)={vdd} v(xmmd.xc3.q2b)={vdd}"""
LATCHES = ["m1p", "m1n", "q1p", "q1n", "m2p", "m2n", "q2p", "q2n", "na", "nb"]


def operating_point(text):
    """Node voltages of the initial transient solution in an ngspice log."""
    lines = text.splitlines()
    try:
        first = next(k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise ValueError("the log holds no initial transient solution") from None
    nodes = {}
    for line in lines[first + 1:]:
        words = line.split()
        if not words or set(line.strip()) <= {"-", " "} or words[:2] == ["Node", "Voltage"]:
            if nodes and not words:
                break
            continue
        if len(words) != 2:
            raise ValueError(f"cannot read the operating point line {line.strip()!r}")
        nodes[words[0].lower()] = float(words[1])
    if not nodes:
        raise ValueError("the initial transient solution is empty")
    return nodes


def preset_lines(nodes):
    """.ic lines for the prescaler's latches and output converter, and every node of the MMD."""
    chosen = {}
    for name in LATCHES:
        if f"xpre.{name}" not in nodes:
            raise ValueError(f"the operating point has no prescaler node {name}")
        chosen[f"xpre.{name}"] = nodes[f"xpre.{name}"]
    divider = {name: value for name, value in nodes.items()
               if name.startswith("xmmd.") and "#" not in name}
    if not divider:
        raise ValueError("the operating point has no MMD node")
    chosen.update(divider)
    return "\n".join(f".ic v({name})={value:.6g}" for name, value in chosen.items())


def preset(env, kit, fixtures):
    """The starting state of every step, from the corner's operating point with the clock held."""
    fields = values(env, START_MHZ, kit, fixtures, HOLD)
    fields.update(name="preset", tstop=fields["tstep"])
    log = spice.run("preset", render(fields), env["workdir"])
    lines = preset_lines(operating_point(log))
    (env["workdir"] / "preset.ic").write_text(lines + "\n")
    spice.say(f"preset: {len(lines.splitlines())} divider nodes from the operating point with the clock held")
    return lines


def judge(path, half, mhz, settle=SETTLE, cycles=CYCLES):
    """Whether every judged division cycle lasted 16 + P input periods, with the words and lengths."""
    data = measure.read_wrdata(str(path), ["div", "p0", "p1", "p2", "p3", "ipre"])
    period = 1e-6 / mhz
    start = settle * period
    ratios = measure.division_ratios(data["time"], data["div"], half, period, start, cycles)
    edges = measure.crossings(data["time"], data["div"], half, "rise")
    edges = edges[edges >= start][:len(ratios)]

    # read the word that each cycle's opening edge latched
    # A bit between levels there leaves that cycle's length undefined, so the step is a miss.
    low, high = 0.2 * 2 * half, 0.8 * 2 * half
    bits = [data[f"p{k}"] for k in range(4)]
    levels = [np.interp(edges, data["time"], bit) for bit in bits]
    if any(np.any((level > low) & (level < high)) for level in levels):
        return False, np.zeros(0, dtype=int), ratios
    words = measure.words_at(data["time"], bits, low, high, edges)
    errors = measure.count_errors(ratios, words, BASE, TOLERANCE)
    ok = len(ratios) == cycles and errors == 0 and set(WORDS) <= set(words.tolist())
    return ok, words, ratios


def step(env, mhz, kit, fixtures, start):
    name = f"step_{mhz}"
    log = spice.run(name, render(values(env, mhz, kit, fixtures, start)), env["workdir"])
    half = spice.measured(log, ["half"])["half"]
    ok, words, ratios = judge(env["workdir"] / f"{name}.txt", half, mhz)
    if len(words):
        cycles = "counted/expected " + " ".join(f"{ratio:.2f}/{BASE + word}"
                                                for word, ratio in zip(words, ratios))
    else:
        cycles = "the word moves at a cycle's opening edge"
    spice.say(f"{mhz / 1000:.2f} GHz: {'counts right' if ok else 'fails'}; "
              f"{len(ratios)} of {CYCLES} cycles, {cycles}")
    return ok


# Frequency search

class FirstStepMissed(RuntimeError):
    pass


def coarse_steps(start=START_MHZ, coarse=COARSE_MHZ, fine=FINE_MHZ, top=TOP_MHZ):
    if not (0 < fine <= coarse and start < top and coarse % fine == 0 and (top - start) % fine == 0):
        raise ValueError(f"no search from {start} to {top} MHz by {coarse} and {fine} MHz")
    return list(range(start, top, coarse)) + [top]


def plan(results, start=START_MHZ, coarse=COARSE_MHZ, fine=FINE_MHZ, top=TOP_MHZ):
    """The runs that the figure still needs, in the order to start them, and the figure once none are.

    results maps each input frequency run so far (MHz) to whether the chain counted right there.
    The coarse steps go up to the first miss, then the fine steps go down from it, so the figure is
    the highest frequency that passed in that last interval, or the coarse pass below it."""
    steps = coarse_steps(start, coarse, fine, top)
    if results.get(steps[0]) is False:
        raise FirstStepMissed(f"the chain miscounts at the first step, {steps[0] / 1000:.2f} GHz")

    # climb the coarse steps
    wanted = []
    for index, mhz in enumerate(steps):
        ok = results.get(mhz)
        if ok is None:
            wanted.append(mhz)
        elif not ok:
            break
    else:
        return (wanted, None) if wanted else ([], top)
    if wanted:
        return wanted, None

    # walk down the last interval
    low = steps[index - 1]
    for below in range(mhz - fine, low, -fine):
        ok = results.get(below)
        if ok is None:
            wanted.append(below)
        elif ok:
            return (wanted, None) if wanted else ([], below)
    return (wanted, None) if wanted else ([], low)


def search(step, workers=WORKERS, **grid):
    """Figure in MHz and every result, with up to workers runs of step(mhz) at once.

    A run that raises fails the search, even one that the figure no longer needs."""
    if workers < 1:
        raise ValueError(f"need at least one worker, got {workers}")
    results = {}
    running = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        while True:
            wanted, figure = plan(results, **grid)
            if figure is not None:
                break

            # start the next runs as soon as a worker is free
            for mhz in wanted:
                if len(running) == workers:
                    break
                if mhz not in running.values():
                    running[pool.submit(step, mhz)] = mhz
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                results[running.pop(future)] = bool(future.result())

        # finish the runs started ahead of need
        for future, mhz in running.items():
            spice.say(f"{mhz / 1000:.2f} GHz was not needed ({'counts right' if future.result() else 'fails'})")
    return figure, results


def report(step, workers=WORKERS):
    """Print the figure of a search, or exit non-zero without one when the first step misses."""
    try:
        figure, results = search(step, workers)
    except FirstStepMissed as missed:
        sys.exit(f"prescaler bench: {missed}, so no figure is given")
    runs = " ".join(f"{mhz / 1000:.2f}{'' if ok else ' (miss)'}" for mhz, ok in sorted(results.items()))
    spice.say(f"{len(results)} runs: {runs}")
    if figure == TOP_MHZ:
        spice.say(f"counts right at every coarse step up to the sweep's end, {TOP_MHZ / 1000:.2f} GHz")
    print(f"fmax_ghz = {figure / 1000:.2f}")
    print(f"runs = {len(results)}")


def main():
    env = spice.bench_env("prescaler")
    netlist = spice.read_netlist(env["netlist"])
    texts = []
    for block in FIXTURES:
        if re.search(rf"^\.subckt\s+{block}\b", netlist, re.MULTILINE | re.IGNORECASE):
            sys.exit(f"prescaler bench: {block} is a fixture here and must not come from the configuration")
        texts.append((ROOT / f"circuits/{block}.spice").read_text())
    fixtures = env["workdir"] / "fixtures.spice"
    fixtures.write_text("* the bench's drive, load and bias, from their schematics\n" + "\n".join(texts))
    kit, _ = spice.kit_cells(netlist, [(ROOT / "benches/prescaler_step.sp").read_text(), *texts],
                             env["workdir"])
    spice.say(f"{CYCLES} division cycles a step, words {' '.join(map(str, WORDS))}, "
              f"{stop_cycles()} input cycles a run, {STEPS_PER_CYCLE} steps a cycle, "
              f"{WORKERS} runs at once")

    start = preset(env, kit, fixtures)
    report(lambda mhz: step(env, mhz, kit, fixtures, start))


if __name__ == "__main__":
    main()
