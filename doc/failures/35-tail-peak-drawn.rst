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

**Fix.** None in the layout. xqd's strips close 1 um past its last emitter,
which took 0.25 fF off, and what is left belongs to the kit's cell. The
schematic, whose margin at fast_cold is 0.003, is not changed here.
