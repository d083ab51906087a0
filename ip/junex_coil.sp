* ---------------------------------------------------------------------------
* junex_coil.sp  lumped coil model, Q 15 at 54 GHz
* ---------------------------------------------------------------------------
* Not drawn and not moved by any corner. A series R fixed at 54 GHz gives
* Q 13.9 at 50 GHz and 16.1 at 58 GHz.

.subckt junex_coil cp cn ct
.param ls=32.04p
l1   cp   m1   {ls}                      $ 32.04 pH a side: the highest frequency at slow_hot over 56.3 GHz and the lowest at fast_cold under 51.7 (tuning, extracted), 0.5 % beyond the coverage for the step bias
r1   m1   ct   {6.2831853*54e9*ls/15}
l2   cn   m2   {ls}
r2   m2   ct   {6.2831853*54e9*ls/15}
.ends junex_coil
