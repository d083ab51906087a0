Enable slowed by the power-down clamp
=====================================

**Failed.** With the clamp npn xqd's emitter left to float up when its
switch opened, the tail reached half its settled value 205 to 254 ps after
the enable at tt, slow_cold and slow_hot (tail, schematic), over the 200 ps
allowed. Lifting the emitter node straight from en cut that to 94 ps at
slow_hot but drove the fast_cold tail to 1.30 times its settled value.

**Cause.** After the switch opened, xqd kept conducting until its emitter
node had charged 0.4 V, and that charge came from the mirror node, which
iref alone feeds. Lifted to the whole of en, the node then pushed a vddd
sized charge back through xqd's junction, most at fast_cold where the
mirror node needs least.

**Fix.** xrp and xrq lift the node to 0.75 en. The tail reaches half its
value 71 to 142 ps and 90 % 97 to 359 ps after the enable, with a peak of
1.09 to 1.15 times settled (tail, schematic, at the four corners).
