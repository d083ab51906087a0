# ---------------------------------------------------------------------------
# bench/pn.py  Leeson phase-noise estimate at one corner (tt)
# ---------------------------------------------------------------------------
"""Phase-noise bench: an estimate, not a periodic noise analysis.

With the corner's models in $SIGNOFF_HEADER and the cells (the extracted
core, the followers' schematic) in $SIGNOFF_NETLIST:
  1. the model's small-signal deck and locking runs (as the model bench
     runs them, each locking for the record length of bench/tuning.py's
     transients less their 1 ns window and the 1.4 ns they take at tt to
     reach 90 % of their swing) give each case's f0, A, loss G and loaded
     Q, and keep the last cycles of every net before the drive's turns;
  2. one .noise deck a case (the default solver: KLU breaks .noise) holds
     every net of the core and the followers at its value at POINTS phases
     of the last locked cycle, reads the short-circuit differential noise
     current at the tank plane, and weights the points by the impulse
     sensitivity (junex.noise).
Leeson's L at 100 kHz, 1 MHz and 10 MHz, for the worst case, named by band
and tuning end, with F, Q, Ps, the flicker corner and the figure of merit;
for every case the loaded Q beside the tank's own Q from Ytank alone.
"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from junex import drive, model, noise
from junex.deck import compose, output, run
from junex.errors import MeasureError
from junex.flatten import devices
from junex.raw import read_raw, select
from junex.report import emit, fail
from tuning import control as tuning_control

JOBS = 2
POINTS = 16                     # frozen points a cycle
KEEP = 8                        # cycles kept before the drive turns
FEED = "1e4"                    # H: a short at DC, open from 1 kHz up
SWEEP = "dec 10 1k 200g"
OFFSETS = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
KINDS = ("npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh",
         "cap_cmim")
HELD = {"0", "vdd", "vddd", "en_s", "b0_s", "b1_s", "vt_s", "cp", "cn", "dm"}


def frozen_nets(deck_text):
    """Every net of a kit device in the core or the followers, less those a
    source or the drive holds."""
    nets = set()
    for top in ("xcore", "xbuf"):
        for _, _, terminals in devices(deck_text, top, KINDS):
            nets.update(terminals)
    return sorted(nets - HELD)


def phases_of(plot, nets, end):
    """Values of the tank drive and every net at POINTS even phases of the
    last whole cycle before end: (phases, vd, {net: values})."""
    t, ph = plot["time"], plot["v(ph)"]
    last = 2 * np.pi * (math.floor(np.interp(end, t, ph) / (2 * np.pi)) - 1)
    phases = 2 * np.pi * np.arange(POINTS) / POINTS
    when = np.interp(last + phases, ph, t)
    if when[0] <= t[0]:
        raise MeasureError("the hold run keeps less than one whole cycle")
    vd = np.interp(when, t, plot["v(cp)"] - plot["v(cn)"])
    values = {}
    for net in nets:
        name = f"v({net})" if f"v({net})" in plot else net
        values[net] = np.interp(when, t, plot[name])
    return phases, vd, values


def noise_deck(header, netlist, c, vd, values):
    """The frozen points of one case in one deck, a raw file a point."""
    band, v = c
    bit0, bit1 = drive.BANDS[band]
    nets = sorted(values)
    circuit = ["vamp amp 0 0", "vph ph 0 1.5707963267948966",
               "hsense nout 0 vac 1"]
    for j, net in enumerate(nets):
        circuit += [f"lfz{j} {net} fz{j} {FEED}", f"vfz{j} fz{j} 0 0"]
    lines = ["set num_threads=1",
             f"alterparam bit0 = {bit0}", f"alterparam bit1 = {bit1}",
             f"alterparam vtn = {v}", "reset", "option sparse"]
    name = f"noise_{drive.case(*c)}"
    for k in range(len(vd)):
        lines.append(f"alter vamp dc = {vd[k]:.9g}")
        lines += [f"alter vfz{j} dc = {values[net][k]:.9g}"
                  for j, net in enumerate(nets)]
        lines += ["op", f"noise v(nout) vac {SWEEP}", "setplot noise1",
                  f"write {name}_{k:02d}.raw onoise_spectrum", "destroy all"]
    text = compose(f"pn: frozen points, band {band}, vtune {v} V",
                   drive.BODY, header, netlist, "\n".join(lines),
                   "\n".join(circuit))
    return name, text


def spectra(folder, name, count):
    """(f, S_k(f)) of the frozen points: A^2/Hz of the differential current."""
    rows, f = [], None
    for k in range(count):
        plot = select(read_raw(output(folder, name, f"{name}_{k:02d}.raw")), "noise")
        if f is None:
            f = np.real(plot["frequency"])
        rows.append(np.real(plot["onoise_spectrum"]) ** 2)
    return f, np.array(rows)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    cases = [(band, end) for band in drive.BANDS for end in drive.ENDS]
    try:
        # 1. the model's oscillation points, every net kept before the turns
        spent = run({"ss": drive.small_signal_deck("pn: small signal", header,
                                                   netlist, points=drive.ENDS)},
                    folder, jobs=1)
        small = {c: drive.read_small_signal(folder, *c) for c in cases}
        power = float(np.real(select(read_raw(output(folder, "ss", "ss_b0_v0.0.raw")),
                                     "op")["i(vdd)"][0]))
        held = drive.age(drive.record_length(tuning_control("pn", 0, 0, "0")))
        points, holds = drive.settle(folder, header, netlist, small,
                                     {c: held for c in cases}, JOBS,
                                     saves="all", keep=KEEP, spent=spent)

        # 2. frozen points of the last whole locked cycle
        decks, frozen = {}, {}
        for c in cases:
            name, plan = holds[c]
            plot = select(read_raw(output(folder, name)), "tran")
            nets = frozen_nets(output(folder, name, f"{name}.sp").read_text())
            phases, vd, values = phases_of(plot, nets, plan[0].hold)
            frozen[c] = phases
            noise_name, decks[noise_name] = noise_deck(header, netlist, c, vd, values)
        spent.update(run(decks, folder, jobs=JOBS))

        results = {}
        for c in cases:
            point = points[c]
            f, s = spectra(folder, f"noise_{drive.case(*c)}", POINTS)
            s_eff = noise.effective(s, frozen[c])
            s_f0 = math.exp(np.interp(math.log(point.f), np.log(f), np.log(s_eff)))
            noise_f = noise.noise_factor(s_f0, point.loss, temp_k)
            fc = noise.flicker_corner(f, s_eff)
            pn = {k: noise.leeson(df, point.f, point.q, noise_f, point.power,
                                  temp_k, fc) for k, df in OFFSETS.items()}
            results[c] = (pn, noise_f, fc)

        worst_case, _ = model.worst({c: r[0]["1mhz"] for c, r in results.items()},
                                    key=lambda x: x)
        pn, noise_f, fc = results[worst_case]
        point = points[worst_case]
        for k in OFFSETS:
            emit(f"pn_{k}_dbc", pn[k])
        emit("pn_band", worst_case[0])
        emit("pn_vtune_v", worst_case[1])
        emit("pn_f0_ghz", point.f / 1e9)
        emit("pn_noise_factor", noise_f)
        emit("pn_q", point.q)
        emit("pn_q_tank", point.q_tank)
        emit("pn_ps_dbm", 10 * math.log10(point.power / 1e-3))
        emit("pn_amplitude_v", point.amplitude)
        emit("pn_flicker_corner_khz", fc / 1e3)
        emit("pn_power_mw", -power * float(os.environ["SIGNOFF_VDD"]) * 1e3)
        emit("pn_fom_db", noise.fom(pn["1mhz"], point.f, 1e6,
                                     -power * float(os.environ["SIGNOFF_VDD"])))
        # the loaded Q's slope also holds the susceptance of the pair, its
        # feed and the followers, which store energy of their own, and its
        # G the followers' and the mixer's loss; q_tank is Ytank's alone
        for c, (pn_c, f_c, fc_c) in sorted(results.items()):
            label = drive.case(*c)
            emit(f"pn_1mhz_{label}_dbc", pn_c["1mhz"])
            emit(f"noise_factor_{label}", f_c)
            emit(f"q_{label}", points[c].q)
            emit(f"q_tank_{label}", points[c].q_tank)
        emit("lock_ns", held * 1e9)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        emit("cpu_s", usage.ru_utime + usage.ru_stime)
        for kind in ("lock", "noise"):
            emit(f"cpu_{kind}_s", sum(seconds for name, seconds in spent.items()
                                      if name.startswith(kind)))
    except (MeasureError, OSError, KeyError, ValueError) as error:
        fail(f"pn: {error}")


if __name__ == "__main__":
    main()
