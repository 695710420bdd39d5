# ---------------------------------------------------------------------------
# plot_load.py: efficiency and outputs against load, model and transistors
# ---------------------------------------------------------------------------
# usage: python3 scripts/plot_load.py OUT.png TITLE RUN_FOLDER...
# each RUN_FOLDER is a model bench's folder (model_sweep.csv, model_params.json)
import csv
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt    # noqa: E402


def read_sweep(path):
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        sys.exit(f"plot_load.py: {path} has no rows")
    return {k: [float(r[k]) for r in rows] for k in rows[0]}


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: plot_load.py OUT.png TITLE RUN_FOLDER...")
    out, title, folders = sys.argv[1], sys.argv[2], [Path(a) for a in sys.argv[3:]]
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.0), dpi=100)
    for k, d in enumerate(folders):
        s = read_sweep(d / "model_sweep.csv")
        rec = json.loads((d / "model_params.json").read_text())
        corner, vin, tr = rec["corner"], rec["params"]["vin"], rec["transistors"]
        x = [100 * v for v in s["load_frac"]]
        col = f"C{k}"
        # efficiency
        axes[0].plot(x, s["efficiency_pct"], color=col, lw=1, label=f"{corner} model")
        axes[0].plot([100], [tr["efficiency_pct"]], "o", color=col, ms=4, label=f"{corner} transistors")
        # outputs, as a ratio to VIN
        for ax, key in ((axes[1], "vout_h"), (axes[2], "vout_l")):
            ax.plot(x, [v / vin for v in s[f"{key}_v"]], color=col, lw=1)
            ax.plot([100], [tr[key] / vin], "o", color=col, ms=4)
    axes[0].set_ylabel("efficiency (%)", fontsize=8)
    axes[0].legend(fontsize=6)
    axes[1].set_ylabel("VOUT_H / VIN", fontsize=8)
    axes[2].set_ylabel("VOUT_L / VIN", fontsize=8)
    for ax in axes:
        ax.set_xlabel("load (% of 20 uA / 50 uA)", fontsize=8)
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
