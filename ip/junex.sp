* ---------------------------------------------------------------------------
* junex.sp  Junex LO VCO: core, coil, followers, routes
* ---------------------------------------------------------------------------

.subckt junex outp outn vtune b0 b1 en iref vdd vddd vss
xcore ac anc tc tnc vtune b0 b1 en iref vbn vdd vddd vss junex_core
xda   ac anc ap an drawn_active
xdt   tc tnc tp tn drawn_tank
xcoil cp cn vdd junex_coil
xbuf  bp bn outp outn vbn vdd vss junex_buf
xwa   ap an cp cn vss wire_active
xwt   tp tn cp cn vss wire_tank
xwb   ap an bp bn vss wire_buf
.ends junex
