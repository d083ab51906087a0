Tail schedule from two switched branches
========================================

**Failed.** The first band schedule put 12.1 ohm (xrt) at the tail's
emitter and two switched branches beside it, 169 ohm on b0 and 85 ohm on
b1, so that band 3 kept 10 ohm. The tail ran at 0.91, 0.94 and 0.97 of
band 3's current in bands 0, 1 and 2 at tt, where about 0.7 was wanted
(DC operating point, extracted core). With xrt raised to 21 ohm and the
two branches set for bands 1 and 2 (0.77 and 0.86 of the unscheduled
tail), band 3 came to 0.945 of it.

**Cause.** As the tail's current falls its Vbe falls by Vt ln of the
ratio, which takes back much of the extra drop on the degeneration, and
the base current it no longer draws lifts the mirror node. The current is
concave in the degeneration's conductance, and with binary branches band
3's step is the sum of band 1's and band 2's.

**Fix.** xrt is 21 ohm, alone in band 0. A third branch, xrtc, runs
through xmsc (gate b1) in series with xmsa (gate b0), so it conducts in
band 3 alone and sets band 3 on its own. Bands 0, 1 and 2 run at 0.65,
0.76 and 0.85 of band 3's current at tt, and band 3 stays within -0.5 and
+0.8 % of the unscheduled tail at every corner (DC operating point,
extracted core).
