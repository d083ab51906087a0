Swing too large for the pair and the varactor at fast_cold
==========================================================

**Failed.** With a 4.4 mA tail the tank swung 0.72 V a side in band 0 at
fast_cold. The pair's Vce reached 1.56 V and the varactor's gate-to-channel
voltage 1.26 V at vtune 1.2 V, 1.43 V while vtune moved (stress).

**Cause.** The tank loss in band 0 is half that of band 3, and gm at
fast_cold is twice that at slow_hot, so a current sized for slow_hot band 3
overdrives the top band at fast_cold.

**Fix.** A 3.3 mA tail into a pair with stronger coupling (k about 0.8),
which keeps the ratio above 2 at slow_hot and lifts the emitters at the
collector's peak; the stress bench holds vtune static in each run, as a
tuning loop moves it far slower than the varactor's 3 ns bias time constant.
