Coverage at the counted wiring (open)
=====================================

**Failed.** The highest frequency at slow_hot stays under 56 GHz while the
lowest at fast_cold is held under 51.7 GHz and the ratio at slow_hot over
2.2 (tuning and ymargin, extracted, counted wiring); signoff/pending,
cover_high.

**Cause.** The same band and tuning end sits 1.11 to 1.13 times higher at
fast_cold than at slow_hot: cap_cmim moves 10 % each way, and the switch,
varactor and npn capacitances move with the corner's process and
temperature. Coverage then needs one corner's range to span 56/52 times
that, 1.20 to 1.22, where the bank and varactor give 1.17 to 1.18 at the
ratio's margin. A wider range costs the ratio at slow_hot band 3, where the
bank's switches carry most of the tank current (doc/attempts, attempts 2
to 4).

**Fix (not made).** Needs a tank of higher Q at band 3 (switches with less
Ron for their off capacitance, or a coil of higher Q) or less spread over
the corners; neither is within the blocks as planned.
