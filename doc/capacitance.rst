Junex tank capacitance
======================

1. Capacitance a side
---------------------

The table below gives the small-signal capacitance a side of each half of
the tank at 54 GHz, from the captable bench. The top band is band 0 at vtune
1.2 V; the bottom band is band 3 at vtune 0. The active half is the core's
pair and tail driven at ap/an through the collector feed's estimate
(drawn_active, 6 pH and 0.37 ohm a side). The tank half is the core's bank
and varactors driven at tp/tn through drawn_tank (10 pH and 0.4 ohm: the
buses, and the lines from the caps to their switches and varactors taken at
the tank plane). The followers' entry holds their route, their base
resistors and the mixer load. The routes' fixed capacitors of
wires_route.sp (1.0 fF on each core pin, 1.5 fF on each coil node) come on
top. The extracted columns are the final floor plan at each corner; the
schematic column is the same circuit without the layout's wiring; the old
floor plan column is the first drawn core (the pair below the bank with a
28 pH feed, Ls 36 pH) at tt, extracted; the budget column is the plan's
starting point for the new floor plan (tt, 54 GHz).

.. list-table::
   :header-rows: 1

   * - Half, fF a side
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - tt, schematic
     - old floor plan, tt
     - budget
   * - active half (pair, tail, feed)
     - 132.2
     - 136.7
     - 138.2
     - 95.5
     - 115.0
     - 115.6
     - 77
   * - tank half, top band
     - 119.2
     - 125.5
     - 125.8
     - 112.5
     - 94.3
     - 112.1
     - 66
   * - tank half, bottom band
     - 226.3
     - 242.7
     - 240.9
     - 208.9
     - 204.8
     - 189.9
     - 144
   * - followers and mixer load
     - 17.2
     - 18.7
     - 21.9
     - 13.7
     - 17.2
     - 15.7
     - 16

Against the old floor plan the tank half keeps its top band (119 against
112 fF) while its bottom band grows by 36 fF, so the tank's span (bottom over
top) rises from 1.69 to 1.90; against the budget every half is larger,
because the ratio needed more of the pair (an 8.0 mA tail at tt where the
budget took 4.8) and of the switches (90 um, for half their loss), and Ls
came down to 32 pH where the budget had 46.

2. What the layout adds
-----------------------

The extraction adds 25 fF to the tank half in the top band and 22 fF in the
bottom band at tt. Each switch now holds 4.8 fF between its drain and
source nets (15 fF on the old floor plan, for twice the switch width now),
its fingers leaving at opposite ends. Each varactor gate node holds 21.6 fF
of wiring (22 fF before): 9.7 fF to vss, 8.3 fF to unit a's line beside its
own on the way up to the coupling cap at the coil's edge, and 1.3 fF to
vtune (7 fF before). The tp/tn buses are short, beside the caps at the
coil's edge. The active half gains 17 fF:
the pair's collectors, coupling caps and base wiring, with no strap over
the bank.

3. The tank half by band
------------------------

The table below gives the tank half's capacitance and conductance a side in
every band at both tuning ends (captable, tt, extracted). A bank unit's step
is the difference of two bands: 26 fF from band 0 to band 1 and 17 to 25 fF
for the others at vtune 0, each with 1.2 to 1.9 mS more loss a side. The
varactors move each band by 39 to 43 fF from vtune 0 to 1.2 V, more than a
unit's step, so adjacent bands overlap at every corner.

.. list-table::
   :header-rows: 1

   * - Band
     - C, vtune 0 (fF)
     - G, vtune 0 (mS)
     - C, vtune 1.2 V (fF)
     - G, vtune 1.2 V (mS)
   * - 0
     - 158.6
     - 1.91
     - 119.2
     - 0.83
   * - 1
     - 184.8
     - 3.79
     - 145.3
     - 2.60
   * - 2
     - 202.0
     - 4.93
     - 159.7
     - 3.45
   * - 3
     - 226.3
     - 6.69
     - 184.0
     - 5.10

4. Shift over the corners
-------------------------

On the extracted core the highest frequency reached falls by 3.5 % from tt
to slow_hot (58.37 to 56.34 GHz) and the lowest rises by 5.1 % from tt to
fast_cold (49.17 to 51.68 GHz) (tuning, extracted, the sign-off run).
Coverage at every corner with 0.5 % to spare at each end then needs a
span of 1.089 x 1.035 x 1.051 = 1.185 at tt; the tt bands span 1.187
(49.17 to 58.37 GHz).
