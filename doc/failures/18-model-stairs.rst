The model's frequency off the transients
========================================

**Failed.** The first describing-function model read its oscillation point
straight from six stairs of the drive (three amplitudes by two
frequencies, one transient a case). At tt it first put band 0 at vtune 0 V
near 51.2 GHz against its transient's 52.63 GHz (2.7 % low), and once that
was mended, band 0 at vtune 1.2 V at 55.29 GHz and 1.01 V against the
transient's 54.72 GHz and 0.80 V with the largest stair first; at slow_hot
band 0 read 0.63 and 0.83 % high with the smallest first (model bench,
extracted core).

**Cause.** Two. The followers' current was read at the pair's collectors,
behind the pair's route, and was added to that route's current a second
time: the sum at the tank plane was off by the followers' whole admittance.
Then the pair's base bias (vbb and the bases behind their 4 k resistors)
settles over nanoseconds and lags each stair, so every stair carries the
history of the ones before it: the stairs' root depends on their order, and
at slow_hot, where the oscillation sits 9 % above the small-signal
resonance, it lay outside the stairs' frequencies as well.

**Fix.** The branches are read once each (core = the pair's route less the
followers' share). The stairs now only locate the point; the drive is then
held at it for 1.4 ns, turned 1.5 % in frequency, and a Newton step taken
from the held admittance, again from the new point until the step is under
0.2 % in f and 3 % in A. The stairs run again, up to three times in all,
about a root that falls outside them or below or above all of them, and the
first stairs stay at 0.35 V or above: at fast_cold a 0.28 V stair of band 2
still moved 8 % in f between the halves of its last six cycles. At tt every
case then lies within 0.1 % of its transient and at slow_hot within 0.04 %
(model bench, extracted core).
