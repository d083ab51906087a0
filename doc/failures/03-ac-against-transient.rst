Small-signal resonance 5 % below the oscillation
================================================

**Failed.** Ls chosen from the ymargin resonance put the transient frequencies
about 6 % high (tuning, tt: 52.0 to 62.1 GHz at Ls = 43.5 pH).

**Cause.** At 0.6 to 0.7 V a side the pair's base-emitter junctions are cut
off for part of each cycle, so its large-signal capacitance is well under its
small-signal one; the varactor's effective capacitance also moves with the
swing.

**Fix.** Ls is set from the tuning transients (46.3 pH). The small-signal
resonance is kept for the negative-conductance ratio only, where the
specification places it.
