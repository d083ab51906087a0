Attempt 2: collector damping
============================

**Tried.** An rsil of 1.8 ohm between each collector (with its coupling
cap) and the feed, 3.9 ohm a side with the stacks' cuts, and the base
rsil kept at 17.5 ohm; coil 32.04 pH, then 28.2 pH.

**Result** (extracted, counted wiring: tank 10.8 pH and 0.60 ohm, feed
14.35 pH and 2.07 ohm).

- Coil 32.04 pH: ratio 2.31 at slow_hot (ymargin); the second mode at
  fast_cold damped (+53.5 mS at 107.7 GHz). Tuning: slow_hot 43.79 to
  51.18 GHz, fast_cold 49.32 to 57.81 GHz.
- Coil 28.2 pH: ratio 2.06 at slow_hot; fast_cold reaches down to
  51.72 GHz, slow_hot up to 53.59 GHz.

**Why it is not enough.** One corner's range (span 1.17) is narrower than
coverage needs. The same band and tuning end sits 1.11 to 1.13 times
higher at fast_cold than at slow_hot, so reaching 56 GHz at slow_hot and
52 GHz at fast_cold needs a span of 56/52 x 1.11 to 1.13, that is 1.20 to
1.22. The damping resistor also lowers the frequency, since the pair's
negative conductance times its series R raises the active half's
capacitance (5 to 9 %).
