* ---------------------------------------------------------------------------
* wires_drawn.sp  estimated R and L of the core's drawn tank wiring
* ---------------------------------------------------------------------------
* The core's extraction is capacitance only, so the series R and L of its
* tank wiring are kept here, in every run, between the core's tank pins and
* the routes. Each is a TopMetal1 strap over a via stack from the device
* terminal; L about 0.4 pH/um a side for a close differential pair.

* pair collectors to ap/an
.subckt drawn_active ac anc ap an
r1   ac   m1   0.30                      $ 15 um of 4 um TopMetal1 (0.07 ohm), via arrays Metal1 to TopMetal1
l1   m1   ap   5p
r2   anc  m2   0.30
l2   m2   an   5p
.ends drawn_active

* bank units and varactors to tp/tn
.subckt drawn_tank tc tnc tp tn
r1   tc   m1   0.15                      $ 5 um TopMetal1 bus, units spread along 60 um: a third of it, lumped
l1   m1   tp   8p
r2   tnc  m2   0.15
l2   m2   tn   8p
.ends drawn_tank
