# ---------------------------------------------------------------------------
# bench/pn.py  phase-noise estimate at one corner (tt)
# ---------------------------------------------------------------------------
"""Phase-noise bench: an estimate, not a periodic noise analysis.

With the corner's models in $SIGNOFF_HEADER and the cells (the extracted
core, the followers' schematic) in $SIGNOFF_NETLIST, at every band and at
every vtune of drive.TUNE_POINTS (0 to 1.2 V):
  1. .noise at the operating point (default solver: KLU breaks .noise)
     gives the noise of the two slow sources that move the frequency, the
     varactors' mean gate voltage and the tail's noise referred to the iref
     pin, at the offsets; an operating point with a current into each gate
     sizes the gate step;
  2. three short transients of the whole oscillator (bench/fm.sp) give the
     frequency as it is, with the gates stepped by about GATE_STEP, and
     with iref IREF_STEP higher; their differences are the sensitivities,
     and junex.fm the FM terms K^2 S / (2 fm^2).
In every band at both tuning ends, and at the vtune where the FM terms
are largest, the Leeson part:
  3. the model's small-signal deck and locking runs (as the model bench
     runs them, each locking for the record length of bench/tuning.py's
     transients less their 1 ns window and the 0.8 ns they take at tt to
     reach 90 % of their swing) give f0, A, loss G and loaded Q, and keep
     the last cycles of every net before the drive's turns;
  4. one .noise deck a case holds every net of the core and the followers
     at its value at POINTS phases of the last locked cycle, reads the
     short-circuit differential noise current at the tank plane, and
     weights the points by the impulse sensitivity (junex.noise).
L is the power sum of Leeson's estimate and the two FM terms, at 100 kHz,
1 MHz and 10 MHz, for the worst of those cases, named by band and vtune,
with its parts, F, Q, Ps, the flicker corner and the figure of merit.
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

from junex import drive, fm, model, noise
from junex.deck import compose, output, run
from junex.errors import MeasureError
from junex.flatten import devices
from junex.raw import read_raw, select
from junex.report import emit, fail
from junex.wave import frequency
from tuning import control as tuning_control

JOBS = 2
FM_JOBS = 4
POINTS = 16                     # frozen points a cycle
KEEP = 8                        # cycles kept before the drive turns
FEED = "1e4"                    # H: a short at DC, open from 1 kHz up
SWEEP = "dec 10 1k 200g"
OFFSETS = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
SLOW_SWEEP = "dec 1 100k 10meg"
KINDS = ("npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh",
         "cap_cmim")
HELD = {"0", "vdd", "vddd", "en_s", "b0_s", "b1_s", "vt_s", "cp", "cn", "dm"}

# slow sources
FM_BODY = ROOT / "bench" / "fm.sp"
TAIL = "xdut.xcore.et"          # the tail emitter, labelled in the core
GATE_STEP = 10e-3               # V, the gates' mean
IREF_STEP = 5e-6                # A, 5 % of iref
PROBE = 1e-6                    # A into each gate for the sizing point
FM_TRAN = "tran 0.2p 1.5n 0 0.2p"
FM_WINDOW = 0.6e-9              # s, the settled cycles read
# These runs read the frequency alone, so a weak oscillation counts: a
# starved tail still swings 0.17 V at the tank, and a dead tank falls far
# below its 35 mV kick within the record.
FM_LEAST = 0.05                 # V, the tank's settled peak
RUNS = ("base", "gate", "iref")


def label(band, v):
    return f"b{band}_v{v:.1f}"


def varactor_gates(deck_text):
    """The two varactor gate nets: the gates of the sg13_lv_nmos devices
    whose drain and source are both on vtune."""
    found = {nets[1] for _, _, nets in devices(deck_text, "xdut", ["sg13_lv_nmos"])
             if nets[0] == nets[2] == "vtune"}
    if len(found) != 2:
        raise MeasureError(f"{len(found)} varactor gate nets on vtune, two expected")
    return sorted(found)


def slow_circuit(gates):
    """The gates' mean and a current source into each gate (0 A until a run
    sets it)."""
    one, two = gates
    return (f"bgate gate 0 v = 0.5*(v({one}) + v({two}))\n"
            f"igp 0 {one} dc 0\nign 0 {two} dc 0\n")


def setting(band, v):
    bit0, bit1 = drive.BANDS[band]
    return [f"alterparam bit0 = {bit0}", f"alterparam bit1 = {bit1}",
            f"alterparam vtn = {v}", "reset"]


def slow_deck(header, netlist, circuit, band):
    """One deck a band: .noise of the gates' mean and of the tail at every
    tuning point, and the gates' mean with and without PROBE."""
    lines = ["set num_threads=1"]
    for v in drive.TUNE_POINTS:
        name = f"slow_{label(band, v)}"
        lines += setting(band, v) + [
            "option sparse",
            f"noise v(gate) inz {SLOW_SWEEP}", "setplot noise1",
            f"write {name}_gate.raw onoise_spectrum", "destroy all",
            f"noise v({TAIL}) inz {SLOW_SWEEP}", "setplot noise1",
            f"write {name}_iref.raw inoise_spectrum", "destroy all",
            "op", f"write {name}_op.raw v(gate)",
            f"alter igp dc = {PROBE:g}", f"alter ign dc = {PROBE:g}",
            "op", f"write {name}_probe.raw v(gate)", "destroy all"]
    return compose(f"pn: slow sources, band {band}", FM_BODY, header, netlist,
                   "\n".join(lines), circuit)


def read_slow(folder, band, v):
    """(S_gate, S_iref) at OFFSETS, and the gates' DC move per PROBE (V)."""
    deck, name = f"slow_b{band}", f"slow_{label(band, v)}"
    spectra = {}
    for source, vector in (("gate", "onoise_spectrum"), ("iref", "inoise_spectrum")):
        plot = select(read_raw(output(folder, deck, f"{name}_{source}.raw")), "noise")
        f, s = np.real(plot["frequency"]), np.real(plot[vector]) ** 2
        spectra[source] = {k: fm.at_offset(f, s, df) for k, df in OFFSETS.items()}
    gate = [float(np.real(select(read_raw(output(folder, deck, f"{name}_{kind}.raw")),
                                 "op")["v(gate)"][0])) for kind in ("op", "probe")]
    return spectra["gate"], spectra["iref"], gate[1] - gate[0]


def fm_deck(header, netlist, circuit, band, v, kind, gate_current):
    name = f"fm_{label(band, v)}_{kind}"
    step = {"base": [],
            "gate": [f"alter igp dc = {gate_current:.6g}",
                     f"alter ign dc = {gate_current:.6g}"],
            "iref": [f"alter inz dc = {IREF_STEP:g}"]}[kind]
    control = ["set num_threads=1"] + setting(band, v) + step + [
        "save v(xdut.cp) v(xdut.cn) v(gate)", FM_TRAN,
        "let vtank = v(xdut.cp) - v(xdut.cn)",
        f"write {name}.raw vtank v(gate)"]
    return name, compose(f"pn: {kind} run, band {band}, vtune {v} V", FM_BODY,
                         header, netlist, "\n".join(control), circuit)


def read_fm(folder, name):
    """(frequency, mean gate voltage) over the last FM_WINDOW of a run."""
    plot = select(read_raw(output(folder, name)), "tran")
    t = plot["time"]
    last = t >= t[-1] - FM_WINDOW
    try:
        f = frequency(t, plot["vtank"], window=FM_WINDOW, minimum=FM_LEAST)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}")
    return f, float(np.mean(plot["v(gate)"][last]))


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
    nets = sorted(values)
    circuit = ["vamp amp 0 0", "vph ph 0 1.5707963267948966",
               "hsense nout 0 vac 1"]
    for j, net in enumerate(nets):
        circuit += [f"lfz{j} {net} fz{j} {FEED}", f"vfz{j} fz{j} 0 0"]
    lines = ["set num_threads=1"] + setting(band, v) + ["option sparse"]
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


def slow_sources(folder, header, netlist, spent):
    """FM terms at every grid point: {(band, v): {offset: (L_gate, L_iref)}},
    and {(band, v): (K_gate Hz/V, K_iref Hz/A, S_gate, S_iref at 1 MHz)}."""
    probe = compose("pn: probe", FM_BODY, header, netlist, "")
    circuit = slow_circuit(varactor_gates(probe))
    grid = [(band, v) for band in drive.BANDS for v in drive.TUNE_POINTS]

    # 1. noise and the gates' DC move at the operating point
    spent.update(run({f"slow_b{band}": slow_deck(header, netlist, circuit, band)
                      for band in drive.BANDS}, folder, jobs=FM_JOBS))
    slow = {c: read_slow(folder, *c) for c in grid}

    # 2. the three transients of every point
    decks = {}
    for c in grid:
        moved = slow[c][2]
        if not moved > 0:
            raise MeasureError(f"band {c[0]}, vtune {c[1]} V: a current into the "
                               f"gates moved them by {moved:.3g} V")
        for kind in RUNS:
            name, text = fm_deck(header, netlist, circuit, *c, kind,
                                 PROBE * GATE_STEP / moved)
            decks[name] = text
    spent.update(run(decks, folder, jobs=FM_JOBS))

    terms, figures = {}, {}
    for c in grid:
        f = {kind: read_fm(folder, f"fm_{label(*c)}_{kind}") for kind in RUNS}
        k_gate = fm.sensitivity(f["base"][0], f["gate"][0], f["base"][1],
                                f["gate"][1], GATE_STEP / 4)
        k_iref = fm.sensitivity(f["base"][0], f["iref"][0], 0.0, IREF_STEP,
                                IREF_STEP / 2)
        s_gate, s_iref, _ = slow[c]
        terms[c] = {k: (fm.fm_dbc(k_gate, s_gate[k], df),
                        fm.fm_dbc(k_iref, s_iref[k], df))
                    for k, df in OFFSETS.items()}
        figures[c] = (k_gate, k_iref, s_gate["1mhz"], s_iref["1mhz"])
    return terms, figures


def leeson_cases(terms):
    """Both tuning ends of every band, and the vtune where the FM terms at
    1 MHz are largest in it."""
    cases = []
    for band in drive.BANDS:
        worst = max(drive.TUNE_POINTS,
                    key=lambda v: fm.power_sum(*terms[band, v]["1mhz"]))
        cases += [(band, v) for v in sorted({*drive.ENDS, worst})]
    return cases


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    spent = {}
    try:
        # 1, 2. the slow sources and their FM terms at every point
        terms, slow = slow_sources(folder, header, netlist, spent)
        cases = leeson_cases(terms)

        # 3. the model's oscillation points, every net kept before the turns
        points_v = sorted({v for _, v in cases})
        spent.update(run({"ss": drive.small_signal_deck("pn: small signal", header,
                                                        netlist, points=points_v)},
                         folder, jobs=1))
        small = {c: drive.read_small_signal(folder, *c) for c in cases}
        first = f"ss_b{cases[0][0]}_v{cases[0][1]:.1f}.raw"
        power = float(np.real(select(read_raw(output(folder, "ss", first)),
                                     "op")["i(vdd)"][0]))
        held = drive.age(drive.record_length(tuning_control("pn", 0, 0, "0")))
        points, holds = drive.settle(folder, header, netlist, small,
                                     {c: held for c in cases}, JOBS,
                                     saves="all", keep=KEEP, spent=spent)

        # 4. frozen points of the last whole locked cycle
        decks, frozen = {}, {}
        for c in cases:
            name, plan = holds[c]
            plot = select(read_raw(output(folder, name)), "tran")
            nets = frozen_nets(output(folder, name, f"{name}.sp").read_text())
            phases, vd, values = phases_of(plot, nets, plan[0].hold)
            frozen[c] = phases
            noise_name, decks[noise_name] = noise_deck(header, netlist, c, vd, values)
        spent.update(run(decks, folder, jobs=JOBS))

        # Leeson's part, then the power sum with the FM terms
        results = {}
        for c in cases:
            point = points[c]
            f, s = spectra(folder, f"noise_{drive.case(*c)}", POINTS)
            s_eff = noise.effective(s, frozen[c])
            s_f0 = math.exp(np.interp(math.log(point.f), np.log(f), np.log(s_eff)))
            noise_f = noise.noise_factor(s_f0, point.loss, temp_k)
            fc = noise.flicker_corner(f, s_eff)
            leeson = {k: noise.leeson(df, point.f, point.q, noise_f, point.power,
                                      temp_k, fc) for k, df in OFFSETS.items()}
            total = {k: fm.power_sum(leeson[k], *terms[c][k]) for k in OFFSETS}
            results[c] = (total, leeson, noise_f, fc)

        worst_case, _ = model.worst({c: r[0]["1mhz"] for c, r in results.items()},
                                    key=lambda x: x)
        total, leeson, noise_f, fc = results[worst_case]
        point = points[worst_case]
        k_gate, k_iref, s_gate, s_iref = slow[worst_case]
        vdd_power = -power * float(os.environ["SIGNOFF_VDD"])
        for k in OFFSETS:
            emit(f"pn_{k}_dbc", total[k])
            emit(f"pn_leeson_{k}_dbc", leeson[k])
            emit(f"pn_fm_gate_{k}_dbc", terms[worst_case][k][0])
            emit(f"pn_fm_iref_{k}_dbc", terms[worst_case][k][1])
        emit("pn_band", worst_case[0])
        emit("pn_vtune_v", worst_case[1])
        emit("pn_f0_ghz", point.f / 1e9)
        emit("pn_noise_factor", noise_f)
        emit("pn_q", point.q)
        emit("pn_q_tank", point.q_tank)
        emit("pn_ps_dbm", 10 * math.log10(point.power / 1e-3))
        emit("pn_amplitude_v", point.amplitude)
        emit("pn_flicker_corner_khz", fc / 1e3)
        emit("pn_k_gate_ghz_per_v", k_gate / 1e9)
        emit("pn_k_iref_mhz_per_ua", k_iref / 1e12)
        emit("pn_s_gate_nv", math.sqrt(s_gate) * 1e9)
        emit("pn_s_iref_pa", math.sqrt(s_iref) * 1e12)
        emit("pn_power_mw", vdd_power * 1e3)
        emit("pn_fom_db", noise.fom(total["1mhz"], point.f, 1e6, vdd_power))

        # the FM terms alone, worst over every band and tuning point
        fm_worst, fm_value = model.worst(
            {c: fm.power_sum(*t["1mhz"]) for c, t in terms.items()}, key=lambda x: x)
        emit("pn_fm_1mhz_max_dbc", fm_value)
        emit("pn_fm_max_band", fm_worst[0])
        emit("pn_fm_max_vtune_v", fm_worst[1])

        # the loaded Q's slope also holds the susceptance of the pair, its
        # feed and the followers, which store energy of their own, and its
        # G the followers' and the mixer's loss; q_tank is Ytank's alone
        for c, (total_c, leeson_c, noise_c, _) in sorted(results.items()):
            name = drive.case(*c)
            emit(f"pn_1mhz_{name}_dbc", total_c["1mhz"])
            emit(f"leeson_1mhz_{name}_dbc", leeson_c["1mhz"])
            emit(f"noise_factor_{name}", noise_c)
            emit(f"q_{name}", points[c].q)
            emit(f"q_tank_{name}", points[c].q_tank)
        for c, (k_gate_c, k_iref_c, _, _) in sorted(slow.items()):
            emit(f"k_gate_{label(*c)}_ghz_per_v", k_gate_c / 1e9)
            emit(f"k_iref_{label(*c)}_mhz_per_ua", k_iref_c / 1e12)
        emit("lock_ns", held * 1e9)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        emit("cpu_s", usage.ru_utime + usage.ru_stime)
        for kind in ("slow", "fm", "lock", "noise"):
            emit(f"cpu_{kind}_s", sum(seconds for name, seconds in spent.items()
                                      if name.startswith(kind)))
    except (MeasureError, OSError, KeyError, ValueError) as error:
        fail(f"pn: {error}")


if __name__ == "__main__":
    main()
