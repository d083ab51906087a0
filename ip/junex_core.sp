* ---------------------------------------------------------------------------
* junex_core.sp  drawn core: pair, tail, bank, varactor
* ---------------------------------------------------------------------------
* ap/an (pair) and tp/tn (bank and varactor) are joined only at the coil.
* Drawn as one cell by layout/junex_core.tcl; et, the tail emitter, is labelled
* in it for the benches.

.subckt junex_core ap an tp tn vtune b0 b1 en iref vbn vdd vddd vss
xpair ap an tail vbb vss junex_pair
xtail iref en b0 b1 tail vbb vbn vdd vddd vss et junex_tail
xbank tp tn b0 b1 vddd vss junex_bank
xvar  tp tn vtune vdd vss junex_var
.ends junex_core
