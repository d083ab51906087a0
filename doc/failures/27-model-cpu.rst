Model and pn benches over their CPU share
==========================================

**Failed.** The model bench took 1230 to 1390 CPU-s a corner and the pn
bench about 900 s in CI, half of the whole run's CPU time. Run alone at tt
(model bench, extracted), the small-signal deck took 25 s, each of the eight
transients about 48 s, each stair run (2.95 ns) 42 to 47 s and each hold
(1.65 ns) 30 to 33 s; nine of each ran, one case needing a second run of
stairs and a second hold.

**Cause.** Every case was driven twice from its operating point: once
through six stairs to locate it, then again, held at the located point for
1.4 ns, until the pair's base bias had settled a second time. A driven
nanosecond at 0.1 ps costs 14 to 18 CPU-s, so the stairs alone cost as much
as the transients.

**Fix.** One deck a case: the drive locks onto Ytotal = 0 itself, from its
own current demodulated against its phase, with a frequency and an amplitude
loop (junex/drive.py). It starts below the oscillation, at the small-signal
resonance and at 0.45 of a switched pair's amplitude, as an oscillator
starts, and locks for as long as the case's transient has oscillated from
90 % of its swing when its last 1 ns opens (0.72 to 1.53 ns over the corners);
a turn of 1.5 % in f and one of 5 % in A then give the Newton step, which
stays under 0.1 % in f and 0.9 % in A. Two first tries failed: started above
the oscillation (0.85 of that amplitude) the lock aged the base bias faster
than a start does and read band 0 at vtune 1.2 V 0.16 % high at tt, and with
its amplitude loop at 0.3 ns it lagged the settling bias at fast_cold, where
the pair limits least, by 3 to 5 % in A, so two locking runs did not settle
band 1 at vtune 0 V. The drive's part of the model bench fell from about 900
CPU-s a corner to 175 to 241 s; the eight transients, which the bench must
run, are now two thirds of it.
