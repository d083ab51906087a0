Tail late at fast_cold with a larger steal
==========================================

**Failed.** With the corner steal enlarged to hold fast_cold's tail, the
tail reached 90 % 1.39 to 1.60 ns after the enable at fast_cold, after the
kick at 1.45 ns, and the tuning bench gave no figure (extracted).

**Cause.** The steal takes its share of iref from the enable on, so the
mirror node charges from its clamp level on what is left, about a third of
iref at fast_cold.

**Fix.** xmgs holds the steal's gate at vss in power-down. At the enable the
whole of iref charges the mirror node, and the steal comes on as its
divider charges the gate (about 0.3 ns). Start-up at fast_cold fell from
1.69 to 0.90 ns (tuning, extracted); the kick moved to 1.8 ns, after the
tail at every corner.
