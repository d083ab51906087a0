Pair above the bank, tank buses beside it
=========================================

**Failed.** The first step of the new floor plan put the pair above the
bank rows, so that its collectors meet the coil's edge through 15 um of
strap (6.5 pH a side). The bank's tp/tn buses then ran 28 um further up
beside the pair, about 11 pH more a side at 0.4 pH/um. With the tank
estimate at 19 pH the worst ratio read 1.34 at slow_hot (ymargin, band 3,
vtune 0, extracted), with the small-signal resonance from 42.2 to 48.3 GHz,
and the tank half 141 fF in the top band and 264 fF in the bottom band a
side at tt (captable), against 112 and 190 fF on the old floor plan.

**Cause.** A series inductance in front of a half scales its conductance by
n^2 and its capacitance by about n, with n = 1/(1 - w^2 L C). The tank half
holds 110 to 200 fF a side, so 19 pH nearly doubles the bank's loss in the
bottom band, where the ratio is least. The pair's own feed is worth keeping
short for another reason: a long feed lifts the small-signal resonance at
fast_cold (the core's large negative conductance through the feed reads as
less capacitance), which narrows the coverage across the corners.

**Fix.** The tank's caps stand in a column each side of the pair at the
coil's edge, with the buses outside them (10 pH a side including the lines
below, ip/wires_drawn.sp), and only the line from each cap's bottom plate to
its switch or varactor runs down past the pair. That line carries one
unit's current, so its 16 pH counts at the tank plane in the square of the
unit's share.
