Tail peak at fast_cold on the drawn core
========================================

**Failed.** After the enable the tail peaks at 1.227 times its settled
value at fast_cold, where at most 1.2 is allowed (tail, extracted). The
schematic gives 1.197 there.

**Cause.** At the enable xqd's emitter (dmp) rises to about 0.75 en, and
1.72 fF couple it to the mirror node (iref): 1.2 fF is the metal of the
kit's npn13G2 cell between xqd's emitter and its base and collector strips
(Magic extraction of the cell alone), 0.2 fF is xmc and the rest the routes.
On the schematic 2 fF from dmp to iref raised the fast_cold peak from 1.197
to 1.276. With that one capacitor taken out of the extracted netlist the
peak is 1.179 (tail, fast_cold).

**Fix.** xcg from 75 to 124 fF (9 um a side): g follows the mirror node
harder at the enable, and the peak at fast_cold is 1.137 (tail, extracted;
1.055, 1.059 and 0.999 at tt, slow_cold and slow_hot). The time to 90 % at
slow_hot grew from 406 to 476 ps after the enable.
