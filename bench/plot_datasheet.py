# ---------------------------------------------------------------------------
# bench/plot_datasheet.py  the datasheet's plots from the last sign-off run
# ---------------------------------------------------------------------------
"""Plots for doc/datasheet.rst, from build/signoff/junex (make datasheet).

Reads the figures that the model, tuning and pn benches printed in the last
`signoff run signoff/junex.toml` (spec/BENCH/CORNER/command.log) and writes
  doc/tuning.png       f(vtune) of every band at each corner: the model's
                       lines and the extracted transients' points;
  doc/phase_noise.png  the phase-noise estimate of the worst case at tt, its
                       Leeson part and FM terms, and the sensitivities.
A figure that is missing stops the script: nothing is plotted from part of
a run.
"""

import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from junex import fm, noise  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
TUNE = tuple(round(0.1 * k, 1) for k in range(13))
LINE = re.compile(r"^(\S+) = (\S+)$")


def figures(run, bench, corner):
    """{name: value} that a command bench printed at a corner."""
    path = Path(run) / "spec" / bench / corner / "command.log"
    try:
        text = path.read_text()
    except OSError as error:
        sys.exit(f"error: {path}: {error}")
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, name, where):
    if name not in found:
        sys.exit(f"error: {where} printed no {name}")
    return found[name]


def tuning_plot(run, out):
    fig, axes = plt.subplots(1, len(CORNERS), figsize=(11, 3.3), sharey=True)
    for ax, corner in zip(axes, CORNERS):
        found = figures(run, "model", corner)
        where = f"model at {corner}"
        for band in range(4):
            line = [need(found, f"f_b{band}_v{v:.1f}_ghz", where) for v in TUNE]
            (drawn,) = ax.plot(TUNE, line, lw=1.2, label=f"band {band}")
            for end, v in (("lo", 0.0), ("hi", 1.2)):
                ax.plot(v, need(found, f"f_tran_b{band}_{end}_ghz", where), "o",
                        ms=4, color=drawn.get_color())
        ax.axhspan(52, 56, color="0.9", zorder=0)
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("vtune (V)", fontsize=8)
        ax.tick_params(labelsize=8)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("f (GHz)", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper left")
    fig.suptitle("Tuning: model lines, extracted transients as points "
                 "(model bench; core extracted, followers schematic; "
                 "grey: 52 to 56 GHz)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "tuning.png", dpi=80)
    plt.close(fig)


def phase_noise_plot(run, out):
    found = figures(run, "pn", "tt")
    where = "pn at tt"
    f0 = need(found, "pn_f0_ghz", where) * 1e9
    q = need(found, "pn_q", where)
    noise_f = need(found, "pn_noise_factor", where)
    ps = 1e-3 * 10 ** (need(found, "pn_ps_dbm", where) / 10)
    fc = need(found, "pn_flicker_corner_khz", where) * 1e3
    band = int(need(found, "pn_band", where))
    vtune = need(found, "pn_vtune_v", where)
    temp = 300.15
    offsets = [10 ** (5 + k / 10) for k in range(21)]
    leeson = [noise.leeson(df, f0, q, noise_f, ps, temp, fc) for df in offsets]

    # FM terms, straight on log axes between the three offsets printed
    printed = (1e5, 1e6, 1e7)
    parts = {"Leeson": leeson}
    for source, name in (("gate", "varactor gates"), ("iref", "tail (iref)"),
                         ("base", "pair's bases"), ("sink", "sink bias")):
        at = [need(found, f"pn_fm_{source}_{k}_dbc", where)
              for k in ("100khz", "1mhz", "10mhz")]
        parts[name] = list(np.interp(np.log10(offsets), np.log10(printed), at))
    total = [fm.power_sum(*terms) for terms in zip(*parts.values())]

    fig, (ax, bx) = plt.subplots(1, 2, figsize=(10, 3.6))
    for name, curve in parts.items():
        ax.semilogx(offsets, curve, lw=1, ls="--", label=name)
    ax.semilogx(offsets, total, lw=1.8, color="k", label="total")
    ax.plot(1e6, need(found, "pn_1mhz_dbc", where), "o", color="k")
    ax.axhline(-86, color="r", lw=0.8, ls=":")
    ax.text(1.1e5, -84.5, "-86 dBc/Hz at 1 MHz, the specification's limit",
            fontsize=7, color="r")
    ax.set_xlabel("offset (Hz)", fontsize=8)
    ax.set_ylabel("L (dBc/Hz)", fontsize=8)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"Worst case: band {band}, vtune {vtune:g} V, {f0 / 1e9:.2f} GHz "
                 f"(F {noise_f:.1f}, Q {q:.1f})", fontsize=8)

    # sensitivities over the tuning range
    for b in range(4):
        gate = [need(found, f"k_gate_b{b}_v{v:.1f}_ghz_per_v", where) for v in TUNE]
        iref = [need(found, f"k_iref_b{b}_v{v:.1f}_mhz_per_ua", where) for v in TUNE]
        (drawn,) = bx.plot(TUNE, gate, lw=1.2, label=f"band {b}: gates (GHz/V)")
        bx.plot(TUNE, [k / 10 for k in iref], lw=1, ls="--", color=drawn.get_color(),
                label=f"band {b}: iref (10 MHz/uA)")
    bx.set_xlabel("vtune (V)", fontsize=8)
    bx.set_ylabel("df/dx", fontsize=8)
    bx.legend(fontsize=6, ncol=2)
    bx.set_title("Sensitivities, extracted transients", fontsize=8)
    for axis in (ax, bx):
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3, which="both")
    fig.suptitle("Phase noise at tt, an estimate: Leeson part and the FM of the "
                 "slow sources (pn bench; core extracted, followers schematic)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "phase_noise.png", dpi=80)
    plt.close(fig)
    if not all(math.isfinite(x) for x in total):
        sys.exit("error: the phase-noise curve is not finite")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "junex"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc"
    tuning_plot(run, out)
    phase_noise_plot(run, out)


if __name__ == "__main__":
    main()
