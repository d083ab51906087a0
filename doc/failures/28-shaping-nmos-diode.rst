Corner shaping by an nmos diode on the mirror node
==================================================

**Failed.** With iref shared between the reference npn and a permanent nmos
diode on the mirror node, no size brought the fast_cold tail under the
slow_hot tail: the closest was 5.6 mA at fast_cold against 6.3 mA at
slow_hot (3.1 against at least 8.0 is wanted), and the fast_cold tail then
moved 2.4 times iref's relative change (DC operating point of the pair and
tail, schematic).

**Cause.** At the tails wanted, the mirror node sits at nearly the same
voltage at both corners (0.91 to 0.94 V), since the lower Vbe at slow_hot is
made up by a larger drop on the reference resistor, and there the nmos is
only about twice as strong at fast_cold. What the nmos takes leaves the npn
at a lower current density, so the tail rests on a small difference of Vbe
and resistor drop and follows iref steeply.

**Fix.** The shaping device sits across the reference's degeneration (xmr,
a thick-oxide nmos) with its gate one low-density Vbe above its drain, so
the reference npn keeps nearly all of iref. The tail is 8.3 mA at slow_hot
and 3.1 mA at fast_cold, within 1.33 times iref's change (tail, schematic).
