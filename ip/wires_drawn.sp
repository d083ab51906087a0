* ---------------------------------------------------------------------------
* wires_drawn.sp  estimated R and L of the core's drawn tank wiring
* ---------------------------------------------------------------------------
* The core's extraction is capacitance only, so the series R and L of its
* tank wiring are kept here, in every run, between the core's tank pins and
* the routes. Lengths are those of layout/junex_core.tcl; sheet resistance
* 18 mohm/sq for TopMetal1 and 11 mohm/sq for TopMetal2; L about 0.4 pH/um a
* side for a differential pair of straps 11 to 15 um apart.

* pair collectors to ap/an: via arrays Metal1 to TopMetal1 (60 cuts a level),
* 15 um of 4 um TopMetal1, TopVia2, then 57 um of 4 um TopMetal2 over the
* bank, the two straps 11 um apart
.subckt drawn_active ac anc ap an
r1   ac   m1   0.55                      $ vias 0.3, TopMetal1 0.07, TopMetal2 0.16
l1   m1   ap   28p                       $ 72 um of strap
r2   anc  m2   0.55
l2   m2   an   28p
.ends drawn_active

* bank units and varactors to tp/tn: a 4 um TopMetal1 bus down each side
* with straps to the cap plates (0.06 to 0.12 ohm), and the Metal3 straps
* between each cap and its switch (0.3 to 0.4 ohm, taken at the tank plane
* in the ratio of the unit's capacitance to the tank's)
.subckt drawn_tank tc tnc tp tn
r1   tc   m1   0.2
l1   m1   tp   8p                        $ 4 to 13 pH partial, weighted by the units' share
r2   tnc  m2   0.2
l2   m2   tn   8p
.ends drawn_tank
