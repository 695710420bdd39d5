# ---------------------------------------------------------------------------
# plot_startup.py: VIN and both outputs over a start
# ---------------------------------------------------------------------------
# usage: python3 scripts/plot_startup.py RUN/function.txt OUT.png TITLE (or a wake run's wake.txt)
# thin lines the nodes, grey the outputs' running means over one 4 MHz period
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt    # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pmeas import measure as m                 # noqa: E402
from pmeas.wave import column, read_wrdata     # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_startup.py RUN/function.txt OUT.png TITLE")
    src, out, title = sys.argv[1:]
    w = read_wrdata(src)
    t = w["time"]
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, label in (("v(vin)", "VIN"), ("v(vout_h)", "VOUT_H"), ("v(vout_l)", "VOUT_L")):
        y = column(w, name)
        ax.plot(t * 1e6, y, lw=0.6, label=label)
        if name != "v(vin)":
            ta, ya = m.period_average(t, y, 250e-9)
            ax.plot(ta * 1e6, ya, lw=1.2, color="k", alpha=0.6)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="center right")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
