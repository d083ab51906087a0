Varactor gate bias noisy at 1 MHz from the divider's flicker noise
==================================================================

**Failed.** With the gate resistors at 1.05 kohm and the vg divider at
2 x 450 ohm drawn 2 um wide (w=2u l=3.2u), the mean of the two gate
voltages carried 4.06 nV/rtHz at 1 MHz against the 3.5 nV/rtHz that the
phase noise allows (.noise at the operating point, tt, extracted core). The
thermal noise of those resistors alone is 3.53 nV/rtHz, and the spectrum
rose to 7.3 nV/rtHz at 100 kHz.

**Cause.** The kit's rppd model carries flicker noise that grows with the
current and falls with the area. At 1.7 mA the divider's flicker noise
(about 2.0 nV/rtHz at 1 MHz) was as large as its thermal noise. At 34 uA in
the former 22 kohm divider it had been negligible, so the resistance alone
had set the noise.

**Fix.** The divider is 2 x 300 ohm drawn 11 um wide (w=11u l=12.4u), one
segment each, stacked in the left band. Its flicker noise at 2.5 mA is
about 0.5 nV/rtHz at 1 MHz, and the mean gate carries 3.32 nV/rtHz (tt,
extracted). The gate resistors are 1.0 kohm, no lower, for the ratio at
slow_hot.
