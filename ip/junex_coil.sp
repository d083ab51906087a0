* ---------------------------------------------------------------------------
* junex_coil.sp  lumped coil model, Q 15 at 54 GHz
* ---------------------------------------------------------------------------
* Not drawn and not moved by any corner. A series R fixed at 54 GHz gives
* Q 13.9 at 50 GHz and 16.1 at 58 GHz.

.subckt junex_coil cp cn ct
.param ls=27.8p
l1   cp   m1   {ls}                      $ 27.8 pH a side: band 1 at vtune 0.6 V under 55.7 GHz at tt (osc) and the lowest frequency at fast_cold under 51.7 GHz (tuning), extracted; the highest at slow_hot then falls short of 56 (signoff/pending, cover_high)
r1   m1   ct   {6.2831853*54e9*ls/15}
l2   cn   m2   {ls}
r2   m2   ct   {6.2831853*54e9*ls/15}
.ends junex_coil
