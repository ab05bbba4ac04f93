# Divider chain range

import concurrent.futures
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

FIRST_MHZ = 3500
STEP_MHZ = 100
LAST_MHZ = 6000        # 1.6 GHz above the railed oscillator; a figure of 6.0 means at least that
WORKERS = 3            # runs at once in one corner, so three corners fill about eight cores
BASE = 16              # N = 16 + P
WORDS = (15, 7, 8, 14)  # the deck's counter order, both prescaler moduli and every bit moving
CYCLES = 8             # division cycles judged, each word twice
TOLERANCE = 0.25       # input periods
# times in input cycles: the word counter leaves reset, the chain settles, then the judged cycles
RESET = 2
SETTLE = 24
STEPS_PER_CYCLE = 25   # the same counts as a run at 50 at slow, 4.6 GHz
FIXTURES = ["tap_buffer", "mmd", "bias"]

def stop_cycles():
    """Input cycles that always hold CYCLES whole division cycles after the settling time."""
    lengths = [BASE + word for word in WORDS]
    longest = max(sum(lengths[(first + k) % len(lengths)] for k in range(CYCLES))
                  for first in range(len(lengths)))
    return SETTLE + max(lengths) + longest + 2

def values(env, mhz, kit, fixtures):
    cycle = 1e-6 / mhz
    return {"header": env["header"], "netlist": env["netlist"], "kit": kit, "fixtures": fixtures,
            "freq": f"{mhz * 1e6:.6g}", "name": f"step_{mhz}",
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

def judge(path, half, mhz):
    """Whether every judged division cycle lasted 16 + P input periods, with the words and lengths."""
    data = measure.read_wrdata(str(path), ["div", "p0", "p1", "p2", "p3", "ipre"])
    period = 1e-6 / mhz
    start = SETTLE * period
    ratios = measure.division_ratios(data["time"], data["div"], half, period, start, CYCLES)
    edges = measure.crossings(data["time"], data["div"], half, "rise")
    edges = edges[edges >= start][:len(ratios)]

    # read the word that each cycle's opening edge latched
    bits = [data[f"p{k}"] for k in range(4)]
    words = measure.words_at(data["time"], bits, 0.2 * 2 * half, 0.8 * 2 * half, edges)
    errors = measure.count_errors(ratios, words, BASE, TOLERANCE)
    ok = len(ratios) == CYCLES and errors == 0 and set(WORDS) <= set(words.tolist())
    return ok, words, ratios

def step(env, mhz, kit, fixtures):
    name = f"step_{mhz}"
    log = spice.run(name, render(values(env, mhz, kit, fixtures)), env["workdir"])
    half = spice.measured(log, ["half"])["half"]
    ok, words, ratios = judge(env["workdir"] / f"{name}.txt", half, mhz)
    cycles = " ".join(f"{ratio:.2f}/{BASE + word}" for word, ratio in zip(words, ratios))
    spice.say(f"{mhz / 1000:.1f} GHz: {'counts right' if ok else 'fails'}; "
              f"{len(ratios)} of {CYCLES} cycles, counted/expected {cycles}")
    return ok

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
              f"{stop_cycles()} input cycles a run")

    # step the input up to the first failure, a few runs at once
    steps = list(range(FIRST_MHZ, LAST_MHZ + 1, STEP_MHZ))
    passed = []
    failed = None
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for first in range(0, len(steps), WORKERS):
            batch = steps[first:first + WORKERS]
            results = list(pool.map(lambda mhz: step(env, mhz, kit, fixtures), batch))
            for mhz, ok in zip(batch, results):
                if not ok:
                    failed = mhz
                    break
                passed.append(mhz)
            if failed is not None:
                break
    fmax = passed[-1] / 1000 if passed else 0.0
    if failed is None:
        spice.say(f"counts right at every step up to the sweep's end, {LAST_MHZ / 1000:.1f} GHz")
    else:
        spice.say(f"first failing step {failed / 1000:.1f} GHz")
    print(f"fmax_ghz = {fmax:.1f}")
    print(f"steps_passed = {len(passed)}")

if __name__ == "__main__":
    main()
