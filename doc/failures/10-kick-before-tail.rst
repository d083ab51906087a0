Kick before the tail had turned on
==================================

**Failed.** The tuning and osc measures refused runs whose kick came before
the tail reached 90 %: at fast_cold the tail reached it at 0.933 ns against
the kick at 0.90 ns (tuning, schematic), and on the extracted core at
1.31 ns against a kick at 1.2 ns (osc, band 3, vtune 0, fast_cold).

**Cause.** The corner steal takes 56 of the 100 uA of iref at fast_cold, so
less current is left to charge the mirror node at enable, and the extracted
wiring adds capacitance to it.

**Fix.** The kick moved to 1.45 ns, 1.15 ns after the enable, in every
transient deck; the stress deck kicks 1.15 ns after each enable too. The
start-up row counts from the enable, and the longest start-up on the
extracted core is 1.38 ns (tuning, slow_cold, the sign-off run).
