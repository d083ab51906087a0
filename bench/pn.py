# ---------------------------------------------------------------------------
# bench/pn.py  phase-noise estimate at one corner (tt)
# ---------------------------------------------------------------------------
"""Phase-noise bench: an estimate, not a periodic noise analysis.

With the corner's models in $SIGNOFF_HEADER and the cells (the extracted
core, the followers' schematic) in $SIGNOFF_NETLIST:
  1. .noise at the operating point (default solver: KLU breaks .noise),
     at every band and vtune of drive.TUNE_POINTS (0 to 1.2 V), gives the
     noise of the slow sources that move the frequency: the mean of the
     varactors' gates, of the pair's bases and the followers' sink bias,
     and the tail's noise referred to the iref pin; an operating point with
     PROBE into each source's nets sizes its step;
  2. short transients of the whole oscillator (bench/fm.sp), as it is and
     with one source stepped (a voltage by about STEP, iref by IREF_STEP),
     give each sensitivity K, and junex.fm the FM term K^2 S / (2 fm^2):
     the gates and the tail at every point, the bases and the sink bias at
     the cases below.
In every band at both tuning ends, and at the vtune where the FM of the
gates and the tail is largest, the Leeson part:
  3. the model's small-signal deck and locking runs (as the model bench
     runs them, each locking for the record length of bench/tuning.py's
     transients less their 1 ns window and the 0.8 ns they take at tt to
     reach 90 % of their swing) give f0, A, loss G and loaded Q, and keep
     the last cycles of every net before the drive's turns;
  4. one .noise deck a case holds every net of the core and the followers
     at its value at POINTS phases of the last locked cycle, reads the
     short-circuit differential noise current at the tank plane, and
     weights the points by the impulse sensitivity (junex.noise).
L is the power sum of Leeson's estimate and the four FM terms, at 100 kHz,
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

# slow sources: the mean of the nets of each voltage source, and the tail's
# noise referred to the iref pin; gate and iref at every tuning point, the
# pair's bases and the followers' sink bias where the Leeson part runs
FM_BODY = ROOT / "bench" / "fm.sp"
TAIL = "xdut.xcore.et"          # the tail emitter, labelled in the core
SINK = "xdut.vbn"               # the followers' sink bias, a pin of the core
VOLTAGES = ("gate", "base", "sink")
EVERY_POINT = ("gate", "iref")
AT_LEESON = ("base", "sink")
STEP = 10e-3                    # V, each voltage source's mean
IREF_STEP = 5e-6                # A, 5 % of iref
PROBE = 1e-6                    # A into each net for the sizing point
FM_TRAN = "tran 0.2p 1.5n 0 0.2p"
FM_WINDOW = 0.6e-9              # s, the settled cycles read
# These runs read the frequency alone, so a weak oscillation counts: the
# starved tail of tail_degeneration_narrow still swings 0.1 V at the tank,
# and a dead tank falls far below its 40 mV kick within the record.
FM_LEAST = 0.05                 # V, the tank's settled peak


def label(band, v):
    return f"b{band}_v{v:.1f}"


def slow_nets(deck_text):
    """{source: nets}: the varactors' gates (the sg13_lv_nmos gates whose
    drain and source are on vtune), the pair's bases (the two npn13G2 on one
    emitter net that are not diode-connected), and the sink bias."""
    gates = {nets[1] for _, _, nets in devices(deck_text, "xdut", ["sg13_lv_nmos"])
             if nets[0] == nets[2] == "vtune"}
    by_emitter = {}
    for _, _, nets in devices(deck_text, "xdut", ["npn13g2"]):
        if nets[0] != nets[1]:
            by_emitter.setdefault(nets[2], []).append(nets[1])
    pairs = [bases for bases in by_emitter.values() if len(bases) == 2]
    if len(gates) != 2 or len(pairs) != 1:
        raise MeasureError(f"{len(gates)} varactor gate nets and {len(pairs)} "
                           f"npn pairs found, two and one expected")
    return {"gate": sorted(gates), "base": sorted(pairs[0]), "sink": [SINK]}


def slow_circuit(nets):
    """Each voltage source's mean, m_<source>, and a current source into each
    of its nets (0 A until a run sets it)."""
    lines = []
    for source, names in nets.items():
        mean = " + ".join(f"v({n})" for n in names)
        lines.append(f"b{source} m_{source} 0 v = ({mean})/{len(names)}")
        lines += [f"i{source}{j} 0 {n} dc 0" for j, n in enumerate(names)]
    return "\n".join(lines) + "\n"


def setting(band, v):
    bit0, bit1 = drive.BANDS[band]
    return [f"alterparam bit0 = {bit0}", f"alterparam bit1 = {bit1}",
            f"alterparam vtn = {v}", "reset"]


def step_lines(nets, source, current):
    return [f"alter i{source}{j} dc = {current:.6g}" for j in range(len(nets[source]))]


def slow_deck(header, netlist, nets, band):
    """One deck a band: at every tuning point, .noise of each voltage
    source's mean and of the tail, and each mean with and without PROBE."""
    lines = ["set num_threads=1"]
    for v in drive.TUNE_POINTS:
        name = f"slow_{label(band, v)}"
        lines += setting(band, v) + ["option sparse"]
        for source in VOLTAGES:
            lines += [f"noise v(m_{source}) inz {SLOW_SWEEP}", "setplot noise1",
                      f"write {name}_{source}.raw onoise_spectrum", "destroy all"]
        lines += [f"noise v({TAIL}) inz {SLOW_SWEEP}", "setplot noise1",
                  f"write {name}_iref.raw inoise_spectrum", "destroy all",
                  "op", f"write {name}_op.raw " + " ".join(f"v(m_{s})" for s in VOLTAGES)]
        for source in VOLTAGES:
            lines += step_lines(nets, source, PROBE) + [
                "op", f"write {name}_probe_{source}.raw v(m_{source})"]
            lines += step_lines(nets, source, 0)
        lines.append("destroy all")
    return compose(f"pn: slow sources, band {band}", FM_BODY, header, netlist,
                   "\n".join(lines), slow_circuit(nets))


def dc_of(folder, deck, name, source):
    plot = select(read_raw(output(folder, deck, name)), "op")
    return float(np.real(plot[f"v(m_{source})"][0]))


def read_slow(folder, band, v):
    """({source: {offset: S}}, {voltage source: DC move per PROBE})."""
    deck, name = f"slow_b{band}", f"slow_{label(band, v)}"
    spectra = {}
    for source in VOLTAGES + ("iref",):
        vector = "inoise_spectrum" if source == "iref" else "onoise_spectrum"
        plot = select(read_raw(output(folder, deck, f"{name}_{source}.raw")), "noise")
        f, s = np.real(plot["frequency"]), np.real(plot[vector]) ** 2
        spectra[source] = {k: fm.at_offset(f, s, df) for k, df in OFFSETS.items()}
    moved = {}
    for source in VOLTAGES:
        moved[source] = (dc_of(folder, deck, f"{name}_probe_{source}.raw", source)
                         - dc_of(folder, deck, f"{name}_op.raw", source))
        if not moved[source] > 0:
            raise MeasureError(f"band {band}, vtune {v} V: a current into the "
                               f"{source} nets moved them by {moved[source]:.3g} V")
    return spectra, moved


def fm_deck(header, netlist, nets, band, v, kind, moved):
    """One transient: as it is (plain), with a voltage source stepped by
    about STEP, or with iref IREF_STEP higher."""
    name = f"fm_{label(band, v)}_{kind}"
    if kind == "plain":
        step = []
    elif kind == "iref":
        step = [f"alter inz dc = {IREF_STEP:g}"]
    else:
        step = step_lines(nets, kind, PROBE * STEP / moved[kind])
    means = " ".join(f"v(m_{s})" for s in VOLTAGES)
    control = ["set num_threads=1"] + setting(band, v) + step + [
        f"save v(xdut.cp) v(xdut.cn) {means}", FM_TRAN,
        "let vtank = v(xdut.cp) - v(xdut.cn)", f"write {name}.raw vtank {means}"]
    return name, compose(f"pn: {kind} run, band {band}, vtune {v} V", FM_BODY,
                         header, netlist, "\n".join(control), slow_circuit(nets))


def read_fm(folder, name):
    """(frequency, {voltage source: mean over the last FM_WINDOW})."""
    plot = select(read_raw(output(folder, name)), "tran")
    t = plot["time"]
    last = t >= t[-1] - FM_WINDOW
    try:
        f = frequency(t, plot["vtank"], window=FM_WINDOW, minimum=FM_LEAST)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}")
    return f, {s: float(np.mean(plot[f"v(m_{s})"][last])) for s in VOLTAGES}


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


class SlowSources:
    """The slow sources' noise and sensitivities; FM terms on demand."""

    def __init__(self, folder, header, netlist, spent):
        self.folder, self.header, self.netlist, self.spent = folder, header, netlist, spent
        self.nets = slow_nets(compose("pn: probe", FM_BODY, header, netlist, ""))
        spent.update(run({f"slow_b{band}": slow_deck(header, netlist, self.nets, band)
                          for band in drive.BANDS}, folder, jobs=FM_JOBS))
        self.slow = {(band, v): read_slow(folder, band, v)
                     for band in drive.BANDS for v in drive.TUNE_POINTS}
        self.k = {}

    def measure(self, points, sources):
        """Run the plain transient and one for each source at every point,
        where not run yet, and keep each source's K (Hz per V or per A)."""
        decks = {}
        for c in points:
            for kind in ("plain",) + sources:
                if kind == "plain" and (c, "plain") in self.k:
                    continue
                name, text = fm_deck(self.header, self.netlist, self.nets, *c, kind,
                                     self.slow[c][1])
                decks[name] = text
        self.spent.update(run(decks, self.folder, jobs=FM_JOBS))
        for c in points:
            plain = read_fm(self.folder, f"fm_{label(*c)}_plain")
            self.k[c, "plain"] = plain
            for kind in sources:
                moved = read_fm(self.folder, f"fm_{label(*c)}_{kind}")
                if kind == "iref":
                    self.k[c, kind] = fm.sensitivity(plain[0], moved[0], 0.0,
                                                     IREF_STEP, IREF_STEP / 2)
                else:
                    self.k[c, kind] = fm.sensitivity(plain[0], moved[0], plain[1][kind],
                                                     moved[1][kind], STEP / 4)

    def terms(self, c, sources, key):
        """FM term of each source at one offset (dBc/Hz)."""
        return [fm.fm_dbc(self.k[c, s], self.slow[c][0][s][key], OFFSETS[key])
                for s in sources]

    def noise(self, c, source):
        return self.slow[c][0][source]["1mhz"]


def leeson_cases(sources):
    """Both tuning ends of every band, and the vtune where the FM terms of
    the gates and the tail at 1 MHz are largest in it."""
    cases = []
    for band in drive.BANDS:
        worst = max(drive.TUNE_POINTS,
                    key=lambda v: fm.power_sum(*sources.terms((band, v), EVERY_POINT,
                                                              "1mhz")))
        cases += [(band, v) for v in sorted({*drive.ENDS, worst})]
    return cases


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    spent = {}
    sources = VOLTAGES + ("iref",)
    try:
        # 1, 2. the slow sources; gates and tail at every point
        slow = SlowSources(folder, header, netlist, spent)
        grid = [(band, v) for band in drive.BANDS for v in drive.TUNE_POINTS]
        slow.measure(grid, EVERY_POINT)
        cases = leeson_cases(slow)
        slow.measure(cases, AT_LEESON)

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

        # Leeson's part, then the power sum with every FM term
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
            terms = {k: slow.terms(c, sources, k) for k in OFFSETS}
            total = {k: fm.power_sum(leeson[k], *terms[k]) for k in OFFSETS}
            results[c] = (total, leeson, terms, noise_f, fc)

        worst_case, _ = model.worst({c: r[0]["1mhz"] for c, r in results.items()},
                                    key=lambda x: x)
        total, leeson, terms, noise_f, fc = results[worst_case]
        point = points[worst_case]
        vdd_power = -power * float(os.environ["SIGNOFF_VDD"])
        for k in OFFSETS:
            emit(f"pn_{k}_dbc", total[k])
            emit(f"pn_leeson_{k}_dbc", leeson[k])
            for source, term in zip(sources, terms[k]):
                emit(f"pn_fm_{source}_{k}_dbc", term)
        emit("pn_band", worst_case[0])
        emit("pn_vtune_v", worst_case[1])
        emit("pn_f0_ghz", point.f / 1e9)
        emit("pn_noise_factor", noise_f)
        emit("pn_q", point.q)
        emit("pn_q_tank", point.q_tank)
        emit("pn_ps_dbm", 10 * math.log10(point.power / 1e-3))
        emit("pn_amplitude_v", point.amplitude)
        emit("pn_flicker_corner_khz", fc / 1e3)
        for source in VOLTAGES:
            emit(f"pn_k_{source}_ghz_per_v", slow.k[worst_case, source] / 1e9)
            emit(f"pn_s_{source}_nv", math.sqrt(slow.noise(worst_case, source)) * 1e9)
        emit("pn_k_iref_mhz_per_ua", slow.k[worst_case, "iref"] / 1e12)
        emit("pn_s_iref_pa", math.sqrt(slow.noise(worst_case, "iref")) * 1e12)
        emit("pn_power_mw", vdd_power * 1e3)
        emit("pn_fom_db", noise.fom(total["1mhz"], point.f, 1e6, vdd_power))

        # the FM of the gates and the tail, worst over every band and point
        fm_worst, fm_value = model.worst(
            {c: fm.power_sum(*slow.terms(c, EVERY_POINT, "1mhz")) for c in grid},
            key=lambda x: x)
        emit("pn_fm_1mhz_max_dbc", fm_value)
        emit("pn_fm_max_band", fm_worst[0])
        emit("pn_fm_max_vtune_v", fm_worst[1])

        # the loaded Q's slope also holds the susceptance of the pair, its
        # feed and the followers, which store energy of their own, and its
        # G the followers' and the mixer's loss; q_tank is Ytank's alone
        for c, (total_c, leeson_c, _, noise_c, _) in sorted(results.items()):
            name = drive.case(*c)
            emit(f"pn_1mhz_{name}_dbc", total_c["1mhz"])
            emit(f"leeson_1mhz_{name}_dbc", leeson_c["1mhz"])
            emit(f"noise_factor_{name}", noise_c)
            emit(f"q_{name}", points[c].q)
            emit(f"q_tank_{name}", points[c].q_tank)
            for source in AT_LEESON:
                emit(f"k_{source}_{name}_ghz_per_v", slow.k[c, source] / 1e9)
        for c in grid:
            emit(f"k_gate_{label(*c)}_ghz_per_v", slow.k[c, "gate"] / 1e9)
            emit(f"k_iref_{label(*c)}_mhz_per_ua", slow.k[c, "iref"] / 1e12)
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
