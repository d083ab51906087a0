Tail peak as the oscillation grows
==================================

**Failed.** With a 30 fF capacitor (xcg) from the mirror node to xmr's
gate, the tail's current, smoothed over two 40 ps poles, peaked at 1.21
times its settled value at tt and slow_cold (tail, schematic). At tt the
peak came 0.8 ns after the enable, as the oscillation grew from the enable
itself, well after the tail had reached 90 %.

**Cause.** The growing swing at the pair's emitters reaches the mirror node
through the tail's collector capacitance and shifts it, and the gate node g,
which xrg feeds slowly, does not follow, so xmr's share of the reference
current falls for a while and the tail rises.

**Fix.** xcg is 75 fF, so g follows the mirror node: the peak is 1.15 at tt
and slow_cold, 1.09 at slow_hot and 1.14 at fast_cold (tail, schematic).
The 50 % times grew by at most 9 ps, the 90 % times by up to 74 ps (359 ps
at slow_hot).
