# ---------------------------------------------------------------------------
# bench/model.py  the frequency model against the transients, one corner
# ---------------------------------------------------------------------------
"""Model bench: describing functions, the tuning curves, and the transients.

At the corner signoff sets, with its models in $SIGNOFF_HEADER and the
cells (the extracted core, the followers' schematic) in $SIGNOFF_NETLIST:
  1. one small-signal deck (op and .ac at every band and tuning point, and
     band 1 at vtune 0.6 V with vdd 25 mV either side), beside the
     free-running transients of bench/tuning.sp at the eight cases, read
     over their last 1 ns as the tuning bench reads them;
  2. one locking deck a band and tuning end: the drive at the tank plane
     locks onto Ycore + Ytank + Yfollower = 0 from the operating point,
     for as long as that case's transient has oscillated (from 90 % of its
     swing) when its last 1 ns opens, the record length read from the
     transient's deck; it then turns 1.5 % in frequency and 5 % in
     amplitude, and a Newton step from the three readings gives the point
     (junex.drive).
ferr is the model's frequency against the transient's. The tuning curves
are the small-signal resonance scaled by the describing functions' ratio
at the two ends, taken linear in the small-signal resonance between them;
Kvco's largest slope over its mean (over 0.1 V steps) comes from them, and
the supply pushing from the small-signal resonance at vdd -+25 mV under
the same ratio. cpu_s is the CPU time of every ngspice run, and the
cpu_*_s figures split it by kind. Every ngspice run is one thread, JOBS
at a time.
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
from junex.wave import crossing_time
from tuning import control as tuning_control

JOBS = 2


def tank_amplitude(plot, f, window=1e-9):
    """Fundamental of vtank at f over the whole cycles of the transient's
    last window (V peak)."""
    t, v = plot["time"], plot["vtank"]
    cycles = int(window * f)
    grid = t[-1] - cycles / f + np.arange(cycles * 256) / (256 * f)
    return 2 * abs(np.mean(np.interp(grid, t, v) * np.exp(-2j * np.pi * f * grid)))


def onset(plot, result):
    """Time at which the transient reaches 90 % of its swing (s)."""
    en = plot["v(en)"]
    return crossing_time(plot["time"], en, 0.5 * en[-1]) + result.startup_ns * 1e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    cases = [(band, end) for band in drive.BANDS for end in drive.ENDS]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])

        # 1. small signal, and the transients alongside it
        decks = {"ss": drive.small_signal_deck(f"model: small signal, {corner}",
                                               header, netlist, vdd=vdd)}
        for band, end in cases:
            bit0, bit1 = drive.BANDS[band]
            name = f"tran_{drive.case(band, end)}"
            decks[name] = compose(
                f"model: transient, band {band}, vtune {end} V",
                ROOT / "bench" / "tuning.sp", header, netlist,
                tuning_control(name, bit0, bit1, f"{end:g}"))
        spent = run(decks, folder, jobs=JOBS)
        small = {(band, v): drive.read_small_signal(folder, band, v)
                 for band in drive.BANDS for v in drive.TUNE_POINTS}

        transients, ages = {}, {}
        for band, end in cases:
            label = drive.case(band, end)
            plot = select(read_raw(output(folder, f"tran_{label}")), "tran")
            try:
                result = analyse(plot)
                record = drive.record_length(decks[f"tran_{label}"])
                ages[band, end] = drive.age(record, onset(plot, result))
            except MeasureError as error:
                raise MeasureError(f"transient, band {band}, vtune {end} V: {error}")
            f_tran = result.f_ghz * 1e9
            transients[band, end] = (f_tran, tank_amplitude(plot, f_tran))

        # 2. locking runs at each band and tuning end
        points, _ = drive.settle(folder, header, netlist,
                                 {c: small[c] for c in cases}, ages, JOBS,
                                 spent=spent)

        errors = {c: 100 * (points[c].f / transients[c][0] - 1) for c in cases}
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
            emit(f"lock_{label}_ns", ages[band, end] * 1e9)
        # the tail at the operating point, which the band bits schedule
        for band in drive.BANDS:
            emit(f"tail_b{band}_ma", small[band, drive.ENDS[0]].tail * 1e3)

        # tuning curves and Kvco of the model
        ratios, spreads = {}, {}
        for band in drive.BANDS:
            ratios[band] = [points[band, end].f / small[band, end].f
                            for end in drive.ENDS]
            f_small = [small[band, v].f for v in drive.TUNE_POINTS]
            curve = model.tuning_curve(drive.TUNE_POINTS, f_small,
                                       drive.ENDS, ratios[band])
            for v, f in zip(drive.TUNE_POINTS, curve):
                emit(f"f_b{band}_v{v:.1f}_ghz", f / 1e9)
            largest, mean, spreads[band] = model.slope_spread(drive.TUNE_POINTS,
                                                              curve)
            emit(f"kvco_b{band}_mean_ghz_per_v", mean / 1e9)
            emit(f"kvco_b{band}_max_ghz_per_v", largest / 1e9)
            emit(f"kvco_b{band}_min_ghz_per_v",
                 (np.diff(curve) / np.diff(drive.TUNE_POINTS)).min() / 1e9)
            emit(f"kvco_b{band}_max_over_mean", spreads[band])
        band, spread = model.worst(spreads, key=lambda x: x)
        emit("kvco_max_over_mean", spread)
        emit("kvco_max_over_mean_band", band)

        # supply pushing at band 1, vtune 0.6 V
        band, v = drive.PUSH_CASE
        ratio = model.ratio_at(small[band, v].f,
                               [small[band, end].f for end in drive.ENDS],
                               ratios[band])
        supplies = [vdd - drive.PUSH_STEP, vdd + drive.PUSH_STEP]
        pushed = [ratio * drive.read_small_signal(folder, band, v, s).f
                  for s in supplies]
        emit("pushing_ghz_per_v", model.pushing(supplies, pushed) / 1e9)
        emit("pushing_ratio", ratio)

        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        emit("cpu_s", usage.ru_utime + usage.ru_stime)
        emit("cpu_small_s", spent["ss"])
        for kind in ("tran", "lock"):
            emit(f"cpu_{kind}_s", sum(seconds for name, seconds in spent.items()
                                      if name.startswith(kind)))
    except (MeasureError, OSError, KeyError) as error:
        fail(f"model: {error}")


if __name__ == "__main__":
    main()
