"""Phase-noise plot"""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import noise  # noqa: E402

LABELS = {
    "vco": "VCO",
    "pump": "charge pump",
    "filter_resistors": "filter R1, R3",
    "pfd": "PFD edges",
    "divider": "divider edges",
    "mash": "MASH quantization",
    "folding": "MASH folding",
    "reference": "reference (assumed)",
}


def phase_noise_png(params, path, title, point=None):
    """Draw L(f) of every source and the total from 1 kHz to 1 GHz into a 640 x 420 PNG."""
    offsets = np.logspace(3, 9, 601)
    parts = noise.by_source(params, offsets, point)
    total = noise.total_dbc(parts)

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for source, level in parts.items():
        axes.semilogx(offsets, level, linewidth=1.0, label=LABELS[source])
    axes.semilogx(offsets, total, color="black", linewidth=1.8, label="total")

    # Keep the axis on the curves that matter
    axes.set_ylim(max(total.min() - 20, -200), total.max() + 10)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("Offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path
