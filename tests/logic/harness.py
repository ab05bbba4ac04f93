"""Plant harness around pll_ctrl"""

import json
import os
import sys
from pathlib import Path

import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]

# Put the root and then benches/ first: benches/model.py must not hide the model package,
# and tests/ on the path would make this folder the module "logic"
for folder in (ROOT / "benches", ROOT):
    if str(folder) in sys.path:
        sys.path.remove(str(folder))
    sys.path.insert(0, str(folder))

from logic import divider_word, shifted, with_overlap  # noqa: E402,F401
from model.plant import Plant  # noqa: E402

FRAC_LO, FRAC_MID, FRAC_HI, NINT, CTRL, BAND_OVR, STATUS, BAND = range(8)
ENABLE, OVERRIDE, DITHER, COMMIT = 1, 2, 4, 8
OUTPUTS = ("band", "hold", "en", "p", "rdata")
DIV_HIGH_PS = 2500
VCTRL_WINDOW = (0.30, 0.80)
DECIDING = 4
STATE_NAMES = ["off", "starting", "searching", "settling", "waiting", "locked", "failed"]
WAITING = STATE_NAMES.index("waiting")


def load_params():
    path = os.environ.get("LOGIC_PARAMS")
    if not path:
        raise RuntimeError("LOGIC_PARAMS does not name a parameter file")
    return json.loads(Path(path).read_text())


def record(name, passed, **details):
    """Add one case's result to the results file."""
    path = Path(os.environ["LOGIC_RESULTS"])
    results = json.loads(path.read_text()) if path.exists() else {"cases": {}}
    results["cases"][name] = {"passed": bool(passed), **details}
    results["unknown_outputs"] = Harness.unknown
    results["unknown_examples"] = Harness.unknown_examples[:10]
    path.write_text(json.dumps(results, indent=1))
    print(f"# case {name}: {'pass' if passed else 'FAIL'} {details}", file=sys.stderr, flush=True)


def value_of(handle):
    value = handle.value
    return int(value) if value.is_resolvable else None


def sparse_pattern(seed, cycles, share):
    """Late in exactly share of cycles, placed by a generator of its own seed."""
    generator = np.random.default_rng(seed)
    pattern = np.zeros(cycles, dtype=bool)
    pattern[generator.choice(cycles, int(round(share * cycles)), replace=False)] = True
    return pattern


class Trace:
    """Lock edges and loop closures of a run, taken cycle by cycle as a stop condition."""

    def __init__(self, harness, until=None):
        self.harness = harness
        self.until = until
        self.start = harness.cycle
        self.lock = harness.lock
        self.state = harness.state
        self.locks = []
        self.losses = []
        # A closure in progress at the start counts as the first
        self.closures = [{"cycle": 0, "band": harness.band}] if self.state == WAITING else []

    def __call__(self):
        harness = self.harness
        if harness.state is None:
            raise ValueError(f"the sequencer state is unknown at cycle {harness.cycle}")
        moment = harness.cycle - self.start
        if harness.lock and not self.lock:
            self.locks.append(moment)
        if self.lock and not harness.lock:
            self.losses.append({"cycle": moment, "running": harness.running})
        if harness.state == WAITING and self.state != WAITING:
            self.closures.append({"cycle": moment, "band": harness.band})
        self.lock, self.state = harness.lock, harness.state
        return bool(self.until and self.until())

    @property
    def band_steps(self):
        bands = [closure["band"] for closure in self.closures]
        return sum(after != before for before, after in zip(bands, bands[1:]))


class Harness:
    """Drives clk_ref, clk_div and late from the plant and the register bus from a queue."""

    unknown = 0
    unknown_examples = []
    armed = False

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.plant = Plant(params)
        self.period_ps = 1e12 / params["f_ref_hz"]
        self.now = int(round(get_sim_time("ps")))
        self.start_ps = float(self.now)
        self.div_fall = None
        self.late = 0
        self.band = self.hold = self.en = None
        self.bus = []
        self.read_value = None
        self.cycle = 0
        self.searched = []
        self.counts = []
        self.deciding = False
        self.extra_late = None

        dut.clk_ref.value = 0
        dut.clk_div.value = 0
        dut.late.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.wr.value = 0

    # status inside the logic

    @property
    def lock(self):
        return value_of(self.dut.u_lock_detector.lock) == 1

    @property
    def state(self):
        return value_of(self.dut.u_sequencer.state)

    @property
    def running(self):
        value = value_of(self.dut.u_lock_detector.running)
        return None if value is None else value - 256 * (value > 127)

    @property
    def cal_fail(self):
        return value_of(self.dut.u_sequencer.cal_fail) == 1

    @property
    def word_div(self):
        return value_of(self.dut.word_div)

    # time

    async def _until(self, moment_ps):
        target = int(round(moment_ps))
        if target > self.now:
            await Timer(target - self.now, unit="ps")
            self.now = target

    def _check_outputs(self, where):
        if not Harness.armed:
            return
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                Harness.unknown += 1
                if len(Harness.unknown_examples) < 10:
                    Harness.unknown_examples.append(f"{name}={value} at {self.now} ps ({where})")

    async def _cycle(self):
        dut, plant = self.dut, self.plant
        start = self.start_ps
        plant.begin_cycle(self.band if self.band is not None else 8,
                          self.hold != 0, self.en == 1)

        await self._until(start)
        dut.clk_ref.value = 1
        fall = start + self.period_ps / 2
        fall_done = False
        while True:
            edge = plant.next_edge()
            edge_ps = None if edge is None else start + edge * 1e12
            moments = [(fall, "fall")] if not fall_done else []
            if self.div_fall is not None and self.div_fall < start + self.period_ps:
                moments.append((self.div_fall, "div_fall"))
            if edge_ps is not None:
                moments.append((edge_ps, "div_rise"))
            if not moments:
                break
            moment, kind = min(moments)
            await self._until(moment)

            if kind == "div_rise":
                # The MMD takes the word present at its edge
                self._check_outputs("clk_div")
                word = value_of(dut.p)
                plant.divider_edge(16 + (word if word is not None else 10))
                dut.clk_div.value = 1
                self.div_fall = moment + DIV_HIGH_PS
            elif kind == "div_fall":
                dut.clk_div.value = 0
                self.div_fall = None
            else:
                fall_done = True
                dut.clk_ref.value = 0
                self._check_outputs("clk_ref")
                self.band = value_of(dut.band)
                self.hold = value_of(dut.hold)
                self.en = value_of(dut.en)
                dut.late.value = self.late
                self._drive_bus()

        # OR a case's own late pattern into the plant's flag
        self.late = int(plant.end_cycle())
        if self.extra_late is not None:
            self.late |= int(next(self.extra_late, False))
        self.start_ps = start + self.period_ps
        self.cycle += 1
        if value_of(dut.u_band_search.done) == 1:
            self.searched.append(value_of(dut.u_band_search.band))

        # Keep each count of the search with its band
        deciding = value_of(dut.u_band_search.state) == DECIDING
        if deciding and not self.deciding:
            self.counts.append((value_of(dut.u_band_search.band), value_of(dut.u_band_search.measured)))
        self.deciding = deciding

    def _drive_bus(self):
        dut = self.dut
        if self.read_value == "pending":
            self.read_value = value_of(dut.rdata)
        if self.bus:
            kind, address, data = self.bus.pop(0)
            dut.addr.value = address
            dut.wdata.value = data
            dut.wr.value = 1 if kind == "write" else 0
            if kind == "read":
                self.read_value = "pending"
        else:
            dut.wr.value = 0

    # steps of a case

    async def run(self, cycles, stop=None):
        """Run up to cycles reference cycles; returns the cycle count at which stop() held."""
        for _ in range(cycles):
            await self._cycle()
            if stop is not None and stop():
                return self.cycle
        return None

    async def write(self, address, data):
        self.bus.append(("write", address, data))
        while self.bus:
            await self._cycle()
        await self._cycle()

    async def read(self, address):
        self.bus.append(("read", address, 0))
        while self.bus or self.read_value == "pending":
            await self._cycle()
        value, self.read_value = self.read_value, None
        return value

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        Harness.armed = True
        # The register block leaves reset two clk_ref edges later
        await self.run(3)

    async def program(self, f_hz, control=ENABLE | DITHER | COMMIT, order=(FRAC_LO, FRAC_MID, FRAC_HI, NINT)):
        nint, frac = divider_word(f_hz, self.params["f_ref_hz"])
        data = {FRAC_LO: frac & 0xFF, FRAC_MID: (frac >> 8) & 0xFF, FRAC_HI: frac >> 16, NINT: nint}
        for address in order:
            await self.write(address, data[address])
        await self.write(CTRL, control)
        return nint, frac

    async def locked_figures(self, cycles=256):
        """Run on and return the mean VCO frequency, vctrl range and lock over the stretch."""
        frequencies, vctrl, lock = [], [], True
        for _ in range(cycles):
            await self._cycle()
            frequencies.append(self.plant.f_vco)
            vctrl.append(self.plant.vctrl)
            lock = lock and self.lock
        return {"f_mean_hz": float(np.mean(frequencies)), "vctrl_min_v": float(min(vctrl)),
                "vctrl_max_v": float(max(vctrl)), "held_lock": bool(lock)}
