Tail saturated at slow_hot
==========================

**Failed.** With the tail at Nx 10 over 12.5 ohm, its Vce at slow_hot was
0.27 V at 8.45 mA (DC operating point of the pair and tail, schematic), and
after the enable the tail rose to 9.9 mA while vbb settled (transient of the
pair and tail, schematic): it followed the pair's emitters, not the mirror.

**Cause.** vbb is 0.95 vdd at the lowest vdd, and the pair's Vbe at 4 mA a
side leaves the tail's collector near 0.39 V, so every millivolt on the
degeneration comes out of the tail's Vce.

**Fix.** The degeneration stays 10 ohm (xrt), leaving 0.30 V of Vce at
slow_hot. Tracking at fast_cold is held within 1.5 times iref's change by
the larger tail (Nx 10) instead.
