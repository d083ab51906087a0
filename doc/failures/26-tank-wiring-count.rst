Tank wiring counted from the drawn lines
=======================================

**Failed.** With the R and L of the core's tank wiring counted from the
drawn lines (junex/wiring.py) in place of the estimate, the tank wiring
comes to 29.05 pH and 1.454 ohm a side where the runs took 10 pH and
0.4 ohm, and the collector feed to 7.32 pH and 0.983 ohm against 6 pH and
0.37 ohm. The worst ratio fell to 1.30 at slow_hot (ymargin, band 3,
vtune 0, extracted) and to 1.24 on the core bench, and the small-signal
resonance to 40.4 to 48.0 GHz (ymargin, slow_hot).

**Cause.** The four lines from the caps down to their switches and
varactors run side by side 1.9 um apart, so their currents add as in one
conductor. The estimate weighted each line by the square of its own share
and left out the mutual inductance between branches, which is 12.9 of the
29.05 pH a side. The loop that the lines make with the pads and switches is
about 40 um wide, well above the 0.4 to 0.5 pH/um of a close pair. In
resistance, each varactor gate bar is fed through one via1 cut (0.45 ohm a
side at the varactor's share), the varactors' channel current crosses the
0.2 um Metal3 vtune strap and the single cuts of the strips (0.37 ohm), and
the collector stacks have 60 cuts a level and 8 TopVia1 cuts (0.88 ohm of
the feed's 0.98).

**Fix.** The ladder floor plan: each unit's caps stand over its own
switch and the varactors under their coupling caps, hung off TopMetal1 and
TopMetal2 rails (doc/attempts, attempt 1); three cuts a level on every
varactor strip, taller gate stacks and a wider vtune strap. The count of
the built core is 10.29 pH and 0.564 ohm a side for the tank wiring, and
14.41 pH and 2.07 ohm for the collector feed with its damping stacks
(build/layout/wires_drawn.sp, written by make gds).
