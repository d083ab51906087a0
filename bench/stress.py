# ---------------------------------------------------------------------------
# bench/stress.py  peak Vce and oxide voltage through every mode
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from junex.deck import compose, output, run
from junex.errors import MeasureError
from junex.flatten import devices
from junex.oscillation import BIASED
from junex.raw import read_raw, select
from junex.report import emit, fail
from junex.stress import peak_vce, peak_vox

NPN = "npn13g2"
NMOS = "sg13_lv_nmos"
BANDS = {0: (0, 0), 1: (1, 0), 2: (0, 1), 3: (1, 1)}
ENDS = ("0", "1.2")
TOP = ("outp", "outn", "iref", "en")


def control(saves, runs):
    """ngspice control lines: one transient a (name, params, length)."""
    lines = ["set num_threads=1"]
    for name, params, stop in runs:
        lines += [f"alterparam {key} = {value}" for key, value in params.items()]
        lines += ["reset", "save " + " ".join(saves),
                  f"tran 0.4p {stop} 0 0.4p",
                  f"write {name}.raw all", "destroy all"]
    return "\n".join(lines)


def leaf(net):
    """Last name of a net, schematic (x.y.enb) or extracted (x.y_enb)."""
    return net.split(".")[-1].split("_")[-1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    body = ROOT / "bench" / "stress.sp"
    try:

        # devices and the nets that the measure reads
        probe = compose("stress", body, header, netlist, "")
        npn_nets = devices(probe, "xdut", [NPN])
        mos_nets = devices(probe, "xdut", [NMOS])
        nets = {net for _, _, ns in npn_nets + mos_nets for net in ns} | set(TOP)
        saves = [f"v({net})" for net in sorted(nets - {"0"})]
        # the clamp switch: gate enb, dmp on either side (an extraction
        # may name its drain and source the other way round)
        dump = [path for path, _, ns in mos_nets
                if leaf(ns[1]) == "enb" and "dmp" in (leaf(ns[0]), leaf(ns[2]))]
        if len(dump) != 1:
            raise MeasureError(f"{len(dump)} iref dump devices (gate enb, "
                               f"dmp on drain or source) found, one expected")

        # one deck a band, and the band change with the enable toggle
        decks, deck_of = {}, {"change": "stress_change"}
        for band, (bit0, bit1) in BANDS.items():
            runs = [(f"stress_b{band}_v{end}",
                     {"bit0": bit0, "bit1": bit1, "vtn": end, "change": 0}, "4.5n")
                    for end in ENDS]
            deck_of.update({f"b{band}_v{end}": f"stress_b{band}" for end in ENDS})
            decks[f"stress_b{band}"] = compose(f"stress: band {band}", body,
                                               header, netlist, control(saves, runs))
        runs = [("stress_change", {"bit0": 0, "bit1": 0, "vtn": 0.6, "change": 1}, "6.0n")]
        decks["stress_change"] = compose("stress: band change, enable toggle", body,
                                         header, netlist, control(saves, runs))
        run(decks, folder)

        # peaks over every run
        cases = [f"b{band}_v{end}" for band in BANDS for end in ENDS] + ["change"]
        peaks = {"vce": [], "vox": [], "iref": [], "dump": []}
        for case in cases:
            plot = select(read_raw(output(folder, deck_of[case],
                                          f"stress_{case}.raw")), "tran")
            t = plot["time"]
            start = min(plot["v(outp)"][0], plot["v(outn)"][0])
            if start < BIASED:
                raise MeasureError(f"run {case}: outputs start at {start:.3g} V, "
                                   f"not at their bias: the operating point "
                                   f"did not converge")

            def volts(net):
                return t * 0 if net == "0" else plot[f"v({net})"]

            npn = {path: (volts(ns[0]), volts(ns[2])) for path, _, ns in npn_nets}
            mos = {path: tuple(volts(net) for net in (ns[1], ns[0], ns[2], ns[3]))
                   for path, _, ns in mos_nets}
            peaks["vce"].append(peak_vce(t, npn) + (case,))
            peaks["vox"].append(peak_vox(t, mos) + (case,))
            peaks["iref"].append(plot["v(iref)"].max())
            gate, drain, source, _ = mos[dump[0]]
            peaks["dump"].append((gate - np.minimum(drain, source)).max())

        vce, vce_device, vce_time, vce_case = max(peaks["vce"])
        vox, vox_device, vox_time, vox_case = max(peaks["vox"])
        emit("vce_peak_v", vce)
        emit("vce_peak_ns", vce_time * 1e9)
        emit("vox_peak_v", vox)
        emit("vox_peak_ns", vox_time * 1e9)
        emit("iref_pin_max_v", max(peaks["iref"]))
        emit("dump_vgs_max_v", max(peaks["dump"]))
        print(f"vce peak: {vce_device} in run {vce_case}", file=sys.stderr)
        print(f"vox peak: {vox_device} in run {vox_case}", file=sys.stderr)
        print(f"{len(npn_nets)} npn13G2, {len(mos_nets)} sg13_lv_nmos, "
              f"{len(cases)} runs in {len(decks)} decks", file=sys.stderr)
    except (MeasureError, OSError, KeyError) as error:
        fail(f"stress: {error}")


if __name__ == "__main__":
    main()
