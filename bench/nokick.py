# ---------------------------------------------------------------------------
# bench/nokick.py  start-up with and without the kick at enable
# ---------------------------------------------------------------------------
"""Record bench: the tuning decks of the slowest and fastest start-up cases
(band 3 at vtune 0, band 0 at 1.2 V), each with the kick at enable and with
kicki = 0. The kick leaves about 0.25 mV; without it the tank grows only
from what the enable's edge leaves. For each run it prints the time from
the enable's 50 % point until the tank's envelope first reaches LEVEL
(rise_<case>_<kick|nokick>_ns, or the record's length and started = 0 where
it never does), and the lead the kick gives."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from junex.deck import compose, output, run
from junex.errors import MeasureError
from junex.raw import read_raw, select
from junex.report import emit, fail
from junex.wave import crossing_time, rise_time
from tuning import control

CASES = {"b3_lo": (1, 1, "0"), "b0_hi": (0, 0, "1.2")}
KICK = {"kick": None, "nokick": "0"}
LEVEL = 0.01      # V differential at the coil nodes, far above either seed
JOBS = 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    body = ROOT / "bench" / "tuning.sp"
    try:
        decks = {}
        for case, (bit0, bit1, end) in CASES.items():
            for kind, current in KICK.items():
                name = f"nokick_{case}_{kind}"
                lines = control(name, bit0, bit1, end).split("\n")
                if current is not None:
                    lines.insert(1, f"alterparam kicki = {current}")
                decks[name] = compose(f"nokick: band {case}, {kind}", body,
                                      header, netlist, "\n".join(lines))
        run(decks, folder, jobs=JOBS)

        for case in CASES:
            rises = {}
            for kind in KICK:
                plot = select(read_raw(output(folder, f"nokick_{case}_{kind}")), "tran")
                t, en = plot["time"], plot["v(en)"]
                t_enable = crossing_time(t, en, 0.5 * en[-1])
                rise = rise_time(t, plot["vtank"], LEVEL, t_enable)
                started = rise is not None
                if kind == "kick" and not started:
                    raise MeasureError(f"{case}: with the kick the tank never "
                                       f"reaches {LEVEL * 1e3:g} mV")
                rises[kind] = rise if started else t[-1] - t_enable
                emit(f"rise_{case}_{kind}_ns", rises[kind] * 1e9)
                emit(f"started_{case}_{kind}", int(started))
            emit(f"lead_{case}_ns", (rises["nokick"] - rises["kick"]) * 1e9)
    except (MeasureError, OSError, KeyError) as error:
        fail(f"nokick: {error}")


if __name__ == "__main__":
    main()
