# ---------------------------------------------------------------------------
# bench/model.py  the frequency model against the transients, one corner
# ---------------------------------------------------------------------------
"""Model bench: describing functions, the fit, and the transients.

At the corner signoff sets, with its models in $SIGNOFF_HEADER and the
cells (the extracted core, the followers' schematic) in $SIGNOFF_NETLIST:
  1. one small-signal deck (op and .ac at every band and tuning point);
  2. one describing-function deck a band and tuning end: six stairs of the
     drive at the tank plane about the expected oscillation, which locate it;
  3. hold decks: the drive held at the located point for 1.4 ns, then
     turned 1.5 % in frequency, and a Newton step from there; again from
     the new point until the step is small (junex.drive.refine);
  and the free-running transients of bench/tuning.sp at the same eight
  cases, read over their last 1 ns as the tuning bench reads them.
The model's f and A come from Ycore + Ytank + Yfollower = 0 (junex.model);
ferr is the model's frequency against the transient's. Its tuning curves
are the small-signal resonance scaled by the describing functions' ratio at
the two ends, taken linear in the small-signal resonance between them. Every ngspice run is one thread, JOBS at a time.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from junex import drive, model
from junex.deck import compose, output, run
from junex.errors import MeasureError
from junex.oscillation import analyse
from junex.raw import read_raw, select
from junex.report import emit, fail
from tuning import control as tuning_control

JOBS = 4


def tank_amplitude(plot, f, window=1e-9):
    """Fundamental of vtank at f over the whole cycles of the transient's
    last window (V peak)."""
    t, v = plot["time"], plot["vtank"]
    cycles = int(window * f)
    grid = t[-1] - cycles / f + np.arange(cycles * 256) / (256 * f)
    return 2 * abs(np.mean(np.interp(grid, t, v) * np.exp(-2j * np.pi * f * grid)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    cases = [(band, end) for band in drive.BANDS for end in drive.ENDS]
    try:
        # 1. small signal, and the transients alongside it
        decks = {"ss": drive.small_signal_deck(f"model: small signal, {corner}",
                                               header, netlist)}
        for band, end in cases:
            bit0, bit1 = drive.BANDS[band]
            name = f"tran_{drive.case(band, end)}"
            decks[name] = compose(
                f"model: transient, band {band}, vtune {end} V",
                ROOT / "bench" / "tuning.sp", header, netlist,
                tuning_control(name, bit0, bit1, f"{end:g}"))
        run(decks, folder, jobs=JOBS)
        small = {(band, v): drive.read_small_signal(folder, band, v)
                 for band in drive.BANDS for v in drive.TUNE_POINTS}

        # 2. describing-function stairs at each band and tuning end
        located = drive.locate(folder, header, netlist,
                               {c: small[c] for c in cases}, JOBS)
        # 3. settled holds and Newton steps from each
        points, _ = drive.refine(folder, header, netlist, located, JOBS)

        transients, errors = {}, {}
        for band, end in cases:
            label = drive.case(band, end)
            plot = select(read_raw(output(folder, f"tran_{label}")), "tran")
            f_tran = analyse(plot).f_ghz * 1e9
            transients[band, end] = (f_tran, tank_amplitude(plot, f_tran))
            errors[band, end] = 100 * (points[band, end].f / transients[band, end][0] - 1)

        worst_case, worst_error = model.worst(errors)
        emit("ferr_pct_max", abs(worst_error))
        emit("ferr_worst_band", worst_case[0])
        emit("ferr_worst_vtune_v", worst_case[1])
        for band, end in cases:
            label = drive.case(band, end)
            point, (f_tran, a_tran) = points[band, end], transients[band, end]
            emit(f"f_model_{label}_ghz", point.f / 1e9)
            emit(f"f_tran_{label}_ghz", f_tran / 1e9)
            emit(f"ferr_{label}_pct", errors[band, end])
            emit(f"a_model_{label}_v", point.amplitude)
            emit(f"a_tran_{label}_v", a_tran)
            emit(f"f_small_{label}_ghz", small[band, end].f / 1e9)
            emit(f"q_{label}", point.q)

        # tuning curves and Kvco of the model
        for band in drive.BANDS:
            ratios = [points[band, end].f / small[band, end].f for end in drive.ENDS]
            f_small = [small[band, v].f for v in drive.TUNE_POINTS]
            curve = model.tuning_curve(drive.TUNE_POINTS, f_small,
                                       drive.ENDS, ratios)
            for v, f in zip(drive.TUNE_POINTS, curve):
                emit(f"f_b{band}_v{v:.1f}_ghz", f / 1e9)
            slopes = np.diff(curve) / np.diff(drive.TUNE_POINTS)
            emit(f"kvco_b{band}_mean_ghz_per_v",
                 (curve[-1] - curve[0]) / (drive.TUNE_POINTS[-1] - drive.TUNE_POINTS[0]) / 1e9)
            emit(f"kvco_b{band}_max_ghz_per_v", slopes.max() / 1e9)
            emit(f"kvco_b{band}_min_ghz_per_v", slopes.min() / 1e9)

        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        emit("cpu_s", usage.ru_utime + usage.ru_stime)
    except (MeasureError, OSError, KeyError) as error:
        fail(f"model: {error}")


if __name__ == "__main__":
    main()
