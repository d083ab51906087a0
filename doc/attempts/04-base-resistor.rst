Attempt 4: smaller base rsil, the ratio spent on the range
==========================================================

**Tried.** With the collector damping holding the second mode, the base
rsil (xrc) was halved to about 9 ohm; the ratio at slow_hot rose from 2.06
to 2.63 (ymargin, coil 28.2 pH, units 5.0 um). That ratio was then spent on
larger units and a shorter coil. rb (xrb) went from 4 k to 2 k and the vbb
divider to half its impedance, so that the pair's self-heating no longer
moves its bases within the record (design failure note on the creep).

**Result** (ymargin and tuning, extracted, counted wiring):

============  ======  ==========  =============  =============  ==========================
units (um)    coil    ratio (sh)  f_high (sh)    f_low (fc)     second mode (fc, tail +15 %)
============  ======  ==========  =============  =============  ==========================
5.0           28.2    2.63        54.35 GHz      51.92 GHz      +9.1 mS
5.6           24.5    2.04        55.98 GHz      51.68 GHz      +2.5 mS at nominal tail
5.4           25.9    2.25        55.26 GHz      51.63 GHz      -1.2 mS (grows)
5.3, xrf 0.7  27.1    2.36        54.38 GHz      51.38 GHz      +12.8 mS
============  ======  ==========  =============  =============  ==========================

The last row is the design as built, with the varactor gate at 0.5 vdd
(the last sign-off run of signoff/junex.toml; the second mode from ymargin
at fast_cold with iref 111.5 uA, ``make crossings``); the core bench gives
2.33 at slow_hot.

**Why it is not enough.** Every step of unit size that widens the range by
1 % costs about 4 % of the ratio at slow_hot once the coil is shortened to
hold the low end at fast_cold under 51.7 GHz. 56 GHz at slow_hot comes
only near a ratio of 2.0, which leaves nothing for iref 10 % low, mismatch
or the second mode at fast_cold. The design keeps the ratio's margin
(>= 2.2 at slow_hot) and leaves the high end at slow_hot short.
