Negative-conductance ratio under 2 at slow_hot
==============================================

**Failed.** The first pair (npn13G2 Nx = 4, 1.5 mA a side, 46 fF coupling) gave
a ratio of 1.58 in band 3 at vtune 0 at slow_hot (ymargin, schematic), and 1.94
even at tt.

**Cause.** The bank's loss in the lowest band (three switches on) adds about
1.5 mS to the coil's 2.6 mS, and Re(y21) falls by a quarter from tt to
slow_hot.

**Fix.** A stronger coupling and more current: Nx = 4 at 1.65 mA a side with
k about 0.8 (150 fF). The worst ratio is now 2.09 at slow_hot, band 3,
vtune 0 (ymargin, sign-off run).
