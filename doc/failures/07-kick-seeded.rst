Oscillation seeded before the kick
==================================

**Failed.** At slow_cold the tank already swung 0.9 V when the kick came,
so the kick measure read 1.6 V (osc).

**Cause.** The bank switches had an even finger count, so their drain and
source areas differed and the enable step itself had a differential part.

**Fix.** Odd finger counts (45, now 23) make the switch symmetric. Numerical
noise still seeds the top band at high gain now and then; the kick's own step
is then judged only when the tank is quiet (under 0.05 mV) before it, and the
tank voltage before the kick is printed with it. That window now ends at the
last sample before the kick current rises; ending it at the kick's 50 % point
had let the kick's own first picosecond in.

On the extracted core the layout's small asymmetries seed the oscillation at
the enable: at tt the tank already swings 0.7 V when the kick comes (osc,
extracted, prekick 707 mV), and start-up, 1.14 ns after the enable, is
reached as the kick comes (1.14 ns). On the schematic the oscillation grew from about
1e-14 V once the tail was on, so the kick shortened start-up by tens of
picoseconds only. Start-up is therefore the core's own, not the kick's.
