A growing second mode with no crossing
======================================

**Failed.** The first guard for a second mode failed a run where a further
rising crossing of Im(Ytotal) had a negative Re. On the old floor plan (the
28 pH feed over the bank) ymargin and core at fast_cold passed it, while a
rational fit of the swept admittances found a mode at 101 to 116 GHz growing
at +17 to +35 per ns in every case.

**Cause.** The pair and its feed, shorted at the plane, oscillate on their
own, so Ycore has a pole in the right half plane near the mode. The pole
bends Im(Ytotal) away from zero and leaves no crossing to judge; for the
same reason the winding of Ytotal itself counts zeros less poles.

**Fix.** junex/ymargin.py also counts the growing modes: Ytotal, less the
followers' positive conductance, divided by vpair (the collectors' voltage
per volt at the plane, from the core run) has the zeros of Ytotal and no
pole in the right half plane, so the number of its clockwise turns through
the negative real axis, from its unwrapped phase over 10 to 300 GHz, is the
number of growing modes, and it must be one. On the new floor plan both
guards pass at every corner (ymargin and core).
