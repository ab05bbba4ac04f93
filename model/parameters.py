"""Block figures of one corner"""

import json
import math
from numbers import Integral, Real

import numpy as np

FRAC_MODULUS = 1 << 24
POINT_COUNT = 3
BAND_COUNT = 16
DIVIDER_WORDS = range(7, 16)

SCALARS_POSITIVE = ["f_ref_hz", "vdd_v", "icp_up_a", "icp_dn_a", "offset_a",
                    "pfd_delay_s", "vctrl_wire_f", "startup_s", "vmid_v"]
FILTER_KEYS = ["r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"]
POINT_KEYS = ["f_hz", "band", "vctrl_v", "kvco_hz_per_v", "vtune_cap_f"]
EDGE_KEYS = ["pfd", "divider"]
ALL_KEYS = ["corner", "f_ref_hz", "vdd_v", "temp_c", "nint", "frac", "icp_up_a", "icp_dn_a",
            "offset_a", "pfd_delay_s", "pump_noise", "pump_cycle", "charge_vs_phase",
            "div_delay_s", "edge_noise_s2_per_hz", "filter", "vctrl_wire_f", "operating_points",
            "bands", "vco_noise", "reference_noise", "startup_s", "vmid_v"]
LOOP_KEYS = ["f_ref_hz", "icp_up_a", "icp_dn_a", "pfd_delay_s", "div_delay_s", "filter",
             "vctrl_wire_f"]

# Assumed 150 MHz reference source of the jitter budget
REFERENCE_FLOOR_DBC = -150.0
REFERENCE_CLOSE_DBC = -130.0
REFERENCE_CLOSE_HZ = 1e4


def reference_profile(offset_hz=None):
    """The assumed reference phase noise as {"offset_hz", "l_dbc_per_hz"}.

    The close-in part falls at 10 dB a decade from -130 dBc/Hz at 10 kHz onto
    the -150 dBc/Hz floor. A flicker slope is the pessimistic reading of the
    two given points, since a 20 dB/decade slope would reach the floor sooner.
    """
    if offset_hz is None:
        offset_hz = np.logspace(2, 9, 71)
    offset_hz = np.asarray(offset_hz, dtype=float)
    floor = 10 ** (REFERENCE_FLOOR_DBC / 10)
    close = 10 ** (REFERENCE_CLOSE_DBC / 10) - floor
    level = floor + close * REFERENCE_CLOSE_HZ / offset_hz
    return {"offset_hz": offset_hz.tolist(),
            "l_dbc_per_hz": (10 * np.log10(level)).tolist()}


class _Checker:
    def __init__(self, params):
        self.params = params

    def fail(self, path, problem):
        raise ValueError(f"block figure {path}: {problem}")

    def get(self, parent, key, path):
        if not isinstance(parent, dict):
            self.fail(path.rsplit("[", 1)[0], "is not a table")
        if key not in parent:
            self.fail(path, "is missing")
        return parent[key]

    def number(self, value, path, positive=False):
        if isinstance(value, bool) or not isinstance(value, Real):
            self.fail(path, f"is not a number ({value!r})")
        if not math.isfinite(value):
            self.fail(path, f"is not finite ({value!r})")
        if positive and value <= 0:
            self.fail(path, f"must be above zero ({value!r})")
        return float(value)

    def integer(self, value, path, low, high):
        if isinstance(value, bool) or not isinstance(value, Integral):
            self.fail(path, f"is not an integer ({value!r})")
        if not low <= value <= high:
            self.fail(path, f"must lie in {low}..{high} ({value!r})")
        return int(value)

    def array(self, value, path, positive=False, increasing=False, length=None):
        if not isinstance(value, (list, tuple, np.ndarray)):
            self.fail(path, "is not a list of numbers")
        if length is None and len(value) < 2:
            self.fail(path, "needs at least two values")
        if length is not None and len(value) != length:
            self.fail(path, f"needs {length} values, has {len(value)}")
        numbers = [self.number(item, f"{path}[{index}]", positive)
                   for index, item in enumerate(value)]
        if increasing and any(b <= a for a, b in zip(numbers, numbers[1:])):
            self.fail(path, "must rise strictly")
        return numbers

    def curve(self, key, x_key, y_key, x_positive=False, y_positive=False):
        table = self.get(self.params, key, f"params[{key!r}]")
        path = f"params[{key!r}]"
        x = self.array(self.get(table, x_key, f"{path}[{x_key!r}]"), f"{path}[{x_key!r}]",
                       positive=x_positive, increasing=True)
        y = self.array(self.get(table, y_key, f"{path}[{y_key!r}]"), f"{path}[{y_key!r}]",
                       positive=y_positive, length=len(x))
        return x, y


def _check_point(checker, point, base):
    for key in POINT_KEYS:
        path = f"{base}[{key!r}]"
        value = checker.get(point, key, path)
        if key == "band":
            checker.integer(value, path, 0, BAND_COUNT - 1)
        else:
            checker.number(value, path, positive=key != "vctrl_v")


def _check_key(checker, params, key):
    path = f"params[{key!r}]"
    value = checker.get(params, key, path)
    if key in SCALARS_POSITIVE:
        checker.number(value, path, positive=True)
    elif key == "corner":
        if not isinstance(value, str) or not value:
            checker.fail(path, "is not a corner name")
    elif key == "temp_c":
        if checker.number(value, path) <= -273.15:
            checker.fail(path, f"is below absolute zero ({value!r})")
    elif key == "nint":
        checker.integer(value, path, 16, 31)
    elif key == "frac":
        checker.integer(value, path, 0, FRAC_MODULUS - 1)
    elif key == "filter":
        for element in FILTER_KEYS:
            checker.number(checker.get(value, element, f"{path}[{element!r}]"),
                           f"{path}[{element!r}]", positive=True)
    elif key == "operating_points":
        if not isinstance(value, (list, tuple)) or len(value) != POINT_COUNT:
            checker.fail(path, f"must be a list of {POINT_COUNT} points")
        for index, point in enumerate(value):
            _check_point(checker, point, f"{path}[{index}]")
    elif key == "bands":
        vctrl = checker.array(checker.get(value, "vctrl_v", f"{path}['vctrl_v']"),
                              f"{path}['vctrl_v']", increasing=True)
        table = checker.get(value, "f_hz", f"{path}['f_hz']")
        if not isinstance(table, (list, tuple)) or len(table) != BAND_COUNT:
            checker.fail(f"{path}['f_hz']", f"must hold {BAND_COUNT} bands")
        for band, row in enumerate(table):
            checker.array(row, f"{path}['f_hz'][{band}]", positive=True, length=len(vctrl))
    elif key == "pump_noise":
        checker.curve(key, "freq_hz", "a2_per_hz", x_positive=True, y_positive=True)
    elif key == "pump_cycle":
        time_s, _ = checker.curve(key, "time_s", "current_a")
        period = 1 / checker.number(checker.get(params, "f_ref_hz", "params['f_ref_hz']"),
                                    "params['f_ref_hz']", positive=True)
        if abs(time_s[-1] - time_s[0] - period) > 0.01 * period:
            checker.fail(f"{path}['time_s']", f"spans {time_s[-1] - time_s[0]:.4g} s, "
                         f"not one reference period ({period:.4g} s)")
    elif key == "charge_vs_phase":
        _, charge = checker.curve(key, "phase_s", "charge_c")
        if charge[-1] <= charge[0]:
            checker.fail(f"{path}['charge_c']", "must rise with the divider lag")
    elif key == "div_delay_s":
        words, _ = checker.curve(key, "p", "delay_s", y_positive=True)
        missing = [word for word in DIVIDER_WORDS if word not in words]
        if missing:
            checker.fail(f"{path}['p']", f"lacks the words {missing}")
    elif key in ("vco_noise", "reference_noise"):
        checker.curve(key, "offset_hz", "l_dbc_per_hz", x_positive=True)
    elif key == "edge_noise_s2_per_hz":
        for edge in EDGE_KEYS:
            checker.number(checker.get(value, edge, f"{path}[{edge!r}]"), f"{path}[{edge!r}]",
                           positive=True)


def check(params, keys=None):
    """Raise ValueError naming the key of any missing or garbled figure; return params.

    keys limits the check to those top-level figures, for a caller that needs
    only part of the set.
    """
    if not isinstance(params, dict):
        raise ValueError("block figures must be a dict")
    checker = _Checker(params)
    for key in ALL_KEYS if keys is None else keys:
        _check_key(checker, params, key)
    return params


def check_loop(params, point):
    """Check the figures that the loop gain of one point needs.

    The loop takes the divider delay at the point's mean word alone, so the table need only hold
    the words either side of it.
    """
    check(params, [key for key in LOOP_KEYS if key != "div_delay_s"])
    checker = _Checker(params)
    _check_point(checker, point, "point")
    words, _ = checker.curve("div_delay_s", "p", "delay_s", y_positive=True)
    word = divide_ratio(params, point) - 16
    if not words[0] <= word <= words[-1]:
        checker.fail("params['div_delay_s']['p']", f"does not reach the point's mean word {word:.3f}")
    return params


def load(path):
    """Read a JSON file of block figures and check it."""
    with open(path) as handle:
        return check(json.load(handle))


def icp_mean(params):
    return 0.5 * (params["icp_up_a"] + params["icp_dn_a"])


def divide_ratio(params, point):
    return point["f_hz"] / params["f_ref_hz"]


def word_for(params, point):
    """(nint, frac) of the MASH word that puts the loop at this point."""
    ratio = divide_ratio(params, point)
    nint = int(math.floor(ratio))
    frac = int(round((ratio - nint) * FRAC_MODULUS))
    if frac == FRAC_MODULUS:
        nint, frac = nint + 1, 0
    return nint, frac


def div_delay(params, p):
    """Divider delay at word p, interpolated for a mean word between two integers."""
    table = params["div_delay_s"]
    return float(np.interp(p, table["p"], table["delay_s"]))


def loop_delay(params, point):
    """PFD and divider delay at the point's mean word P = N - 16."""
    return params["pfd_delay_s"] + div_delay(params, divide_ratio(params, point) - 16)


def c3_total(params, point):
    """C3 with the vtune load and the vctrl wire beside it."""
    return params["filter"]["c3_f"] + point["vtune_cap_f"] + params["vctrl_wire_f"]
