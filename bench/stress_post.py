# ---------------------------------------------------------------------------
# bench/stress_post.py  peak Vce and oxide voltage, with device and time
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from junex.errors import MeasureError
from junex.flatten import devices
from junex.oscillation import BIASED
from junex.raw import read_raw, select
from junex.report import emit, fail
from junex.stress import peak_vce, peak_vox

NPN = "npn13g2"
NMOS = "sg13_lv_nmos"
DUMP = "xdut.xcore.xtail.xmd"
CASES = [f"b{band}_v{end}" for band in (0, 1, 2, 3) for end in ("0", "1.2")] \
    + ["change"]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    try:
        text = (run / "run.sp").read_text() + (run / "cells.spice").read_text()
        npn_nets = devices(text, "xdut", [NPN])
        mos_nets = devices(text, "xdut", [NMOS])

        peaks = {"vce": [], "vox": [], "iref": [], "dump": []}
        for case in CASES:
            plot = select(read_raw(run / f"stress_{case}.raw"), "tran")
            t = plot["time"]
            start = min(plot["v(outp)"][0], plot["v(outn)"][0])
            if start < BIASED:
                raise MeasureError(f"run {case}: outputs start at {start:.3g} V, "
                                   f"not at their bias: the operating point "
                                   f"did not converge")

            def volts(net):
                return t * 0 if net == "0" else plot[f"v({net})"]

            npn = {path: (volts(nets[0]), volts(nets[2]))
                   for path, _, nets in npn_nets}
            mos = {path: tuple(volts(net) for net in
                               (nets[1], nets[0], nets[2], nets[3]))
                   for path, _, nets in mos_nets}
            peaks["vce"].append(peak_vce(t, npn) + (case,))
            peaks["vox"].append(peak_vox(t, mos) + (case,))
            peaks["iref"].append(plot["v(iref)"].max())
            gate, _, source, _ = mos[DUMP]
            peaks["dump"].append((gate - source).max())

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
              f"{len(CASES)} runs", file=sys.stderr)
    except (MeasureError, OSError) as error:
        fail(f"stress: {error}")


if __name__ == "__main__":
    main()
