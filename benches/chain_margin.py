# Divider chain margin at the worst crossing

import string
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import prescaler  # noqa: E402
import spice  # noqa: E402

VCO_DECK = ROOT / "benches/vco_railed.sp"
STEP_DECK = ROOT / "benches/chain_margin_step.sp"

FIRST_MHZ = 4400
LAST_MHZ = 4800
STEP_MHZ = 20
# 50 time steps a cycle, since a 20 MHz step moves the input period by about 1 ps
STEPS_PER_CYCLE = 50
# the drive is set at the sweep's middle and must hold within this share at every step
CALIBRATION_MHZ = 4600
CALIBRATION_CYCLES = 40
# The step deck starts at the sine's peak from fixed levels, as the recorded run did, so it waits
# 24 input cycles for the coupling capacitors and judges eight division cycles (each word twice).
SETTLE = 24
CYCLES = 8
SWING_TOLERANCE = 0.03
RAIL_FIGURES = ["prescaler_rail_avg", "prescaler_rail_min", "mmd_rail_avg", "mmd_rail_min",
                "divider_ma"]


class FirstStepMissed(RuntimeError):
    pass


def grid(first=FIRST_MHZ, last=LAST_MHZ, step=STEP_MHZ):
    if step <= 0 or last < first:
        raise ValueError(f"no steps from {first} to {last} MHz by {step} MHz")
    return list(range(first, last + 1, step))


def sweep(steps, passes):
    """Highest step below the first failing one and that failing step (None where there is none)."""
    highest = None
    for mhz in steps:
        if not passes(mhz):
            return highest, mhz
        highest = mhz
    return highest, None


def margin_pct(chain_ghz, oscillator_ghz):
    if not oscillator_ghz > 0:
        raise ValueError(f"the oscillator frequency must be positive, got {oscillator_ghz}")
    return 100 * (chain_ghz / oscillator_ghz - 1)


def scaled_drive(target, drive, measured):
    """Source peak that brings the measured swing to the target, the input network being linear."""
    if not (target > 0 and drive > 0 and measured > 0):
        raise ValueError(f"swings must be positive (target {target}, drive {drive}, measured {measured})")
    return drive * target / measured


def swing_holds(measured, target, tolerance=SWING_TOLERANCE):
    return abs(measured / target - 1) <= tolerance


def railed_oscillator(log):
    """Frequency and differential peak of the railed tank from the vco_railed log."""
    figures = spice.measured(log, ["freq_ghz", "amplitude_v"])
    if not 1 < figures["freq_ghz"] < 10 or not 0 < figures["amplitude_v"] < 3:
        raise ValueError(f"railed oscillator figures out of range: {figures}")
    return figures["freq_ghz"], figures["amplitude_v"]


def render(fields):
    return string.Template(STEP_DECK.read_text()).substitute(fields)


def fields(env, mhz, kit, drive, cycles=None):
    cycle = 1e-6 / mhz
    values = prescaler.values(env, mhz, kit, "", "")
    stop = (cycles or prescaler.stop_cycles(SETTLE, CYCLES)) * cycle
    start = (cycles // 2 if cycles else SETTLE) * cycle
    values.update({"tstep": f"{cycle / STEPS_PER_CYCLE:.6g}", "tstop": f"{stop:.6g}",
                   "drive": f"{drive:.6g}", "window_from": f"{start:.6g}", "window_to": f"{stop:.6g}"})
    return values


def run_railed(env, netlist):
    kit, _ = spice.kit_cells(netlist, [netlist, VCO_DECK.read_text(),
                                       (ROOT / "benches/qvco_harness.inc").read_text(),
                                       (ROOT / "benches/prescaler_loads.inc").read_text()],
                             env["workdir"], "kit_vco.spice")
    title, _, body = VCO_DECK.read_text().partition("\n")
    deck = "\n".join([title, f".include {env['header']}", f".include {env['netlist']}",
                      f".include {kit}", body])
    return railed_oscillator(spice.run("vco_railed", deck, env["workdir"]))


def run_step(env, mhz, kit, drive, target):
    values = fields(env, mhz, kit, drive)
    log = spice.run(values["name"], render(values), env["workdir"])
    read = spice.measured(log, ["half", "drive_swing_v", *RAIL_FIGURES])
    if not swing_holds(read["drive_swing_v"], target):
        raise RuntimeError(f"drive at {mhz} MHz reached {read['drive_swing_v']:.3f} V against "
                           f"{target:.3f} V, outside {100 * SWING_TOLERANCE:.0f} %")
    ok, words, ratios = prescaler.judge(env["workdir"] / f"{values['name']}.txt", read["half"], mhz, SETTLE, CYCLES)
    cycles = " ".join(f"{ratio:.2f}/{prescaler.BASE + word}" for word, ratio in zip(words, ratios))
    spice.say(f"{mhz / 1000:.2f} GHz: {'counts right' if ok else 'fails'}; {len(ratios)} of "
              f"{CYCLES} cycles, counted/expected {cycles}; drive {read['drive_swing_v']:.3f} V, "
              f"rails {read['prescaler_rail_avg']:.4f} and {read['mmd_rail_avg']:.4f} V")
    return ok, read


def report(oscillator_ghz, swing, highest, failed):
    """Figure lines of the sweep; a chain that misses at the sweep's first step gives none."""
    if highest is None:
        raise FirstStepMissed(f"the chain miscounts at the sweep's first step, {failed / 1000:.2f} GHz, "
                              f"so no margin is given")
    chain_ghz = highest / 1000
    lines = [f"railed_ghz = {oscillator_ghz:.4f}", f"tank_swing_v = {swing:.4f}",
             f"chain_fmax_ghz = {chain_ghz:.2f}"]
    if failed is not None:
        lines.append(f"first_fail_ghz = {failed / 1000:.2f}")
    lines += [f"margin_pct = {margin_pct(chain_ghz, oscillator_ghz):.2f}",
              f"chain_above_railed = {int(chain_ghz > oscillator_ghz)}"]
    return lines


def main():
    env = spice.bench_env("chain margin")
    netlist = spice.read_netlist(env["netlist"])

    # measure the railed oscillator at this corner
    spice.say(f"railed oscillator at {env['corner']}, band 15 with vtune at vdd")
    oscillator_ghz, swing = run_railed(env, netlist)
    spice.say(f"railed oscillator {oscillator_ghz:.4f} GHz, tank peak {swing:.3f} V differential")

    # set the source so that the tap buffer sees the tank's swing
    kit, _ = spice.kit_cells(netlist, [netlist, STEP_DECK.read_text()], env["workdir"])
    probe = fields(env, CALIBRATION_MHZ, kit, swing, CALIBRATION_CYCLES)
    probe["name"] = f"drive_{CALIBRATION_MHZ}"
    measured = spice.measured(spice.run(probe["name"], render(probe), env["workdir"]),
                              ["drive_swing_v"])["drive_swing_v"]
    drive = scaled_drive(swing, swing, measured)
    spice.say(f"source peak {drive:.3f} V for {swing:.3f} V at the tap buffer ({measured:.3f} V at {swing:.3f})")

    # step up from the bottom of the grid to the first failure
    steps = grid()
    spice.say(f"{len(steps)} steps of {STEP_MHZ} MHz from {FIRST_MHZ / 1000:.1f} to {LAST_MHZ / 1000:.1f} GHz, "
              f"{CYCLES} judged cycles each, {prescaler.stop_cycles(SETTLE, CYCLES)} input cycles a step")
    rails = {}

    def passes(mhz):
        ok, read = run_step(env, mhz, kit, drive, swing)
        if ok:
            rails.update(read)
        return ok
    highest, failed = sweep(steps, passes)

    # report the chain against the oscillator
    try:
        lines = report(oscillator_ghz, swing, highest, failed)
    except FirstStepMissed as missed:
        sys.exit(f"chain margin bench: {missed}")
    if failed is None:
        spice.say(f"counts right at every step to the grid's end, {LAST_MHZ / 1000:.2f} GHz, "
                  f"so the margin is at least the figure below")
    else:
        spice.say(f"first failing step {failed / 1000:.2f} GHz")
    for line in lines:
        print(line)
    for name in RAIL_FIGURES:
        if name in rails:
            print(f"{name} = {rails[name]:.5g}")


if __name__ == "__main__":
    main()
