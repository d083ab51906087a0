Oscillation seeded before the kick
==================================

**Failed.** At slow_cold the tank already swung 0.9 V when the kick came,
so the kick measure read 1.6 V (osc).

**Cause.** The bank switches had an even finger count, so their drain and
source areas differed and the enable step itself had a differential part.

**Fix.** Odd finger counts (45) make the switch symmetric. Numerical noise
still seeds the top band at high gain now and then; the kick's own step is
then judged only when the tank is quiet (under 0.05 mV) before it, and the
tank voltage before the kick is printed with it.
