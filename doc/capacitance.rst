Junex tank capacitance
======================

1. Capacitance a side
---------------------

The table below gives the small-signal capacitance a side of each part of the
tank at 54 GHz, from the captable bench on the schematic. The top band is
band 0 at vtune 1.2 V; the bottom band is band 3 at vtune 0. The pair's entry
holds the tail and the core's own wire loads on ap/an; the followers' entry
holds their route and the mixer load. Route and wire-load capacitors are the
fixed values of wires_route.sp and wires_core.sp.

.. list-table::
   :header-rows: 1

   * - Part, fF a side
     - tt top
     - tt bottom
     - slow_cold top
     - slow_cold bottom
     - fast_cold top
     - fast_cold bottom
   * - pair and tail (with cc)
     - 68.2
     - 68.2
     - 75.6
     - 75.6
     - 62.9
     - 62.9
   * - bank (all off / all on)
     - 66.7
     - 115.3
     - 70.8
     - 125.0
     - 62.4
     - 104.6
   * - varactor with its coupling (1.2 V / 0 V)
     - 13.3
     - 38.2
     - 13.3
     - 38.4
     - 13.3
     - 38.1
   * - followers and mixer load
     - 15.7
     - 15.7
     - 17.2
     - 17.2
     - 12.7
     - 12.7
   * - routes and core wires
     - 10.5
     - 10.5
     - 10.5
     - 10.5
     - 10.5
     - 10.5
   * - total
     - 174.4
     - 247.9
     - 187.4
     - 266.7
     - 161.8
     - 228.8

The cap_cmim model carries no plate parasitics; they come with the drawn
core's extraction. For the 24 to 100 um2 plates used here, a bottom plate
over the substrate adds well under 1 fF a side each, which is not modelled in
these runs.

The oscillation runs about 6 % above the small-signal resonance (band 0 at
1.2 V, tt: 55.6 GHz in ymargin, 58.75 GHz in tuning), because the pair's
base-emitter junctions are cut off for part of each cycle at the full swing.
The coil (Ls = 46.3 pH a side) is therefore set from the transients, not
from this table.

2. Corner shift of the tank
---------------------------

The shift s is taken from the tuning bench's transient frequencies against
typical, on the schematic. The table below gives it at the two ends of the
range.

.. list-table::
   :header-rows: 1

   * - End
     - tt (GHz)
     - slow_cold
     - slow_hot
     - fast_cold
   * - top: band 0, vtune 1.2 V
     - 58.75
     - 57.33 (-2.4 %)
     - 56.77 (-3.4 %)
     - 60.64 (+3.2 %)
   * - bottom: band 3, vtune 0
     - 48.94
     - 47.19 (-3.6 %)
     - 46.68 (-4.6 %)
     - 51.27 (+4.8 %)

s is 2.4 to 4.8 %, larger at the bottom of the range, where the on bank's
cap_cmim (plus and minus 10 %) is the largest share of the tank.
