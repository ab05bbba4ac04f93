"""Behavioural loop around the control logic, one reference cycle a step"""

import math

import numpy as np
from scipy.linalg import expm

LATE_SAMPLE_S = 2e-9


def _figure(params, *keys):
    value = params
    path = ""
    for key in keys:
        path = f"{path}.{key}" if path else str(key)
        try:
            value = value[key]
        except (KeyError, IndexError, TypeError):
            raise ValueError(f"plant parameter {path} is missing") from None
    return value


def _positive(params, *keys):
    value = _figure(params, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise ValueError(f"plant parameter {'.'.join(map(str, keys))} must be a positive number, "
                         f"not {value!r}")
    return float(value)


class Plant:
    """VCO, divider, PFD, pump and third-order filter, advanced once a reference cycle.

    Filter state x = (v_c1, v_cp, v_ctrl): C1 in series with R1 and C2 on the
    pump node, R3 to vctrl with C3 and the vtune load. The pump charge of a
    cycle enters the pump node at mid-cycle. The VCO runs at f(band, vctrl) of
    the cycle's start, flat outside the band table's vctrl span. In hold the
    pump is off and the pump node is tied to vmid through hold_tie_ohm (the
    pump's hold switches and the vmid source), so C1 drains through R1 while
    vctrl follows the pump node. A plain relaxation of every node with
    hold_tau_s stands in where no tie resistance is given.
    """

    def __init__(self, params, vctrl=None):
        self.f_ref = _positive(params, "f_ref_hz")
        self.period = 1.0 / self.f_ref
        self.vdd = _positive(params, "vdd_v")
        self.vmid = _positive(params, "vmid_v")
        self.icp_up = _positive(params, "icp_up_a")
        self.icp_dn = _positive(params, "icp_dn_a")
        self.offset = _positive(params, "offset_a")

        # Band table
        self.table_v = np.asarray(_figure(params, "bands", "vctrl_v"), dtype=float)
        self.table_f = np.asarray(_figure(params, "bands", "f_hz"), dtype=float)
        if self.table_f.ndim != 2 or self.table_f.shape[0] != 16 \
                or self.table_f.shape[1] != self.table_v.size or self.table_v.size < 2:
            raise ValueError("plant parameter bands must hold 16 rows of one frequency "
                             "for each vctrl point")
        if not (np.all(np.isfinite(self.table_f)) and np.all(self.table_f > 0)):
            raise ValueError("plant parameter bands.f_hz must be positive numbers")

        # Filter with the vtune load
        r1 = _positive(params, "filter", "r1_ohm")
        c1 = _positive(params, "filter", "c1_f")
        c2 = _positive(params, "filter", "c2_f")
        r3 = _positive(params, "filter", "r3_ohm")
        c3 = _positive(params, "filter", "c3_f")
        points = _figure(params, "operating_points")
        if not points:
            raise ValueError("plant parameter operating_points is empty")
        load = float(np.mean([_positive(point, "vtune_cap_f") for point in points]))
        wire = float(params.get("vctrl_wire_f", 0.0))
        c3_total = c3 + load + wire
        self.system = np.array([
            [-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
            [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
            [0.0, 1 / (r3 * c3_total), -1 / (r3 * c3_total)],
        ])
        self.step_full = expm(self.system * self.period)
        self.step_half = expm(self.system * self.period / 2)
        self.charge_in = np.array([0.0, 1 / c2, 0.0])

        # Hold: pump node tied to vmid, or every node relaxing with one time constant
        if "hold_tie_ohm" in params:
            tied = self.system.copy()
            tied[1, 1] -= 1 / (_positive(params, "hold_tie_ohm") * c2)
            self.hold_step = expm(tied * self.period)
        else:
            tau = _positive(params, "hold_tau_s")
            self.hold_step = np.eye(3) * math.exp(-self.period / tau)

        start = self.vmid if vctrl is None else float(vctrl)
        self.state = np.full(3, start)
        self.time = 0.0
        self.cycle = 0
        self.remaining = None
        self.pfd = 0
        self.dn_samples = []
        self.late = False
        self.dn_flag = False
        self.stopped = False
        self.frequency_shift = 0.0
        self.last_lag = None
        self.hold = True
        self.running = False
        self.f_vco = 0.0
        self._elapsed = 0.0
        self._events = []
        self._edges = []

    # tuning curve

    @property
    def vctrl(self):
        return float(self.state[2])

    def frequency(self, band, vctrl):
        row = self.table_f[int(band)]
        return float(np.interp(vctrl, self.table_v, row)) + self.frequency_shift

    # one reference cycle

    def begin_cycle(self, band, hold, enabled):
        """Start a reference cycle at its rising edge and fix the VCO frequency."""
        self.hold = bool(hold)
        self.running = bool(enabled) and not self.stopped
        self.f_vco = self.frequency(band, self.vctrl) if self.running else 0.0
        if not self.running:
            self.remaining = None
        elif self.remaining is None:
            # The first division after start-up takes a whole word
            self.remaining = 16.0
        self._elapsed = 0.0
        self._events = [(0.0, +1)]
        self._edges = []

    def next_edge(self):
        """Time of the next divider edge from the cycle's start, or None within this cycle."""
        if not self.running:
            return None
        when = self._elapsed + self.remaining / self.f_vco
        return when if when < self.period else None

    def divider_edge(self, ratio):
        """Take the divider edge; the next division lasts ratio VCO cycles."""
        when = self.next_edge()
        if when is None:
            raise RuntimeError("no divider edge is due in this cycle")
        self._elapsed = when
        self.remaining = float(ratio)
        self._events.append((when, -1))
        self._edges.append(when)
        return when

    def end_cycle(self):
        """Close the cycle: pump charge, late flag and filter update."""
        if self.running:
            self.remaining -= (self.period - self._elapsed) * self.f_vco

        # Walk the tri-state phase detector through the cycle's edges
        state = self.pfd
        charge = 0.0
        last = 0.0
        levels = []
        for when, step in self._events:
            levels.append((last, when, state))
            charge += self._pump(state) * (when - last)
            state = max(-1, min(1, state + step))
            last = when
        levels.append((last, self.period, state))
        charge += self._pump(state) * (self.period - last)
        self.pfd = state

        def level_at(moment):
            for begin, end, value in levels:
                if begin <= moment < end:
                    return value
            return None

        # Sample UP after the reference edge and DN after each divider edge
        up_sample = level_at(LATE_SAMPLE_S) == 1
        carried = [moment - self.period for moment in self.dn_samples]
        pending = carried + [edge + LATE_SAMPLE_S for edge in self._edges]
        dn_sample = None
        self.dn_samples = []
        for moment in pending:
            if moment >= self.period:
                self.dn_samples.append(moment)
            elif moment >= 0:
                dn_sample = level_at(moment) == -1
        if dn_sample is None:
            dn_sample = self.dn_flag
        self.dn_flag = dn_sample
        self.late = bool(up_sample or dn_sample)
        if self._edges:
            self.last_lag = self._edges[0]
            if self.last_lag > self.period / 2:
                self.last_lag -= self.period

        # Filter: pump charge at mid-cycle, or the tie to vmid in hold
        if self.hold:
            self.state = self.vmid + self.hold_step @ (self.state - self.vmid)
        else:
            charge -= self.offset * self.period
            self.state = self.step_full @ self.state + self.step_half @ (self.charge_in * charge)
            np.clip(self.state, 0.0, self.vdd, out=self.state)

        self.time += self.period
        self.cycle += 1
        return self.late

    def _pump(self, state):
        if state > 0:
            return self.icp_up
        if state < 0:
            return -self.icp_dn
        return 0.0

    def run_cycle(self, band, hold, ratio, enabled=True):
        """One whole cycle with a fixed division ratio; returns the divider edge times."""
        self.begin_cycle(band, hold, enabled)
        edges = []
        while self.next_edge() is not None:
            edges.append(self.divider_edge(ratio))
        self.end_cycle()
        return edges
