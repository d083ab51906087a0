Tail routes through the channel
===============================

**Failed.** The first drawing of the new tail kept every resistor in the
array at the bottom and ran dmp, eni, g and iref up from it through the
channel under xrt. The tail reached half its settled value 204 ps after the
enable at slow_hot, over the 200 ps allowed, and peaked at 1.232 times
settled at fast_cold (tail, extracted).

**Cause.** The routes put 21.8 fF on dmp, 16.9 fF on eni and about 20 fF on
each of g and iref, and coupled dmp to eni by 5.8 fF and to g by 4.1 fF.
dmp is lifted through 3.8 kohm: 20 fF more on it delayed the half point at
slow_hot by 31 ps and raised the fast_cold peak by 0.042 (tail, schematic
with the capacitance added).

**Fix.** xrq, xrp, xre1 and xre2 sit in a block right of the MOS column with
their top pads at xmd's drain bar, and xrg lies in rows beside xcg. dmp now
carries 7.8 fF and eni 4.7 fF, and the g riser stands 1.5 um from the enb
track. The half point at slow_hot is 178 ps (tail, extracted).
