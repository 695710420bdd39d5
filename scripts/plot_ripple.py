# ---------------------------------------------------------------------------
# plot_ripple.py: both outputs over their last four 4 MHz periods
# ---------------------------------------------------------------------------
# usage: python3 scripts/plot_ripple.py RUN/loaded.txt OUT.png "title"
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt    # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pmeas import measure as m                 # noqa: E402
from pmeas.wave import column, read_wrdata     # noqa: E402

PERIOD = 250e-9                                # one ring cycle


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_ripple.py RUN/loaded.txt OUT.png TITLE")
    src, out, title = sys.argv[1:]
    w = read_wrdata(src)
    t = w["time"]
    t0, t1 = m.whole_periods(t[-1], PERIOD, 4)
    sel = (t >= t0) & (t <= t1)
    fig, axes = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True)
    for ax, name, label in ((axes[0], "v(vout_h)", "VOUT_H"), (axes[1], "v(vout_l)", "VOUT_L")):
        y = column(w, name)
        mean, pp = m.mean(t, y, t0, t1), m.ripple_pp(t, y, t0, t1)
        ax.plot((t[sel] - t0) * 1e9, (y[sel] - mean) * 1e3, lw=0.8)
        ax.set_ylabel(f"{label} - mean (mV)", fontsize=8)
        ax.text(0.01, 0.92, f"{label} mean {mean:.4f} V, {pp * 1e3:.1f} mV p-p",
                transform=ax.transAxes, fontsize=8, va="top")
        ax.grid(alpha=0.3)
    axes[1].set_xlabel("time in the last four periods (ns)")
    axes[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
