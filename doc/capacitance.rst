Junex tank capacitance
======================

1. Capacitance a side
---------------------

The table below gives the small-signal capacitance a side of each half of the
tank at 54 GHz, from the captable bench. The top band is band 0 at vtune
1.2 V; the bottom band is band 3 at vtune 0. The active half is the core's
pair and tail driven at ap/an through the wiring estimate of drawn_active
(28 pH and 0.55 ohm a side), so it holds the capacitance that the route's
inductance adds to the pair's, which moves strongly with the pair's bias. The tank half is the core's bank and varactors
driven at tp/tn through drawn_tank (8 pH and 0.2 ohm). The followers' entry
holds their route and the mixer load. The routes' fixed capacitors of
wires_route.sp (1.0 fF on each core pin, 1.5 fF on each coil node) come on
top. Every column but the last is on the extracted core; the last is the same
circuit on the schematic, without the layout's wiring.

.. list-table::
   :header-rows: 1

   * - Half, fF a side
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - tt, schematic
   * - active half (pair and tail)
     - 115.6
     - 125.7
     - 169.0
     - 72.9
     - 77.7
   * - tank half, top band
     - 112.1
     - 117.9
     - 118.1
     - 105.9
     - 65.6
   * - tank half, bottom band
     - 189.9
     - 198.2
     - 195.6
     - 177.0
     - 172.5
   * - followers and mixer load
     - 15.7
     - 17.2
     - 19.9
     - 12.7
     - 15.7

2. What the layout adds
-----------------------

The extraction adds 47 fF to the tank half in the top band and 17 fF in the
bottom band at tt, so the range shrinks as well as falls: the span of the
tank half (bottom over top) is 1.69 on the extracted core against 2.63 on the
schematic. Most of it is in the bank and varactors: each switch's drain and
source finger metal couples 15 fF across the switch (23 fingers), which an
off unit sees behind its capacitors; each varactor gate carries 22 fF of
wiring, 11 fF of it to ground and 7 fF to vtune; and the ap/an straps cross
the bank above the switches' straps. The active half gains 38 fF at tt: the
collector stacks, the straps over the bank and the base nodes' wiring, raised
by the route's inductance. The design failure note on the bands low and
narrow on the extracted core gives the plan.

3. Shift over the corners
-------------------------

On the extracted core the highest frequency reached falls by 3.6 % from tt
to slow_hot (54.72 to 52.75 GHz) and the lowest rises by 4.9 % from tt to
fast_cold (48.66 to 51.02 GHz) (tuning, extracted, the sign-off run), against
the 4 to 5 % a side of the plan. Coverage at every corner then needs a span
of 1.077 x 1.049 / 0.964 = 1.17 at tt; the extracted core has 1.12 (48.66 to
54.72 GHz).
