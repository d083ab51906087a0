Attempt 3: wider tuning with the base rsil at 17.5 ohm
======================================================

**Tried** (on attempt 2, coil shortened to bring the range back over
52 to 56 GHz). Larger bank units (cap side 5.6 um), or a larger varactor
(W 20 um with 11 um coupling caps).

**Result** (ymargin and tuning, slow_hot and fast_cold, extracted). Units
of 5.6 um: span 1.216, ratio 1.89 at slow_hot. Varactor W 20 um: span
1.20, ratio 2.13. Either range, centred by a coil 16 to 20 % shorter, took
the ratio at slow_hot under 2.

**Why it is not enough.** At slow_hot, band 3, vtune 0 (the least ratio)
the bank's switches carry most of the tank current; more switched
capacitance, and a higher frequency for the same band, each raise the
loss faster than the pair's negative conductance grows.
