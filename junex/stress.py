# ---------------------------------------------------------------------------
# junex/stress.py  device voltage stress peaks
# ---------------------------------------------------------------------------
"""Peak collector-emitter and oxide voltages over a transient record."""

import numpy as np

from junex.errors import MeasureError


def peak_vce(t, devices):
    """(value, device, time) of the largest Vc - Ve; devices: name -> (vc, ve)."""
    return _peak(t, devices, 2, lambda vc, ve: vc - ve)


def peak_vox(t, devices):
    """(value, device, time) of the largest oxide voltage.

    devices: name -> (vg, vd, vs, vb); oxide voltage is the largest of
    |vg - vd|, |vg - vs| and |vg - vb|.
    """
    def oxide(vg, vd, vs, vb):
        return np.maximum.reduce([np.abs(vg - vd), np.abs(vg - vs), np.abs(vg - vb)])
    return _peak(t, devices, 4, oxide)


def _peak(t, devices, terminals, stress):
    t = np.asarray(t, float)
    if not devices:
        raise MeasureError("no devices")
    if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)):
        raise MeasureError("time must be a finite 1-D array")

    # sorted names, so ties do not depend on order
    best = None
    for name in sorted(devices):
        voltages = [np.asarray(x, float) for x in devices[name]]
        if len(voltages) != terminals or any(x.shape != t.shape for x in voltages):
            raise MeasureError(f"{name}: need {terminals} arrays shaped like t")
        if not all(np.all(np.isfinite(x)) for x in voltages):
            raise MeasureError(f"{name}: NaN or inf in the voltages")
        value = stress(*voltages)
        i = int(np.argmax(value))
        if best is None or value[i] > best[0]:
            best = (float(value[i]), name, float(t[i]))
    return best
