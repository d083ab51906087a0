# ---------------------------------------------------------------------------
# bench/stress_post.py  peak Vce and oxide voltage, with device and time
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from junex.errors import MeasureError
from junex.flatten import devices
from junex.raw import read_raw, select
from junex.report import emit, fail
from junex.stress import peak_vce, peak_vox

NPN = "npn13g2"
NMOS = "sg13_lv_nmos"


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    try:
        text = (run / "run.sp").read_text() + (run / "cells.spice").read_text()
        plot = select(read_raw(run / "stress.raw"), "tran")
        t = plot["time"]

        def volts(net):
            return t * 0 if net == "0" else plot[net]

        npn = {path: (volts(nets[0]), volts(nets[2]))
               for path, _, nets in devices(text, "xdut", [NPN])}
        mos = {path: tuple(volts(net) for net in (nets[1], nets[0], nets[2], nets[3]))
               for path, _, nets in devices(text, "xdut", [NMOS])}
        vce, vce_device, vce_time = peak_vce(t, npn)
        vox, vox_device, vox_time = peak_vox(t, mos)

        emit("vce_peak_v", vce)
        emit("vce_peak_ns", vce_time * 1e9)
        emit("vox_peak_v", vox)
        emit("vox_peak_ns", vox_time * 1e9)
        emit("iref_pin_max_v", plot["iref"].max())
        print(f"vce_peak_device: {vce_device}", file=sys.stderr)
        print(f"vox_peak_device: {vox_device}", file=sys.stderr)
        print(f"npn devices: {len(npn)}, sg13_lv devices: {len(mos)}",
              file=sys.stderr)
    except (MeasureError, OSError) as error:
        fail(f"stress: {error}")


if __name__ == "__main__":
    main()
