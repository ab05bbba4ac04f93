# Prescaler range: the highest input frequency up to which the prescaler divides by 2 and by 3
#
# The prescaler is driven as the tap buffer drives it and loaded by the MMD, whose first cell takes
# its output, with the top's wire loads. The input steps by 100 MHz from 3.5 GHz. At each step one
# run divides by 2 (p0 low) and then by 3 (p0 high, mod held high), and each of eight output periods
# must be 2 or 3 input periods within a quarter of one. A miscount moves a period by a whole input
# period; the output edge's delay, which depends on the division pattern, moves it by a fraction.
# The figure is the last step of an unbroken run of passes.
#
# Only the prescaler comes from the configuration, extracted where it is drawn. The tap buffer that
# drives it, the MMD that loads it and the bias block are the bench's fixtures, read from their
# schematics in circuits/; they are judged as blocks in the PLL's own configuration.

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
LAST_MHZ = 8000        # the sweep's end; the figure then says the range is at least this
WORKERS = 3            # runs at once in one corner, so three corners fill about eight cores
PERIODS = 8            # output periods judged in each mode
TOLERANCE = 0.25       # input periods
# times in input cycles: the latches start from a set state, settle, then p0 rises
DIV2_START = 24
P0_RISE = 44
DIV3_START = 56
STOP = 84
STEPS_PER_CYCLE = 25   # output edges within 1.1 ps of a run at 50, every verdict the same
FIXTURES = ["tap_buffer", "mmd", "bias"]


def values(env, mhz, kit, fixtures):
    freq = mhz * 1e6
    cycle = 1 / freq
    return {"header": env["header"], "netlist": env["netlist"], "kit": kit, "fixtures": fixtures,
            "freq": f"{freq:.6g}",
            "name": f"step_{mhz}", "tstep": f"{cycle / STEPS_PER_CYCLE:.6g}",
            "tstop": f"{STOP * cycle:.6g}", "t_p0": f"{P0_RISE * cycle:.6g}",
            "t_p0_up": f"{P0_RISE * cycle + 40e-12:.6g}",
            "tap_wire": f"{spice.top_wire('tip'):.6g}", "out_wire": f"{spice.top_wire('pre'):.6g}",
            "mod_wire": f"{spice.top_wire('mod'):.6g}", "p0_wire": f"{spice.top_wire('p0r'):.6g}",
            "ipre_wire": f"{spice.top_wire('ipre0'):.6g}"}


def render(fields):
    text = (ROOT / "benches/prescaler_step.sp").read_text()

    def field(match):
        if match.group(1) not in fields:
            raise KeyError(f"prescaler_step.sp needs a value for {match.group(1)}")
        return str(fields[match.group(1)])
    return re.sub(r"\$\{(\w+)\}", field, text)


def judge(path, half, mhz):
    """Whether one step divided by 2 and then by 3, with the periods read."""
    data = measure.read_wrdata(str(path), ["out", "ipre"])
    period = 1e-6 / mhz
    by2 = measure.division_ratios(data["time"], data["out"], half, period, DIV2_START * period, PERIODS)
    by3 = measure.division_ratios(data["time"], data["out"], half, period, DIV3_START * period, PERIODS)
    ok2 = measure.divides_by(by2, 2, PERIODS, TOLERANCE)
    ok3 = measure.divides_by(by3, 3, PERIODS, TOLERANCE)
    return ok2 and ok3, by2, by3


def step(env, mhz, kit, fixtures):
    name = f"step_{mhz}"
    log = spice.run(name, render(values(env, mhz, kit, fixtures)), env["workdir"])
    half = spice.measured(log, ["half"])["half"]
    ok, by2, by3 = judge(env["workdir"] / f"{name}.txt", half, mhz)
    spice.say(f"{mhz / 1000:.1f} GHz: {'divides' if ok else 'fails'}; periods by 2 "
              f"{' '.join(f'{r:.2f}' for r in by2)}; by 3 {' '.join(f'{r:.2f}' for r in by3)}")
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
        spice.say(f"divides at every step up to the sweep's end, {LAST_MHZ / 1000:.1f} GHz")
    else:
        spice.say(f"first failing step {failed / 1000:.1f} GHz")
    print(f"fmax_ghz = {fmax:.1f}")
    print(f"steps_passed = {len(passed)}")


if __name__ == "__main__":
    main()
