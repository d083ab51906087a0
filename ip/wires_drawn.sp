* ---------------------------------------------------------------------------
* wires_drawn.sp  estimated R and L of the core's drawn tank wiring
* ---------------------------------------------------------------------------
* The core's extraction is capacitance only, so the series R and L of its
* tank wiring are kept here, in every run, between the core's tank pins and
* the routes. Lengths are those of layout/junex_core.tcl; sheet resistance
* 103 mohm/sq for Metal2 to Metal5, 18 for TopMetal1 and 11 for TopMetal2;
* L about 0.4 pH/um a side for a pair of straps 11 to 15 um apart and
* 0.5 pH/um for lines 30 to 70 um apart.

* the collector feed, a designed element: from each collector a via array
* Metal1 to TopMetal1 (60 cuts a level), then 15 um of 4 um TopMetal1 up
* through the coupling cap's top plate to ap/an on the edge that faces the
* coil, the two straps 15 um apart; nothing else crosses them
.subckt drawn_active ac anc ap an
r1   ac   m1   0.37                      $ vias 0.3, TopMetal1 0.07
l1   m1   ap   6p                        $ 15 um of strap: the pair at the coil's edge
r2   anc  m2   0.37
l2   m2   an   6p
.ends drawn_active

* bank and varactor caps to tp/tn: TopMetal1 straps from the caps' top
* plates to 4 um buses of TopMetal1 under TopMetal2, 3.7 to 27.4 um down
* from the top corners (6.0 pH with the straps, 0.05 ohm, each segment
* weighted by the square of its share of the current), and the lines from
* each cap's bottom plate to its device, taken at the tank plane in the
* square of the branch's share of the tank's capacitance (bottom band: 0.052
* a unit, 0.10 the varactor): a unit's line 0.9 ohm and 19 pH a side (Metal3
* to Metal5 1.4 um wide and 28 to 30 um long, Metal2 + Metal3 pad 11 um),
* the varactor's 2.0 ohm and 17 pH (29 um of line, 7 um of pad, and its two
* 12 um gate bars fed from one end, 1.1 ohm)
.subckt drawn_tank tc tnc tp tn
r1   tc   m1   0.4                       $ bus 0.05, unit lines 0.14, varactor 0.20
l1   m1   tp   10p                       $ bus 6.0, unit lines 3.0, varactor 1.7: 10.7 pH by this count, where the runs take the first count's 10 pH (pending)
r2   tnc  m2   0.4
l2   m2   tn   10p
.ends drawn_tank
