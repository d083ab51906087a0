Shaping gate bias too slow for the enable
=========================================

**Failed.** With xqg fed 0.7 uA through 210 kohm, the tail had not settled
3 ns after the enable: 10.2 mA at tt against 7.2 mA at its operating point
(transient of the pair and tail, schematic). A 300 fF capacitor from the
mirror node to g left the tail short of 90 % for 1.6 to 2.5 ns instead.

**Cause.** The gate node g sees VT over the bias current, 37 kohm at
0.7 uA, into the gate capacitance of xmr. In power-down the reference
current falls, so g must move at every enable, and xmr stays weak while it
does.

**Fix.** xqg is Nx 8 at 8 uA through 15 kohm (xrg), which keeps its Vbe low
and g fast, and 75 fF (xcg) makes g follow the mirror node at enable.
