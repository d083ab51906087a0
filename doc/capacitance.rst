Junex tank capacitance
======================

1. Capacitance a side
---------------------

The table below gives the small-signal capacitance a side of each part of the
tank at 54 GHz, from the captable bench on the schematic. The top band is
band 0 at vtune 1.2 V; the bottom band is band 3 at vtune 0. The pair's entry
holds the tail and the core's wire load on ap/an; the followers' entry holds
their route and the mixer load. The last part is the fixed capacitors of
wires_route.sp and wires_core.sp on the pair's route, the tank's route and
the coil nodes (1.0, 1.0, 3.0 and 1.5 fF).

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
     - 67.4
     - 117.7
     - 71.6
     - 127.5
     - 63.1
     - 106.7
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
   * - routes and core wires (tp/tn, coil nodes)
     - 6.5
     - 6.5
     - 6.5
     - 6.5
     - 6.5
     - 6.5
   * - total
     - 171.1
     - 246.3
     - 184.2
     - 265.2
     - 158.5
     - 226.9

The cap_cmim model carries no plate parasitics, and none are added in these
runs; the drawn core's extraction will give them.

The oscillation runs about 6 % above the small-signal resonance (band 0 at
1.2 V, tt: 55.5 GHz in ymargin, 58.8 GHz in tuning), because the pair's
base-emitter junctions are cut off for part of each cycle at the full swing.
The coil (Ls = 46.3 pH a side) is therefore set from the transients, not
from this table.

2. Corner shift of the tank
---------------------------

The shift s is taken from the tuning bench's transient frequencies against
typical, on the schematic, in the sign-off run. The table below gives it at the two ends of the
range.

.. list-table::
   :header-rows: 1

   * - End
     - tt (GHz)
     - slow_cold
     - slow_hot
     - fast_cold
   * - top: band 0, vtune 1.2 V
     - 58.83
     - 57.35 (-2.5 %)
     - 56.76 (-3.5 %)
     - 60.65 (+3.1 %)
   * - bottom: band 3, vtune 0
     - 48.72
     - 46.97 (-3.6 %)
     - 46.46 (-4.6 %)
     - 51.06 (+4.8 %)

s is 2.5 to 4.8 %, larger at the bottom of the range, where the on bank's
cap_cmim (plus and minus 10 %) is the largest share of the tank.
