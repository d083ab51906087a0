Bank steps shrank on the extracted core
=======================================

**Failed.** On the extracted core the small-signal span of the bands at tt
fell from 1.26 to 1.12 (ymargin, tt, highest over lowest resonance), with the
bank's 88 um switches.

**Cause.** The drain and source fingers of each switch carry Metal1 and
Metal2 side by side: Magic finds 30 fF between the drain and source nets of
one unit, about 0.34 fF per um of switch width, which the device model does
not hold. In the off state it doubles the capacitance behind each unit's
capacitors, so a unit steps less and adds more to the top band.

**Fix.** The switches were halved (23 fingers, 45 um): the span came back to
1.17 at a ratio of 2.66 at slow_hot (ymargin, extracted, before the later
changes). Ron rose to about 28 ohm; the ratio still holds at every corner.
Less metal on the fingers is left for the next layout pass.
