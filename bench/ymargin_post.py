# ---------------------------------------------------------------------------
# bench/ymargin_post.py  negative-conductance ratio, worst case; other modes
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from junex.errors import MeasureError
from junex.netlist import reached
from junex.raw import read_raw, select
from junex.report import emit, fail
from junex.ymargin import disjoint_halves, margin, worst

import numpy as np

BANDS = (0, 1, 2, 3)
ENDS = ("0", "1.2")
PORTS = {"core": ("pc", "nc"), "tank": ("pt", "nt"), "follower": ("pf", "nf")}
BAND = (30e9, 90e9)   # main resonance; the whole sweep for further ones
QUIET = ("0", "vdd", "vddd", "en", "b0", "b1", "vtune", "ir1", "ir2",
         "vbn1", "vbn2")


def main():
    """ymargin, or with 'core' the core bench, which has no follower half."""
    bench = sys.argv[1] if len(sys.argv) > 1 else "ymargin"
    ports = {name: pins for name, pins in PORTS.items()
             if bench == "ymargin" or name != "follower"}
    run = Path(os.environ["SIGNOFF_DIR"])
    try:

        # halves share no instance
        deck = (run / "run.sp").read_text()
        halves = {name: reached(deck, pins, QUIET)
                  for name, pins in ports.items()}
        names = sorted(halves)
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                disjoint_halves(halves[first], halves[second])

        # margin in every band and at both ends
        results = {}
        for band in BANDS:
            for end in ENDS:
                plot = select(read_raw(run / f"{bench}_b{band}_v{end}.raw"), "ac")
                follower = (plot["yfollower"] if "follower" in ports
                            else np.zeros_like(plot["ycore"]))
                try:
                    results[(band, float(end))] = margin(
                        plot["frequency"], plot["ycore"], plot["ytank"],
                        follower, band=BAND, vpair=plot["vpair"])
                except MeasureError as error:
                    raise MeasureError(f"band {band}, vtune {end}: {error}") from None
        (band, end), least = worst(results)

        emit("gneg_ratio_min", least.ratio)
        emit("gneg_ratio_min_band", band)
        emit("gneg_ratio_min_vtune", end)
        emit("gneg_f0_ghz", least.f0 / 1e9)
        emit("gcore_ms", -least.g_core * 1e3)
        emit("gloss_ms", least.loss * 1e3)
        emit("re_total_max_ms", max(r.re_total for r in results.values()) * 1e3)
        emit("f0_min_ghz", min(r.f0 for r in results.values()) / 1e9)
        emit("f0_max_ghz", max(r.f0 for r in results.values()) / 1e9)
        for (band, end), result in sorted(results.items()):
            emit(f"gneg_ratio_b{band}_{'lo' if end == 0 else 'hi'}", result.ratio)

        # growing modes by the argument principle: 1, or 0 if the main is damped
        counts = [r.growing_modes for r in results.values() if r.growing_modes is not None]
        emit("growing_modes_undecided", len(results) - len(counts))
        if counts:
            emit("growing_modes_max", max(counts))
            emit("growing_modes_min", min(counts))

        # further resonances: a count, and figures only if there is one
        further = [(x, case) for case, result in results.items()
                   for x in result.further]
        emit("second_mode_count", len(further))
        if further:
            x, (band, end) = min(further, key=lambda row: (row[0].g, row[1]))
            emit("second_mode_re_min_ms", x.g * 1e3)
            emit("second_mode_f_ghz", x.f / 1e9)
            emit("second_mode_band", band)
            emit("second_mode_vtune", end)
            emit("second_mode_f_min_ghz", min(x.f for x, _ in further) / 1e9)
            emit("second_mode_f_max_ghz", max(x.f for x, _ in further) / 1e9)
    except (MeasureError, OSError) as error:
        fail(f"{bench}: {error}")


if __name__ == "__main__":
    main()
