"""Datasheet plots"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"


def read_csv(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run the bench first (make loop)")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plots: {path} holds no rows")
    return rows


def bench_folder(run, bench, corner):
    if run == "sim":
        return RUNS / f"ostiq.sim.{bench}" / "spec" / bench / corner
    return Path(run) / "spec" / bench / corner


def tuning_curves(corner, run, label):
    rows = read_csv(bench_folder(run, "vco", corner) / "bands.csv")
    bands = sorted({int(row["band"]) for row in rows})
    figure, axes = plt.subplots(figsize=(5.5, 4.0), dpi=100)
    for band in bands:
        points = sorted((float(row["vtune"]), float(row["freq_ghz"]))
                        for row in rows if int(row["band"]) == band)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3,
                  linewidth=1)
    axes.axhspan(3.92, 4.08, color="0.9", zorder=0, label="3.92 to 4.08 GHz")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"QVCO bands, schematic, {corner} corner\n({label})", fontsize=9)
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    output = ROOT / "doc" / "tuning_curves.png"
    figure.savefig(output)
    print(f"plots: wrote {output}")


def lock_transient(corner, run, label):
    rows = read_csv(bench_folder(run, "loop", corner) / "settle_plot.csv")
    time = [float(row["time_us"]) for row in rows]
    phase = [float(row["phase_error_ps"]) for row in rows]
    vctrl = [float(row["vctrl_v"]) for row in rows]
    model = [(float(row["time_us"]), float(row["model_phase_error_ps"])) for row in rows
             if row.get("model_phase_error_ps")]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), dpi=100, sharex=True)
    top.plot(time, vctrl, linewidth=1)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(time, phase, linewidth=0.8, label="transistor PFD, pump and filter")
    if model:
        bottom.plot([p[0] for p in model], [p[1] for p in model], linewidth=1.2, color="black",
                    linestyle="--", label="model, same start and MASH steps")
        bottom.legend(loc="upper right", fontsize=8)
    bottom.set_ylabel("divider lag (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Settling run, {corner} corner, behavioural VCO and divider,\n"
                  f"transistor PFD, pump, filter and bias ({label})", fontsize=9)
    figure.tight_layout()
    output = ROOT / "doc" / "lock_transient.png"
    figure.savefig(output)
    print(f"plots: wrote {output}")


# signoff run names the crossings' folders fast_temp_125_vdd_1.14, signoff sim fast_temp_125.0_vdd_1.14
KEPT_BAND_RUNS = ((("typical",), "typical"), (("slow",), "slow"), (("fast",), "fast"),
                  (("fast_temp_125_vdd_1.14", "fast_temp_125.0_vdd_1.14"), "ff, 1.14 V, 125 C"),
                  (("fast_temp_125_vdd_1.26", "fast_temp_125.0_vdd_1.26"), "ff, 1.26 V, 125 C"),
                  (("slow_temp_-40", "slow_temp_-40.0"), "ss, 1.14 V, -40 C"))


def kept_band_curves(run, label):
    figure, panels = plt.subplots(2, 3, figsize=(9.0, 5.6), dpi=100, sharey=True)
    for axes, (folders, title) in zip(panels.flat, KEPT_BAND_RUNS):
        found = [bench_folder(run, "band_margin", folder) for folder in folders]
        rows = read_csv(next((path for path in found if path.is_dir()), found[0]) / "curves.csv")
        for band in sorted({int(row["band"]) for row in rows}):
            points = sorted((float(row["vctrl_v"]), float(row["freq_mhz"]) / 1e3)
                            for row in rows if int(row["band"]) == band)
            if len(points) > 1:
                axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=2.5,
                          linewidth=1)
                axes.annotate(str(band), points[-1], xytext=(3, -3), textcoords="offset points", fontsize=7)
        axes.axhspan(3.92, 4.08, color="0.9", zorder=0)
        for edge in (0.30, 0.80):
            axes.axvline(edge, color="0.5", linewidth=0.8, linestyle=":")
        axes.set_title(title, fontsize=9)
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=8)
    for axes in panels[1]:
        axes.set_xlabel("vctrl (V)", fontsize=9)
    for axes in panels[:, 0]:
        axes.set_ylabel("frequency (GHz)", fontsize=9)
    figure.suptitle(f"Bands the search can keep, read at fixed vctrl, schematic ({label})\n"
                    "shaded: 3.92 to 4.08 GHz, dotted: the pump's window", fontsize=10)
    figure.tight_layout()
    output = ROOT / "doc" / "kept_band_curves.png"
    figure.savefig(output)
    print(f"plots: wrote {output}")


def phase_noise(corner, run, label):
    import json
    sys.path.insert(0, str(ROOT))
    from model import plots

    path = bench_folder(run, "model", corner) / "params.json"
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run the model bench first")
    output = ROOT / "doc" / "phase_noise.png"
    plots.phase_noise_png(json.loads(path.read_text()), output,
                          f"Phase noise by source, model, {corner} corner, worst point ({label})")
    print(f"plots: wrote {output}")


# Plot from `signoff sim` folders by default, or from a `signoff run` folder given with its label
if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "kept-bands":
        run = sys.argv[2] if len(sys.argv) > 2 else "sim"
        kept_band_curves(run, sys.argv[3] if len(sys.argv) > 3 else "signoff sim")
        sys.exit(0)
    if len(sys.argv) > 1 and sys.argv[1] == "phase-noise":
        corner = sys.argv[2] if len(sys.argv) > 2 else "slow"
        run = sys.argv[3] if len(sys.argv) > 3 else "sim"
        phase_noise(corner, run, sys.argv[4] if len(sys.argv) > 4 else f"signoff sim, {corner}")
        sys.exit(0)
    corner = sys.argv[1] if len(sys.argv) > 1 else "typical"
    run = sys.argv[2] if len(sys.argv) > 2 else "sim"
    label = sys.argv[3] if len(sys.argv) > 3 else f"signoff sim, {corner}"
    tuning_curves(corner, run, label)
    lock_transient(corner, run, label)
