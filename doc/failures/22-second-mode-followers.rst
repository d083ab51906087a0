A second mode near 140 GHz driven by the followers
==================================================

**Failed.** With the larger tail and switches, ymargin at fast_cold found a
further rising crossing of Im(Ytotal) at 142 to 145 GHz with Re(Ytotal) of
-0.1 to -0.6 mS (core -8 to -9 mS, tank 11 to 12 mS, followers -3.2 mS),
so the second-mode guard failed the run (extracted).

**Cause.** The pair and its 6 pH feed resonate there with the tank's
capacitance as a near short. The emitter followers, driving the capacitive
mixer load, show a negative input conductance at that frequency, and it
tips the mode over.

**Fix.** A 20 ohm rsil in each follower's base (ip/junex_buf.sp) leaves the
crossing 2.0 mS damped at fast_cold and costs nothing of the ratio at
slow_hot (2.06 before and after, at Ls 33 pH). That margin then bought back
some of the pair's gain: the core bench, which has no followers, read 1.97
at slow_hot with the pair's rsil at 20 ohm, so the rsil is 17.5 ohm, with
0.67 mS left at the crossing (ymargin, fast_cold) and 2.02 on the core
bench at slow_hot. A longer feed (8 to 12 pH, estimated) makes the mode grow
outright, so the feed stays at 6 pH; 25 ohm in the followers' bases adds
nothing, their conductance being positive there already.
