* ---------------------------------------------------------------------------
* wires_core.sp  estimated wire loads inside the core
* ---------------------------------------------------------------------------
* Dropped once the core is drawn: its extraction carries these.

.subckt wires_core ap an tp tn tail vbb iref vss

* pair collectors and bank/varactor leads to the core edge
cap  ap   vss  2.0f
can  an   vss  2.0f
ctp  tp   vss  3.0f
ctn  tn   vss  3.0f

* bias nets
ctl  tail vss  5.0f
cvb  vbb  vss  3.0f
cir  iref vss  3.0f

.ends wires_core
