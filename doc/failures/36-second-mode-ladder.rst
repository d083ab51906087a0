Second mode on the ladder floor plan
====================================

**Failed.** With the unit rungs over the pair and the varactor rung under
it, and the collectors meeting the feed through TopVia2 alone, Re Ytotal
fell to -20 mS near 126 GHz at fast_cold (ymargin, band 3, vtune 0,
extracted): a second mode that grows beside the wanted one.

**Cause.** The pair's capacitance and the collector feed (11.2 pH, 0.6 ohm
a side as drawn) form a series resonance in the active half; above its own
resonance the tank looks inductive, and the pair's gain, largest at
fast_cold, outruns the little resistance in that loop. The base rsil of
17.5 ohm, which had damped the mode on the first floor plan, sits on the
other side of the coupling cap and damps it weakly.

**Fix.** An rsil in each collector, between the collector with its
coupling cap and the feed (xrf1, xrf2, w 4.4 um, l 0.7 um), drawn in the
stacks between the pair and its feed. It damps the mode directly; the base
rsil could then be halved (about 9 ohm), which raised the ratio at
slow_hot by a quarter. Cost: the damping resistor times the pair's
negative conductance adds to the active half's capacitance, which lowers
the band by 5 to 9 % before the coil is shortened.
