Tank wiring estimate short of the drawn lines (open)
====================================================

**Failed.** A reading of the finished layout found the lines from the tank
caps to their switches and varactors 28 to 30 um long, not the 25 um of the
first count, and the varactor's gate bars longer with 14 fingers. Counted
again, the tank wiring estimate (drawn_tank) comes to 10.7 pH a side where
the runs take 10 pH, its resistance staying 0.4 ohm. With 10.7 pH the core
bench's ratio read 1.95 at slow_hot with the pair's rsil at 20 ohm (core,
extracted); at 17.5 ohm the second mode grew on the core bench at fast_cold
(Re -0.46 mS at 147.9 GHz, band 3, vtune 0); with 20 ohm and Ls at 33 pH the
ratio held (2.007 on the core bench) but the highest frequency at slow_hot
fell to 55.43 GHz (tuning), and the model and pn benches stopped at tt on one
drive deck (ngspice exited 1).

**Cause.** More series inductance in front of the tank lowers every band
and lifts the bottom band's loss by n^2, and near 148 GHz it leaves the tank
less damping against the pair. The ratio at slow_hot, the second mode and
the highest frequency at slow_hot trade with no margin left.

**Fix (not yet made).** The runs keep the first count's 10 pH, and the
difference stands on the pending list. The next step is more ratio that
costs no capacitance: shorter lines (the switches beside their caps), a
tail that follows iref at fast_cold, and less of the varactor gate's wiring.

The count of the drawn lines now replaces the estimate (the note on the
count).
