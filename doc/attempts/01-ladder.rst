Attempt 1: the ladder floor plan
================================

**Aim.** Ratio >= 2.2 at slow_hot and coverage 52 to 56 GHz at every
corner with the tank wiring counted from the drawn lines (junex/wiring.py),
which gave 29.05 pH a side on the first drawn core (design failure note on
the count).

**Tried.** Each bank unit's two cap_cmim stand over their own switch and
the varactors under their coupling caps, so the lines from caps to
switches became via stacks; the rungs hang off TopMetal1/TopMetal2 rails.
The pair's collectors meet the feed through TopVia2 with no series
resistor.

**Result** (ymargin, fast_cold, extracted). The tank wiring fell to about
10.6 pH and 0.6 ohm a side, but the pair's series resonance with its feed
(11.2 pH, 0.6 ohm) grew at fast_cold: Re Ytotal -20 mS near 126 GHz. Base
rsil of 22.5 to 40 ohm, a smaller fast_cold tail or more tank resistance
either did not damp it or cost the ratio at slow_hot more than the margin.

**Why it is not enough.** The wiring is short, but the second mode needs a
damping element in the active branch, which attempt 2 adds.
