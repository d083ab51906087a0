* ---------------------------------------------------------------------------
* wires_route.sp  estimated route loads, core to coil and followers
* ---------------------------------------------------------------------------
* Kept in every run, the extracted core's included. Each route is a short
* TopMetal2 line above its via stack: R from squares and vias, L about
* 0.4 pH/um a side for a close differential pair, C to substrate at the ends.

* pair collectors to the coil, 8 um
.subckt wire_active ap an cp cn vss
r1   ap   m1   0.25
l1   m1   cp   3.2p
r2   an   m2   0.25
l2   m2   cn   3.2p
c1   ap   vss  1.0f
c2   an   vss  1.0f
c3   cp   vss  1.5f
c4   cn   vss  1.5f
.ends wire_active

* bank and varactor to the coil, 8 um
.subckt wire_tank tp tn cp cn vss
r1   tp   m1   0.25
l1   m1   cp   3.2p
r2   tn   m2   0.25
l2   m2   cn   3.2p
c1   tp   vss  1.0f
c2   tn   vss  1.0f
.ends wire_tank

* pair collectors to the follower bases, 15 um
.subckt wire_buf ap an bp bn vss
r1   ap   m1   0.5
l1   m1   bp   6p
r2   an   m2   0.5
l2   m2   bn   6p
c1   bp   vss  2.0f
c2   bn   vss  2.0f
.ends wire_buf
