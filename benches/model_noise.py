# Pump noise and edge jitter of the model bench

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_blocks as blocks  # noqa: E402
import spice  # noqa: E402

STATES = ("idle", "up", "both")

# pump devices by how their noise reaches the filter
SHARED_PREFIXES = ("xbias.", "xd")
SHARED_DEVICES = ("xcp.xmn0", "xcp.xmn0c")
MIRROR_INPUTS = ("xcp.xmn5", "xcp.xmn5c", "xcp.xmp0", "xcp.xmp0c")
OUTPUT_DEVICES = ("xcp.xmp1", "xcp.xmp1c", "xcp.xmn1", "xcp.xmn1c", "xcp.xmn6", "xcp.xmn6c")

# edge transient
EDGE_PERIOD = 2.5e-9
EDGE_CYCLES = 40
EDGE_SETTLE = 6e-9
NOISE_STEP = 20e-12
EDGE_TMAX = 20e-12
EDGE_SEED = 17
EDGE_RAMP = 40e-12
EDGE_VLOCK = 0.45
MIN_EDGES = 20
NOISE_VTH = 0.4
OVERDRIVE_FLOOR = 1e-4
PFD_PATH = ("xfup", "xfdn", "xrst", "xrdly", "xdup", "xdupb", "xddn", "xddnb")
PFD_LOADS = {"xtie": None}
SAMPLER_LOADS = {"xosr": {"clk"}, "xosd": {"clk"}, "xstop": {"clk"}, "xlup": {"d"}, "xldn": {"d"}}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


# ngspice ascii raw files

def read_raw(path):
    """Vectors of one real ascii raw file; a repeated name keeps every column in a list."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file (did the noise analysis run?)")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for line in lines:
        if ":" in line and not line.startswith(("\t", " ")):
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        if line.startswith("Variables:"):
            break
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except (KeyError, ValueError):
        raise ValueError(f"{path}: not an ngspice ascii raw file") from None
    if header.get("Flags", "real") != "real" or stop - start != count:
        raise ValueError(f"{path}: expected {count} real vectors")
    names = [line.split()[1] for line in lines[start:stop]]

    # every point is its index followed by one value a vector
    tokens = " ".join(lines[stop + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path}: non-numeric value") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: contains nan or inf")
    vectors = {}
    for column, name in enumerate(names):
        vectors.setdefault(name, []).append(table[:, column])
    return vectors


def device_spectra(vectors):
    """Each device's output density and its flicker part (A/sqrt(Hz)), by instance path."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    devices = {}
    for total in totals:
        path = total.split(".", 1)[1].rsplit(".", 1)[0] if total.count(".") >= 2 else None
        if not path:
            raise ValueError(f"cannot read the device path of {total}")
        density = vectors[total][0]
        flicker = np.sqrt(sum(column ** 2 for column in vectors.get(total + "_flicker", [0 * density])))
        if path in devices:
            raise ValueError(f"two noise totals for {path}")
        devices[path] = {"density": density, "flicker": np.minimum(flicker, density)}
    if not devices:
        raise ValueError("the noise output holds no device spectra")
    return devices


# pump noise

def pump_group(path):
    if path.startswith(SHARED_PREFIXES) or path in SHARED_DEVICES:
        return "shared"
    if path in MIRROR_INPUTS:
        return "mirror"
    if path in OUTPUT_DEVICES:
        return "output"
    return "other"


def combine_pump_noise(devices, currents, weights):
    """In-lock pump current noise (A^2/Hz) from each state's device densities.

    devices[state][path] holds "density" and "flicker" (A/sqrt(Hz)), currents[state] the state's
    net output current (A) and weights[state] its time share. Devices of the bias and the pump's
    reference scale every branch alike and add with the sign of the state's current, so they
    cancel in lock. Gated sources slower than f_ref add their densities (d^2 S), white output
    noise adds powers (d S)."""
    check_weights(weights)
    if set(devices) != set(STATES) or set(currents) != set(STATES):
        raise ValueError(f"pump noise needs the states {STATES}")
    paths = set(devices["idle"])
    for state in STATES:
        if set(devices[state]) != paths:
            raise ValueError(f"the {state} state lists other devices")
        if not math.isfinite(currents[state]) or currents[state] == 0:
            raise ValueError(f"the {state} state has no net current ({currents[state]})")
    missing = [path for path in (*SHARED_DEVICES, *MIRROR_INPUTS, *OUTPUT_DEVICES) if path not in paths]
    if missing:
        raise ValueError(f"the noise output lacks the pump devices {missing}")

    total = 0.0
    parts = {group: 0.0 for group in ("shared", "mirror", "output", "other")}
    for path in sorted(paths):
        group = pump_group(path)
        density = {state: devices[state][path]["density"] for state in STATES}
        if group == "shared":
            power = sum(weights[s] * math.copysign(1.0, currents[s]) * density[s] for s in STATES) ** 2
        elif group == "mirror":
            power = sum(weights[s] * density[s] for s in STATES) ** 2
        elif group == "output":
            flicker = {state: devices[state][path]["flicker"] for state in STATES}
            power = (sum(weights[s] * flicker[s] for s in STATES) ** 2 +
                     sum(weights[s] * (density[s] ** 2 - flicker[s] ** 2) for s in STATES))
        else:
            power = sum(weights[s] * density[s] ** 2 for s in STATES)
        parts[group] = parts[group] + power
        total = total + power
    return total, parts


def check_weights(weights):
    if set(weights) != set(STATES):
        raise ValueError(f"weights must name exactly the states {STATES}")
    shares = [weights[state] for state in STATES]
    if not all(isinstance(share, (int, float)) and math.isfinite(share) and share >= 0 for share in shares):
        raise ValueError(f"weights must be non-negative numbers, got {weights}")
    if abs(sum(shares) - 1) > 1e-6:
        raise ValueError(f"weights must add up to 1, got {sum(shares)}")


def measure_pump_noise(env, vlock, weights):
    """Pump output current noise in lock: {"freq_hz": [...], "a2_per_hz": [...]}, one-sided."""
    check_weights(weights)
    spice.say(f"model: pump noise by device at {vlock:.3f} V")
    for state in STATES:
        (env["workdir"] / f"noise_{state}.raw").unlink(missing_ok=True)
    log = blocks.simulate(env, "pump_noise", {"vlock": f"{vlock:.4f}"})
    values = spice.measured(log, [f"{state}_a" for state in STATES])
    currents = {state: values[f"{state}_a"] for state in STATES}

    freq = None
    devices = {}
    for state in STATES:
        vectors = read_raw(env["workdir"] / f"noise_{state}.raw")
        if "frequency" not in vectors:
            raise ValueError(f"noise_{state}.raw holds no frequency vector")
        f = vectors["frequency"][0]
        if freq is not None and (f.shape != freq.shape or not np.allclose(f, freq)):
            raise ValueError(f"the {state} spectrum has other frequencies")
        freq = f
        devices[state] = device_spectra(vectors)
    total, _ = combine_pump_noise(devices, currents, weights)
    if np.any(total <= 0):
        raise ValueError("the combined pump noise is not positive at every frequency")
    return {"freq_hz": freq.tolist(), "a2_per_hz": total.tolist()}


# edge jitter

def edge_psd(sigma_s, f_ref=blocks.F_REF):
    """One-sided PSD (s^2/Hz) of a white edge-time sequence with rms sigma_s, one sample a period."""
    if not isinstance(sigma_s, (int, float)) or not math.isfinite(sigma_s) or sigma_s <= 0:
        raise ValueError(f"edge jitter must be a positive number, got {sigma_s!r}")
    if not math.isfinite(f_ref) or f_ref <= 0:
        raise ValueError(f"reference frequency must be positive, got {f_ref!r}")
    return 2 * sigma_s ** 2 / f_ref


def sequence_sigma(values, minimum=MIN_EDGES):
    """Rms of the white part of an edge-time sequence, from its first differences.

    Differences drop a constant offset and a slow drift, and for white noise var(x[k+1] - x[k])
    is twice var(x)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"need at least {minimum} edges, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("edge times hold nan or inf")
    return float(np.std(np.diff(values)) / math.sqrt(2))


def channel_sigma(density_a2_per_hz, step=NOISE_STEP):
    """Sample rms (A) of a piecewise-linear random source with the one-sided white density given."""
    if not math.isfinite(density_a2_per_hz) or density_a2_per_hz <= 0:
        raise ValueError(f"channel noise density must be positive, got {density_a2_per_hz}")
    return math.sqrt(density_a2_per_hz / (2 * step))


def white_density(low, high, ratio=10.0):
    """White part of S = A + B/f from its values at f and at ratio times f."""
    white = (ratio * high - low) / (ratio - 1)
    if not (math.isfinite(white) and 0 < white <= high * (1 + 1e-9)):
        raise ValueError(f"no white floor in the device noise ({low:.3g}, {high:.3g} A^2/Hz)")
    return white


class Flattener:
    """Expands subcircuits into plain device lines and lists the MOS devices chosen to be noisy."""

    def __init__(self, netlist_text):
        self.texts = [netlist_text, (Path(os.environ["PDK_ROOT"]) / spice.KIT_LIBRARY).read_text()]
        self.cells = {}
        self.lines = []
        self.devices = []

    def cell(self, name):
        if name not in self.cells:
            for text in self.texts:
                try:
                    header, body = spice.subckt_body(text, name)
                except ValueError:
                    continue
                ports = [port.lower() for port in header.split()[2:] if "=" not in port]
                self.cells[name] = (ports, [line.lower() for line in body])
                break
            else:
                raise ValueError(f"no subcircuit {name} in the netlist or the kit")
        return self.cells[name]

    def expand(self, name, nets, model, params, prefix="", noisy=False, keep=None, pins=None):
        """Write one instance.

        keep maps the top-level instances of a cell that are written to None (all of it) or to
        the pins whose gate load is wanted. pins writes only the devices gated by those ports."""
        model = model.lower()
        local = f"{prefix}_{name}" if prefix else name
        if model in MOS_MODELS:
            line = " ".join([f"x{local}", *nets, model, *(f"{k}={v}" for k, v in params.items() if k != "m")])
            self.lines.append(line)
            if noisy:
                self.devices.append({"name": local, "drain": nets[0], "gate": nets[1], "source": nets[2],
                                     "model": model, "w": params["w"], "l": params["l"],
                                     "ng": params.get("ng", "1")})
            return
        if not model.startswith(("sg13g2_", "mmd", "pfd", "late_sampler", "charge_pump")) or params:
            self.lines.append(" ".join([f"x{local}", *nets, model, *(f"{k}={v}" for k, v in params.items())]))
            return
        ports, body = self.cell(model)
        if len(ports) != len(nets):
            raise ValueError(f"{name}: {model} has {len(ports)} ports, got {len(nets)} nets")
        mapping = dict(zip(ports, nets))
        for line in body:
            inner, inner_nets, inner_model, inner_params = spice.instance(line)
            inner = inner.lower()
            mapped = [mapping.get(net, f"{local}_{net}") for net in inner_nets]
            if pins is not None and not (inner_model in MOS_MODELS and inner_nets[1] in pins):
                continue
            inner_pins = None
            if keep is not None:
                if inner_model == "cparasitic":
                    if any(net not in mapping and f"{local}_{net}" not in self.known for net in inner_nets):
                        continue
                elif inner not in keep:
                    continue
                else:
                    inner_pins = keep[inner]
            chosen = noisy(inner) if callable(noisy) else noisy
            self.expand(inner[1:] if inner.startswith("x") else inner, mapped, inner_model, inner_params,
                        local, chosen, pins=inner_pins)

    @property
    def known(self):
        nets = set()
        for line in self.lines:
            nets.update(line.split()[1:-1])
        return nets


EDGE_TOP = """* bench drivers, noiseless kit cells with real edges
vrefs refs 0 pulse(0 {vdd} {ref_at:.6g} {ramp:g} {ramp:g} {high:.6g} {period:.6g})
xbref ref refs vdd 0 sg13g2_buf_2
vclks clks 0 pulse(0 {vdd} {clk_at:.6g} {ramp:g} {ramp:g} {half_high:.6g} {half:.6g})
xbclk clkb clks vdd 0 sg13g2_inv_1
xbclk2 f2 clkb vdd 0 sg13g2_inv_1
vlow low 0 0
vhold hold 0 0

* feed the pump from the bias block
xbias vdd icp o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vmid vdd 0 bias
xd1 o1 o1 0 0 sg13_lv_nmos w=10u l=1u ng=2
xd2 o2 o2 0 0 sg13_lv_nmos w=10u l=1u ng=2
xd3 o3 o3 0 0 sg13_lv_nmos w=5u l=1u
xd4 o4 o4 0 0 sg13_lv_nmos w=5u l=1u
xd5 o5 o5 0 0 sg13_lv_nmos w=5u l=1u
xd6 o6 o6 0 0 sg13_lv_nmos w=5u l=1u
xd7 o7 o7 0 0 sg13_lv_nmos w=5u l=1u
xd8 o8 o8 0 0 sg13_lv_nmos w=5u l=1u
xd9 o9 o9 0 0 sg13_lv_nmos w=5u l=1u
xd10 o10 o10 0 0 sg13_lv_nmos w=5u l=1u
xlf cp vctrl 0 loop_filter
xvar vctrl 0 cap_cmim w=21.6u l=21.6u

* wire loads between blocks, as in the top
xw1 ref 0 cparasitic c=20f
xw2 div 0 cparasitic c=30f
xw3 up 0 cparasitic c=15f
xw4 upb 0 cparasitic c=15f
xw5 dn 0 cparasitic c=15f
xw6 dnb 0 cparasitic c=15f
xw8 cp 0 cparasitic c=20f
xw9 vctrl 0 cparasitic c=40f
xw11 icp 0 cparasitic c=30f
xw13 vmid 0 cparasitic c=30f
xwf2 f2 0 cparasitic c=3f
xwmod mod2 0 cparasitic c=4f
"""


def edge_circuit(netlist_text, vdd, period=EDGE_PERIOD):
    """The flattened edge deck and its noisy devices.

    The reference runs through a bench buffer. The last divider cell divides a clean clock by two,
    so its own flip-flops, inverter and output buffer are in the path, and its output clocks the
    PFD, whose flip-flops, reset and buffers drive the pump's switch gates."""
    half = period / 2
    top = EDGE_TOP.format(vdd=vdd, ref_at=2e-9, clk_at=2e-9, ramp=EDGE_RAMP, period=period,
                          high=half - EDGE_RAMP, half=half, half_high=half / 2 - EDGE_RAMP)
    flat = Flattener(netlist_text)
    flat.lines.append(top)

    # last divider cell, output buffer and the loads of its output
    flat.expand("mmd_c3", ["f2", "low", "mod2", "vdd", "0"], "mmd_last", {}, noisy=True)
    flat.expand("mmd_bd", ["div", "mod2", "vdd", "0"], "sg13g2_buf_4", {}, noisy=True)
    for bit in range(4):
        flat.expand(f"mmd_l{bit}", [f"word{bit}", "low", "mod2", "vdd", "vdd", "0"], "sg13g2_dllrq_1", {},
                    pins={"gate_n"})
    flat.expand("mmd_c2b", ["mload1", "low", "vdd", "mod2", "vdd", "vdd", "0"], "mmd_tspc3", {})
    flat.expand("mmd_c2c", ["mload2", "low", "mod2", "vdd", "vdd", "vdd", "0"], "mmd_tspc3", {})

    # PFD path and its loads, pump with its switch drivers
    flat.expand("pfd", ["ref", "div", "up", "upb", "dn", "dnb", "vdd", "0"], "pfd", {},
                noisy=lambda name: name in PFD_PATH, keep={**{name: None for name in PFD_PATH}, **PFD_LOADS})
    flat.expand("sampler", ["ref", "div", "up", "dn", "pclk", "late", "vdd", "0"], "late_sampler", {},
                keep=SAMPLER_LOADS)
    flat.expand("cp", ["up", "upb", "dn", "dnb", "cp", "hold", "vmid", "icp", "vdd", "0"], "charge_pump", {},
                noisy=lambda name: name.startswith(("xg", "xhinv")))
    return "\n".join(flat.lines), flat.devices


def device_key(device):
    return (device["model"], device["w"], device["l"], device["ng"])


def measure_densities(env, devices):
    """White channel noise (A^2/Hz) of each device geometry, turned fully on with the drain at vdd/2."""
    keys = sorted({device_key(device) for device in devices})
    lines, control = [], []
    for index, (model, w, l, ng) in enumerate(keys):
        gate, rail = ("vg", "0") if model == "sg13_lv_nmos" else ("vgp", "vdd")
        lines += [f"xm{index} d{index} {gate} {rail} {rail} {model} w={w} l={l} ng={ng}",
                  f"vs{index} d{index} half 0", f"hs{index} s{index} 0 vs{index} 1"]
        control += [f"noise v(s{index}) vg dec 1 1e9 1e10", "setplot previous",
                    f"wrdata density_{index}.txt onoise_spectrum", "destroy all"]
    for index in range(len(keys)):
        (env["workdir"] / f"density_{index}.txt").unlink(missing_ok=True)
    blocks.simulate(env, "edge_density", {"devices": "\n".join(lines), "control": "\n".join(control)})
    found = {}
    for index, key in enumerate(keys):
        freq, density = blocks.spectrum(env["workdir"] / f"density_{index}.txt")
        if freq.size != 2 or not np.allclose(freq, [1e9, 1e10], rtol=1e-6):
            raise ValueError(f"density_{index}.txt does not hold 1 and 10 GHz")
        found[key] = white_density(density[0] ** 2, density[1] ** 2)
    return found


def noise_sources(devices, densities, vdd, step=NOISE_STEP):
    """A seeded random source for each device, scaled by the device's gate overdrive.

    Thermal channel noise follows the overdrive, and an off device adds none. A source left on
    across an off device would charge the floating nodes of the latches and dynamic stages as a
    random walk. The square root is offset so that its slope stays finite at zero."""
    lines = []
    full = math.sqrt(vdd - NOISE_VTH + OVERDRIVE_FLOOR) - math.sqrt(OVERDRIVE_FLOOR)
    for device in devices:
        sigma = channel_sigma(densities[device_key(device)], step)
        drain, gate, source = (f"v({net})" if net != "0" else "0"
                               for net in (device["drain"], device["gate"], device["source"]))
        if device["model"] == "sg13_lv_nmos":
            overdrive = f"{gate} - min({drain}, {source}) - {NOISE_VTH:g}"
        else:
            overdrive = f"max({drain}, {source}) - {gate} - {NOISE_VTH:g}"
        name = device["name"]
        lines += [f"vrn_{name} rn_{name} 0 dc 0 trrandom(2 {step:g} 0 {sigma:.6g} 0)",
                  f"bn_{name} {device['drain']} {device['source']} i = v(rn_{name}) * "
                  f"(sqrt(max({overdrive}, 0) + {OVERDRIVE_FLOOR:g}) - {math.sqrt(OVERDRIVE_FLOOR):g}) / {full:.6g}"]
    return "\n".join(lines)


def pulse_pairs(t, v, level, on="rise"):
    """(start, end) of every pulse, a pulse starting on the on edge and ending on the next opposite one."""
    starts = measure.crossings(t, v, level, on)
    ends = measure.crossings(t, v, level, "fall" if on == "rise" else "rise")
    pairs = []
    for start in starts:
        after = ends[ends > start]
        if after.size:
            pairs.append((start, after[0]))
    return np.array(pairs).reshape(-1, 2)


def last_before(edges, times):
    """The latest edge before each time; a time with no edge before it raises."""
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0):
        raise ValueError("a pulse starts before the first edge that could cause it")
    return edges[index]


def edge_sequences(data, vdd, clock_edges, settle=EDGE_SETTLE, period=EDGE_PERIOD):
    """Per-cycle timing of the divider output and of the net pump pulse, deterministic part included.

    divider: div rising edge after the clean clock edge that caused it.
    pfd: UP switch time minus DN switch time, less the div-to-ref lag, so what the div edge
    brings is left out."""
    t = data["time"]
    half = vdd / 2
    div = measure.crossings(t, data["div"], half, "rise")
    ref = measure.crossings(t, data["ref"], half, "rise")
    up = pulse_pairs(t, data["gp3"], half, on="fall")
    dn = pulse_pairs(t, data["gn3"], half, on="rise")
    div, up, dn = div[div > settle], up[up[:, 0] > settle], dn[dn[:, 0] > settle]
    if min(div.size, len(up), len(dn)) < MIN_EDGES:
        raise ValueError(f"too few edges after settling (div {div.size}, UP {len(up)}, DN {len(dn)})")

    # pair each UP pulse with the DN pulse that ends nearest to it
    pairs = []
    for start, end in up:
        nearest = int(np.argmin(np.abs(dn[:, 1] - end)))
        if abs(dn[nearest, 1] - end) < period / 4:
            pairs.append((start, end, *dn[nearest]))
    pairs = np.array(pairs).reshape(-1, 4)
    if len(pairs) < MIN_EDGES:
        raise ValueError(f"only {len(pairs)} UP pulses end with a DN pulse")
    div_of = last_before(div, pairs[:, 2])
    ref_of = last_before(ref, pairs[:, 0])
    widths = (pairs[:, 1] - pairs[:, 0]) - (pairs[:, 3] - pairs[:, 2])
    pfd = widths - (div_of - ref_of)
    divider = div - last_before(clock_edges, div)
    return {"pfd": pfd, "divider": divider}


def measure_edge_noise(env, cycles=EDGE_CYCLES, seed=EDGE_SEED):
    """White edge-time PSDs (s^2/Hz) {"pfd", "divider"} from a transient with seeded channel noise."""
    spice.say("model: edge jitter with channel noise on every path device")
    netlist_text = spice.read_netlist(env["netlist"])
    circuit, devices = edge_circuit(netlist_text, env["vdd"])
    densities = measure_densities(env, devices)
    stop = 2e-9 + EDGE_SETTLE + cycles * EDGE_PERIOD
    (env["workdir"] / "edge_jitter.txt").unlink(missing_ok=True)
    blocks.simulate(env, "edge_jitter", {
        "circuit": circuit, "sources": noise_sources(devices, densities, env["vdd"]), "seed": seed,
        "stop": f"{stop:.6g}", "tmax": f"{EDGE_TMAX:g}", "vlock": f"{EDGE_VLOCK * env['vdd']:.4f}"})
    data = measure.read_wrdata(str(env["workdir"] / "edge_jitter.txt"), ["ref", "div", "gp3", "gn3"])
    if data["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"edge transient stopped at {data['time'][-1] * 1e9:.2f} ns")

    # clean clock edges, one a divider output cycle since the cell divides by two
    clock = 2e-9 + EDGE_RAMP / 2 + EDGE_PERIOD / 2 * np.arange(2 * cycles + 8)
    sequences = edge_sequences(data, env["vdd"], clock)
    sigmas = {key: sequence_sigma(values) for key, values in sequences.items()}
    spice.say(f"model: {len(devices)} noisy devices of {len(densities)} geometries")
    for key, sigma in sigmas.items():
        spice.say(f"model: {key} edge jitter {sigma * 1e15:.1f} fs rms over {sequences[key].size} cycles")
    return {key: edge_psd(sigma) for key, sigma in sigmas.items()}
