* ---------------------------------------------------------------------------
* junex_coil.sp  lumped coil model, Q 15 at 54 GHz
* ---------------------------------------------------------------------------
* Not drawn and not moved by any corner. A series R fixed at 54 GHz gives
* Q 13.9 at 50 GHz and 16.1 at 58 GHz.

.subckt junex_coil cp cn ct
.param ls=36p
l1   cp   m1   {ls}                      $ 36 pH a side: centres band 1 at mid tuning at tt on the extracted core, ratio 2.49 at slow_hot
r1   m1   ct   {6.2831853*54e9*ls/15}
l2   cn   m2   {ls}
r2   m2   ct   {6.2831853*54e9*ls/15}
.ends junex_coil
