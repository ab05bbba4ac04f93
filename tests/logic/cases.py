"""Logic bench cases of pll_ctrl around the plant"""

import os

import cocotb
import numpy as np

from harness import (BAND_OVR, COMMIT, CTRL, DITHER, ENABLE, FRAC_HI, FRAC_LO, FRAC_MID, NINT,
                     OVERRIDE, STATE_NAMES, STATUS, VCTRL_WINDOW, WAITING, Harness, Trace,
                     divider_word, load_params, record, shifted, sparse_pattern, value_of,
                     with_overlap)

FAILED = 6
LOCK_LIMIT_US = 20.0
SEARCH_BOUND = 3000
# One count of window quantization and a little for the MASH
COUNT_TOLERANCE = 1.25
LATE_SHARE = 0.05
SPARSE_CYCLES = 6000
QUIET_CYCLES = 2048
LOCK_CYCLES = 512
WAIT_CYCLES = 1024
SETTLE_CYCLES = 128


def in_window(figures):
    return VCTRL_WINDOW[0] <= figures["vctrl_min_v"] and figures["vctrl_max_v"] <= VCTRL_WINDOW[1]


async def start_and_lock(harness, f_hz, cycles=6000):
    """Reset, program, enable; returns the lock time from en in microseconds or None."""
    await harness.reset()
    await harness.program(f_hz)
    enabled = await harness.run(200, stop=lambda: harness.en == 1)
    if enabled is None:
        return None
    locked = await harness.run(cycles, stop=lambda: harness.lock)
    if locked is None:
        return None
    return (locked - enabled) * harness.period_ps * 1e-6


async def lock_case(dut, name, f_hz):
    harness = Harness(dut, load_params())
    lock_us = await start_and_lock(harness, f_hz)
    if lock_us is None:
        record(name, False, reason="no lock", state=STATE_NAMES[harness.state or 0],
               band=harness.band, vctrl_v=round(harness.plant.vctrl, 3))
        return
    figures = await harness.locked_figures(512)
    error_hz = figures["f_mean_hz"] - f_hz
    passed = figures["held_lock"] and in_window(figures) and abs(error_hz) < 0.5e6 \
        and lock_us < LOCK_LIMIT_US
    record(name, passed, lock_us=round(lock_us, 2), band=harness.band,
           vctrl_v=round(figures["vctrl_min_v"], 3), f_error_khz=round(error_hz / 1e3, 1))
    return lock_us


@cocotb.test()
async def cold_start_4000(dut):
    target = float(os.environ.get("LOGIC_TARGET_HZ", "4.000e9"))
    lock_us = await lock_case(dut, "cold_start_4000", target)
    path = os.environ.get("LOGIC_LOCK_TIME")
    if path and lock_us is not None:
        with open(path, "w") as handle:
            handle.write(f"{lock_us}\n")


@cocotb.test()
async def lock_3920(dut):
    await lock_case(dut, "lock_3920", 3.920e9)


@cocotb.test()
async def lock_4080(dut):
    await lock_case(dut, "lock_4080", 4.080e9)


@cocotb.test()
async def calibration_fails(dut):
    # Every band 500 MHz slow, so no band reaches the target
    harness = Harness(dut, shifted(load_params(), -500e6))
    await harness.reset()
    await harness.program(4.000e9)
    ended = await harness.run(SEARCH_BOUND, stop=lambda: harness.state == FAILED)
    seen_lock = await harness.run(1500, stop=lambda: harness.lock)
    status = await harness.read(STATUS)
    passed = ended is not None and seen_lock is None and status is not None \
        and status & 0x02 and harness.hold == 1
    record("calibration_fails", passed, failed_at_cycle=ended, status=status, band=harness.band)


@cocotb.test()
async def retune_80mhz(dut):
    # Commit a word 80 MHz away; lock must drop, the search run again and lock return
    harness = Harness(dut, load_params())
    first = await start_and_lock(harness, 3.920e9)
    old_band = harness.band
    await harness.program(4.000e9)
    dropped = await harness.run(20, stop=lambda: not harness.lock)
    relock = await harness.run(6000, stop=lambda: harness.lock)
    figures = await harness.locked_figures(512) if relock else None
    passed = first is not None and dropped is not None and relock is not None \
        and figures["held_lock"] and in_window(figures) \
        and abs(figures["f_mean_hz"] - 4.000e9) < 0.5e6
    record("retune_80mhz", passed, band_before=old_band, band_after=harness.band,
           relock_us=None if relock is None else round((relock - dropped) * harness.period_ps * 1e-6, 2))


@cocotb.test()
async def drift_loss_relock(dut):
    # The VCO drifts 60 MHz down in lock, beyond the band's reach
    harness = Harness(dut, load_params())
    first = await start_and_lock(harness, 4.000e9)
    old_band = harness.band
    harness.plant.frequency_shift = -60e6
    lost = await harness.run(3000, stop=lambda: not harness.lock)
    relock = await harness.run(8000, stop=lambda: harness.lock)
    figures = await harness.locked_figures(512) if relock else None
    passed = first is not None and lost is not None and relock is not None \
        and figures["held_lock"] and in_window(figures) \
        and abs(figures["f_mean_hz"] - 4.000e9) < 0.5e6 and harness.band != old_band
    record("drift_loss_relock", passed, band_before=old_band, band_after=harness.band,
           lost_at_cycle=lost)


@cocotb.test()
async def band_step_sweep(dut):
    # Targets in 1 MHz steps across a band step near each end of the range, at 26 MHz overlap
    params = with_overlap(load_params(), 26e6)
    table = np.asarray(params["bands"]["f_hz"])
    harness = Harness(dut, params)
    await harness.reset()
    misses = []
    targets = 0
    worst_us = 0.0
    lowest = (26 * params["f_ref_hz"]) / 1e6 + 1
    for end in (3.920e9, 4.080e9):
        middles = (table[:-1, -1] + table[1:, 0]) / 2
        lower = int(np.argmin(np.abs(middles - end)))
        first = max(int(np.ceil(table[lower, 1] / 1e6)), int(np.ceil(lowest)))
        last = int(np.floor(table[lower + 1, 1] / 1e6))
        for megahertz in range(first, last + 1):
            f_hz = megahertz * 1e6
            targets += 1
            searches = len(harness.searched)
            await harness.program(f_hz)
            committed = harness.cycle
            await harness.run(20, stop=lambda: not harness.lock)
            locked = await harness.run(6000, stop=lambda: harness.lock)
            figures = await harness.locked_figures(128) if locked else None
            searched = harness.searched[searches] if len(harness.searched) > searches else None
            reaches = searched is not None and table[searched, 0] <= f_hz <= table[searched, -1]
            lock_us = None if locked is None else (locked - committed) * harness.period_ps * 1e-6
            if lock_us is not None:
                worst_us = max(worst_us, lock_us)
            if not (reaches and locked and figures["held_lock"] and in_window(figures)
                    and abs(figures["f_mean_hz"] - f_hz) < 0.5e6 and lock_us <= LOCK_LIMIT_US):
                misses.append({"mhz": megahertz, "band": searched, "reaches": bool(reaches),
                               "lock_us": None if lock_us is None else round(lock_us, 1),
                               "figures": figures and {key: round(value, 3) for key, value
                                                       in figures.items() if key != "f_mean_hz"}})
    record("band_step_sweep", not misses and targets > 0, targets=targets,
           worst_lock_us=round(worst_us, 2), misses=misses[:8], miss_count=len(misses))


async def railed(dut, offset_hz, fast):
    """Force a band that cannot reach the target by offset_hz; lock must never assert."""
    params = load_params()
    table = np.asarray(params["bands"]["f_hz"])
    band = 7
    f_hz = table[band, 0] - offset_hz if fast else table[band, 2] + offset_hz
    harness = Harness(dut, params)
    await harness.reset()
    await harness.write(BAND_OVR, band)
    await harness.program(f_hz, control=ENABLE | OVERRIDE | DITHER | COMMIT)
    seen = await harness.run(5000, stop=lambda: harness.lock)
    return seen, harness


@cocotb.test()
async def railed_short(dut):
    results = {}
    for offset in (3e6, 4.5e6, 6e6):
        seen, _ = await railed(dut, offset, fast=False)
        results[f"{offset / 1e6:g}MHz"] = "lock" if seen else "no lock"
    record("railed_short", all(value == "no lock" for value in results.values()), **results)


@cocotb.test()
async def railed_fast(dut):
    results = {}
    for offset in (3e6, 5e6):
        seen, _ = await railed(dut, offset, fast=True)
        results[f"{offset / 1e6:g}MHz"] = "lock" if seen else "no lock"
    record("railed_fast", all(value == "no lock" for value in results.values()), **results)


@cocotb.test()
async def search_after_rail(dut):
    # Rail vctrl high, then low, with a forced band. The search that follows must count every
    # band as at vmid, within 1.25 counts, and pick a band that reaches the target.
    params = load_params()
    table = np.asarray(params["bands"]["f_hz"])
    middle = int(np.argmin(np.abs(np.asarray(params["bands"]["vctrl_v"]) - params["vmid_v"])))
    f_hz = 4.000e9
    harness = Harness(dut, params)
    await harness.reset()
    await harness.program(f_hz)
    await harness.run(6000, stop=lambda: harness.lock)
    outcome = {}
    for forced, rail in ((0, "high"), (15, "low")):
        await harness.write(BAND_OVR, forced)
        await harness.write(CTRL, ENABLE | OVERRIDE | DITHER | COMMIT)
        await harness.run(1500)
        railed_v = harness.plant.vctrl
        searches, counts = len(harness.searched), len(harness.counts)
        await harness.write(CTRL, ENABLE | DITHER | COMMIT)
        locked = await harness.run(6000, stop=lambda: harness.lock)
        band = harness.searched[searches] if len(harness.searched) > searches else None
        reaches = band is not None and table[band, 0] <= f_hz <= table[band, -1]
        errors = [count - 256 * table[tried, middle] / f_hz
                  for tried, count in harness.counts[counts:] if tried is not None and count is not None]
        worst = max(errors, key=abs) if errors else None
        figures = await harness.locked_figures(128) if locked else None
        outcome[rail] = {"railed_v": round(railed_v, 2), "band": band,
                         "worst_count_error": None if worst is None else round(worst, 2),
                         "passed": bool(reaches and locked and in_window(figures)
                                        and worst is not None and abs(worst) <= COUNT_TOLERANCE)}
    passed = outcome["high"]["railed_v"] > 0.9 and outcome["low"]["railed_v"] < 0.2 \
        and all(value["passed"] for value in outcome.values())
    record("search_after_rail", passed, **outcome)


@cocotb.test()
async def divider_stopped(dut):
    # No clk_div at all: zero in every band
    harness = Harness(dut, load_params())
    harness.plant.stopped = True
    await harness.reset()
    await harness.program(4.000e9)
    dead = await harness.run(SEARCH_BOUND, stop=lambda: harness.state == FAILED)
    dead_status = await harness.read(STATUS)

    # clk_div stops inside the second count window of a search
    harness = Harness(dut, load_params())
    await harness.reset()
    await harness.program(4.000e9)
    await harness.run(3000, stop=lambda: value_of(dut.u_band_search.window) == 1
                      and value_of(dut.u_band_search.bit_index) == 2)
    await harness.run(100)
    harness.plant.stopped = True
    searched = await harness.run(SEARCH_BOUND, stop=lambda: len(harness.searched) > 0)
    flagged = await harness.run(3 * (1024 + 384) + 200, stop=lambda: harness.state == FAILED)
    status = await harness.read(STATUS)
    passed = dead is not None and dead_status is not None and dead_status & 0x02 \
        and searched is not None and flagged is not None and status is not None \
        and status & 0x02 and not harness.lock
    record("divider_stopped", passed, dead_failed_at=dead, dead_status=dead_status,
           search_ended_at=searched, flagged_at=flagged, status=status)


@cocotb.test()
async def reset_mid_window(dut):
    harness = Harness(dut, load_params())
    await harness.reset()
    await harness.program(4.000e9)
    await harness.run(3000, stop=lambda: value_of(dut.u_band_search.window) == 1
                      and value_of(dut.u_band_search.bit_index) == 1)
    await harness.run(90)
    await harness.reset(cycles=2)
    await harness.run(3)
    cleared = harness.en == 0 and harness.hold == 1 and harness.state == 0
    lock_us = await start_and_lock(harness, 4.000e9)
    record("reset_mid_window", cleared and lock_us is not None, cleared=cleared,
           lock_us=None if lock_us is None else round(lock_us, 2))


@cocotb.test()
async def enable_toggle_mid_search(dut):
    # Disable during a search at 3.92 GHz, then enable with a commit at 4.08 GHz; the
    # abandoned search must not supply the band
    params = load_params()
    table = np.asarray(params["bands"]["f_hz"])
    harness = Harness(dut, params)
    await harness.reset()
    await harness.program(3.920e9)
    await harness.run(3000, stop=lambda: value_of(dut.u_band_search.window) == 1
                      and value_of(dut.u_band_search.bit_index) == 2)
    await harness.write(CTRL, DITHER)
    await harness.run(10)
    searches = len(harness.searched)
    lock_us = await _enable_and_lock(harness, 4.080e9)
    band = harness.searched[searches] if len(harness.searched) > searches else None
    reaches = band is not None and table[band, 0] <= 4.080e9 <= table[band, -1]
    record("enable_toggle_mid_search", reaches and lock_us is not None and lock_us < LOCK_LIMIT_US,
           band=band, lock_us=None if lock_us is None else round(lock_us, 2))


async def _enable_and_lock(harness, f_hz):
    await harness.program(f_hz)
    enabled = await harness.run(200, stop=lambda: harness.en == 1)
    locked = await harness.run(6000, stop=lambda: harness.lock)
    if enabled is None or locked is None:
        return None
    return (locked - enabled) * harness.period_ps * 1e-6


@cocotb.test()
async def retune_staged(dut):
    # FRAC bytes, then NINT, then commit; the MASH word must step once from old to new.
    # The second retune also changes NINT (26.933 to 27.004).
    harness = Harness(dut, load_params())
    first = await start_and_lock(harness, 4.000e9)
    steps = []
    for f_hz in (4.040e9, 27.004 * harness.params["f_ref_hz"]):
        old_word = harness.word_div
        nint, frac = divider_word(f_hz, harness.params["f_ref_hz"])
        words = set()
        held = True
        for address, data in ((FRAC_HI, frac >> 16), (FRAC_MID, (frac >> 8) & 0xFF),
                              (FRAC_LO, frac & 0xFF), (NINT, nint)):
            await harness.write(address, data)
            for _ in range(40):
                await harness.run(1)
                words.add(harness.word_div)
                held = held and harness.lock
        await harness.write(CTRL, ENABLE | DITHER | COMMIT)
        sequence = [harness.word_div]
        dropped = await harness.run(20, stop=lambda: _remember(sequence, harness.word_div)
                                    and not harness.lock)
        relock = await harness.run(6000, stop=lambda: _remember(sequence, harness.word_div)
                                   and harness.lock)
        figures = await harness.locked_figures(512) if relock else None
        new_word = (1 << 29) | (nint << 24) | frac
        steps.append({"mhz": round(f_hz / 1e6, 1), "band": harness.band,
                      "words_before_commit": len(words), "word_steps": len(sequence) - 1,
                      "lock_held_while_staging": held,
                      "passed": bool(dropped is not None and words == {old_word} and held
                                     and sequence == [old_word, new_word] and relock is not None
                                     and figures["held_lock"] and in_window(figures)
                                     and abs(figures["f_mean_hz"] - f_hz) < 0.5e6)})
    record("retune_staged", first is not None and all(step["passed"] for step in steps),
           steps=steps)


@cocotb.test()
async def nint_out_of_range(dut):
    harness = Harness(dut, load_params())
    await harness.reset()
    refused = []
    for value in (25, 28, 0, 19, 31, 255):
        await harness.write(NINT, value)
        readback = await harness.read(NINT)
        status = await harness.read(STATUS)
        refused.append(readback == 26 and status is not None and bool(status & 0x04))
        await harness.write(STATUS, 0x04)
    accepted = []
    for value in (27, 26):
        await harness.write(NINT, value)
        readback = await harness.read(NINT)
        status = await harness.read(STATUS)
        accepted.append(readback == value and status is not None and not status & 0x04)
    await harness.write(NINT, 40)
    await harness.write(CTRL, ENABLE | DITHER | COMMIT)
    await harness.run(20)
    nint_div = (harness.word_div >> 24) & 0x1F if harness.word_div is not None else None
    locked = await harness.run(6000, stop=lambda: harness.lock)
    passed = all(refused) and all(accepted) and nint_div == 26 and locked is not None
    record("nint_out_of_range", passed, refused=sum(refused), accepted=sum(accepted),
           nint_applied=nint_div)


def _remember(sequence, word):
    if word != sequence[-1]:
        sequence.append(word)
    return True


async def sparse_leg(harness, seed, cycles):
    """Late in a seeded share of the next cycles, until the sequencer flags."""
    pattern = sparse_pattern(seed, cycles, LATE_SHARE)
    harness.extra_late = iter(pattern)
    trace = Trace(harness, until=lambda: harness.state == FAILED)
    flagged = await harness.run(cycles, stop=trace)
    harness.extra_late = None
    late_cycles = int(pattern[:harness.cycle - trace.start].sum())
    return trace, None if flagged is None else flagged - trace.start, late_cycles


async def after_flag(harness, f_hz):
    """Watch a flagged loop with late low, read STATUS, then commit and time the new lock."""
    quiet = Trace(harness, until=lambda: harness.lock)
    await harness.run(QUIET_CYCLES, stop=quiet)
    status = await harness.read(STATUS)
    figures = {"quiet_locks": len(quiet.locks), "status": status, "hold": harness.hold,
               "f_error_mhz": round((harness.plant.f_vco - f_hz) / 1e6, 2)}

    # Commit the same word and wait for the lock after its search
    searches = len(harness.searched)
    await harness.write(CTRL, ENABLE | DITHER | COMMIT)
    committed = harness.cycle
    locked = await harness.run(6000, stop=lambda: len(harness.searched) > searches and harness.lock)
    lock_us = None if locked is None else (locked - committed) * harness.period_ps * 1e-6
    figures["commit_lock_us"] = None if lock_us is None else round(lock_us, 2)
    figures["passed"] = bool(not quiet.locks and status is not None and status >> 4 == FAILED
                             and status & 0x07 == 0x02 and figures["hold"] == 1
                             and lock_us is not None and lock_us < LOCK_LIMIT_US)
    return figures


@cocotb.test()
async def sparse_late(dut):
    # The PFD flags late in 5 % of the cycles of a loop in lock, on top of the plant's own flag
    f_hz = 4.000e9
    seeds = {"from_closure": 1, "after_lock": 2, "stops_in_wait": 3}
    outcome = {}

    # Late from the first closing of the loop until the sequencer flags
    harness = Harness(dut, load_params())
    await harness.reset()
    await harness.program(f_hz)
    closed = await harness.run(SEARCH_BOUND, stop=lambda: harness.state == WAITING)
    trace, flagged, late_cycles = await sparse_leg(harness, seeds["from_closure"], SPARSE_CYCLES)
    leg = {"seed": seeds["from_closure"], "late_cycles": late_cycles, "flagged_at": flagged,
           "locks": trace.locks, "closures": trace.closures, "band_steps": trace.band_steps}
    leg.update(await after_flag(harness, f_hz))
    leg["passed"] = bool(closed is not None and flagged is not None and not trace.locks
                         and len(trace.closures) == 3 and leg["passed"])
    outcome["from_closure"] = leg

    # Late from a lock held for 512 cycles, through the loss and the search that follows
    harness = Harness(dut, load_params())
    first = await start_and_lock(harness, f_hz)
    held = (await harness.locked_figures(LOCK_CYCLES))["held_lock"]
    trace, flagged, late_cycles = await sparse_leg(harness, seeds["after_lock"], SPARSE_CYCLES)
    losses = trace.losses
    leg = {"seed": seeds["after_lock"], "lock_us": None if first is None else round(first, 2),
           "held_lock": held, "late_cycles": late_cycles, "lost_at": losses[0] if losses else None,
           "flagged_at": flagged, "locks": trace.locks, "closures": trace.closures,
           "band_steps": trace.band_steps}
    leg.update(await after_flag(harness, f_hz))
    leg["passed"] = bool(first is not None and held and len(losses) == 1
                         and abs(losses[0]["running"]) <= 2 and flagged is not None
                         and not trace.locks and len(trace.closures) == 3
                         and losses[0]["cycle"] < trace.closures[0]["cycle"] and leg["passed"])
    outcome["after_lock"] = leg

    # Late for 1500 cycles from the first closing, so it stops within the second wait
    harness = Harness(dut, load_params())
    await harness.reset()
    await harness.program(f_hz)
    closed = await harness.run(SEARCH_BOUND, stop=lambda: harness.state == WAITING)
    pattern = sparse_pattern(seeds["stops_in_wait"], 1500, LATE_SHARE)
    harness.extra_late = iter(pattern)
    trace = Trace(harness, until=lambda: harness.lock or harness.state == FAILED)
    await harness.run(3 * (WAIT_CYCLES + SETTLE_CYCLES), stop=trace)
    last_late = int(np.flatnonzero(pattern)[-1]) + 1
    after_last = trace.locks[0] - last_late if trace.locks else None
    outcome["stops_in_wait"] = {
        "seed": seeds["stops_in_wait"], "late_cycles": int(pattern.sum()), "last_late": last_late,
        "locks": trace.locks, "lock_after_last_late": after_last, "closures": trace.closures,
        "band_steps": trace.band_steps, "cal_fail": harness.cal_fail,
        "passed": bool(closed is not None and after_last is not None and after_last >= LOCK_CYCLES
                       and harness.lock and not harness.cal_fail)}

    record("sparse_late", all(leg["passed"] for leg in outcome.values()), **outcome)
