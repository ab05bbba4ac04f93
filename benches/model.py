# Model bench

import concurrent.futures
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# Take the model package before benches/ goes on the path, since this file is model.py too.
import model  # noqa: E402
import model.parameters as parameters  # noqa: E402

sys.path.insert(1, str(ROOT / "benches"))
import logic  # noqa: E402
import model_blocks as blocks  # noqa: E402
import model_noise  # noqa: E402
import spice  # noqa: E402

NINT = 26
FRAC = round(2**24 * (4.0e9 / blocks.F_REF - NINT))
NOISE_OFFSETS = np.logspace(3, 9, 61)
WORKERS = int(os.environ.get("MODEL_WORKERS", "4"))   # ngspice runs at once in one corner


def top_wire(net):
    """Wire load on one net of the top, from the top netlist."""
    _, body = spice.subckt_body((ROOT / "circuits/ostiq.spice").read_text(), "ostiq")
    total = 0.0
    for line in body:
        _, nets, cell, params = spice.instance(line)
        if cell == "cparasitic" and net in nets:
            total += spice.spice_number(params["c"])
    if total <= 0:
        raise ValueError(f"the top has no wire load on {net}")
    return total


def flat_figures(figures, prefix=""):
    """(name, number) pairs of a report, nested tables joined by underscores; text is left out."""
    found = []
    for key in sorted(figures):
        value = figures[key]
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            found += flat_figures(value, f"{name}_")
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            if not math.isfinite(value):
                raise ValueError(f"the model gives {name} = {value}")
            found.append((name, float(value)))
    return found


def pump_with_noise(env, vlock):
    """Pump figures, then the pump noise weighted by the lock cycle's state shares."""
    pump = blocks.measure_pump(env, vlock)
    pump["pump_noise"] = model_noise.measure_pump_noise(env, vlock, pump["weights"])
    return pump


def block_parameters(env):
    """Every block figure of the corner, WORKERS ngspice processes at a time."""
    bias = blocks.measure_bias(env)
    vmid = bias["vmid_v"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # band table from the scale runs and the bank's steps, the divider in the gap between them
        plans = blocks.scale_plans()
        jobs = {name: pool.submit(blocks.run_vco, env, name, plan, blocks.PRESCALERS)
                for name, plan in plans.items()}
        divider_job = pool.submit(blocks.measure_divider, env)
        scale = blocks.read_scale({name: job.result() for name, job in jobs.items()}, plans)
        caps = pool.submit(blocks.measure_bank, env, scale["vcm"]).result()
        table, inductance = blocks.table_from_scale(scale["scale"], caps)

        # Queue the longest decks first, so that no long one is left running alone at the end.
        edges_job = pool.submit(model_noise.measure_edge_noise, env)
        pump_job = pool.submit(pump_with_noise, env, vmid)

        # impulse sensitivity at 4.00 GHz, then the operating points
        band, level = blocks.pick_point(table, blocks.TARGETS_HZ[1], vmid)
        isf_plans = blocks.isf_plans(band, level, blocks.TARGETS_HZ[1])
        point_plans = blocks.point_plans(table, vmid)
        jobs = {name: pool.submit(blocks.run_vco, env, name, plan)
                for name, plan in {**isf_plans, **point_plans}.items()}
        filter_job = pool.submit(blocks.measure_filter, env)

        # tank noise at the bias points of the plain run
        isf = blocks.analyse_isf(jobs["isf"].result(), jobs["plain"].result(), isf_plans["isf"])
        noise_job = pool.submit(blocks.measure_vco_noise, env, isf, NOISE_OFFSETS)

        points = blocks.read_operating_points({name: jobs[name].result() for name in point_plans},
                                              point_plans, table)
        edges = edges_job.result()
        divider = divider_job.result()
        pump = pump_job.result()
        filter_values, misfit = filter_job.result()
        vco_noise, _, _ = noise_job.result()

    params = {
        "corner": env["corner"], "f_ref_hz": blocks.F_REF, "vdd_v": env["vdd"], "temp_c": env["temp"],
        "nint": NINT, "frac": FRAC,
        **{key: pump[key] for key in ("icp_up_a", "icp_dn_a", "offset_a", "pfd_delay_s", "pump_noise",
                                      "pump_cycle", "charge_vs_phase", "hold_tie_ohm")},
        "div_delay_s": divider, "edge_noise_s2_per_hz": edges, "filter": filter_values,
        "vctrl_wire_f": top_wire("vctrl"),
        "operating_points": [{key: point[key] for key in ("f_hz", "band", "vctrl_v", "kvco_hz_per_v",
                                                          "vtune_cap_f")} for point in points],
        "bands": {"vctrl_v": list(blocks.TABLE_VTUNE), "f_hz": table.tolist()},
        "vco_noise": vco_noise,
        "reference_noise": parameters.reference_profile(),
        "startup_s": bias["startup_s"] + isf["startup_s"],
        "vmid_v": vmid,
    }
    details = {"filter_misfit": misfit, "inductance_h": inductance, "bank_caps_f": caps,
               "scale_drift_hz": scale["drift_hz"], "points": points, "pump": pump, "isf": isf,
               "bias_startup_s": bias["startup_s"], "vco_startup_s": isf["startup_s"]}
    return parameters.check(params), details


def main():
    env = spice.bench_env("model")
    try:
        env["temp"] = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        sys.exit("model bench: SIGNOFF_TEMP is not set or not a number")
    spice.say(f"model bench at the {env['corner']} corner, vdd {env['vdd']:g} V")

    try:
        params, details = block_parameters(env)
    except (RuntimeError, ValueError, KeyError) as failure:
        sys.exit(f"model bench failed at {env['corner']}: {failure}")
    (env["workdir"] / "params.json").write_text(json.dumps(params, indent=1))

    # block figures
    pump = details["pump"]
    print(f"icp_up_ua = {params['icp_up_a'] * 1e6:.2f}")
    print(f"hold_tie_ohm = {params['hold_tie_ohm']:.1f}")
    print(f"icp_dn_ua = {params['icp_dn_a'] * 1e6:.2f}")
    mismatch = 200 * (params["icp_up_a"] - params["icp_dn_a"]) / (params["icp_up_a"] + params["icp_dn_a"])
    print(f"icp_mismatch_pct = {mismatch:.3f}")
    print(f"offset_ua = {params['offset_a'] * 1e6:.2f}")
    print(f"pfd_delay_ps = {params['pfd_delay_s'] * 1e12:.1f}")
    print(f"lock_lag_ps = {pump['lock_lag_s'] * 1e12:.1f}")
    for word, delay in zip(params["div_delay_s"]["p"], params["div_delay_s"]["delay_s"]):
        print(f"div_delay_p{word}_ps = {delay * 1e12:.2f}")
    for key, value in params["filter"].items():
        scale = 1e-3 if key.endswith("ohm") else 1e12
        unit = "kohm" if key.endswith("ohm") else "pf"
        print(f"filter_{key.split('_')[0]}_{unit} = {value * scale:.4f}")
    print(f"filter_misfit_pct = {details['filter_misfit'] * 100:.3f}")
    for index, point in enumerate(details["points"]):
        print(f"point{index}_band = {point['band']}")
        print(f"point{index}_vctrl_v = {point['vctrl_v']:.4f}")
        print(f"point{index}_kvco_mhz_per_v = {point['kvco_hz_per_v'] / 1e6:.2f}")
        print(f"point{index}_vtune_cap_pf = {point['vtune_cap_f'] * 1e12:.4f}")
        print(f"point{index}_table_error_mhz = {point['table_error_hz'] / 1e6:.2f}")
    print(f"band_low_ghz = {params['bands']['f_hz'][0][0] / 1e9:.4f}")
    print(f"band_high_ghz = {params['bands']['f_hz'][-1][-1] / 1e9:.4f}")
    print(f"startup_ns = {params['startup_s'] * 1e9:.2f}")
    print(f"bias_startup_ns = {details['bias_startup_s'] * 1e9:.2f}")
    print(f"vco_startup_ns = {details['vco_startup_s'] * 1e9:.3f}")
    print(f"vmid_v = {params['vmid_v']:.4f}")
    phases, sensitivity = details["isf"]["phases"], details["isf"]["sensitivity"]
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    print(f"isf_rms_rad_per_fc = {np.sqrt(np.mean(blocks.isf_at(phases, sensitivity, grid) ** 2)) * 1e-15:.5f}")
    print(f"isf_mean_rad_per_fc = {blocks.isf_mean(phases, sensitivity) * 1e-15:.5f}")
    level = np.interp(6.0, np.log10(params["vco_noise"]["offset_hz"]), params["vco_noise"]["l_dbc_per_hz"])
    print(f"vco_noise_1mhz_dbc = {level:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.say(f"model bench used {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes in ngspice")

    # model figures
    figures = model.report(params)
    for key, value in flat_figures(figures):
        print(f"{key} = {value:.4g}")

    # lock time from the logic around the model
    lock_us = logic.cold_start_lock_time_us(params)
    print(f"lock_time_us = {lock_us:.3f}")


if __name__ == "__main__":
    main()
