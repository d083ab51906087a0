# ---------------------------------------------------------------------------
# bench/plot_startup.py  start-up plot of the osc transient
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from junex.errors import MeasureError
from junex.oscillation import analyse
from junex.raw import read_raw, select
from junex.report import fail


def main(raw, png):
    try:
        plot = select(read_raw(raw), "tran")
        result = analyse(plot)
    except MeasureError as error:
        fail(f"plot: {error}")

    t = plot["time"] * 1e9
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(t, plot["vout"], linewidth=0.4)
    axes[0].set_ylabel("outp - outn (V)")
    axes[0].set_title(f"osc, tt, extracted core: {result.f_ghz:.2f} GHz, "
                      f"{result.swing_mvpp:.0f} mVpp, start-up "
                      f"{result.startup_ns:.2f} ns", fontsize=9)
    axes[1].plot(t, plot["v(en)"], label="en")
    axes[1].plot(t, plot["tail"] * 10, label="tail x10 (V)")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(fontsize=7, loc="right")
    figure.text(0.99, 0.01, "made by bench/plot_startup.py", fontsize=6,
                ha="right", color="gray")
    figure.tight_layout()
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
