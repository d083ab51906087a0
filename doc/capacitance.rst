Junex tank capacitance
======================

1. Capacitance a side
---------------------

The table below gives the small-signal capacitance a side of each half of
the tank at 54 GHz, from the captable bench (``make captable``, and
``signoff sim signoff/junex.toml captable --corner tt --samples 0
--schematic`` for the schematic column). The top band is band 0 at vtune
1.2 V; the bottom band is band 3 at vtune 0. The active half is the core's
pair and tail driven at ap/an through the collector feed as counted from
the drawing (drawn_active, 14.41 pH and 2.07 ohm a side); the tank half is
the core's bank and varactors driven at tp/tn through the tank wiring as
counted (drawn_tank, 10.29 pH and 0.56 ohm a side: the rails and the rungs'
via stacks, each weighted by its branch's share of the current). Both
counts come from the lines that layout/junex_core.tcl draws (junex/wiring.py,
section 5 of the datasheet), so the schematic column holds them too and
differs from the extracted ones only by the layout's capacitance. The
followers' entry holds their route, their base resistors and the mixer
load. The routes' fixed capacitors of wires_route.sp (1.0 fF on each core
pin, 1.5 fF on each coil node) come on top. The active half is given in
both bands, since the band bits set the tail (0.65 of band 3's in band 0).
Every column is the ladder floor plan as built (units of 5.3 um, coil
27.8 pH, vg at 0.5 vdd).

.. list-table::
   :header-rows: 1

   * - Half, fF a side
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - tt, schematic
   * - active half (pair, tail, feed), top band
     - 174.2
     - 187.1
     - 215.5
     - 123.3
     - 116.5
   * - active half, bottom band
     - 210.1
     - 217.0
     - 253.5
     - 139.8
     - 141.9
   * - tank half, top band
     - 142.3
     - 149.3
     - 149.7
     - 134.8
     - 98.6
   * - tank half, bottom band
     - 266.6
     - 286.5
     - 283.7
     - 246.0
     - 228.0
   * - followers and mixer load
     - 17.3
     - 18.8
     - 22.0
     - 13.7
     - 17.3

The active half moves most over the corners: 139.8 fF at fast_cold and
253.5 fF at slow_hot in the bottom band. Its npn's diffusion capacitance
follows the tail current, which the corner shaping sets to 3.1 mA at
fast_cold and 8.3 mA at slow_hot in band 3 (model bench, operating point)
for the ratio at slow_hot, and the feed's 14.41 pH raises what ap/an see by
1/(1 - w^2 L C), about 1.35 at tt. This spread is the larger part of the
1.10 to 1.14 between the same band and tuning end at fast_cold and at
slow_hot (section 4). In the top band the tail runs at 0.65 of band 3's,
so the active half holds 36 fF less at tt.

2. What the layout adds
-----------------------

The extraction adds 44 fF to the tank half in the top band and 39 fF in
the bottom band at tt, and 68 fF to the active half in the bottom band as
seen through the feed (58 fF in the top band; about 41 fF before the
feed's rise). The extracted netlist
(build/layout/junex_core.spice, read net by net) holds 10.7 fF on ap,
15.6 fF on a collector, 6.9 fF on a coupling cap's base side and 4.7 fF on
a base, each a side; 2.3 fF of it joins ap to an and 2.5 fF ap to tp. The
tp/tn rails hold 21 fF each (8.5 fF of it to vss). Each switch holds 7.2 fF
between its drain and source nets, and each varactor gate 12.4 fF (gp) and
10.9 fF (gn), against the plan's 8 fF: 5.3 and 5.1 fF to vss, 3.9 and
2.6 fF to vtune, 1.3 fF to tp and to tn and 0.9 fF between the gates
(signoff/pending, varactor_gate_wiring). The gate resistors sit beside the
gate stacks, so the lines out to the vg tracks are vg's.

3. The tank half by band
------------------------

The table below gives the tank half's capacitance and conductance a side in
every band at both tuning ends (captable, tt, extracted). A bank unit's step
is the difference of two bands: 25.1, 25.4 and 27.8 fF from band 0 to band
3 at vtune 0, each with 2.0 to 2.6 mS more loss a side. The varactors move
each band by 46.0 to 52.6 fF from vtune 0 to 1.2 V, about twice a unit's
step, so adjacent bands overlap at every corner. The varactor gate
resistors (1 kohm) add 0.5 mS a side at vtune 0 and 0.8 to 0.9 mS at
1.2 V.

.. list-table::
   :header-rows: 1

   * - Band
     - C, vtune 0 (fF)
     - G, vtune 0 (mS)
     - C, vtune 1.2 V (fF)
     - G, vtune 1.2 V (mS)
   * - 0
     - 188.3
     - 3.71
     - 142.3
     - 2.41
   * - 1
     - 213.4
     - 5.72
     - 165.3
     - 4.09
   * - 2
     - 238.8
     - 7.98
     - 188.5
     - 5.98
   * - 3
     - 266.6
     - 10.60
     - 213.9
     - 8.17

At slow_hot, band 3 at vtune 0 (the least ratio) the tank half holds
283.7 fF and 14.53 mS a side; at fast_cold 246.0 fF and 8.23 mS.

4. Shift over the corners
-------------------------

On the extracted core the highest frequency reached falls by 6.1 % from tt
to slow_hot (58.25 to 54.71 GHz) and the lowest rises by 5.0 % from tt to
fast_cold (48.55 to 50.97 GHz) (tuning, extracted). Coverage at every
corner with the plan's margins (56.3 GHz at slow_hot, 51.7 GHz at
fast_cold) then needs a span of 1.217 at tt, where the tt bands span 1.200
(48.55 to 58.25 GHz); signoff/pending, cover_high.
